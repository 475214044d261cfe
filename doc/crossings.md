# Crossings

The specification's rows are judged at four corners (tt, ss_hot, ss_cold and ff_cold). The crossings rerun each block's shortest testbench where the process, supply, temperature and passive corners cross in other ways, to show where a block stops working away from those four. Every figure here comes from the schematic, with no mismatch samples. The crossings are not part of CI: `make test` does not call them, and their configuration lives in crossings/ rather than signoff/, so `signoff run` never reads it.

## Conditions

| Crossing | Devices | Supply | Temperature | Passives (res, cap, hbt) | Configuration and settings |
|---|---|---|---|---|---|
| tt (reference) | tt | 1.2 V | 27 C | typical | signoff/pescal.toml, corner tt |
| ss_cold, slow and cold | ss | 1.08 V | -20 C | wcs | signoff/pescal.toml, corner ss_cold |
| ff_hot_low, fast and hot at low supply | ff | 1.08 V | 105 C | bcs | signoff/pescal.toml, corner ff_cold with `--at vdd=1.08 --at temp=105` |
| ss_bcs, slow devices with fast passives | ss | 1.08 V | 27 C | bcs | crossings/crossings.toml, corner ss_bcs |
| ff_wcs, fast devices with slow passives | ff | 1.32 V | 27 C | wcs | crossings/crossings.toml, corner ff_wcs |

The run.sp header of the ff_hot_low runs reads ff, 1.08 V and 105 C with bcs passives, so both `--at` settings took effect. crossings/crossings.toml carries only its two corners, the cells, the spice options and the benches it runs, with the same entries as signoff/pescal.toml. Because it has no specification rows, the input buffer's two starts are set there with `--at inbuf_init=0,1`, and the DLL runs from power-up with `--at dll_start=0` under both configurations.

The testbenches are inbuf, cp, cpbuf, pfd (pescal_pfd and pescal_pfd_pll), divider (pescal_div16 and pescal_tspc), vcobuf, pll_lf, cellratio (pescal_array with pescal_vcobias) and dll (the DLL loop with the sequencer in d_cosim).

## Running

```
make crossings
```

This builds the sequencer and runs crossings/run.sh, which starts the 45 runs (nine testbenches, tt and four crossings) two at a time, each with `--samples 0 -j 1 --out build/cross/BENCH.CROSSING`. crossings/table.py then reads every `name = number` line from each run's ngspice and post-script logs and writes build/cross/table.md, with the specification rows that signoff judged along the way and a list of runs that printed no figures. The target exits non-zero if any run printed no figures. A whole pass takes about 30 minutes of wall time. The dll, cellratio, pfd and divider runs take 2 to 3 minutes each, and the others less than a minute.

The figures below were made by crossings/run.sh on the cells and testbenches of commit a9211ba, and a second pass with `make crossings` at commit 7f95c57 reproduced every one of them exactly. The commits that add crossings/ change no cell or testbench. Every run finished and printed its figures, and none printed anything else.

## Where a block stops working or moves

