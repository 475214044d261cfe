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

Every figure below comes from the schematic (nothing is drawn yet) or from the model, as marked. The runs are `signoff sim signoff/pescal.toml BENCH --corner CORNER` on this tree at tt, nominal (no mismatch samples), except where the table says otherwise. "The last whole run" is one `.ci/run` in a fresh clone of the tree just before the mid-supply tie went in (it changes the lock, not the pretune figures). The whole `signoff run` at every corner is made by CI, and its table (build/signoff/pescal/spec/table.md) holds the corner figures. Rows that are not met yet stand in signoff/pending with their reasons.

| Row | Limit | Result now | Source, run |
|---|---|---|---|
| (1) lock time, every corner (lock_tt at tt) | 1000 ns | 730 ns at tt (ring 1.658 GHz 20 ns after release, first PLL pump pulse 1.09 ns up); the other corners not closed | schematic, lock testbench |
| (2) pretune error, mismatch | 8% | 2.1% at tt (nominal); 14.5% at ss_hot, 18.3% at ss_cold and 26.6% at ff_cold in the last whole run, so the corners are not closed | schematic, pretune testbench |
| (3) fine-tune range up and down | 12% each | 15.8% and 28.9% at tt, Kfine 1.64 GHz/V (fast low); at least 16.6% and 25.8% at the other corners in the last whole run | schematic, pretune testbench |
| (4) DLL delay, four starts | 0.98 to 1.02 periods | 1.011 periods at tt from power-up (dll_start 0); the other starts and corners not closed | schematic, dll testbench |
| (5) phase noise at 1 MHz | -85 dBc/Hz | -76.4 dBc/Hz at tt, an estimate from .noise: fine branch 74%, coarse lines 14%, ring NMOS paths 11% (run before the fine V-to-I's mirror was made smaller) | schematic, pnoise testbench |
| (6) jitter, 10 kHz to 40 MHz | 5 ps | not measured: the model bench has no simulated array parameters yet | model |
| (7) supply current at tt | 1.2 mA | 0.515 mA over the 16 cycles after lock, without the sequencer, which runs in d_cosim and draws no current there | schematic, lock testbench |
| PLL phase margin | 50 deg | not measured, as row (6) | model |
| DLL phase margin | 60 deg | not measured, as row (6) | model |
| pump buffer phase margin | 60 deg | at least 72.2 deg over the four corners | schematic, cpbuf testbench, four corners, with the pump's start-up branches |
| input buffer start | 200 ns | 0.95 ns at tt, 11.35 ns worst (ss_cold, input at ground), before the PLL's detector changed | schematic, inbuf testbench, four corners, both starts |
| sequencer bench failures and unknown outputs | 0 | 0 and 0 | Icarus, seqbench |
| sequencer flow: violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 0.470 ns, 0.049 ns | stock OpenROAD flow, slow and fast corners, 5% derate, seqflow |

Design checks at tt (schematic): the line cell delays 1.054 times ten ring stages (cellratio testbench, before the V-to-I resistor went from 39 to 50 kohm), the DLL pump comes up to 127% and 104% of its settled current 100 and 200 ns after a supply ramp (cp testbench), and the PLL's detector answers the divider's release with a 1.37 ns up pulse against a 0.35 ns dn pulse (pfd testbench).

The DLL and lock testbenches run trap integration at reltol 1e-3, which at tt gave a DLL delay within 0.3% of a period of gear at reltol 1e-4 in a third of the CPU time. The frequency testbenches (pretune, cellratio, pnoise) keep reltol 1e-4.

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
