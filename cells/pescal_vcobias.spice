.subckt pescal_vcobias vbp vbn vtune fast vbpc vbnc vbpf vbnf vdd vss

* COARSE FILTERS
* 1 Mohm and 10 pF, 16 kHz. The bypass gates stay closed while fast is high, so the
* ring's enable charge comes from the diodes and not from the filter capacitors.
XRFN vbn vbnc vss rhigh w=0.5u l=340u                     $ 1 Mohm, dense rhigh
XCFN vbnc vss cap_cmim w=81.6u l=81.6u                    $ 10 pF
XRFP vbp vbpc vss rhigh w=0.5u l=340u                     $ 1 Mohm
XCFP vbpc vdd cap_cmim w=81.6u l=81.6u                    $ referred to vdd like the PMOS gates
XMFI fastb fast vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ small, static
XMFIP fastb fast vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBNN vbn fast vbnc vss sg13_lv_nmos w=1u l=0.13u ng=1    $ bypass, small to keep charge injection low
XMBNP vbn fastb vbnc vdd sg13_lv_pmos w=2u l=0.13u ng=1    $ 2x for the weaker PMOS
XMBPN vbp fast vbpc vss sg13_lv_nmos w=1u l=0.13u ng=1
XMBPP vbp fastb vbpc vdd sg13_lv_pmos w=2u l=0.13u ng=1

* MID-SUPPLY REFERENCE
XRM1 vdd vmid vss rhigh w=0.5u l=170u                     $ 500 kohm halves, 1.2 uA
XRM2 vmid vss vss rhigh w=0.5u l=170u                     $ matched half
XCM vmid vss cap_cmim w=52u l=52u                         $ 4 pF, keeps the divider noise off the fine lines

* FINE V-TO-I
* A degenerated NMOS pair compares vtune with mid-supply. Each tail is a copy of
* eight coarse currents, so at vtune = VDD/2 the pair splits evenly and the fine
* diodes, eight ring diodes each, sit exactly on the coarse lines, while the far
* ends run from zero to twice the coarse current at every corner. The input devices work in
* weak inversion, so the pair keeps its tails in saturation at 1.08 V.
XMTA sa vbnc vss vss sg13_lv_nmos w=12u l=4u ng=8          $ eight ring diodes, ratiometric tail
XMTB sb vbnc vss vss sg13_lv_nmos w=12u l=4u ng=8          $ twin tail
XMIA pd vtune sa vss sg13_lv_nmos w=20u l=0.5u ng=8        $ wide for a low Vgs
XMIB pe vmid sb vss sg13_lv_nmos w=20u l=0.5u ng=8         $ twin input at mid-supply
XRD sa sb vss rppd w=0.5u l=46u                            $ 24 kohm sets Kfine
XMPD pd pd vdd vdd sg13_lv_pmos w=16u l=4u ng=8            $ L 4u for mirror accuracy
XMPO vbnf pd vdd vdd sg13_lv_pmos w=16u l=4u ng=8          $ 1:1 into the fine diode
XMPE pe pe vdd vdd sg13_lv_pmos w=16u l=4u ng=8           $ same load on both sides

* FINE DIODES
* Eight copies of the ring diodes at eight times the current. The fine lines are not
* filtered, and the higher current lowers their noise by 9 dB.
XMDNF vbnf vbnf vss vss sg13_lv_nmos w=12u l=4u ng=8       $ eight ring NMOS diodes
XMMNF vbpf vbnf vss vss sg13_lv_nmos w=12u l=4u ng=8       $ eight ring mirrors
XMDPF vbpf vbpf vdd vdd sg13_lv_pmos w=24u l=2u ng=8       $ eight ring PMOS diodes
.ends pescal_vcobias