**DLL.** It locks at tt (1.011 periods) and at ss_bcs (1.012 periods, 1.6% overshoot). It does not lock at the other three crossings.
- ss_cold: 1.058 periods at the end of the run, a miss of the DLL delay row. The line at vctrl = 0 (the reset state) already delays 0.93 periods, and cellratio puts the lock at vctrl 0.105 V, so the line has only about 7% of range left at the slow end. The delay passes one period at 331 ns and then keeps growing by 0.25% a cycle, with vctrl rising at about 0.23 mV/ns to 0.145 V at 600 ns. A run of the same deck that also saved the detector's outputs shows the detector asking for less delay (its up pulse grows from 0.54 to 1.11 ns while dn stays near the 0.5 ns reset pulse), yet vctrl keeps rising. The pump therefore adds charge near vctrl 0.1 V, which is below the 0.2 V at which the cp and cpbuf testbenches check it. A static copy of the cp testbench with its low level at 0.1 V still sinks 26.8 uA against a 30.2 uA source (40 uA pump, ss_cold), so the DC current is not what fails. A third run that saved the pump's dump node shows the dump buffer losing hold of it: dump sits 13 mV above vctrl at 301 ns and 104 mV above at 581 ns. In the cycle at 500 ns vctrl jumps up by 3.9 mV as the pulses start, when the switched source and sink nodes, which sat at the dump level, are connected to vctrl. The longer sink pulse takes back only part of that, and vctrl ends the cycle 2.3 mV higher. Our reading is that the DLL's lock point at ss_cold lies below the dump buffer's range, so the charge shared from the dump level outweighs the detector's correction.
- ff_hot_low and ff_wcs: the sequencer puts the DLL back into reset at 530 ns and 490 ns, so the run ends in the reset state (0.44 and 0.34 periods). The lock needs a small line current at ff (cellratio puts vctrl at lock at 0.72 V and 0.90 V, and the line's gain at 42 and 57 ns/V against 25 ns/V at tt). At ff_wcs the saved bias nodes show the line's PMOS diode (lvbp) rising by 18 mV between 420 and 460 ns while vctrl stayed within 9 mV of 1.08 V, and it kept rising after vctrl began to fall. The detector turned from dn to up at 445 ns (vctrl 1.087 V), and the up pulse then grew from 0.43 to 3.3 ns in three cycles while vctrl fell. Our reading is that the line's bias diodes run in weak inversion at this current and add a slow pole inside the loop, so the line overshoots and the sequencer's tap pattern goes bad twice in a row, which restarts the DLL. In the same run tap1's rising edge slowed from 0.3 to 2.5 ns over five cycles while its falling edge stayed at 0.1 ns, so the line's edges are far from symmetric there.

**Line-to-ring ratio (cellratio).** The ring at the line's lock bias is 1.635 GHz at tt (ratio error +2.2%), and 1.308 GHz (-18.2%) at ss_cold, 1.858 GHz (+16.1%) at ff_hot_low, 1.330 GHz (-16.9%) at ss_bcs and 2.130 GHz (+33.2%) at ff_wcs. The error follows the device corner and the supply and hardly the passives, since ss_cold and ss_bcs differ by only 1.3 points although their passive corners and temperatures differ. It is largest at ff with 1.32 V. These are the pretune errors that the PLL's fine range (12% each way) must absorb, and no crossing outside tt stays within 12%. We have not separated the cause. The line's and the ring's V-to-I are exact copies, so the difference lies between a line cell and a ring stage at the same bias.

**Charge pump (cp).** The pump current follows its reference, (VDD - Vgs)/R through the 340 kohm rppd, so it falls with the supply, the cold threshold and the wcs resistor. At ss_cold the 20 uA pump gives 15.1 uA and the 40 uA pump 30.2 uA, 25% below tt, more than the 20% at which we call a pump off. ss_bcs is 9% low, ff_hot_low 4.5% high and ff_wcs 7.7% high. The up/down mismatch stays within 5.1% (ff_hot_low, 0.2 V). Start-up is slow at ss: 100 ns after the supply ramp the pump gives 39% of its settled current at ss_cold and 47% at ss_bcs, against 127% at tt, and it is within 6.2% of settled 200 ns after the ramp at every crossing.

**PFD.** Both detectors pair correctly at every crossing, but the PLL detector's check (pairing_pll, and so pairing_ok) reads 0 at ss_cold and ss_bcs. Its up output rose at 25.54 ns, 40 ps past the 25.5 ns bound that the testbench allows after the reference edge, while up minus dn was 1029 ps against the expected 1000 ps. That was a bound of the testbench, not a pairing fault. The window now ends at the divider's edge (26 ns), and a rerun of the pfd testbench at ss_cold after that change gave pairing_ok 1. The table below keeps the figures of the crossing runs. The reset pulse is 518 ps at ss_cold against 306 ps at tt (+69%) and 206 ps at ff_wcs.

**Pump buffer (cpbuf).** The phase margin stays between 72.2 and 84.8 deg. At ff_hot_low the loop gain at the 40 uA pump's high level falls to 4.9 dB (9.5 dB at tt), and the dump node's offset grows to -37.8 mV (-27.1 mV at tt).

**Input buffer (inbuf).** It starts at every crossing. The first clean run of edges can begin one or two reference periods later than at tt (11.3 ns at ss_cold and 20.6 ns at ff_wcs from ground, 10.8 ns at ss_bcs from either start, against 0.95 ns at tt), well within the 200 ns row. Its current ranges from 10.1 to 21.7 uA (14.9 uA at tt).

**Divider, output buffer and PLL filter.** The divider divides correctly at 1.1, 1.6 and 2.2 GHz at every crossing. Its search finds the highest passing step at 3 GHz at ss and 6 GHz at ff (5 GHz at tt). The output buffer's delay grows to 189 ps at ss (120 ps at tt), and its duty cycle stays between 50.4% and 51.7%. The PLL filter's impedance error against its nominal parts (z_err_pct) is 9.2% to 14.1% at the crossings against 2.0% at tt. That is the passive corners themselves, not a fault. Its reset switch leaks 75.9 nA at ff_hot_low against 0.47 nA at tt, which leaves a preset error of 5.6 mV.

## Open items

- The DLL's failures at ss_cold and at ff have readings above but no fix. The scratch runs behind those readings (the cp testbench with its low level at 0.1 V, and the dll testbench saving the detector outputs, the line's bias nodes and the pump's dump node, at ss_cold and ff_wcs) were made by hand in build/. They are not part of `make crossings` and are not committed.
- No run includes mismatch, and the DLL runs cover only the power-up start (dll_start 0).

## Figures

Every figure that the testbenches printed, by block and crossing. Where a testbench prints a name more than once (bisection steps, frequency sweeps), the table gives the range and the count. Times are in seconds and currents in amperes unless the name carries a unit. The specification rows that signoff judged in these runs were inbuf_start (met at tt, ss_cold and ff_hot_low, worst 11.35 ns), cpbuf_pm (met at the same three, worst 72.2 deg) and dll_lock (met at tt, missed at ss_cold and ff_hot_low). crossings/crossings.toml carries no rows.

| Block | Figure | tt | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| inbuf | ibuf (inbuf_init=0) | -1.4867e-05 | -1.0088e-05 | -1.6592e-05 | -1.1932e-05 | -2.1675e-05 |
| inbuf | idd_ua (inbuf_init=0) | 14.867 | 10.088 | 16.592 | 11.932 | 21.675 |
| inbuf | start_level (inbuf_init=0) | 0.60004 | 0.53876 | 0.54029 | 0.53703 | 0.65531 |
| inbuf | t_start_ns (inbuf_init=0) | 0.95149 | 11.345 | 0.62086 | 10.848 | 20.619 |
| inbuf | duty_pct_start (inbuf_init=0) | 49.965 | 48.442 | 51.239 | 50.926 | 51.242 |
| inbuf | duty_pct (inbuf_init=0) | 52.331 | 51.72 | 52.202 | 51.629 | 52.92 |
| inbuf | ibuf (inbuf_init=1) | -1.4866e-05 | -1.009e-05 | -1.6592e-05 | -1.193e-05 | -2.1676e-05 |
| inbuf | idd_ua (inbuf_init=1) | 14.866 | 10.091 | 16.592 | 11.93 | 21.676 |
| inbuf | start_level (inbuf_init=1) | 0.60001 | 0.53997 | 0.53994 | 0.53843 | 0.66 |
| inbuf | t_start_ns (inbuf_init=1) | 0.8352 | 1.2104 | 0.61191 | 10.839 | 0.6351 |
| inbuf | duty_pct_start (inbuf_init=1) | 50.375 | 49.303 | 51.258 | 50.95 | 50.524 |
| inbuf | duty_pct (inbuf_init=1) | 52.331 | 51.722 | 52.202 | 51.628 | 52.92 |
| cp | iup_ua_20u_lo | 20.253 | 15.097 | 21.173 | 18.383 | 21.809 |
| cp | iup_ua_20u_mid | 20.245 | 15.091 | 21.162 | 18.376 | 21.796 |
| cp | iup_ua_20u_hi | 19.892 | 14.98 | 20.322 | 17.993 | 21.451 |
| cp | idn_ua_20u_lo | 19.762 | 14.867 | 20.118 | 17.987 | 21.242 |
| cp | idn_ua_20u_mid | 20.173 | 15.049 | 21.068 | 18.325 | 21.696 |
| cp | idn_ua_20u_hi | 20.202 | 15.064 | 21.111 | 18.345 | 21.743 |
| cp | mismatch_pct_20u_lo | 2.4578 | 1.5311 | 5.1113 | 2.1732 | 2.6317 |
| cp | mismatch_pct_20u_mid | 0.35827 | 0.27872 | 0.44331 | 0.28003 | 0.45766 |
| cp | mismatch_pct_20u_hi | -1.5481 | -0.55916 | -3.811 | -1.9377 | -1.3532 |
| cp | iup_ua_40u_lo | 40.501 | 30.193 | 42.329 | 36.763 | 43.603 |
| cp | iup_ua_40u_mid | 40.485 | 30.181 | 42.305 | 36.75 | 43.577 |
| cp | iup_ua_40u_hi | 39.769 | 29.956 | 40.602 | 35.971 | 42.879 |
| cp | idn_ua_40u_lo | 39.531 | 29.738 | 40.258 | 35.989 | 42.487 |
| cp | idn_ua_40u_mid | 40.353 | 30.115 | 42.139 | 36.668 | 43.394 |
| cp | idn_ua_40u_hi | 40.417 | 30.144 | 42.232 | 36.71 | 43.493 |
| cp | mismatch_pct_40u_lo | 2.4254 | 1.5152 | 5.0149 | 2.1274 | 2.5914 |
| cp | mismatch_pct_40u_mid | 0.3245 | 0.22194 | 0.39232 | 0.22308 | 0.42124 |
| cp | mismatch_pct_40u_hi | -1.618 | -0.62471 | -3.9375 | -2.0337 | -1.4229 |
| cp | mismatch_pct | 2.4578 | 1.5311 | 5.1113 | 2.1732 | 2.6317 |
| cp | idd_ua_20u | 42.693 | 31.308 | 45.054 | 38.301 | 46.47 |
| cp | idd_ua_40u | 62.903 | 46.385 | 66.171 | 56.658 | 68.212 |
| cp | ibias_v | 0.34763 | 0.38193 | 0.28692 | 0.37972 | 0.3156 |
| cp | start_a | 2.5689e-05 | 5.9218e-06 | 2.6654e-05 | 8.6838e-06 | 2.9475e-05 |
| cp | settle_a | 2.1102e-05 | 1.6028e-05 | 2.2172e-05 | 1.8616e-05 | 2.3023e-05 |
| cp | start_ua | 25.689 | 5.9218 | 26.654 | 8.6838 | 29.475 |
| cp | start_pct | 126.89 | 39.24 | 125.95 | 47.256 | 135.23 |
| cp | settle_pct | 104.23 | 106.21 | 104.77 | 101.31 | 105.63 |
| cpbuf | ugf_20lo | 1.6825e+07 | 1.2539e+07 | 5.5566e+06 | 1.1957e+07 | 2.0595e+07 |
| cpbuf | phu_20lo | -67.447 | -72.986 | -50.841 | -61.827 | -71.594 |
| cpbuf | g0_20lo | 17.573 | 22.294 | 10.306 | 16 | 18.689 |
| cpbuf | ugf_20mid | 3.5192e+07 | 4.0518e+07 | 2.7032e+07 | 4.3758e+07 | 2.9287e+07 |
| cpbuf | phu_20mid | -101.01 | -107.79 | -96.428 | -106.46 | -95.238 |
| cpbuf | g0_20mid | 28.047 | 29.962 | 25.51 | 28.643 | 27.755 |
| cpbuf | ugf_20hi | 7.0293e+06 | 1.1879e+07 | 3.4061e+06 | 6.0465e+06 | 8.5818e+06 |
| cpbuf | phu_20hi | -56.943 | -80.016 | -43.657 | -53.448 | -60.646 |
| cpbuf | g0_20hi | 13.415 | 20.357 | 8.8961 | 12.488 | 14.181 |
| cpbuf | ugf_40lo | 3.9576e+06 | 3.1036e+06 | 1.7329e+06 | 2.5187e+06 | 5.9134e+06 |
| cpbuf | phu_40lo | -45.397 | -58.217 | -62.983 | -54.755 | -42.883 |
| cpbuf | g0_40lo | 14.478 | 18.656 | 6.9579 | 12.741 | 15.648 |
| cpbuf | ugf_40mid | 2.3674e+07 | 3.4196e+07 | 1.6496e+07 | 3.5038e+07 | 1.7269e+07 |
| cpbuf | phu_40mid | -85.227 | -102.21 | -76.705 | -99.722 | -73.599 |
| cpbuf | g0_40mid | 26.786 | 29.355 | 24.096 | 27.87 | 26.423 |
| cpbuf | ugf_40hi | 1.5639e+06 | 5.2554e+06 | 7.7815e+05 | 1.319e+06 | 1.9535e+06 |
| cpbuf | phu_40hi | -44.568 | -53.758 | -37.469 | -43.568 | -43.806 |
| cpbuf | g0_40hi | 9.5389 | 17.04 | 4.94 | 8.4582 | 10.405 |
| cpbuf | pm_deg | 78.988 | 72.209 | 83.572 | 73.542 | 84.762 |
| cpbuf | ugf_mhz | 35.192 | 40.518 | 27.032 | 43.758 | 29.287 |
| cpbuf | dc_gain_db | 9.5389 | 17.04 | 4.94 | 8.4582 | 10.405 |
| cpbuf | offset_mv_20u_lo | 17.933 | 12.778 | 25.98 | 16.355 | 19.464 |
| cpbuf | offset_mv_20u_mid | 2.5045 | 0.45671 | 4.1843 | 0.72237 | 4.2829 |
| cpbuf | offset_mv_20u_hi | -23.034 | -17.332 | -31.009 | -27.991 | -18.494 |
| cpbuf | offset_mv_40u_lo | 25.936 | 20.359 | 35.626 | 24.369 | 27.001 |
| cpbuf | offset_mv_40u_mid | 3.4646 | 0.92029 | 5.6267 | 1.2777 | 5.6115 |
| cpbuf | offset_mv_40u_hi | -27.111 | -19.472 | -37.803 | -32.61 | -22.242 |
| pfd | c_up_rise | 1.4536e-07 | 1.4558e-07 | 1.4535e-07 | 1.4557e-07 | 1.4525e-07 |
| pfd | c_up_fall | 1.4571e-07 | 1.4614e-07 | 1.457e-07 | 1.4613e-07 | 1.455e-07 |
| pfd | c_dn_rise | 1.4539e-07 | 1.456e-07 | 1.4538e-07 | 1.456e-07 | 1.4528e-07 |
| pfd | c_dn_fall | 1.457e-07 | 1.4613e-07 | 1.457e-07 | 1.4613e-07 | 1.4549e-07 |
| pfd | d_up_rise | 1.4537e-07 | 1.4559e-07 | 1.4536e-07 | 1.4559e-07 | 1.4526e-07 |
| pfd | d_up_fall | 1.4568e-07 | 1.4611e-07 | 1.4567e-07 | 1.4611e-07 | 1.4547e-07 |
| pfd | d_dn_rise | 1.4534e-07 | 1.4555e-07 | 1.4533e-07 | 1.4555e-07 | 1.4523e-07 |
| pfd | d_dn_fall | 1.4569e-07 | 1.4612e-07 | 1.4568e-07 | 1.4611e-07 | 1.4548e-07 |
| pfd | up_ps_ref_leads | 348 | 560.1 | 350 | 558.4 | 245.9 |
| pfd | dn_ps_ref_leads | 315 | 530.6 | 316.7 | 528.9 | 211.4 |
| pfd | up_ps_fb_leads | 305.6 | 517.8 | 309.1 | 515 | 206.1 |
| pfd | dn_ps_fb_leads | 350.4 | 564.4 | 353.4 | 562.4 | 249.3 |
| pfd | lead_ps_ref_leads | 33 | 29.5 | 33.3 | 29.5 | 34.5 |
| pfd | lead_ps_fb_leads | 44.8 | 46.6 | 44.3 | 47.4 | 43.2 |
| pfd | reset_ps | 305.6 | 517.8 | 309.1 | 515 | 206.1 |
| pfd | a_dn_rise | 2.2372e-08 | 2.259e-08 | 2.2362e-08 | 2.2589e-08 | 2.2259e-08 |
| pfd | a_dn_fall | 2.5687e-08 | 2.6104e-08 | 2.5678e-08 | 2.6103e-08 | 2.5477e-08 |
| pfd | a_up_rise | 2.5379e-08 | 2.5601e-08 | 2.537e-08 | 2.56e-08 | 2.5265e-08 |
| pfd | b_dn_rise | 2.8372e-08 | 2.859e-08 | 2.8362e-08 | 2.8589e-08 | 2.8259e-08 |
| pfd | b_dn_fall | 3.5696e-08 | 3.6118e-08 | 3.5687e-08 | 3.6117e-08 | 3.5483e-08 |
| pfd | b_up_rise | 3.5382e-08 | 3.5604e-08 | 3.5372e-08 | 3.5603e-08 | 3.5267e-08 |
| pfd | e_up_rise | 2.5343e-08 | 2.5541e-08 | 2.5336e-08 | 2.554e-08 | 2.5241e-08 |
| pfd | e_up_fall | 2.6711e-08 | 2.715e-08 | 2.6698e-08 | 2.7148e-08 | 2.6489e-08 |
| pfd | e_dn_rise | 2.635e-08 | 2.6554e-08 | 2.6342e-08 | 2.6553e-08 | 2.6245e-08 |
| pfd | e_dn_fall | 2.6699e-08 | 2.7133e-08 | 2.6688e-08 | 2.7131e-08 | 2.6481e-08 |
| pfd | pll_first_up_ps | 1368.2 | 1608.4 | 1362.4 | 1607.9 | 1247.7 |
| pfd | pll_first_dn_ps | 349.44 | 578.87 | 346.11 | 578.04 | 235.84 |
| pfd | pairing_pll | 1 | 0 | 1 | 0 | 1 |
| pfd | pairing_fb_first | 1 | 1 | 1 | 1 | 1 |
| pfd | dn_extra_ps_fb_first | 3009.2 | 2996.4 | 3007.2 | 2998.9 | 3011.8 |
| pfd | pairing_ref_first | 1 | 1 | 1 | 1 | 1 |
| pfd | dn_extra_ps_ref_first | 7018.6 | 7010.3 | 7015.9 | 7013.3 | 7017.7 |
| pfd | pairing_ok | 1 | 0 | 1 | 0 | 1 |
| pfd | c_start | 0.52398 | 0.48223 | 0.45484 | 0.45625 | 0.59056 |
| pfd | c_end | 0.52088 | 0.47819 | 0.45127 | 0.45037 | 0.58985 |
| pfd | d_start | 0.47954 | 0.4426 | 0.40755 | 0.402 | 0.5519 |
| pfd | d_end | 0.47232 | 0.43183 | 0.40164 | 0.39023 | 0.54902 |
| pfd | charge_fc_ref_leads_20u | -1.0306 | -1.346 | -1.1906 | -1.9604 | -0.23807 |
| pfd | charge_fc_fb_leads_40u | -2.4087 | -3.5898 | -1.9691 | -3.9247 | -0.96203 |
| pfd | iddc | -1.1219e-05 | -9.6965e-06 | -1.0862e-05 | -9.7011e-06 | -1.3243e-05 |
| pfd | iddd | -1.2394e-05 | -1.0754e-05 | -1.1892e-05 | -1.0765e-05 | -1.4502e-05 |
| pfd | idd_ua_two_pfds | 23.613 | 20.45 | 22.754 | 20.467 | 27.745 |
| divider | trst | 6.9232e-09..8.7414e-09 (3 values) | 6.9601e-09..8.7783e-09 (3 values) | 6.9216e-09..8.7398e-09 (3 values) | 6.96e-09..8.7781e-09 (3 values) | 6.9023e-09..8.7205e-09 (3 values) |
| divider | tq1 | 7.6163e-09..9.6655e-09 (3 values) | 7.9214e-09..9.9772e-09 (3 values) | 7.6217e-09..9.6715e-09 (3 values) | 7.9231e-09..9.9796e-09 (3 values) | 7.4481e-09..9.497e-09 (3 values) |
| divider | tq2 | 1.4908e-08..2.4231e-08 (3 values) | 1.522e-08..2.4549e-08 (3 values) | 1.4915e-08..2.4238e-08 (3 values) | 1.5223e-08..2.4552e-08 (3 values) | 1.4734e-08..2.4056e-08 (3 values) |
| divider | tq6 | 4.3999e-08..8.2413e-08 (3 values) | 4.4311e-08..8.2731e-08 (3 values) | 4.4006e-08..8.242e-08 (3 values) | 4.4313e-08..8.2734e-08 (3 values) | 4.3825e-08..8.2238e-08 (3 values) |
| divider | tqfall | 1.8527e-08..3.1485e-08 (3 values) | 1.8825e-08..3.179e-08 (3 values) | 1.855e-08..3.1509e-08 (3 values) | 1.8826e-08..3.1792e-08 (3 values) | 1.8365e-08..3.1323e-08 (3 values) |
| divider | iq | -4.9243e-05..-2.4787e-05 (3 values) | -4.2969e-05..-2.1715e-05 (3 values) | -4.5214e-05..-2.2809e-05 (3 values) | -4.3019e-05..-2.1756e-05 (3 values) | -5.5608e-05..-2.7887e-05 (3 values) |
| divider | div_ok_1100 | 1 | 1 | 1 | 1 | 1 |
| divider | div_ok_1600 | 1 | 1 | 1 | 1 | 1 |
| divider | qheld | -7.2827e-06 | 0.00061285 | 3.9397e-06 | 0.00075816 | -6.1856e-06 |
| divider | q_reset_mv | -0.0072827 | 0.61285 | 0.0039397 | 0.75816 | -0.0061856 |
| divider | rst_cycles | 1.2487 | 1.687 | 1.2606 | 1.6906 | 1.0111 |
| divider | idd_ua | 35.99 | 31.466 | 33.088 | 31.513 | 40.489 |
| divider | div_ok_2200 | 1 | 1 | 1 | 1 | 1 |
| divider | div_ok | 1 | 1 | 1 | 1 | 1 |
| divider | f_max_ghz | 5 | 3 | 6 | 3 | 6 |
| vcobuf | tin | 5.9901e-09 | 6.0033e-09 | 5.9883e-09 | 6.0037e-09 | 5.9821e-09 |
| vcobuf | tin2 | 1.224e-08 | 1.2253e-08 | 1.2238e-08 | 1.2254e-08 | 1.2232e-08 |
| vcobuf | tinfall | 5.6742e-09 | 5.6859e-09 | 5.6746e-09 | 5.6856e-09 | 5.668e-09 |
| vcobuf | tinfallnext | 6.2992e-09 | 6.3109e-09 | 6.2996e-09 | 6.3106e-09 | 6.293e-09 |
| vcobuf | toutfall | 6.1113e-09 | 6.195e-09 | 6.1097e-09 | 6.195e-09 | 6.0656e-09 |
| vcobuf | toutrise | 5.7931e-09 | 5.8719e-09 | 5.7935e-09 | 5.8719e-09 | 5.7504e-09 |
| vcobuf | toutrise2 | 1.2043e-08 | 1.2122e-08 | 1.2043e-08 | 1.2122e-08 | 1.2e-08 |
| vcobuf | tdivrise | 5.7897e-09 | 5.868e-09 | 5.7896e-09 | 5.8678e-09 | 5.7476e-09 |
| vcobuf | tdivfall | 6.1102e-09 | 6.1941e-09 | 6.1083e-09 | 6.194e-09 | 6.0646e-09 |
| vcobuf | tdivrise2 | 1.204e-08 | 1.2118e-08 | 1.204e-08 | 1.2118e-08 | 1.1998e-08 |
| vcobuf | inrise | 2.6059e-11 | 3.7616e-11 | 2.4932e-11 | 3.8813e-11 | 1.9153e-11 |
| vcobuf | ibuf | -0.00013283 | -0.00011517 | -0.00012425 | -0.00011463 | -0.00015378 |
| vcobuf | duty_pct | 50.906 | 51.7 | 50.6 | 51.697 | 50.436 |
| vcobuf | div_duty_pct | 51.276 | 52.183 | 50.991 | 52.196 | 50.722 |
| vcobuf | tpd_ps | 120.02 | 188.88 | 120.13 | 188.77 | 82.951 |
| vcobuf | idd_ua | 132.83 | 115.17 | 124.25 | 114.63 | 153.78 |
| vcobuf | in_rise_ps | 26.059 | 37.616 | 24.932 | 38.812 | 19.153 |
| vcobuf | in_duty_pct | 50.539 | 50.779 | 50.204 | 50.886 | 50.261 |
| pll_lf | noise_ratio_1m | 0.99811 | 1.0893 | 0.93176 | 0.89908 | 1.0974 |
| pll_lf | noise_ratio_10m | 0.9882 | 1.0271 | 0.93822 | 0.92709 | 1.0314 |
| pll_lf | e100k | 0.19733 | 9.2089 | 14.148 | 10.826 | 9.2727 |
| pll_lf | e1m | 0.23686 | 8.3961 | 8.9521 | 10.065 | 8.7601 |
| pll_lf | e4m | 0.54416 | 7.5227 | 7.972 | 9.2161 | 8.1937 |
| pll_lf | e20m | 1.9579 | 6.614 | 6.38 | 7.3675 | 6.9109 |
| pll_lf | z_err_pct | 1.9579 | 9.2089 | 14.148 | 10.826 | 9.2727 |
| pll_lf | vcp | 0.59977 | 0.53537 | 0.54562 | 0.53919 | 0.659 |
| pll_lf | vmid | 0.59986 | 0.5362 | 0.54558 | 0.5392 | 0.65962 |
| pll_lf | vtn | 0.59972 | 0.53499 | 0.54562 | 0.53919 | 0.65872 |
| pll_lf | vtuneafter | 0.60136 | 0.53752 | 0.54787 | 0.5416 | 0.66071 |
| pll_lf | idd | -4.6845e-10 | -7.0551e-12 | -7.5903e-08 | -3.2278e-11 | -4.4832e-09 |
| pll_lf | preset_err_mv | 0.2763 | 5.0062 | 5.6217 | 0.8092 | 1.2836 |
| pll_lf | release_step_mv | 1.6401 | 2.5254 | 2.2437 | 2.4051 | 1.9951 |
| pll_lf | idd_released_na | 0.46845 | 0.0070551 | 75.903 | 0.032278 | 4.4832 |
| cellratio | vtop | 1.2797e-06..1.2137 (11 values) | 1.0803..1.1133 (11 values) | 1.08..1.0894 (11 values) | 1.0802..1.1096 (11 values) | 1.3215..1.3309 (11 values) |
| cellratio | dl | 8.5352e-09..1.3071e-08 (10 values) | 9.6464e-09..2.4238e-08 (11 values) | 6.3541e-09..1.7988e-08 (11 values) | 9.0047e-09..1.8815e-08 (11 values) | 5.1412e-09..2.0785e-08 (11 values) |
| cellratio | dline | 1e-08 | 1e-08 | 9.9997e-09 | 1e-08 | 1e-08 |
| cellratio | tring | 4.8946e-09 | 6.1159e-09 | 4.3065e-09 | 6.0174e-09 | 3.7551e-09 |
| cellratio | vctrl_lock | 0.67114 | 0.10539 | 0.71938 | 0.23509 | 0.89918 |
| cellratio | line_gain_ns_per_v | 25.042 | 9.3468 | 42.045 | 11.408 | 56.896 |
| cellratio | f_ring_ghz | 1.6345 | 1.3081 | 1.8576 | 1.3295 | 2.1304 |
| cellratio | ratio | 1.0215 | 0.81753 | 1.161 | 0.83092 | 1.3315 |
| cellratio | ratio_err_pct | 2.1535 | -18.247 | 16.099 | -16.908 | 33.151 |
| dll | delay_periods | 1.0108 | 1.0581 | 0.44161 | 1.0124 | 0.33932 |
| dll | err_c16_pct | -15.075 | 1.3761 | -16.349 | -6.8791 | -64.251 |
| dll | err_c24_pct | 0.61117 | 3.279 | -54.145 | -3.3375 | 733.99 |
| dll | err_c32_pct | 1.1441 | 5.2668 | -53.644 | 0.55431 | -66.014 |
| dll | overshoot_pct | 1.168 | 6.1203 | 0 | 1.5519 | 834.44 |
