Pescal whole circuit from power-up to lock

.include $ROOT/cells/pescal_top.spice

* SUPPLY AND RESET
* The IP comes up with its supply. rst_n is released at 200 ns through a kit buffer.
vdd vdd 0 pwl(0 0 50n {vdd})
vdrive vdrive 0 {vdd}
vrstsrc rst_src 0 pwl(0 0 200n 0 200.05n {vdd})
xrstdrv rst_n rst_src vdrive 0 sg13g2_buf_2

* REFERENCE
* 100 MHz sine, 0.8 V peak-to-peak behind 50 ohm
vref ref_src 0 sin(0 0.4 100meg)
rref ref_src ref_in 50

* IP AND ITS LOAD
xtop ref_in rst_n clk_out locked vdd 0 pescal_top
vload vload 0 {vdd}
xtree tree clk_out vload 0 sg13g2_buf_16
ctree tree 0 50f  $ estimated wire load of the clock tree input

* The sequencer runs in d_cosim and draws nothing, so its mean current in LOCKED at tt (make
* seqcurrent) is drawn here from the measured supply, at every corner and from the start.
.include $ROOT/benches/seqcurrent.inc

* START CASES
.param div_phase=0 ring_offset=0  $ both 0 in the sign-off run
* A kit PMOS holds div_rst high for div_phase quarters of a 10 ns period past its release (fast's fall plus 10 ns).
.if (div_phase > 0)
aholdin [xtop.fast] [fast_digital] hold_adc
aholddelay fast_digital hold_digital hold_delay
aholdout [hold_digital] [hold_gate] hold_dac
xhold xtop.div_rst hold_gate vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8  $ div_rst at 1.13 V against the bridge buffer at tt
.model hold_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model hold_delay d_inverter rise_delay={10n+2.5n*div_phase} fall_delay=10p
.model hold_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.endif
* A kit device of ring_offset um on the ring diode adds a share of its current (positive) or steals one (negative).
.if (ring_offset > 0)
xoffset xtop.vbn xtop.vbp vdd vdd sg13_lv_pmos w={ring_offset*1u} l=0.5u ng=1
.elseif (ring_offset < 0)
xoffset xtop.vbn xtop.vbn 0 0 sg13_lv_nmos w={-ring_offset*1u} l=0.5u ng=1
.endif

* INTEGRATION
* The lock time follows the ring's simulated frequency, so every step is held to 15 ps (about
* 40 a ring period at 1.6 GHz). At tt the run takes about 25 CPU minutes, 97 thousand time
* points at 15 ms each; trap at reltol 1e-4 with the same step is the accurate setting that
* the lock time is compared with outside CI.
.option method=trap reltol=1e-3 klu
.tran 50p 1.4u 0 15p

.control
set num_threads=1
* ngspice sets trtol to 1 in a circuit with XSPICE code models (the sequencer's bridges);
* xtrtol gives it back its default of 7, so the step limit above sets the steps.
set xtrtol=7
save v(clk_out) v(xtop.vtune) v(xtop.fast) v(xtop.div_rst) v(xtop.vbn) v(xtop.vbnc) v(xtop.vbp)
+ v(xtop.vbpc) v(xtop.xpll.up) v(xtop.xpll.dn) i(vdd)
run
rusage time tranpoints accept rejected traniter
let idd = -i(vdd)
let vtune = v(xtop.vtune)
let fast = v(xtop.fast)
let div_rst = v(xtop.div_rst)
let vbn = v(xtop.vbn)
let vbnc = v(xtop.vbnc)
let vbp = v(xtop.vbp)
let vbpc = v(xtop.vbpc)
let up = v(xtop.xpll.up)
let dn = v(xtop.xpll.dn)
let clk_out = v(clk_out)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata lock.txt clk_out vtune idd fast div_rst vbn vbnc vbp vbpc up dn
.endc
.end
