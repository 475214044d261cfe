# Pescal

Pescal is a 1.6 GHz clock generator for the core clock of a small processor or accelerator, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 105 C). It multiplies a 100 MHz reference by 16 with a ring oscillator that a delay-locked loop tunes before the PLL acts.

A DLL locks a line of 16 current-starved cells to one reference period, so each cell delays 625 ps. The five-stage ring is built from the same unit cell, ten units a stage, and its bias is a copy of the line's replica bias. A line cell carries dummy devices up to a ring stage's capacitance on every node, so every current in the line is a tenth of the ring's on the same capacitance and the ring lands near ten times the line's speed at every corner. The PLL (divide by 16, third-order passive filter) then trims only a small fine-tune branch of the ring, which keeps its VCO gain low.

```
ref_in ─inbuf─ref─┬────────────────► dll pfd ─ dll cp ─ dll filter ─vctrl──┐
                  │                       ▲                                ▼
                  ├─► line (16 cells) ────┘ tap16            replica bias (line diodes)
                  │       taps 1-15 ──► sequencer ◄── div          │ copy current
                  │                                                ▼
                  │                  vcobias: ring diodes, filters, fine V-to-I ◄─ vtune
                  │                                                ▼
                  └─► pll pfd ─ pll cp ─ pll filter ─vtune   ring (5 x 10 units) ─ vcobuf ─► clk_out
                          ▲                                                          │
                          └──────────────── div16 (4 TSPC, reset) ◄──────────────────┘
```

## Ports

| Port | Direction | Use |
|---|---|---|
| ref_in | in | 100 MHz sine, AC coupled (0.8 V peak-to-peak behind 50 ohm in every testbench) |
| rst_n | in | reset, active low, CMOS levels |
| clk_out | out | 1.6 GHz clock, drives one sg13g2_buf_16 |
| locked | out | high while both loops are locked |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

