.subckt pescal_tspc clk rst q vdd vss size=1
* size scales the signal path widths, so later stages of a chain can run smaller

* INPUT LATCH, TRANSPARENT WHILE CLK IS LOW
xrstcut n0 rst vdd vdd sg13_lv_pmos w={max(size*1.2u, 0.3u)} l=0.13u ng=1  $ three in series, wide to charge x in half a period
xlatchp n1 q n0 vdd sg13_lv_pmos w={max(size*1.2u, 0.3u)} l=0.13u ng=1  $ as above
xlatchclk x clk n1 vdd sg13_lv_pmos w={max(size*1.2u, 0.3u)} l=0.13u ng=1  $ as above
xlatchn x q vss vss sg13_lv_nmos w={max(size*0.5u, 0.15u)} l=0.13u ng=1  $ single device, half the PMOS
xrstx x rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ holds x low in reset, no fight once cut

* PRECHARGE STAGE
xpre y clk vdd vdd sg13_lv_pmos w={max(size*0.8u, 0.3u)} l=0.13u ng=1  $ precharges y in the low phase
xrsty y rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ holds y high in reset, even with clk stopped high
xevalx y x n2 vss sg13_lv_nmos w={max(size*1u, 0.3u)} l=0.13u ng=1  $ series pair discharges y early in the high phase
xevalclk n2 clk vss vss sg13_lv_nmos w={max(size*1u, 0.3u)} l=0.13u ng=1  $ as above

* OUTPUT STAGE
xoutp q y vdd vdd sg13_lv_pmos w={max(size*1.6u, 0.3u)} l=0.13u ng=1  $ drives the next stage's clock gates
xoutclk q clk n3 vss sg13_lv_nmos w={max(size*1u, 0.3u)} l=0.13u ng=1  $ series pair, matches the rise
xouty n3 y vss vss sg13_lv_nmos w={max(size*1u, 0.3u)} l=0.13u ng=1  $ as above
xrstq q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ holds q low in reset, no fight with y high

* RESET INVERTER
xrstbn rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum, one gate load
xrstbp rstb rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ minimum

.ends pescal_tspc
