Pescal DLL lock from power-up, from a rail, and after a disturbance

.include $ROOT/cells/pescal_top.spice
.csparam dll_start = {dll_start}
.param pump_ratio=0.5  $ pescal_dll's default, set here for the probe too and for sweeps

* SUPPLY AND RESET
* rst_n is released soon after the supply is up to keep the run short.
vdd vdd 0 pwl(0 0 50n {vdd})
vdrive vdrive 0 {vdd}
vrstsrc rst_src 0 pwl(0 0 80n 0 80.05n {vdd})
xrstdrv rst_n rst_src vdrive 0 sg13g2_buf_2

* REFERENCE
* 100 MHz sine, 0.8 V peak-to-peak behind 50 ohm
vref ref_src 0 sin(0 0.4 100meg)
rref ref_src ref_in 50
xinbuf ref_in ref vdd 0 pescal_inbuf
cref ref 0 20f  $ estimated wire load of the reference

* DLL, ARRAY AND RING BIAS
* The PLL is left out, so vtune sits at mid-supply.
xdll ref tap16 dll_rst vctrl vbn vdd 0 pescal_dll ratio={pump_ratio}
xarray ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ vctrl ring_en ring vbn vbp vbnc vbpc vbnf vbpf vdd 0 pescal_array
* The ring is held off to save CPU time. The lock testbench runs it with the line locked.
rring_en ring_en 0 1k
xvcobias vbp vbn vtune fast vbpc vbnc vbpf vbnf vdd 0 pescal_vcobias
vtune vtune_src 0 {vdd/2}
rtune vtune_src vtune 10k
xvcobuf ring clk clkdiv vdd 0 pescal_vcobuf
xclkload clk_tree clk vdd 0 sg13g2_buf_16

* SEQUENCER
* No divider here, so the sequencer waits in RELEASE once the DLL has locked.
xseq ref 0 rst_n tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ dll_rst div_rst pll_rst fast vco_en locked vdd 0 pescal_seqif

* PUMP CURRENT PROBE
* A second copy of the DLL's pump on the same vbn, with up held on and its output held at vctrl,
* reads the current that the loop's pump carries. Its gates add about 0.1 pF to vbn.
xprobeon probe_on 0 vdd 0 sg13g2_inv_1
xprobeoff probe_off probe_on vdd 0 sg13g2_inv_1
xprobe probe_on probe_off probe_off probe_on probe_out vbn vdd 0 pescal_cp_copy ratio={pump_ratio} copies=1
vprobe probe_out probe_held 0
eprobe probe_held 0 vctrl 0 1

* DISTURBANCE
* dll_start 2 and 3 pull vctrl to VDD or to ground for 50 ns at 600 ns, from lock, with a kit transistor.
vpullp pullp_gate 0 pwl(0 {vdd} 600n {vdd} 600.1n {dll_start == 2 ? 0 : vdd} 650n {dll_start == 2 ? 0 : vdd} 650.1n {vdd})
vpulln pulln_gate 0 pwl(0 0 600n 0 600.1n {dll_start == 3 ? vdd : 0} 650n {dll_start == 3 ? vdd : 0} 650.1n 0)
xpullp vctrl pullp_gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpulln vctrl pulln_gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* START STATE
* dll_start 1 starts the filter at VDD while the supply comes up.
.ic v(vctrl)={dll_start == 1 ? vdd : 0}

* INTEGRATION
* The loop sets the delay, so trap at reltol 1e-3 serves here: at tt from power-up it ends
* within 0.3% of a period of gear at reltol 1e-4, in a third of the time.
.option method=trap reltol=1e-3

.control
set num_threads=1
save v(ref) v(tap1) v(tap2) v(tap16) v(dll_rst) v(vctrl) v(xdll.up) v(xdll.dn) v(pullp_gate) v(pulln_gate) v(vdd) vprobe#branch
* The ring is off, so the line's slow edges set the step.
if dll_start > 1.5
  tran 50p 1.2u
else
  tran 50p 600n
end
let ref = v(ref)
let tap1 = v(tap1)
let tap2 = v(tap2)
let tap16 = v(tap16)
let dll_rst = v(dll_rst)
let vctrl = v(vctrl)
* The detector's dn drives the pump's up input, so it raises vctrl.
let raise = v(xdll.dn)
let lower = v(xdll.up)
let pull = v(pulln_gate) + v(vdd) - v(pullp_gate)
let probe = i(vprobe)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata dll.txt ref tap1 tap2 tap16 dll_rst vctrl raise lower pull probe
.endc
.end