Every figure below comes from the schematic; the array is drawn (layout/array.py) only for the former unit, so the benches simulate the schematic. "The whole run" is one `signoff run signoff/pescal.toml` in a fresh clone of commit 2d0e0e1 (schematic, all four corners, eight mismatch samples where the row asks for them); its table is build/signoff/pescal/spec/table.md there, and CI makes the same run. Other runs are `signoff sim signoff/pescal.toml BENCH --corner CORNER` on the same tree, nominal. Rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | Result now | Source, run |
|---|---|---|---|
| (1) lock time, every corner (lock_tt at tt) | 1000 ns | 830 ns at tt, 700 ns at ff_cold; ss_hot and ss_cold do not lock in 1.4 us (the fine line's slow doublet, failure notes) | schematic, lock testbench, the whole run |
| (2) pretune error, eight mismatch samples | 8% | worst sample 8.5% at tt (nominal 3.5%), 2.7% at ss_hot, 5.3% at ss_cold, 10.2% at ff_cold | schematic, pretune testbench, the whole run |
| (3) fine-tune range up and down | 12% each | up 54 to 61% at tt, 96 to 109% at ff_cold, 8.8 to 11.2% at ss_hot, 11.3 to 18.0% at ss_cold; down 25% at tt, 43 to 45% at ff_cold, 2.0 to 2.7% at ss_hot, 7.7 to 10.3% at ss_cold; Kfine 1.30 to 1.33, 0.22 to 0.26, 0.60 to 0.74 and 2.04 to 2.08 GHz/V | schematic, pretune testbench, the whole run |
| (4) DLL delay, four starts | 0.98 to 1.02 periods | 0.992 to 0.994 at tt and 0.995 at ff_cold from all four starts; ss_hot 0.989 to 0.994 and ss_cold 0.989 to 0.991 except after the pull to ground (0.964 and 0.975) | schematic, dll testbench, the whole run |
| (5) phase noise at 1 MHz | -85 dBc/Hz | -90.0 dBc/Hz at tt (ring NMOS units 71%), -94.9 at ss_hot, -94.7 at ss_cold, -86.7 at ff_cold (ring NMOS 51%, PMOS 10%) | schematic, pnoise testbench (an estimate from .noise), the whole run |
| (6) jitter, 10 kHz to 40 MHz | 5 ps | not measured by the model yet; a hand estimate from the ring's noise is in doc/jitter.md | hand arithmetic on the pnoise figures |
| (7) supply current at tt | 1.2 mA | 0.925 mA over the 16 cycles after lock, of which 0.095 mA is the sequencer's (a DC source in the lock testbench, from the seqcurrent testbench) | schematic, lock testbench, the whole run; sequencer from its synthesised netlist, seqcurrent testbench at tt |
| control ripple (stretch) | 2 mV | 1.97 mV at tt, 1.71 mV at ff_cold | schematic, lock testbench, the whole run |
| PLL phase margin | 50 deg | not measured, as row (6) | model |
| DLL phase margin | 60 deg | not measured, as row (6) | model |
| pump buffer phase margin | 60 deg | 72.2 deg worst (ss_cold), 78.0 to 80.8 deg elsewhere | schematic, cpbuf testbench, the whole run |
| input buffer start | 200 ns | 0.95 ns at tt, 11.35 ns worst (ss_cold, input at ground) | schematic, inbuf testbench, the whole run |
| sequencer bench failures and unknown outputs | 0 | 0 and 0, with 2 listed misses (the taps are not sampled in LOCKED) | Icarus, seqbench |
| sequencer flow: violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 0.525 ns, 0.048 ns | stock OpenROAD flow, slow and fast corners, 5% derate, seqflow, the whole run |

Design checks (schematic, nominal, on commit 2d0e0e1): at the line's lock bias the line cell delays 0.986 (tt), 1.012 (ss_hot), 1.0005 (ss_cold) and 0.985 (ff_cold) times ten ring stages on steady 100 MHz edges (cellratio testbench); the fine current is 1.011, 1.006, 1.005 and 1.009 times a coarse unit at mid vtune (ringbias testbench). The DLL's per-cycle gain, from the dll testbench's own line gain and pump current, is 0.31 to 0.36 at tt, 0.41 to 0.46 at ff_cold, but 0.03 to 0.05 at ss_hot and 0.03 to 0.09 at ss_cold, where the line is near its top speed. Of the rail starts, the pull to VDD (dll_start 2) is caught by the tap check and restarts through RESET at every corner (one dll_rst pulse); the pull to ground (dll_start 3) restarts through RESET at tt and ff_cold and recovers from the rail at ss. Each block's testbench at the crossings of process, supply, temperature and passives is in doc/crossings.md (`make crossings`, outside CI), still for the former unit.

The lock testbench runs trap at reltol 1e-3 with 15 ps steps: at tt it took 24.6 CPU minutes and locked at the same 760 ns as trap at reltol 1e-4 (41.3 CPU minutes), on the tree before the last fine V-to-I changes. The frequency testbenches (pretune, cellratio, pnoise) keep reltol 1e-4.

## Running it

Two commands do all the set-up on a fresh machine:

```
make lock     # whole circuit at typical: prints the lock time, writes build/lock_tt.png
make test     # pytest, then signoff run on every configuration in signoff/
```

`make bench BENCH=cellratio CORNER=ss_hot` runs one testbench at one corner while designing.

The project needs the `signoff` command, which is installed on the machine together with ngspice 45 (with d_cosim), Icarus Verilog, OpenROAD-flow-scripts and the IHP SG13G2 PDK under PDK_ROOT. `signoff run signoff/pescal.toml` judges the project against the specification's locked limits, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, each with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; pescal_top.spice and the other levels above the leaves are included by the testbenches |
| rtl/ | the start-up sequencer and lock detector, and its d_cosim wrapper |
| benches/ | ngspice testbenches, one a sign-off figure or design check |
| pescal/ | Python measurements behind the testbenches |
| tb/, flow/ | the sequencer's Icarus testbench and its stock OpenROAD flow run |
| tools/ | set-up and the PLL filter arithmetic |
| tests/ | pytest tests, planted faults (tests/faults) and project-written inputs (tests/cases) |
| doc/ | design review, design failures, PLL filter note |
