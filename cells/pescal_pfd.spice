* GATES
.subckt pescal_pfd_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1  $ near minimum for power
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ near minimum for power
.ends pescal_pfd_inv

.subckt pescal_pfd_nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1  $ near minimum for power
xnb y b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1  $ near minimum for power
xpa mid a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ series, wider
xpb y b mid vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ series PMOS, wider
.ends pescal_pfd_nor2

.subckt pescal_pfd_nand2 a b y vdd vss
xna y a mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ series, wider
xnb mid b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ series NMOS, wider
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ near minimum for power
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ near minimum for power
.ends pescal_pfd_nand2

* y = not((a and b) or c)
.subckt pescal_pfd_aoi21 a b c y vdd vss
xna y a mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ series NMOS, wider
xnb mid b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ series NMOS, wider
xnc y c vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1  $ near minimum for power
xpa top a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ series PMOS, wider
xpb top b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ series PMOS, wider
xpc y c top vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ series PMOS, wider
.ends pescal_pfd_aoi21

* Rising-edge flop with its data tied high and a dominant clear (clr high).
* The master arms while clk is low, the slave sets on the rising edge.
.subckt pescal_pfd_flop clk clr q vdd vss
xarm clk clr set vdd vss pescal_pfd_nor2
xmasterb set armed armedb vdd vss pescal_pfd_nor2
xmaster clr armedb armed vdd vss pescal_pfd_nor2
xslaveb clk armed q qb vdd vss pescal_pfd_aoi21
xslave clr qb q vdd vss pescal_pfd_nor2
.ends pescal_pfd_flop

.subckt pescal_pfd ref fb rst up upb dn dnb vdd vss

* FLOPS
xrefflop ref clrref qref vdd vss pescal_pfd_flop
xfbflop fb clrfb qfb vdd vss pescal_pfd_flop

* START LATCH
* enable rises with the first fb edge after rst falls and holds until rst. Only then is the ref
* flop released, so a ref edge less than about 0.2 ns after that fb edge is skipped too.
xenable rst enableb enable vdd vss pescal_pfd_nor2
xenableb qfb enable enableb vdd vss pescal_pfd_nor2
xbalance qref vss balance vdd vss pescal_pfd_nor2  $ dummy, loads qref as the latch loads qfb

* RESET PATH
* The loop through two inverters makes the reset pulse, 0.2 ns at ff_cold to 0.52 ns at ss_cold.
xboth qref qfb both vdd vss pescal_pfd_nand2
xdelay1 both d1 vdd vss pescal_pfd_inv
xdelay2 d1 bothlate vdd vss pescal_pfd_inv
xrstb rst rstb vdd vss pescal_pfd_inv
xclrref bothlate enable clrref vdd vss pescal_pfd_nand2
xclrfb bothlate rstb clrfb vdd vss pescal_pfd_nand2

xdrivers qref qfb up upb dn dnb vdd vss pescal_pfd_outputs
.ends pescal_pfd

* PLL detector
* No start latch: the divider is released on a reference edge and its first edge follows about
* 1 ns later, so that reference edge must count. Both flops are released by rst alone.
.subckt pescal_pfd_pll ref fb rst up upb dn dnb vdd vss

* FLOPS
xrefflop ref clr qref vdd vss pescal_pfd_flop
xfbflop fb clr qfb vdd vss pescal_pfd_flop

* RESET PATH
xboth qref qfb both vdd vss pescal_pfd_nand2
xdelay1 both d1 vdd vss pescal_pfd_inv
xdelay2 d1 bothlate vdd vss pescal_pfd_inv
xrstb rst rstb vdd vss pescal_pfd_inv
xclr bothlate rstb clr vdd vss pescal_pfd_nand2
xclrload bothlate rstb clrload vdd vss pescal_pfd_nand2  $ dummy, keeps the DLL detector's load on bothlate and rstb

xdrivers qref qfb up upb dn dnb vdd vss pescal_pfd_outputs
.ends pescal_pfd_pll

* PUMP DRIVERS
* The pass gates match the extra inverter on the asserted outputs, so each complement crosses its
* output near mid-rail.
.subckt pescal_pfd_outputs qref qfb up upb dn dnb vdd vss
xupa qref upn vdd vss pescal_pfd_inv
xupo upn up vdd vss pescal_pfd_drive
xuppass qref upbn vdd vss pescal_pfd_pass
xupbo upbn upb vdd vss pescal_pfd_drive
xdna qfb dnn vdd vss pescal_pfd_inv
xdno dnn dn vdd vss pescal_pfd_drive
xdnpass qfb dnbn vdd vss pescal_pfd_pass
xdnbo dnbn dnb vdd vss pescal_pfd_drive
.ends pescal_pfd_outputs

* Switch gate driver
.subckt pescal_pfd_drive a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ sized for the pump switch gates
xp y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  $ twice the NMOS for a balanced edge
.ends pescal_pfd_drive

* Always-on transmission gate
.subckt pescal_pfd_pass a y vdd vss
xn y vdd a vss sg13_lv_nmos w=0.2u l=0.13u ng=1  $ near minimum for power
xp y vss a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ near minimum for power
.ends pescal_pfd_pass
