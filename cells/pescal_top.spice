.include $ROOT/cells/pescal_seqif.spice
.include $ROOT/cells/pescal_div16.spice

* PHASE-LOCKED LOOP
.subckt pescal_pll ref div pll_rst vtune vdd vss
xpfd ref div pll_rst up upb dn dnb vdd vss pescal_pfd_pll
xcp up upb dn dnb cp ibias vdd vss pescal_cp icp=40u
xfilter cp vtune pll_rst vdd vss pescal_pll_lf
ccp cp vss 20f  $ estimated wire load
.ends pescal_pll

* DELAY-LOCKED LOOP
.subckt pescal_dll ref tap16 dll_rst vctrl vbn vdd vss ratio=0.5
* The line is short while its output leads, so the detector's dn raises vctrl.
* The pump carries half a unit current, so the per-cycle gain (line gain times pump current over
* the filter capacitor) stays between about 0.1 and 0.4 while the unit current moves 3.5 times
* over the corners. One copy of the unit feeds the pump, so each output unit carries a quarter.
xpfd ref tap16 dll_rst up upb dn dnb vdd vss pescal_pfd
xcp dn dnb up upb vctrl vbn vdd vss pescal_cp_copy ratio={ratio} copies=1
xfilter vctrl dll_rst vdd vss pescal_dll_lf
cvctrl vctrl vss 10f  $ estimated wire load
.ends pescal_dll

* WHOLE IP
.subckt pescal_top ref_in rst_n clk_out locked vdd vss
xinbuf ref_in ref vdd vss pescal_inbuf
cref ref vss 30f  $ estimated wire load, reference to the line, detectors and sequencer

xdll ref tap16 dll_rst vctrl vbn vdd vss pescal_dll
xarray ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ vctrl vco_en ring vbn vbp vbnc vbpc vbnf vbpf vdd vss pescal_array
xvcobias vbp vbn vtune fast vbpc vbnc vbpf vbnf vdd vss pescal_vcobias

xvcobuf ring clk_out divclk vdd vss pescal_vcobuf
xdivider divclk div_rst div vdd vss pescal_div16
xpll ref div pll_rst vtune vdd vss pescal_pll

xseq ref div rst_n tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ dll_rst div_rst pll_rst fast vco_en locked vdd vss pescal_seqif
.ends pescal_top
