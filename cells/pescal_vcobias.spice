.subckt pescal_vcobias vbp vbn vtune fast vbpc vbnc vbpf vbnf vdd vss

* COARSE FILTERS
* The bypass gates stay closed while fast is high, so the capacitors follow the ring
* diodes within tens of ns and the ring's enable charge comes from the diodes.
* The NMOS line sets the ring's speed, so its resistor is large: at 1 MHz its thermal
* noise on the capacitor falls as the square root of R, and the diodes' noise as R.
* The NMOS lines have no PMOS bypass. A PMOS would be off at these levels, and its
* drain junction leaks into the 20 Mohm node at 105 C (a few mV on vbnc).
XRFN vbn vbnc vss rhigh w=0.5u l=6800u                    $ 20 Mohm, dense rhigh
XCFN vbnc vss cap_cmim w=36.5u l=36.5u                    $ 2 pF, a larger one slows the settling while fast is high
XRFP vbp vbpc vss rhigh w=0.5u l=340u                     $ 1 Mohm, the PMOS line barely moves the ring
XCFP vbpc vdd cap_cmim w=36.5u l=36.5u                    $ referred to vdd like the PMOS gates
XMFI fastb fast vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ small, static
XMFIP fastb fast vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBNN vbn fast vbnc vss sg13_lv_nmos w=2u l=0.13u ng=1    $ bypass, NMOS alone at these low levels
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
* every corner, and at mid vtune the shift is zero whatever the corner. A PMOS pair keeps its
* tails in saturation at 1.08 V, where an NMOS pair at mid-supply ran out of headroom.
* The tails are a copy of the unit current, so the A side's NMOS mirror runs at the unit's
* current density and sits at the same drain voltage as its output on vx.
XMCN cp vbn cn1 vss sg13_lv_nmos w=0.15u l=0.5u ng=1       $ four narrow units in series, 1/54 of a unit
XMCN2 cn1 vbn cn2 vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMCN3 cn2 vbn cn3 vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMCN4 cn3 vbn vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMCP cp cp vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMTA sa cp vdd vdd sg13_lv_pmos w=4u l=2u ng=1              $ tails, weak inversion for a low saturation voltage
XMTB sb cp vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMIA na vtune sa vdd sg13_lv_pmos w=64u l=2u ng=8
XMIB vx vmid sb vdd sg13_lv_pmos w=64u l=2u ng=8
XRD sa sb vss rhigh w=0.5u l=800u                           $ 2.2 Mohm
XMNA na na na1 vss sg13_lv_nmos w=0.15u l=0.5u ng=1         $ same stack as XMCN
XMNA2 na1 na na2 vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMNA3 na2 na na3 vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMNA4 na3 na vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMNAO vx na no1 vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMNAO2 no1 na no2 vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMNAO3 no2 na no3 vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMNAO4 no3 na vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XRO vx vbn vss rhigh w=0.5u l=120u                          $ 330 kohm, gain 2 XRO/XRD

* RANGE BOOST
* At ss the ring runs near its top speed, and +12% needs the fine units at about four times
* their current, a shift of 0.4 V at 1.08 V. Two pairs add current into vx only beyond
* 0.2 VDD from mid-supply, so the gain at mid vtune stays the ratio above. At 105 C their
* tails still add about a third to it.
XRH1 vdd vhi vss rhigh w=0.5u l=120u                        $ vhi and vlo at 0.7 and 0.3 VDD
XRH2 vhi vm2 vss rhigh w=0.5u l=80u
XRH3 vm2 vlo vss rhigh w=0.5u l=80u
XRH4 vlo vss vss rhigh w=0.5u l=120u
XMUA pu vtune tu vss sg13_lv_nmos w=8u l=1u ng=2
XMUB vdd vhi tu vss sg13_lv_nmos w=8u l=1u ng=2
XMUT tu vbn tu1 vss sg13_lv_nmos w=0.2u l=0.5u ng=1          $ 1/20 of a unit
XMUT2 tu1 vbn vss vss sg13_lv_nmos w=0.2u l=0.5u ng=1
XMPU pu pu vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XMPUO vx pu vdd vdd sg13_lv_pmos w=16u l=2u ng=1            $ wide, so that vx reaches VDD - 35 mV
XMDT td cp vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMDA nd vtune td vdd sg13_lv_pmos w=16u l=1u ng=4
XMDB vss vlo td vdd sg13_lv_pmos w=16u l=1u ng=4
XMND nd nd vss vss sg13_lv_nmos w=1u l=2u ng=1
XMNDO vx nd vss vss sg13_lv_nmos w=1u l=2u ng=1

* FINE FILTER
* The V-to-I's noise is filtered by XRF and the capacitors on vbnf. vtune reaches vbnf
* directly through XCC, whose share of the capacitance on vbnf equals the DC gain at tt,
* so the fine line has no doublet there. XRF is 8 Mohm because the fine gates leak about
* 2.6 nA at the top of the range at 105 C.
XRF vx vbnf vss rhigh w=0.5u l=2720u                       $ 8 Mohm
XCF vbnf vss cap_cmim w=27u l=27u                          $ 1.1 pF
XCC vtune vbnf cap_cmim w=19.2u l=19.2u                    $ 0.55 pF, vtune's direct path
XMBFN vbn fast vbnf vss sg13_lv_nmos w=2u l=0.13u ng=1     $ bypass while fast is high, as on vbnc

* PMOS FINE LINE
* Two bias units each, so that vbpf follows vbnf well past the PLL bandwidth
XMMNF vbpf vbnf mnf vss sg13_lv_nmos w=8u l=0.5u ng=4       $ two NMOS bias units
XMMNF2 mnf vbnf vss vss sg13_lv_nmos w=8u l=0.5u ng=4
XMDPF vbpf vbpf dpf vdd sg13_lv_pmos w=20u l=0.5u ng=4      $ two PMOS bias units
XMDPF2 dpf vbpf vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
.ends pescal_vcobias
