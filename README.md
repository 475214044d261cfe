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

Every figure below comes from the schematic or from the model, as marked; the array is drawn (layout/array.py, DRC clean and matching in LVS) but its extracted netlist misses its own ratio row, so the benches still simulate the schematic. The runs are `signoff sim signoff/pescal.toml BENCH --corner CORNER` on this tree at tt, nominal (no mismatch samples), except where the table says otherwise. "The last whole run" is one `.ci/run` in a fresh clone of c3fcfcf (exit 0, SIGNOFF OPEN for both configurations, 68 min 22 s of wall time on 8 cores). The whole `signoff run` at every corner is made by CI, and its table (build/signoff/pescal/spec/table.md) holds the corner figures. Rows that are not met yet stand in signoff/pending with their reasons.

| Row | Limit | Result now | Source, run |
|---|---|---|---|
| (1) lock time, every corner (lock_tt at tt) | 1000 ns | 980 ns at tt (ring 1.742 GHz 20 ns after release, first PLL pump pulse 0.92 ns up); 570 ns at ss_hot in the last whole run; ss_cold and ff_cold missed | schematic, lock testbench |
| (2) pretune error, mismatch | 8% | 0.5% at tt (nominal); 20.2% at ss_cold and 24.7% at ff_cold; the replica does not track the corners (doc/failures.md) | schematic, pretune testbench |
| (3) fine-tune range up and down | 12% each | 18.9% and 28.1% at tt, Kfine 1.32 GHz/V (fast low); 17.1% and 33.3% at ss_cold, 49.6% and 39.8% at ff_cold (Kfine 4.0) | schematic, pretune testbench |
| (4) DLL delay, four starts | 0.98 to 1.02 periods | 1.011 periods at tt from power-up (dll_start 0); the other starts and corners not closed | schematic, dll testbench |
| (5) phase noise at 1 MHz | -85 dBc/Hz | -85.85 dBc/Hz at tt (ring NMOS units 82%, fine branch 9%), -87.44 at ss_hot and -87.20 at ss_cold in the last whole run, -76.80 at ff_cold, an estimate from .noise | schematic, pnoise testbench |
| (6) jitter, 10 kHz to 40 MHz | 5 ps | not measured: the model bench has no simulated array parameters yet | model |
| (7) supply current at tt | 1.2 mA | 0.776 mA over the 16 cycles after lock, of which 0.247 mA is the sequencer's (a DC source in the lock testbench, from the seqcurrent testbench) | schematic, lock testbench; sequencer from its synthesised netlist on the kit's cells, seqcurrent testbench at tt |
| PLL phase margin | 50 deg | not measured, as row (6) | model |
| DLL phase margin | 60 deg | not measured, as row (6) | model |
| pump buffer phase margin | 60 deg | at least 72.2 deg over the four corners | schematic, cpbuf testbench, four corners, with the pump's start-up branches |
| input buffer start | 200 ns | 0.95 ns at tt, 11.35 ns worst (ss_cold, input at ground), before the PLL's detector changed | schematic, inbuf testbench, four corners, both starts |
| sequencer bench failures and unknown outputs | 0 | 0 and 0 | Icarus, seqbench |
| sequencer flow: violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 0.470 ns, 0.049 ns | stock OpenROAD flow, slow and fast corners, 5% derate, seqflow |

Design checks (schematic): at the line's lock bias the line cell delays 1.02 times ten ring stages at tt, 0.855 at ss_hot, 0.818 at ss_cold and 1.265 at ff_cold (cellratio testbench); the cellmode testbench traces that spread to the cell's rest time between edges (doc/failures.md). The fine lines lag vtune by 0 and 9 deg at 5 MHz (ringbias testbench, tt). The DLL pump comes up to 127% and 104% of its settled current 100 and 200 ns after a supply ramp (cp testbench, tt), and the PLL's detector answers the divider's release with a 1.37 ns up pulse against a 0.35 ns dn pulse (pfd testbench, tt). Each block's testbench at the crossings of process, supply, temperature and passives is in doc/crossings.md (`make crossings`, outside CI).

The DLL and lock testbenches run trap integration at reltol 1e-3, which at tt gave a DLL delay within 0.3% of a period of gear at reltol 1e-4 in a third of the CPU time. The frequency testbenches (pretune, cellratio, pnoise) keep reltol 1e-4. The pretune testbench finds the line's lock point by halving and then false position, and runs the ring with steps of at most 5 ps: at tt it took 181 CPU seconds against 427 before, with the error 0.47% against 0.50%.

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
