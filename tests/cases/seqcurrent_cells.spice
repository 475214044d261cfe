* Stand-in cells with the kit's pin order, for tests/test_seqcurrent.py
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 net6 clkneg Db VSS sg13_lv_nmos w=420n l=130n ng=1
XN1 net4 net6 VSS VSS sg13_lv_nmos w=420n l=130n ng=1
XN2 net5 clkpos net4 VSS sg13_lv_nmos w=420n l=130n ng=1
XN3 net2 net5 VSS VSS sg13_lv_nmos w=420n l=130n ng=1
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_buf_4 X A VDD VSS
.ends
