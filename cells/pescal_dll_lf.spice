.subckt pescal_dll_lf vctrl rst vdd vss

* LOOP CAPACITOR
xcap vctrl vss cap_cmim w=36.5u l=36.5u  $ 2.0 pF with fringe

* RESET TO A SHORT DELAY
* While rst is high, vctrl is held at a quarter of VDD, below the lock point at every corner
* (0.36 to 0.69 of VDD), so the line starts short of one period and cannot lock on two. At
* ss the line delay is nearly flat below 0.25 V (about 1 ns/V), where the pump would slew
* vctrl at about 1 mV/ns; starting at ground there left the line 7% short after 600 ns.
* The divider draws current only while rst is high: its foot switch opens with rst.
xr1 vdd r1 vss rhigh w=1u l=11u                         $ about 15 kohm; four equal segments set the ratio
xr2 r1 r2 vss rhigh w=1u l=11u
xr3 r2 vrs vss rhigh w=1u l=11u
xr4 vrs rfoot vss rhigh w=1u l=11u                      $ quarter of the string below vrs
xfoot rfoot rst vss vss sg13_lv_nmos w=4u l=0.13u ng=2  $ about 100 ohm on, small against 15 kohm
xreset vctrl rst vrs vss sg13_lv_nmos w=2u l=0.3u ng=1  $ 2 pF behind about 14 kohm settles in about 30 ns; L 0.3u keeps leakage at 105 C to nA

.ends pescal_dll_lf
