.subckt pescal_dll_lf vctrl rst vss

* LOOP CAPACITOR
xcap vctrl vss cap_cmim w=36.5u l=36.5u  $ 2.0 pF with fringe

* RESET TO MINIMUM DELAY
xreset vctrl rst vss vss sg13_lv_nmos w=2u l=0.3u ng=1  $ empties 2 pF in under 13 ns; L 0.3u keeps leakage at 105 C to nA

.ends pescal_dll_lf
