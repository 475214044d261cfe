.subckt pescal_vcobias vbp vbn vtune fast vbpc vbnc vbpf vbnf vdd vss

* COARSE FILTERS
* The bypass gates stay closed while fast is high, so the capacitors follow the ring
* diodes within tens of ns and the ring's enable charge comes from the diodes.
* The NMOS line sets the ring's speed, so its resistor is large: at 1 MHz its thermal
* noise on the capacitor falls as the square root of R, and the diodes' noise as R.
* The re-sized unit puts vbn near VDD - Vt at ss, where an NMOS bypass alone stays off: in
* the lock testbench vbnc was still 42 mV (ss_hot) and 87 mV (ss_cold) below vbn at release.
* So the NMOS lines get a PMOS half too, small because its drain junction leaks into the
* 20 Mohm node at 105 C (scaled from the 90 pA of stage one's 4 um gate switches, about
* 20 pA, or 0.4 mV on vbnc).
XRFN vbn vbnc vss rhigh w=0.5u l=6800u                    $ 20 Mohm, dense rhigh
XCFN vbnc vss cap_cmim w=36.5u l=36.5u                    $ 2 pF, a larger one slows the settling while fast is high
XRFP vbp vbpc vss rhigh w=0.5u l=340u                     $ 1 Mohm, the PMOS line barely moves the ring
XCFP vbpc vdd cap_cmim w=36.5u l=36.5u                    $ referred to vdd like the PMOS gates
XMFI fastb fast vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ small, static
XMFIP fastb fast vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBNN vbn fast vbnc vss sg13_lv_nmos w=2u l=0.13u ng=1    $ bypass while fast is high
XMBNP vbn fastb vbnc vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ PMOS half for ss, small for leakage
XMBPN vbp fast vbpc vss sg13_lv_nmos w=1u l=0.13u ng=1
XMBPP vbp fastb vbpc vdd sg13_lv_pmos w=2u l=0.13u ng=1

* MID-SUPPLY REFERENCE
* The divider and its capacitor take about 1 us to settle after power-up. While fast is high,
* vtune is held at mid-supply by the PLL filter's preset, so vmid is tied to it until release.
XRM1 vdd vmid vss rhigh w=0.5u l=170u                     $ 500 kohm halves, 1.2 uA
XRM2 vmid vss vss rhigh w=0.5u l=170u                     $ matched half
XCM vmid vss cap_cmim w=52u l=52u                         $ 4 pF
XMVN vmid fast vtune vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ start-up tie, small for little charge at release
XMVP vmid fastb vtune vdd sg13_lv_pmos w=1u l=0.13u ng=1

* FINE V-TO-I
* The fine line is the ring's NMOS diode voltage plus a shift of about 0.26 times vtune - vmid,
* built as a current through XRO. The gain is the ratio of two rhigh resistors, so it holds at
* every corner while the tails stay in saturation, and at mid vtune the shift is zero whatever
* the corner. A PMOS pair has more headroom at 1.08 V than an NMOS pair at mid-supply, but at
* ss_cold its tails still leave saturation and the DC gain rises to 0.51 V/V (ringbias).
* The tails copy XMCN, whose gate is on vbn, and the A side's NMOS mirror is the same device,
* so its diode sits at vbn, the drain voltage of its output on vx at mid vtune. The mirror and
* the tails carry about a fiftieth of a unit, and any mismatch between their halves shifts
* vbnf through XRO, so they are long devices: with four narrow units in series (0.3 um2) the
* pre-tune error over mismatch samples at tt reached 1.9 to 11.1%.
XMCN cp vbn vss vss sg13_lv_nmos w=1u l=13u ng=1            $ about 1/50 of a unit; long for matching (about 1.4 mV by hand)
XMCP cp cp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
XMTA sa cp vdd vdd sg13_lv_pmos w=64u l=2u ng=4             $ tails, weak inversion for a low saturation voltage
XMTB sb cp vdd vdd sg13_lv_pmos w=64u l=2u ng=4             $ 128 um2, their mismatch shifts vbnf through XRO
XMIA na vtune sa sa sg13_lv_pmos w=64u l=0.5u ng=8        $ short, wide and in its own well on its source: a low Vsg leaves the tails headroom at ss_cold
XMIB vx vmid sb sb sg13_lv_pmos w=64u l=0.5u ng=8          $ as XMIA
XRD sa sb vss rhigh w=0.5u l=800u                           $ 2.2 Mohm
XMNA na na vss vss sg13_lv_nmos w=1u l=13u ng=1             $ same device as XMCN, so na sits at vbn
XMNAO vx na vss vss sg13_lv_nmos w=1u l=13u ng=1            $ its mismatch with XMNA shifts vbnf through XRO
XRO vx vbn vss rhigh w=0.5u l=120u                          $ 330 kohm, gain 2 XRO/XRD

* NO RANGE BOOST
* Two pairs that added current into vx beyond 0.3 and 0.7 VDD, for the fine range at ss,
* leaked in weak inversion at mid vtune and raised the DC gain there to about 0.68 V/V at
* ss_hot against the 0.26 that XCC carries at 5 MHz. The fine line then settled through
* XRF's 13 us pole, and the lock testbench did not lock at ss_hot or ss_cold in 1.4 us.
* The fine range at ss is short of 12% without them (failure notes).

* FINE FILTER
* The V-to-I's noise is filtered by XRF and the capacitors on vbnf. vtune reaches vbnf
* directly through XCC, whose share of the capacitance on vbnf is the resistor ratio's gain,
* 0.26. The DC gain is 0.29 at tt and ff_cold, but 0.31 at ss_hot and 0.51 at ss_cold, where
* the fine line keeps a slow doublet (failure notes). XRF is 8 Mohm because the fine gates
* leak about 2.6 nA at the top of the range at 105 C.
XRF vx vbnf vss rhigh w=0.5u l=2720u                       $ 8 Mohm
XCF vbnf vss cap_cmim w=27u l=27u                          $ 1.1 pF
XCC vtune vbnf cap_cmim w=19.2u l=19.2u                    $ 0.55 pF, vtune's direct path
XMBFN vbn fast vbnf vss sg13_lv_nmos w=2u l=0.13u ng=1     $ bypass while fast is high, as on vbnc
XMBFP vbn fastb vbnf vdd sg13_lv_pmos w=1u l=0.13u ng=1    $ PMOS half, as on vbnc

* PMOS FINE LINE
* Two bias units each, so that vbpf follows vbnf well past the PLL bandwidth
XMMNF vbpf vbnf mnf vss sg13_lv_nmos w=8u l=0.5u ng=4       $ two NMOS bias units
XMMNF2 mnf vbnf vss vss sg13_lv_nmos w=8u l=0.5u ng=4
XMDPF vbpf vbpf dpf vdd sg13_lv_pmos w=20u l=0.5u ng=4      $ two PMOS bias units
XMDPF2 dpf vbpf vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
.ends pescal_vcobias
