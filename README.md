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

Every figure below comes from the schematic (nothing is drawn yet) or from the model, as marked. The runs are `signoff sim signoff/pescal.toml BENCH --corner CORNER` on this tree, except where the table says otherwise. Rows that are not met yet stand in signoff/pending with their reasons.

| Row | Limit | Result now | Source, run |
|---|---|---|---|
| (1) lock time, every corner (lock_tt at tt) | 1000 ns | not met yet: the whole circuit has not locked | schematic, lock testbench |
| (2) pretune error, mismatch | 8% | 4.3% at tt, 32.7% at ff_cold, no edge found at ss_hot and ss_cold (nominal runs, no mismatch): not met | schematic, pretune testbench |
| (3) fine-tune range up and down | 12% each | 16.0% and 27.4% at tt, 36.0% and 39.9% at ff_cold, not measured at ss_hot and ss_cold: not met | schematic, pretune testbench |
| (4) DLL delay, four starts | 0.98 to 1.02 periods | not met yet: 0.42 periods at tt, dll_start 0, because the pump's bias did not start after the supply ramp | schematic, dll testbench |
| (5) phase noise at 1 MHz | -85 dBc/Hz | no testbench yet | |
| (6) jitter, 10 kHz to 40 MHz | 5 ps | 3.5 ps at tt, 4.07 ps worst (ss_cold), with nominal array parameters | model, model testbench with its nominal fallback |
| (7) supply current at tt | 1.2 mA | not measured yet (needs lock) | schematic, lock testbench |
| PLL phase margin | 50 deg | 56.5 deg at tt, 54.8 deg worst (ff_cold), nominal array parameters | model, as row (6) |
| DLL phase margin | 60 deg | 80.7 deg at tt, 76.9 deg worst (ff_cold), nominal array parameters | model, as row (6) |
| pump buffer phase margin | 60 deg | 80.3 at tt, 72.4 worst (ss_cold) | schematic, cpbuf testbench, four corners |
| input buffer start | 200 ns | 0.95 ns at tt, 11.35 ns worst (ss_cold, input at ground) | schematic, inbuf testbench, four corners, both starts |
| sequencer bench failures and unknown outputs | 0 | 0 and 0 | Icarus, seqbench |
| sequencer flow: violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 0.468 ns, 0.048 ns | stock OpenROAD flow, slow and fast corners, 5% derate, seqflow |

The model's figures above use nominal array parameters through the model testbench's explicit fallback (PESCAL_MODEL_FALLBACK=nominal), so they are not sign-off figures. Without the fallback the model testbench fails, as it must, until it simulates the array.

The pretune testbench still sets the line to one period by a bisection of vctrl, which stands in for the DLL's steady state. At tt the line cell delays 1.042 times ten ring stages (cellratio testbench), and Kfine is 1.11 GHz/V.

Block figures that carry no row (schematic, four corners): pump up/down mismatch at most 4.15% (ss_hot), PFD reset pulse 0.2 to 0.52 ns, divider working at 1.1, 1.6 and 2.2 GHz, output buffer duty cycle 50.4 to 51.7%.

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
