.subckt pescal_vcobias vbp vbn vtune fast vbpc vbnc vbpf vbnf vdd vss

* COARSE FILTERS
* 1 Mohm and 2 pF, 80 kHz. The bypass gates stay closed while fast is high, so the
* capacitors follow the ring diodes (about 4 kohm each at tt) within tens of ns, and the
* ring's enable charge comes from the diodes.
XRFN vbn vbnc vss rhigh w=0.5u l=340u                     $ 1 Mohm, dense rhigh
XCFN vbnc vss cap_cmim w=36.5u l=36.5u                    $ 2 pF
XRFP vbp vbpc vss rhigh w=0.5u l=340u                     $ 1 Mohm
XCFP vbpc vdd cap_cmim w=36.5u l=36.5u                    $ referred to vdd like the PMOS gates
XMFI fastb fast vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ small, static
XMFIP fastb fast vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBNN vbn fast vbnc vss sg13_lv_nmos w=1u l=0.13u ng=1    $ bypass, small to keep charge injection low
XMBNP vbn fastb vbnc vdd sg13_lv_pmos w=2u l=0.13u ng=1    $ 2x for the weaker PMOS
XMBPN vbp fast vbpc vss sg13_lv_nmos w=1u l=0.13u ng=1
XMBPP vbp fastb vbpc vdd sg13_lv_pmos w=2u l=0.13u ng=1

* MID-SUPPLY REFERENCE
* The divider and its capacitor take about 1 us to settle after power-up. While fast is high,
* vtune is held at mid-supply by the PLL filter's preset, so vmid is tied to it until release.
XRM1 vdd vmid vss rhigh w=0.5u l=170u                     $ 500 kohm halves, 1.2 uA
XRM2 vmid vss vss rhigh w=0.5u l=170u                     $ matched half
XCM vmid vss cap_cmim w=52u l=52u                         $ 4 pF, keeps the divider noise off the fine lines
XMVN vmid fast vtune vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ start-up tie, small for little charge at release
XMVP vmid fastb vtune vdd sg13_lv_pmos w=1u l=0.13u ng=1

* FINE V-TO-I
* A degenerated NMOS pair compares vtune with mid-supply. Each tail is one ring unit
* on vbnc, so at vtune = VDD/2 the pair splits evenly and the fine diodes, ring units
* themselves, sit on the coarse lines, while the far ends run from zero to twice the
* coarse current at every corner. The input devices work in weak inversion, so the
* pair keeps its tails in saturation at 1.08 V.
XMTA sa vbnc vss vss sg13_lv_nmos w=2u l=0.5u ng=1          $ one ring unit, ratiometric tail
XMTB sb vbnc vss vss sg13_lv_nmos w=2u l=0.5u ng=1          $ twin tail
XMIA pd vtune sa vss sg13_lv_nmos w=20u l=0.5u ng=8        $ wide for a low Vgs
XMIB pe vmid sb vss sg13_lv_nmos w=20u l=0.5u ng=8         $ twin input at mid-supply
XRD sa sb vss rppd w=0.5u l=64u                            $ 33 kohm sets Kfine
XMPD pd pd vdd vdd sg13_lv_pmos w=16u l=1u ng=2            $ W/L 16, small gates keep the fine lines fast
XMPO vbnf pd vdd vdd sg13_lv_pmos w=16u l=1u ng=2          $ 1:1 into the fine diode
XMPE pe pe vdd vdd sg13_lv_pmos w=16u l=1u ng=2            $ same load on both sides

* FINE DIODES
* Ring units at the unit current, as the ring diodes, so they are fast. The fine
* lines are not filtered.
XMDNF vbnf vbnf vss vss sg13_lv_nmos w=2u l=0.5u ng=1       $ one NMOS unit
XMMNF vbpf vbnf vss vss sg13_lv_nmos w=2u l=0.5u ng=1       $ 1:1 into the PMOS diode
XMDPF vbpf vbpf vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1       $ one PMOS unit
.ends pescal_vcobias
