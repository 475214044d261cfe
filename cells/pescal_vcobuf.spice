.subckt pescal_vcobuf in out div vdd vss

* INPUT
xinn a in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ about 3 fF on the ring node with the PMOS
xinp a in vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1  $ P/N 1.5 balances rise and fall for duty

* SECOND STAGE
xmidn b a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ fan-out about 2.5
xmidp b a vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=2  $ P/N 1.5

* CLOCK OUTPUT
xoutn out b vss vss sg13_lv_nmos w=3u l=0.13u ng=2  $ about 20 fF of buf_16 input
xoutp out b vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=3  $ P/N 1.5

* DIVIDER CLOCK
* A branch of its own keeps the divider's load off clk_out.
xdivn div b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ first TSPC stage clock gates, about 7 fF
xdivp div b vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=2  $ P/N 1.5

.ends pescal_vcobuf
