# PLL loop filter

The PLL filter (pescal_pll_lf) is a third-order passive network on the pump output. The pump node cp carries C2 to ground and R1 in series with C1 to ground. vtune is taken from cp through R3, with C3 to ground. Resistors are rppd and capacitors cap_cmim.

| Part | Value | Device | Note |
|---|---|---|---|
| R1 | 12 kohm | rppd w=1u l=46.4u | zero at 1.02 MHz with C1 |
| C1 | 13 pF | cap_cmim 93u x 93u | 8650 um2, most of the area |
| C2 | 0.2 pF | cap_cmim 11.5u x 11.5u | about C1/65 |
| R3 | 10 kohm | rppd w=1u l=38.7u | |
| C3 | 0.2 pF | cap_cmim 11.5u x 11.5u | pole at 80 MHz with R3 |

The gate load of the fine V-to-I input adds to C3. At 0.2 pF a load of 40 fF moves the R3 C3 pole to 66 MHz and costs 1.2 deg of margin (model, Kfine 0.9 GHz/V).

## Loop arithmetic

tools/pll_filter.py works the loop as a linear continuous-time model: Icp/2pi into the filter's transimpedance to vtune, Kfine, divide by 16, and a delay of half a reference period (5 ns) for the sampling of the PFD. The delay costs 8.1 deg at 4.5 MHz. Settling is the response to an 8% VCO frequency step. A 16-reference-cycle window starts every reference period after release, and the settling time is the end of the first window after which every window averages within 0.1% of 1.6 GHz. The lock budget leaves 520 ns of acquisition before that window starts, so the limit is 680 ns after release.

The margin is checked over Kfine x0.6 to x1.3 and settling over x0.7 to x1.3 (the fine V-to-I holds Kfine within 30%). In both spreads every passive takes -10% and +10% on its own, which is harsher than a die, where the resistors move together and the capacitors move together. The die case is printed as well. Icp is held at 40 uA.

Figures from `python3 tools/pll_filter.py` (model), Kfine 0.9 GHz/V:

| Filter | Crossover (MHz) | Margin (deg) | Worst margin (deg), own / die | Settled (ns) | Worst settling (ns) |
|---|---|---|---|---|---|
| Plan: R1 10k, C1 20p, C2 0.5p | 3.50 | 60.0 | 54.0 / 55.6 | 650 | 790 |
| Review: R1 10k, C1 14p, C2 0.35p | 3.58 | 56.6 | 47.4 / 48.9 | 510 | 740 |
| Chosen: R1 12k, C1 13p, C2 0.2p | 4.24 | 58.8 | 52.5 / 54.0 | 540 | 640 |

All three use R3 10 kohm and C3 0.2 pF. The plan's filter is slow at low Kfine. With Kfine 30% low and R1 and C1 10% high it settles at 790 ns, about 110 ns late, which agrees with the review's 1095 ns against 1000 ns for the whole circuit. Cutting C1 to 14 pF alone does not mend that, because the worst case is then set by the crossover itself (2.4 MHz at Kfine x0.7), and it loses 7 deg of margin. Raising R1 to 12 kohm lifts the crossover, and a smaller C2 gives back the margin lost to the higher crossover.

The chosen filter over the range of Kfine still open (the array's measured value is not in yet):

| Kfine (GHz/V) | Crossover (MHz) | Margin (deg) | Worst margin (deg), own / die | Worst settling (ns) |
|---|---|---|---|---|
| 0.8 | 3.80 | 59.1 | 51.2 / 52.6 | 690 |
| 0.9 | 4.24 | 58.8 | 52.5 / 54.0 | 640 |
| 1.0 | 4.67 | 58.2 | 51.3 / 52.8 | 630 |

The peak phase error of the linear model stays under 2.5 rad, so the 8% step causes no cycle slip in it.

## What is met and what is not

- The nominal crossover is within 3.5 to 4.8 MHz for Kfine 0.8 to 1.0 GHz/V.
- The plan's aim of 57 deg over the whole spread is not met by any filter we tabulated, the plan's own included (54.0 deg). The chosen filter keeps 51.2 deg or more, against the 50 deg of the specification's PLL margin row, which is judged at each corner with the measured Kfine rather than over this spread.
- Settling is within 680 ns at Kfine 0.9 and 1.0 GHz/V. At 0.8 GHz/V the worst case (Kfine x0.7, 0.56 GHz/V) settles at 690 ns, 10 ns late. If the measured Kfine is near 0.8 GHz/V, R1 should go to 13 kohm (`--kfine 0.8e9 --r1 13e3` gives a worst settling of 680 ns and a worst margin of 53.4 deg).
- The script's model does not include the pump's own current spread or its output resistance.

## Preset and release

While rst is high, an rhigh divider (two 3 kohm halves) drives the C1 node to VDD/2. It is cut at both rails by an NMOS and a PMOS switch, so after release it draws only leakage. The tap is tied to the C1 node permanently. A pass gate at VDD/2 measured over 100 kohm a micron at ss_cold (1.08 V, -20 C), too weak to preset 13 pF in time, so no switch sits on a filter node. cp and vtune follow the C1 node through R1 and R3 within about 5 ns. By hand, the divider's time constant on C1 is about 20 ns at tt and 30 ns at ss_cold, where rhigh is 25% high.

The switches' charge and the skew between them land on C1, which is what keeps the release step small. Most of the step comes from the PMOS switch (18 um), which is three times wider than the NMOS to give both the same on-resistance.

Figures from benches/pll_lf.sp (schematic). Power-up ramp of 10 ns, rst high for 160 ns after the ramp, which is the shortest reset the sequencer gives (RESET, ACQUIRE and SETTLE at their minimum counts):

| Corner | Z error from cp (%) | Preset error (mV) | Release step on vtune (mV) | Current after release (nA) |
|---|---|---|---|---|
| tt | 2.0 | 0.3 | 1.6 | 0.5 |
| ss_hot | 9.7 | 0.7 | 2.0 | 1.7 |
| ss_cold | 9.2 | 5.0 | 2.5 | 0.007 |
| ff_cold | 10.8 | 2.0 | 1.6 | 0.6 |

- The impedance error is the largest of 0.1, 1, 4 and 20 MHz against the formula with nominal values. At tt it is the estimated vtune load and the resistors' parasitic capacitance. At the other corners it is the kit's passive spread (rppd and cap_cmim about 10% each way), which the loop arithmetic above assumes.
- At ss_cold the preset is still settling after 160 ns, and part of the 2.5 mV release step is that settling. From power-up the reset lasts longer, since rst_n alone is held for 200 ns in the lock bench.
- At ff_cold the tap sits 2 mV high, since the PMOS switch is relatively stronger there.
- The bench's noise analysis gives 0.89 to 1.11 times the thermal noise of ideal R1 and R3 at vtune (1 and 10 MHz), so the rppd models are noisy in simulation. The spread follows the corners' resistance.

The bench loads vtune with a PMOS input stand-in (4 um / 0.5 um) and cp with an off PMOS and NMOS in place of the pump's output switches, since the fine V-to-I and the pump are separate blocks.
