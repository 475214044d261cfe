# Loop model

model/pescal_model.sv is a real-number model of both loops around the real sequencer (rtl/pescal_seq.sv), run in Icarus. The `model` bench (model/model_bench.sh) first simulates the blocks at its corner in ngspice, turns the results into the model's parameters, runs the model for 220 us with seeded noise, and prints:

| Figure | Meaning |
|---|---|
| jitter_ps | integrated output jitter, 10 kHz to 40 MHz, rms, from the model's ring edges (an estimate) |
| pll_pm_deg | PLL phase margin from the measured Icp, Kfine and the fitted filter |
| dll_pm_deg | DLL phase margin from the measured pump current, line gain and filter capacitor, with the bias-node pole |
| t_lock_ns | lock time as row (1) stamps it, from rst_n release |
| jitter_linear_*_ps | each noise source through the linear loop, a check on jitter_ps |
| pll_pm_kfine_spread_deg | lowest PLL margin with Kfine scaled from x0.6 to x1.3 |

Every run also prints each parameter with its source, and `fallback_parameters`, the number of parameters that did not come from a simulation.

## Blocks in the model

Time steps are 0.3125 ns (32 a reference period). Edges are placed at exact times between steps.

- Reference: 100 MHz edges with a white time error of `ref_jitter` rms on every edge. rst_n rises at 200 ns, as in the lock bench.
- Sequencer: the RTL itself. Its outputs reach the analog blocks 0.2 ns late (bridge and kit buffer).
- DLL: a tri-state detector with the start gate of pescal_pfd (ref ignored after reset until the first line edge) and its reset pulse. The pump moves vctrl by the charge of each pulse, `dV = (I_raise t_dn - I_lower t_up) / C_dll`, clipped to the rails. dll_rst holds vctrl at 0 V (minimum delay). The line sees vctrl through the replica's bias node, a single pole `bias_tau`. The line delay `D(vbias)` is a table. Each cell delays an edge by D/16 as it stands when the edge enters that cell, so a control step reaches an edge already inside the line.
- Ring: `f = 16 (1 + pretune) / D_coarse + Kfine (vtune - VDD/2)`. `1/D_coarse` follows `1/D` through the coarse filter, with the pole `coarse_fast_tau` while fast is high and the 16 kHz pole after. The ring stops while vco_en is low.
- PLL: the same detector without the start gate, held clear by pll_rst. The pump charge lands on cp each step, and the filter (cp, C1 node, vtune) moves by its exact step matrix `exp(A dt)`. pll_rst holds every node at VDD/2.
- Divider: from div_rst the first ring edge sets the output, which then toggles every 8 ring edges, 0.1 ns after the ring edge.

## Noise

ngspice devices are silent in transient, so every source is a seeded Gaussian sequence sized from a .noise result or from thermal noise. Each source has its own stream, so its draws do not change when another source changes.

| Source | Form in the model | Size |
|---|---|---|
| ring own noise and bias lines | white frequency noise: the ring phase moves by `f_m sqrt(L(f_m) dt)` cycles a step, with `f_m` = 1 MHz and L the sum of both levels | ring and bias L at 1 MHz |
| pump | a charge of rms `sqrt(S_i t_on / 2)` at the end of each up or dn pulse | S_i, the pump's output current noise at 1 MHz |
| R1 and R3 | a charge of rms `sqrt(2 k T dt / R)` through each resistor every step | fitted R, corner temperature |
| reference | white time error on every edge | `ref_jitter` |

The jitter is taken from the ring's rising edges over the last 200 us of the run, 20 us after release. A straight line is fitted through the edge times, and the time error from it goes through a Hann-windowed periodogram, integrated from 10 kHz to 40 MHz. 200 us gives bins of 5 kHz.

