.subckt pescal_vcobias vbp vbn vtune fast vbpc vbnc vbpf vbnf vdd vss

* COARSE FILTERS
* 1 Mohm and 10 pF, 16 kHz. The bypass gates stay closed while fast is high, so the
* ring's enable charge comes from the diodes and not from the filter capacitors.
XRFN vbn vbnc vss rhigh w=0.5u l=340u                     $ 1 Mohm, dense rhigh
XCFN vbnc vss cap_cmim w=81.6u l=81.6u                    $ 10 pF
XRFP vbp vbpc vss rhigh w=0.5u l=340u
XCFP vbpc vdd cap_cmim w=81.6u l=81.6u                    $ referred to vdd like the PMOS gates
XMFI fastb fast vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMFIP fastb fast vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBNN vbn fast vbnc vss sg13_lv_nmos w=1u l=0.13u ng=1    $ bypass, small to keep charge injection low
XMBNP vbn fastb vbnc vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMBPN vbp fast vbpc vss sg13_lv_nmos w=1u l=0.13u ng=1
XMBPP vbp fastb vbpc vdd sg13_lv_pmos w=2u l=0.13u ng=1

* MID-SUPPLY REFERENCE
XRM1 vdd vmid vss rhigh w=0.5u l=170u                     $ 500 kohm halves, 1.2 uA
XRM2 vmid vss vss rhigh w=0.5u l=170u
XCM vmid vss cap_cmim w=20u l=20u                         $ 0.6 pF

* FINE V-TO-I
* A degenerated NMOS pair compares vtune with mid-supply. Each tail is a copy of
* eight coarse currents, so at vtune = VDD/2 the pair splits evenly and the 8:1
* mirror gives the fine diode exactly the coarse current, while the far ends run
* from zero to twice the coarse current at every corner. The input devices work in
* weak inversion, so the pair keeps its tails in saturation at 1.08 V.
XMTA sa vbnc vss vss sg13_lv_nmos w=12u l=4u ng=8          $ eight ring diodes, ratiometric tail
XMTB sb vbnc vss vss sg13_lv_nmos w=12u l=4u ng=8
XMIA pd vtune sa vss sg13_lv_nmos w=20u l=0.5u ng=8        $ wide for a low Vgs
XMIB pe vmid sb vss sg13_lv_nmos w=20u l=0.5u ng=8
XRD sa sb vss rppd w=0.5u l=64u                            $ 33 kohm sets Kfine
XMPD pd pd vdd vdd sg13_lv_pmos w=16u l=4u ng=8
XMPO vbnf pd vdd vdd sg13_lv_pmos w=2u l=4u ng=1           $ 8:1 into the fine diode
XMPE pe pe vdd vdd sg13_lv_pmos w=16u l=4u ng=8           $ same load on both sides

* FINE DIODES
* Same devices as the ring diodes in the array, so vbnf and vbpf equal the coarse
* lines when the fine current equals the coarse one.
XMDNF vbnf vbnf vss vss sg13_lv_nmos w=1.5u l=4u ng=1
XMMNF vbpf vbnf vss vss sg13_lv_nmos w=1.5u l=4u ng=1
XMDPF vbpf vbpf vdd vdd sg13_lv_pmos w=3u l=2u ng=1
.ends pescal_vcobias
