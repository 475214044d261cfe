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
* A degenerated NMOS pair compares vtune with mid-supply. Each tail is half a bias unit on
* vbnc. The fine diode gets four times the A side less twice the B side, so it carries one
* unit at vtune = VDD/2, none at the bottom of the range and about 2.7 units at the top.
* The ring slows little per unit near its top speed, so the range needs that much. Half-unit
* tails keep the branch near one unit current in all.
XMTA sa vbnc ta vss sg13_lv_nmos w=2u l=0.5u ng=1           $ half a bias unit (two units in series), ratiometric tail
XMTA2 ta vbnc vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMTB sb vbnc tb vss sg13_lv_nmos w=2u l=0.5u ng=1           $ twin tail
XMTB2 tb vbnc vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMIA pd vtune sa vss sg13_lv_nmos w=20u l=0.5u ng=8        $ wide for a low Vgs
XMIB pe vmid sb vss sg13_lv_nmos w=20u l=0.5u ng=8         $ twin input at mid-supply
XRD sa sb vss rppd w=0.5u l=157u                           $ 82 kohm sets Kfine
XMPD pd pd vdd vdd sg13_lv_pmos w=24u l=3u ng=2            $ W/L 8
XMPO po pd vdd vdd sg13_lv_pmos w=96u l=3u ng=8            $ 4:1 into the fine diode
XMPK vfd vss po vdd sg13_lv_pmos w=16u l=2u ng=4            $ cascode at a grounded gate, puts XMPO near XMPD's Vds
XMPE pe pe vdd vdd sg13_lv_pmos w=24u l=3u ng=2            $ B side diode, same load as the A side
XMPS ps pe vdd vdd sg13_lv_pmos w=48u l=3u ng=4            $ twice the B side
XMPSK nb vss ps vdd sg13_lv_pmos w=8u l=2u ng=2            $ cascode as XMPK
XMNB nb nb nbm vss sg13_lv_nmos w=4u l=0.5u ng=2            $ bias unit diode
XMNB2 nbm nb vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XMSF vfd nb sfm vss sg13_lv_nmos w=4u l=0.5u ng=2           $ takes twice the B side off the output
XMSF2 sfm nb vss vss sg13_lv_nmos w=4u l=0.5u ng=2

* FINE DIODE AND FILTER
* The V-to-I's own noise is filtered by XRF and the capacitors on vbnf. vtune reaches vbnf
* directly through XCC, whose share of the capacitance on vbnf equals the V-to-I's gain at
* mid vtune, so the fine line has no pole inside the PLL bandwidth.
XMDNF vfd vfd dnf vss sg13_lv_nmos w=4u l=0.5u ng=2         $ bias unit
XMDNF2 dnf vfd vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XRF vfd vbnf vss rhigh w=0.5u l=5440u                      $ 16 Mohm, its noise is the branch's main term
XCF vbnf vss cap_cmim w=27u l=27u                          $ 1.1 pF
XCC vtune vbnf cap_cmim w=23.9u l=23.9u                    $ 0.86 pF, vtune's direct path
XMBFN vfd fast vbnf vss sg13_lv_nmos w=2u l=0.13u ng=1     $ bypass while fast is high, as on vbnc

* PMOS FINE LINE
* Two bias units each, so that vbpf follows vbnf well past the PLL bandwidth
XMMNF vbpf vbnf mnf vss sg13_lv_nmos w=8u l=0.5u ng=4       $ two NMOS bias units
XMMNF2 mnf vbnf vss vss sg13_lv_nmos w=8u l=0.5u ng=4
XMDPF vbpf vbpf dpf vdd sg13_lv_pmos w=20u l=0.5u ng=4      $ two PMOS bias units
XMDPF2 dpf vbpf vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
.ends pescal_vcobias
