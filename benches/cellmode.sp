cellmode: line cell against a ring stage at one unit current, as a ring and at the reference rate

* The unit cells are subcircuits of the array's schematic, so the deck reads that file itself.
.include $ROOT/cells/pescal_array.spice

* SUPPLY AND BIAS
* A bench current into copies of the unit's diodes biases every cell alike.
.param iunit=4u
Vdd vdd 0 {vdd}
Iunit vdd vbn {iunit}
XMDN vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XMMN vbp vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XMDP vbp vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1

* RING OF FIVE LINE CELLS
XL1 a5 a1 ta1 vbp vbn vbp vbn vdd 0 pescal_array_cell
XL2 a1 a2 ta2 vbp vbn vbp vbn vdd 0 pescal_array_cell
XL3 a2 a3 ta3 vbp vbn vbp vbn vdd 0 pescal_array_cell
XL4 a3 a4 ta4 vbp vbn vbp vbn vdd 0 pescal_array_cell
XL5 a4 a5 ta5 vbp vbn vbp vbn vdd 0 pescal_array_cell
Ika 0 a1 pulse(0 20u 0 10p 10p 100p 1)

* LINES AT 100 MHZ AND 50 MHZ
Vref10 src10 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
XC0 src10 c0 tc0 vbp vbn vbp vbn vdd 0 pescal_array_cell
XC1 c0 c1 tc1 vbp vbn vbp vbn vdd 0 pescal_array_cell
XC2 c1 c2 tc2 vbp vbn vbp vbn vdd 0 pescal_array_cell
XC3 c2 c3 tc3 vbp vbn vbp vbn vdd 0 pescal_array_cell
XC4 c3 c4 tc4 vbp vbn vbp vbn vdd 0 pescal_array_cell
XC5 c4 c5 tc5 vbp vbn vbp vbn vdd 0 pescal_array_cell
XC6 c5 c6 tc6 vbp vbn vbp vbn vdd 0 pescal_array_cell
XC7 c6 c7 tc7 vbp vbn vbp vbn vdd 0 pescal_array_cell
Vref20 src20 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
XD0 src20 d0 td0 vbp vbn vbp vbn vdd 0 pescal_array_cell
XD1 d0 d1 td1 vbp vbn vbp vbn vdd 0 pescal_array_cell
XD2 d1 d2 td2 vbp vbn vbp vbn vdd 0 pescal_array_cell
XD3 d2 d3 td3 vbp vbn vbp vbn vdd 0 pescal_array_cell
XD4 d3 d4 td4 vbp vbn vbp vbn vdd 0 pescal_array_cell
XD5 d4 d5 td5 vbp vbn vbp vbn vdd 0 pescal_array_cell
XD6 d5 d6 td6 vbp vbn vbp vbn vdd 0 pescal_array_cell
XD7 d6 d7 td7 vbp vbn vbp vbn vdd 0 pescal_array_cell

* RING OF FIVE STAGES
* Every unit on the same lines, fine units included.
XS1 b5 b1 tb1 vbp vbp vbn vbn vdd 0 pescal_array_stage
XS2 b1 b2 tb2 vbp vbp vbn vbn vdd 0 pescal_array_stage
XS3 b2 b3 tb3 vbp vbp vbn vbn vdd 0 pescal_array_stage
XS4 b3 b4 tb4 vbp vbp vbn vbn vdd 0 pescal_array_stage
XS5 b4 b5 tb5 vbp vbp vbn vbn vdd 0 pescal_array_stage
Ikb 0 b1 pulse(0 200u 0 10p 10p 100p 1)

* TAP LOADS
XLa1 la1 ta1 vdd 0 sg13g2_inv_1
XLa2 la2 ta2 vdd 0 sg13g2_inv_1
XLa3 la3 ta3 vdd 0 sg13g2_inv_1
XLa4 la4 ta4 vdd 0 sg13g2_inv_1
XLa5 la5 ta5 vdd 0 sg13g2_inv_1
XLb1 lb1 tb1 vdd 0 sg13g2_inv_1
XLb2 lb2 tb2 vdd 0 sg13g2_inv_1
XLb3 lb3 tb3 vdd 0 sg13g2_inv_1
XLb4 lb4 tb4 vdd 0 sg13g2_inv_1
XLb5 lb5 tb5 vdd 0 sg13g2_inv_1

.option method=trap

.control
set num_threads=1
save v(vdd) v(a1) v(b1) v(c3) v(c7) v(d3) v(d7)
op
let half = v(vdd)/2
set vh = "$&half"
tran 5p 100n

* Each line edge is timed from cell 4 to cell 8, away from the sharp source edge.
meas tran tlinering trig v(a1) val=$vh rise=3 targ v(a1) val=$vh rise=7
meas tran tring trig v(b1) val=$vh rise=20 targ v(b1) val=$vh rise=60
meas tran tline10 trig v(c3) val=$vh rise=5 targ v(c7) val=$vh rise=5
meas tran tline20 trig v(d3) val=$vh rise=3 targ v(d7) val=$vh rise=3

let stage_ps = tring/40/10*1e12
let cell_ring_ps = tlinering/4/10*1e12
let cell_100mhz_ps = tline10/4*1e12
let cell_50mhz_ps = tline20/4*1e12
let ratio_ring = cell_ring_ps/stage_ps/10
let ratio_100mhz = cell_100mhz_ps/stage_ps/10
let ratio_50mhz = cell_50mhz_ps/stage_ps/10
echo "stage_ps = $&stage_ps"
echo "cell_ring_ps = $&cell_ring_ps"
echo "cell_100mhz_ps = $&cell_100mhz_ps"
echo "cell_50mhz_ps = $&cell_50mhz_ps"
echo "ratio_ring = $&ratio_ring"
echo "ratio_100mhz = $&ratio_100mhz"
echo "ratio_50mhz = $&ratio_50mhz"
.endc
.end
