* Sequencer in Icarus through d_cosim, with kit buffers on both sides of the bridges
.subckt pescal_seqif ref div rst_n tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 dll_rst div_rst pll_rst fast vco_en locked vdd vss

* INPUT LOADS
* One kit buffer an input stands for the flop's clock or data pin.
xbref ref_b ref vdd vss sg13g2_buf_1
xbdiv div_b div vdd vss sg13g2_buf_1
xbrst rst_b rst_n vdd vss sg13g2_buf_1
xbt1 tap1_b tap1 vdd vss sg13g2_buf_1
xbt2 tap2_b tap2 vdd vss sg13g2_buf_1
xbt3 tap3_b tap3 vdd vss sg13g2_buf_1
xbt4 tap4_b tap4 vdd vss sg13g2_buf_1
xbt5 tap5_b tap5 vdd vss sg13g2_buf_1
xbt6 tap6_b tap6 vdd vss sg13g2_buf_1
xbt7 tap7_b tap7 vdd vss sg13g2_buf_1
xbt8 tap8_b tap8 vdd vss sg13g2_buf_1
xbt9 tap9_b tap9 vdd vss sg13g2_buf_1
xbt10 tap10_b tap10 vdd vss sg13g2_buf_1
xbt11 tap11_b tap11 vdd vss sg13g2_buf_1
xbt12 tap12_b tap12 vdd vss sg13g2_buf_1
xbt13 tap13_b tap13 vdd vss sg13g2_buf_1
xbt14 tap14_b tap14 vdd vss sg13g2_buf_1
xbt15 tap15_b tap15 vdd vss sg13g2_buf_1

* BRIDGES AND LOGIC
ain [ref_b div_b rst_b tap1_b tap2_b tap3_b tap4_b tap5_b tap6_b tap7_b tap8_b tap9_b tap10_b
+ tap11_b tap12_b tap13_b tap14_b tap15_b] [d_ref d_div d_rst d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7
+ d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15] seq_adc
aseq [d_ref d_div d_rst d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14
+ d_t15] [d_dll_rst d_div_rst d_pll_rst d_fast d_vco_en d_locked] seq_logic
aout [d_dll_rst d_div_rst d_pll_rst d_fast d_vco_en d_locked] [dll_rst_a div_rst_a pll_rst_a fast_a
+ vco_en_a locked_a] seq_dac

* Delays stand for a flop's clock-to-output; the kit's 1 ns defaults would shift every edge.
.model seq_adc adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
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
