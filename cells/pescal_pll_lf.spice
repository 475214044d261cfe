.subckt pescal_pll_lf cp vtune rst vdd vss

* LOOP FILTER
xr1 cp mid vss rppd w=1u l=46.4u  $ R1 12 kohm, zero 1.0 MHz with C1
xc1 mid vss cap_cmim w=93u l=93u  $ C1 13 pF
xc2 cp vss cap_cmim w=11.5u l=11.5u  $ C2 0.2 pF, about C1/65
xr3 cp vtune vss rppd w=1u l=38.7u  $ R3 10 kohm
xc3 vtune vss cap_cmim w=11.5u l=11.5u  $ C3 0.2 pF, pole 80 MHz with R3

* PRESET DIVIDER
* The tap is tied to the C1 node and the divider is cut at both rails after release, so it
* draws no current and no switch sits on cp or vtune. A pass gate at VDD/2 is over 100 kohm
* a micron at ss_cold, too weak to preset 13 pF. cp and vtune follow through R1 and R3.
xrtop top mid vss rhigh w=2u l=4.1u  $ 3 kohm, 1.5 kohm with the lower half sets 20 ns on C1
xrbottom mid bottom vss rhigh w=2u l=4.1u  $ 3 kohm
xtop top rstb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9  $ 115 ohm, matches the NMOS for a centred tap
xbottom bottom rst vss vss sg13_lv_nmos w=6u l=0.13u ng=3  $ 115 ohm, under 4% of the half

* RESET INVERTER
xrstn rstb rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ fast, the two switches must open together
xrstp rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ P/N 2, rises with rst's fall

.ends pescal_pll_lf
