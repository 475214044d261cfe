* Sequencer in Icarus through d_cosim, with kit buffers after the bridges
.subckt pescal_seqif ref div rst_n tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 dll_rst div_rst pll_rst fast vco_en locked vdd vss

* INPUT LOADS
* A flop's clock or data pin on every input. Kit buffers here cost more simulation time
* than the rest of the sequencer, so each pin is an estimated 2 fF.
cref ref vss 2f
cdiv div vss 2f
crst rst_n vss 2f
ctap1 tap1 vss 2f
ctap2 tap2 vss 2f
ctap3 tap3 vss 2f
ctap4 tap4 vss 2f
ctap5 tap5 vss 2f
ctap6 tap6 vss 2f
ctap7 tap7 vss 2f
ctap8 tap8 vss 2f
ctap9 tap9 vss 2f
ctap10 tap10 vss 2f
ctap11 tap11 vss 2f
ctap12 tap12 vss 2f
ctap13 tap13 vss 2f
ctap14 tap14 vss 2f
ctap15 tap15 vss 2f

* BRIDGES AND LOGIC
ain [ref div rst_n tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15] [d_ref d_div d_rst d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7
+ d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15] seq_adc
aseq [d_ref d_div d_rst d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14
+ d_t15] [d_dll_rst d_div_rst d_pll_rst d_fast d_vco_en d_locked] seq_logic
aout [d_dll_rst d_div_rst d_pll_rst d_fast d_vco_en d_locked] [dll_rst_a div_rst_a pll_rst_a fast_a
+ vco_en_a locked_a] seq_dac

* Delays stand for a flop's clock-to-output; the kit's 1 ns defaults would shift every edge.
* One threshold at mid-supply: between two thresholds the bridge passes x, and Verilog counts
* 0 to x and x to 1 as two rising edges, so every counter ran at twice the reference rate.
.model seq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pescal_seq.vvp"] delay=100p
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* OUTPUT DRIVERS
xodll dll_rst dll_rst_a vdd vss sg13g2_buf_2
xodiv div_rst div_rst_a vdd vss sg13g2_buf_2
xopll pll_rst pll_rst_a vdd vss sg13g2_buf_2
xofast fast fast_a vdd vss sg13g2_buf_2
xoen vco_en vco_en_a vdd vss sg13g2_buf_2
xolock locked locked_a vdd vss sg13g2_buf_2
.ends