As a check, the same sources go through the linear loop (the PLL's open loop `G` from tools/pll_filter.py, with its half-period delay): the ring and bias lines through `|1/(1+G)|^2`, the reference and pump through `|G/(1+G)|^2` (pump noise referred to the input as `i T / Icp`, at a duty of one reset pulse a cycle), and R1 and R3 by a nodal solution of the filter to vtune. The time-domain ring and pump shares came out about 9% below the linear ones at tt, when each was run alone.

## Phase margins

The PLL margin is `crossover()` of tools/pll_filter.py with the mean of the up and down currents of the 40 uA pump, Kfine and the fitted filter. It includes the half-period sampling delay.

The DLL acts once a reference period. With the per-cycle gain `g = K_line I_cp / C_dll`, its open loop is

    L(f) = g / (exp(j 2 pi f T) - 1) / (1 + j 2 pi f bias_tau)

`K_line` is the slope of the delay table where it crosses one period. Without the bias pole the margin is `90 - asin(g/2)` degrees, 82.8 deg at g = 0.25.

## Parameters

| Parameter | Source at each corner | Nominal fallback |
|---|---|---|
| PLL pump up and down current, DLL pump raise and lower current | pescal_cp (40 uA and 20 uA), operating point with the output held at VDD/2 | none |
| PLL pump current noise | .noise of the 40 uA pump with up or dn asserted, at 1 MHz | none |
| R1, C1, C2, R3, C3 | AC of pescal_pll_lf loaded by an idle 40 uA pump and a stand-in for the fine V-to-I input, fitted from 10 kHz to 200 MHz (the fit must be within 10%) | none |
| C_dll | AC of pescal_dll_lf with an idle 20 uA pump, at 1 MHz | none |
| PLL and DLL reset pulse | pescal_pfd with its pumps and filters, fb 30 ps ahead of ref | none |
| ref_jitter | .noise of pescal_inbuf at its trip point, behind 50 ohm, over its gain at 100 MHz and the slope of a 0.4 V sine | none |
| line delay table, K_line | not yet simulated | 25 ns/V at lock, current falling linearly with vctrl |
| bias_tau | not yet simulated (AC of the replica with its real load) | 2 ns, an estimate |
| Kfine, pretune error | not yet simulated | 0.9 GHz/V, 0% |
| coarse poles | not yet simulated | 5 ns with the bypass closed (an estimate), 16 kHz after |
| ring and bias phase noise | not yet simulated (pnoise shares) | -92 and -95 dBc/Hz at 1 MHz |

The nominal values come from Pescal architecture (Loops, Noise and jitter) and the PLL loop filter note, except the two poles marked as estimates. They are used only when the bench is run with `PESCAL_MODEL_FALLBACK=nominal`. Without it, the bench fails and names the missing parameters. A failed block simulation always fails the bench.

## Results

From `signoff sim` with `PESCAL_MODEL_FALLBACK=nominal`, so 10 parameters are nominal values and the rest come from the blocks' schematics at each corner. These figures are the model's and are not a sign-off.

| Corner | jitter_ps | jitter_linear_ps | pll_pm_deg | PLL margin, Kfine x0.6 to x1.3 (deg) | dll_pm_deg | t_lock_ns | PLL Icp (uA) | ref_jitter_ps |
|---|---|---|---|---|---|---|---|---|
| tt | 3.50 | 3.86 | 56.5 | 54.0 | 80.7 | 670 | 40.4 | 0.91 |
| ss_hot | 4.00 | 4.34 | 57.9 | 55.5 | 83.4 | 850 | 31.5 | 1.49 |
| ss_cold | 4.07 | 4.41 | 58.3 | 56.3 | 83.7 | 880 | 30.1 | 1.17 |
| ff_cold | 3.09 | 3.50 | 54.8 | 52.2 | 76.9 | 520 | 51.9 | 0.73 |

- The stretch jitter of 2.5 ps is missed at every corner. The ring and bias lines alone give 3.2 to 3.5 ps in the linear estimate.
- The pump current follows the supply (its reference is a resistor from VDD), so the DLL per-cycle gain runs from 0.16 (ss_cold) to 0.33 (ff_cold) and the lock time with it.
- C2 fits at about 0.3 pF against 0.2 pF drawn, because the pump's output switches and the buffer input sit on cp. It costs about 2 deg of PLL margin against the filter note.

## Not modelled

- Flicker noise of the ring, the pump and the reference buffer. The pump noise is its level at 1 MHz, which is about ten times its power at 10 MHz.
- Noise of the divider, the detectors and the DLL (the DLL reaches the ring only through the 16 kHz coarse filter).
- Pump current against output voltage, and the charge sharing and injection of its switches.
- The ring's enable charge step on the coarse lines (about 25 mV) and the preset divider's 20 ns settling on the PLL filter.
- Duty cycle of the reference, the line's mismatch and any tap other than its timing.
- The top-level wiring is assumed: the PLL detector is held clear by pll_rst and has no start gate.

## Running

    PESCAL_MODEL_FALLBACK=nominal signoff sim signoff/pescal.toml model --corner tt

The run folder keeps the block decks and logs, params.json (every value with its source), model_params.svh, model.log (sequencer events) and vco_edges.txt (rising ring edges in ns). A corner takes about a minute on one core, half of it the detector transient. The measurement code is tested by `python3 -m pytest -q tests/test_model.py tests/test_model_blocks.py tests/test_model_bench.py`.
