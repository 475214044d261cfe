# Design failures

Each entry is a failure met while building Pescal, with its cause and its fix.

## Sequencer: reset recovery at the strobe flops

- What failed: the stock flow reported -0.07 ns of recovery slack at the divider phase flop.
- Cause: its reset came off on a reference edge, 0.625 ns before its own clock (tap 1).
- Fix: the strobe flops take a reset that comes off on the reference's falling edge.

## Sequencer: watchdog sampled on the divider's own edge

- What failed: no simulation failed, but at lock the divider samples the reference toggle at the instant it changes.
- Cause: the toggle flop ran on the rising reference edge, which is where the PLL puts the divider edge.
- Fix: the toggle flop runs on the falling reference edge, half a period away.

## Charge pump: mismatch at the bottom of the range

- What failed: up/down mismatch of 16% at 0.2 V.
- Cause: with single long devices the sink entered triode at 0.185 V, or strong DIBL in weak inversion.
- Fix: self-cascode sources and sinks and a wider NMOS switch, at most 4.2% over the corners. A 0.5 um top device raised it back to 6.4%, so the top device stays at 1 um.

## Dump buffer: no loop gain at ss_hot

- What failed: the buffer's phase margin could not be measured at ss_hot because its loop gain stayed under 0 dB.
- Cause: its bias devices did not match the pump's self-cascode unit, so the tails ran at 0.3 to 1 uA.
- Fix: bias devices copied from the unit, one unit a tail.

## PFD: reset pulse too long

- What failed: an 830 ps reset pulse at tt.
- Cause: four long-channel delay stages.
- Fix: two minimum inverters, 0.2 to 0.52 ns over the corners.

## Pump charge measurement swamped by the dump node

- What failed: the static charge figure moved with the measurement window.
- Cause: after the first whole-period comparison the dump node rails and recovers slowly.
- Fix: buffer tails at 2.5 uA, dump capacitor cut from 0.39 to 0.1 pF, and the window moved to 100 to 160 ns.

## PLL filter: slow settling at low Kfine

- What failed: the plan's filter (C1 20 pF) settled in 790 ns with Kfine 30% low and R1 and C1 10% high, and C1 of 14 pF still took 740 ns (model).
- Cause: the crossover sits too low at low Kfine.
- Fix: R1 12 kohm, C1 13 pF, C2 0.2 pF.

## PLL filter: preset switches too weak

- What failed: a pass gate at VDD/2 measured 117 kohm a micron at ss_cold, too weak to preset 13 pF, and 4 kohm divider halves left the filter 15.9 mV off after 160 ns.
- Cause: neither device of a pass gate has overdrive at mid-supply and 1.08 V.
- Fix: the divider tap is tied to the C1 node and cut at both rails, with 3 kohm halves (5.0 mV at ss_cold).

## TSPC divider: output drifts in reset with the clock stopped

- What failed: with the clock stopped high and node y low, q rose to 320 mV in reset.
- Cause: reset held q low only while the clock ran.
- Fix: a PMOS on the inverted reset holds y high.

## Output buffer: duty cycle

- What failed: a P/N ratio of 2 gave a duty cycle of 52.0 to 53.4%.
- Fix: a P/N ratio of 1.5, 50.4 to 51.7%.

## Sequencer bridge: default delays

- What failed: the sequencer's outputs came 1 ns late in the first co-simulation.
- Cause: d_cosim's output delay defaults to 1 ns.
- Fix: every bridge and the d_cosim model set their delays explicitly (10 ps in, 100 ps for the logic, 50 ps edges out).

## DLL: the pump does not start after a supply ramp

- What failed: in the first DLL run the line stayed at its minimum delay (0.42 periods at the end of the run at tt).
- Cause: no second operating point, but slow bias nodes. After the ramp the pump's PMOS bias sits near VDD, carried up by over 4 pF of source gate, and it is pulled back by one 2.5 uA branch, so the pump gives under 1 uA for about 1 us.
- Fix: start-up branches that charge ibias and pull pbias down, and switch off once a quarter-unit copy passes 0.8 of its NMOS twin, a four-unit PMOS bias branch, and a kick on the dump buffer's own bias. The cp testbench prints the up current 100 and 200 ns after the ramp (tt: 127% and 104% of the settled current).

## DLL: overshoot past the tap window restarts the sequence

- What failed: with the pump mended, the line at tt went from 0.39 to 1.06 periods in 23 cycles and on to about 1.1, so the tap pattern failed on two cycles and the sequencer restarted from RESET.
- Cause: the unit ran at about a third of its budget, near weak inversion. The line diodes were long devices at a tenth of the unit current, so the bias nodes had poles of 17 and 43 ns (two to four reference cycles), and the V-to-I put the lock point near its end, with a line gain of 69 ns/V.
- Fix: every diode of the line and of the ring copy is a copy of its unit (same W and L), so it carries the unit current and tracks it over corners, and the V-to-I resistor is 50 kohm. At tt the line locks at vctrl of about 0.52 V with no overshoot (dll testbench, dll_start 0).

## DLL: slow acquisition after the re-centring

- What failed: at tt the line took 15 cycles from its reset delay (0.64 periods) into the tap window and 37 cycles to within 1%, with the 20 uA pump.
- Cause: a per-cycle gain of about 0.13 at lock (line gain times pump current over the 2 pF capacitor).
- Fix: the DLL pump runs at 40 uA.

## PLL detector: the start latch skips the release edge

- What failed: the PLL's detector was the DLL's, with its start latch. It ignored the reference edge on which the divider is released and paired the divider's first edge with the next one, a 9 ns dn pulse where a 1 ns up pulse is right.
- Cause: the latch suits the DLL, whose line output follows the reference edge that it must be compared with, but not the divider.
- Fix: the PLL has its own detector (pescal_pfd_pll) whose flops are released by rst alone. The pfd testbench shows a first up pulse of 1368 ps against a 349 ps dn pulse at tt.

## Sequencer bridge: every count ran at twice the reference rate

- What failed: in the whole-circuit runs SETTLE lasted four reference cycles instead of eight, ACQUIRE timed out after 24 cycles, and the sequencer restarted five cycles after every release.
- Cause: the input bridge had two thresholds (45% and 55% of VDD) and passed x between them. Icarus counts 0 to x and x to 1 as two rising edges, so every flop on ref, div and the taps clocked twice an edge, and the reference watchdog saw the divider clock twice as often as the reference toggled.
- Fix: one threshold at mid-supply. The sequencer bench in Icarus drives clean levels, so it could not see this.

## PLL: slow ringing after release

- What failed: in the first whole-circuit run that reached release (tt), the PLL pulled the ring from 1.79 GHz down to 1.48 GHz, then rang around 1.6 GHz with a period of about 280 ns and was still 0.4% off 1.4 us into the run.
- Cause: the fine V-to-I's PMOS mirror (W 128 um, L 4 um a side) put a pole near 2.5 MHz on the fine lines, inside a loop that crosses near 6 MHz with Kfine at 1.6 GHz/V.
- Fix: mirror devices of W/L 16 at L 1 um, about a thirtieth of the gate area. In the next run the 16-cycle window averages no longer rang, but they undershot to 1.561 GHz and came back only to 1.597 GHz by the end of the run, so the lock is still open.

## Fine V-to-I: the mid-supply reference is slow after power-up

- What failed: in the whole-circuit run at tt the ring ran 12% high at release while the same DLL lock point gave 2% in the pretune testbench, and after release vtune crept upwards for the rest of the run.
- Cause: vmid comes from two 500 kohm halves on 4 pF, a time constant of about 1 us, so at release it was still far below mid-supply and the fine pair steered extra current into the ring. The pretune testbench starts from an operating point and could not see it.
- Fix: vmid is tied to vtune, which the PLL filter's preset holds at mid-supply, while fast is high. At tt the ring is 3.6% high at release and the whole circuit locks in 730 ns. The pretune testbench now runs with fast low, since the tie would follow vtune.

## Phase-noise testbench: held point set by the switches

- What failed: a first version held all five ring nodes at mid-supply, and at ss_hot it gave -63.9 dBc/Hz.
- Cause: with every input at mid-supply the switches set the current, so the starving devices sat in triode and the current gain was about nine times off.
- Fix: each stage's output is held at mid-supply with its input at a rail, one path at a time (-81.1 dBc/Hz at ss_hot on the same circuit).

## Phase-noise testbench: no noise output

- What failed: every .noise run returned no data.
- Cause: the transients' save list carried over to the noise analyses, and `delete all` did not clear it.
- Fix: no save list, and each transient plot is destroyed after its measure. The noise input source needs an ac value, and the per-device noise needs the summary count on the noise command.

## Whole-circuit simulation time

- What failed: the first DLL testbench took 22 CPU minutes for 900 ns with the ring running.
- Cause: about 13 ms of CPU a time point for 610 transistors, and the ring sets the step.
- Fix: the DLL testbench holds the ring off and takes 50 ps steps, and the sequencer's inputs are estimated pin loads instead of 18 kit buffers.

## Replica: the line cell's delay depends on its rest time

- What failed: the cellratio testbench puts the ring 14 to 18% slow at ss_hot and ss_cold and 27% fast at ff_cold at the line's lock bias (ratio 0.855, 0.818 and 1.265 against 1.02 at tt). In a copy of that deck with the fine units moved onto the coarse lines it is still 0.86 at both slow corners and 1.18 at ff_cold, so the cell itself, not the fine branch, makes most of the spread.
- Cause: the cell works by charge sharing. Its internal nodes (the starving drains, and the line's dummies for them) are about as large as its output, so a switch that turns on drops the output half-way at once, and the unit current then pulls output and internal node together for another six to eight ns at tt and ff_cold. A ring stage holds each state for five stage delays and never finishes its swing (0.23 to 1.15 V at tt), while a line cell rests for eight cell delays between reference edges and nearly does. The cellmode testbench shows it at each corner's lock current: the line cell's delay against ten ring stages is 0.80 to 0.87 when the cells run as a ring, and 1.034 (tt), 0.863 (ss_hot), 0.839 (ss_cold) and 1.037 (ff_cold) at 100 MHz, 1.097 and 1.577 at tt and ff_cold at 50 MHz. At the slow corners the unit current is two to four times higher and the swing ends inside the rest, so the rate no longer matters. In a copy of the cellmode deck, holding the bias lines with 100 pF changed none of it.
- Attempts, each in copies of the cellratio or cellmode decks with the changed cells: a line cell with the ring stage's ten real switches (its output node a true copy) made the spread 0.44 to 1.71, since the switch then runs ten times faster than the starving unit. Starving units of a quarter the W/L at the same area (NMOS 1 um by 1 um, PMOS 2.5 um by 1 um) gave 0.67 to 0.88 at 100 MHz over the corners, no better. Feeding the line a reference whose low phase lasts five cell delays, as a ring stage rests, lost the pulse inside the line at tt and ff_cold.
- Fix: not found in this step. The cell needs internal nodes well below its output, so that every edge is limited by the unit current and ends within about two delays at every corner. Narrow starving devices at a higher density, or the starving devices moved to the output side of the switches, are the next candidates. pretune and lock at ss and ff stay on the pending list.

## DLL: a lower V-to-I resistor and a smaller pump ran away at ff_cold

- What failed: with the V-to-I at 33 kohm (vctrl at lock 0.25 V at ss_cold instead of 0.11 V) and the DLL pump at 20 uA, the dll testbench from power-up ended at 4.83 periods at ff_cold, 0.977 at ss_cold (still settling) and 0.994 at tt.
- Cause: at ff_cold the line runs at 1.8 uA a unit and its gain is 85 ns/V. vctrl slewed straight through its lock point to 1.07 V, because the line's delay follows vctrl with a lag of several reference cycles at that current, and the detector then paired the wrong edges.
- Fix: not taken. The 50 kohm resistor and the 40 uA pump stay; ff_cold's DLL needs the re-centred unit of the entry above.

## DLL: the lock point at ss_cold sits below the pump buffer's range

- What failed: in the crossings runs the DLL from power-up ended at 1.058 periods at ss_cold, still moving 0.25% a cycle at 600 ns.
- Cause: vctrl locks near 0.105 V there, below the range of the pump's dump-node buffer. The dump node drifted 13 to 104 mV above vctrl, and every switching of the pump carried about 3.9 mV of that difference onto vctrl, more than the detector's correction removed. The line at vctrl = 0 already delays 0.93 periods, so only about 7% of range is left.
- Fix: not found yet. It needs the re-centred unit (lock point well inside the V-to-I's range at every corner).

## DLL: restarts at the fast crossings

- What failed: at ff_hot_low and ff_wcs the sequencer reset the DLL again at about 500 ns.
- Cause: the lock point needs vctrl at 0.72 to 0.90 V, where the line's bias diodes carry little current and follow vctrl slowly. The line overshot its lock point (up pulses growing from 0.43 to 3.3 ns in three cycles), the tap pattern was wrong twice and the sequencer restarted.
- Fix: not found yet, as above.

## Pump: low current and slow start at ss

- What failed: in the crossings runs the pump's up current is 15.1 uA against 20.25 at tt at ss_cold, and 100 ns after the supply ramp it gives 39% of its settled current (47% at ss_bcs, 127% at tt).
- Cause: its reference current is (VDD - Vgs)/R, which falls at low supply and high threshold, and the start-up branches stop near a current that is itself low there.
- Fix: not done.

## Fine branch: its noise does not depend on its share of the ring

- What failed: the pnoise testbench gave -75.2 dBc/Hz at tt with the fine branch alone at -76.2.
- Cause: for a given Kfine the branch's noise is the V-to-I's input-referred noise (about 130 nV/sqrt(Hz), a weak-inversion mirror and diode at one unit current) times Kfine. Fewer fine units would not change it.
- Fix: the V-to-I's output is filtered (16 Mohm, about 1.7 pF in all) and vtune is fed forward to vbnf through 0.5 pF sized to the V-to-I's gain. The branch is now -96.3 dBc/Hz and the total -85.85 dBc/Hz at tt.

## Fine V-to-I: its current at mid vtune

- What failed: the fine current at mid vtune was 7% over a coarse unit at tt, and 0.57 of it at ss_cold.
- Cause: DIBL between the PMOS mirror's diode (0.45 V) and its output (0.88 V), doubled by subtracting a unit at the output; at 1.08 V the tails sit at about 0.16 V and copy short.
- Fix: mirrors at L 6 um with a grounded-gate cascode (1.0035 at tt), and half the B side subtracted instead of a unit (0.78 at ss_cold, still open).

## Coarse filter: leakage at 105 C on the large resistors

- What failed: with 20 Mohm on vbnc the PMOS bypass switches' drain junctions put a few mV on the filtered line at 105 C.
- Cause: junction leakage of devices that are off at these low levels anyway.
- Fix: NMOS-only bypass on the NMOS lines. Stage one's PMOS gate switches in the array still leak (pending).

## Replica: starving devices on the output side

- What failed: a cell with the switches at the rails and the starving units between the switches and the output (so that the output ramps at the unit current, with no charge sharing), tried in a scratch copy of the cellmode deck at tt. With the present unit sizes (5 um and 2 um at L 0.5 um) a line cell needed about 12 uA a unit for a slope of only 0.09 V/ns, and with units of 2 um and 0.8 um at L 0.5 um a ring of five stages ran with a period of about 3 ns at 40 uA a unit.
- Cause: the starving drains now load the output, about 90 to 140 fF a stage measured from the slopes, so a 62.5 ps stage needs several times the ring's current budget.
- Fix: not found. A unit of that kind needs starving devices of a few hundred nm with a matching argument of their own, and a new bias (about ten times today's unit current). It was stopped there, since pretune and lock at ss and ff are already pending after three recorded attempts.

## Lock: later divider phases and a fast ring at tt

- What failed: with the divider released one to three quarter periods late, the lock testbench at tt stamped 1020, 1050 and 1080 ns, and with the ring 8% fast it did not lock within the 1.4 us run (1560 ns in a longer run by hand). The same cases at ss_hot locked in 570 to 1000 ns.
- Cause: the ring starts 8.9% fast at tt, and the divider gains up to 3.7 ns of phase before the loop pulls the frequency in. The loop then runs the ring about 1.5% slow for about 300 ns to give the phase back. A late divider start first raises vtune through a long up pulse, so the ring starts faster still and the divider gains more phase. The PLL also starts 411 ns after reset at tt, against 261 ns at ss_hot.
- Fix: none yet. No cell was changed, and the cases stand in the pending list.

## Drawn array: extracted ratio 76% low

- What failed: the ratio row on the extracted array gave -76.3% at tt against -0.79% on the schematic without wire loads.
- Cause: three things. Magic could not size one terminal of each channel dummy, whose drain and source share np or nn, and gave it the node's whole Metal1 area as junction (about 25 fF a node). Adjacent ring tracks coupled stage inputs to outputs (up to 3.7 fF). The schematic's wire loads (1.5 fF on outputs, none on np and nn) were far below the drawn wiring (7 to 17 fF).
- Fix, found on a side branch that was never merged, and to be redone on the re-sized unit when the array is drawn again: channel dummies with ten fingers and their inner diffusions on a net of their own, ring nodes on every other track with the stages in the folded order S1 S5 S2 S4 S3, wire loads in the schematic fitted to the extracted array (about 8 fF on ring nodes, 7 fF on line outputs, 12 to 13 fF on np and nn), and output-node dummies widened to 6.3 and 3.15 um. On that tree the extracted ratio at tt was -0.76% and the schematic with its wire loads -1.03%, but the line then locks at vctrl 0.09 V at tt, at the end of the V-to-I's range, so the whole-circuit benches need a smaller V-to-I resistor (25 kohm put the schematic's lock at 0.40 V in one run) and a new look at the DLL's gain before it can replace the schematic.

## Line-lock testbenches timed the first reference edge

- What failed: the cellratio, pretune, pnoise, ringbias and array_ratio testbenches timed the line on the first edge of a 25 MHz pulse after an operating point, a state the running DLL never sees.
- Cause: the line's nodes carry the last edge's charge into the next one. At the same vctrl the eighth edge of a 100 MHz reference came 6.7% later than the first at tt, 2.9% at ss_hot and 14.6% at ff_cold.
- Fix: every line-lock testbench drives a 100 MHz reference with the input buffer's duty cycle (52%) and times the ninth edge. With the re-sized unit the fifth edge already lies within 0.05% of the ninth at tt.

## Replica: the line cell on steady edges

- What failed: on steady 100 MHz edges a line cell with dummies for nine units delayed only 0.82 to 0.83 times ten ring stages, at every corner once the switches were 2.25 times minimum (with the ring's fine and coarse lines tied to its diodes, wire loads of 7 and 8 fF on the outputs and 12 fF on np and nn).
- Cause: a ring stage rests for five stage delays and never finishes its swing, while a line cell rests for eight cell delays between reference edges and does. The switches set how the ratio moves over the corners: 2.0 times minimum gave 0.821 (tt), 0.831 (ss_hot), 0.828 (ss_cold) and 0.858 (ff_cold), 2.25 times gave 0.821, 0.829, 0.827 and 0.820, 2.5 times 0.820, 0.828, 0.825 and 0.799. Only ff_cold moves, and 2.25 is its balance point.
- Fix: switches of 2.25 times minimum, and dummies for eleven units on every node of the line cell (1.2 times a stage's charge at a tenth of its current). With the wire loads of the drawing's budget, the ratio became 0.994 (tt), 0.991 (ss_hot), 0.984 (ss_cold) and 0.986 (ff_cold).

## Replica: re-centring by the ring copy's current

- What failed: a ring copy of 1.55 times the line's current (V-to-I copy widened) brought the ratio to 0.993 at tt but only to 0.884 and 0.889 at ss_hot and ss_cold.
- Cause: at ss the ring stage runs close to its top speed. Two runs at 1 and 1.55 times the current fit a stage delay of 61 ps plus a current-dependent 15 ps at ss_hot, against 39 ps plus 37 ps at tt, so more current barely speeds the ring there.
- Fix: the ratio is re-centred with charge (the line's dummies), which slows the line cell by the same factor whatever limits its speed.

## Ring: wire load on the outputs

- What failed: with 8 fF of wire on every ring output, as the long band of the first drawing had, five stages with every starving unit fully on ran at only 1.66 GHz at ss_cold.
- Cause: the wire is a large share of a stage's output node next to ten switch drains and ten switch gates. Wider switches load the previous stage as much as they help (1.66 to 1.68 GHz from 2.25 to 3 times minimum), and starving units twice as wide gave 1.87 GHz.
- Fix: the schematic carries the drawing's budget, 3 fF on a ring output and 4 fF on np and nn, with 1.2 times that on the line cell. Full drive then reaches 1.98 GHz at ss_cold (3.13 GHz at tt).

## Replica: long bias devices

- What failed: diodes and mirrors drawn as one device of four times the unit's W and L made the units carry only 0.61 (tt), 0.63 (ss_hot), 0.44 (ss_cold) and 0.64 (ff_cold) of the diode's current, so every bias branch drew 1.6 to 2.3 times the unit current, and the fine V-to-I's current at ss_cold reached 286 uA.
- Cause: the threshold of a 2 um device is well above that of a 0.5 um unit, most of all at ss_cold.
- Fix: each bias device is four units, two in series by two in parallel. A unit on such a diode carries 1.31 (tt), 1.23 (ss_hot), 1.27 (ss_cold) and 1.38 (ff_cold) times its current, the same factor in the line and in the ring, with half a unit's threshold mismatch.

## Testbenches: the ring did not start after a search

- What failed: the first cellratio runs on steady edges printed no ring frequency.
- Cause: the search destroys each transient's plot, and with it the operating point's supply vector, so `alter ven dc = {vdd}` failed in the control block and the ring stayed off.
- Fix: the supply is read once after the first operating point, and the enable rises 1 ns into the ring's run from a pulse source, so the ring also starts from its stopped state.

## Fine V-to-I: the fine units short of a coarse unit at ss

- What failed: on the re-sized unit the fine current at mid vtune was 0.943 (tt), 0.689 (ss_hot), 0.716 (ss_cold) and 0.994 (ff_cold) times a coarse unit (ringbias testbench), and the bias drew 102 to 223 uA. With five of a stage's ten units on the fine lines, the ring ran slow at ss.
- Cause: the degenerated NMOS pair compared vtune with mid-supply, and at 1.08 V its tails and its PMOS mirrors ran out of headroom at the re-sized unit's higher current; the fine current was four times one side less twice the other, so any error in either side was multiplied.
- Fix: the fine line is the ring's own NMOS diode voltage plus a shift through a resistor, set by a PMOS pair with a resistor between its tails, so the gain is a ratio of two resistors of one kind and the shift is zero at mid vtune at every corner. Two small pairs add current beyond 0.3 and 0.7 VDD for the range at ss. ringbias testbench, all four corners: fine current 1.0082 (tt), 1.0066 (ss_hot), 1.0069 (ss_cold) and 1.0057 (ff_cold) times a coarse unit, the bias 42, 102, 105 and 35 uA.

## DLL: the line started at ground was too slow to acquire at ss

- What failed: with the loop filter reset to ground, the dll testbench from power-up ended at 0.928 periods at ss_hot and 0.945 at ss_cold after 600 ns (7% short at ss_hot after 32 reference cycles); and by the sequencer's code its acquisition timeout of 48 cycles would have restarted the DLL (read, not run).
- Cause: at ss the re-sized V-to-I gives the line several times its lock current below about 0.25 V, where the line runs near its top speed and its delay hardly moves with vctrl (1.1 ns/V against 8 ns/V at the lock point). The pump, at half a unit current, slews vctrl through that region at about 1 mV/ns on 0.9 ns pulses.
- Fix: the reset holds vctrl at a quarter of VDD from a resistor string that draws current only while dll_rst is high. That is below the lock point at every corner (0.36 to 0.69 of VDD), so the line still starts short of one period. dll testbench from power-up: 0.984 periods at ss_hot and 0.988 at ss_cold.

## Replica: eleven dummy units left the ring 2 to 4.5% slow with its own bias

- What failed: with the ring on its own bias (coarse filters and the fine V-to-I at mid vtune, fast high) the cellratio testbench gave 0.955 (tt), 0.978 (ss_hot), 0.966 (ss_cold) and 0.955 (ff_cold) with dummies for eleven units, though the fine current was within 0.8% of a coarse unit at every corner (ringbias testbench).
- Cause: not found node by node. Two copies of the tt deck narrowed it: with only the PMOS fine line tied to the ring's PMOS diode the ratio was 0.957, and with all four ring lines tied to the ring diodes 0.940, so neither the fine V-to-I nor the filters account for it. The eleven-unit count had been set with the lines tied to the diodes in an earlier deck, and this deck does not reproduce that deck's 0.994 at tt.
- Fix: the count is the one design constant of the ratio, the same at every corner. 11.5 units gave 0.986 (tt), 1.011 (ss_hot), 0.999 (ss_cold) and 0.984 (ff_cold), all within 3% (cellratio testbench, four corners, no samples).

## Fine V-to-I: narrow mirrors spread the pre-tune over mismatch samples

- What failed: with the fine V-to-I's NMOS mirror and its tail source built as four narrow units in series (0.15 um by 0.5 um each), the pretune testbench's eight mismatch samples gave 1.422 to 1.738 GHz at tt (errors up to 11.1%) and 1.350 to 1.596 GHz at ff_cold in the first five samples (up to 15.6%), against 1.575 to 1.683 GHz at ss_hot.
- Cause (by hand, from the spread's dependence on the corner): the mirror and the tails carry about a fiftieth of a unit, so they run in weak inversion, and a mismatch between the two halves becomes a current through XRO, that is a shift of vbnf that the ring's five fine units per stage follow. Devices of 0.3 um2 have several mV of threshold mismatch; the spread is largest where the unit current is lowest (ff_cold, then tt).
- Fix: the mirror and its copy source are one long device each (1 um by 13 um), the tails and their diode 16 um by 8 um. The eight samples at tt then gave 1.502 to 1.581 GHz against 1.544 GHz nominal (errors 1.2 to 6.1%, pretune testbench).

## Fine V-to-I: a slow doublet at ss from the range pairs and the tails' headroom

- What failed: in the lock testbench the PLL did not lock at ss_hot or ss_cold within 1.4 us (last windows 1.6055 and 1.5816 GHz), though the coarse lines were within 3.6 mV of the ring diodes at release. The ring crept towards 1.6 GHz as vtune fell for the whole run.
- Cause: the ringbias testbench showed the fine line's DC gain from vtune at 0.43 to 0.68 V/V at ss_hot and 2.6 V/V at ss_cold against 0.26 at 5 MHz, where XCC carries vtune to vbnf; the rest arrives through XRF's 13 us pole, so the loop has a doublet that settles in microseconds. Two causes: the two range pairs (beyond 0.3 and 0.7 VDD) leak in weak inversion at mid vtune at 105 C, and at ss_cold the PMOS pair's source sits 0.93 to 0.96 V above ground at 1.08 V, which leaves its tails out of saturation, so the resistor between the tails no longer sets the gain.
- Attempts: without the range pairs the DC gain was 0.57 at ss_hot and 2.6 at ss_cold; with the pair short (L 0.5 um) and each half in its own well on its source, 0.42 and 0.55; with tails of W/L 32, 0.31 and 0.51 (tt 0.29, ff_cold 0.29). The fine range at ss without the range pairs is in the pending list.
- Fix: not closed at ss_cold, where the DC gain is still twice XCC's share.

## Testbenches: the ring's load

- What failed: the line-lock testbenches loaded the ring with a kit inverter, while the whole circuit loads it with pescal_vcobuf, which drives the clock tree and the divider.
- Cause: a bench stand-in, found while looking for why the lock testbench's ring ran 8.5% faster 20 ns after release at tt (1.676 GHz) than pretune at mid vtune (1.544 GHz).
- Fix: cellratio, pretune, pnoise and ringbias load the ring with pescal_vcobuf, a buf_16 and an inverter for the divider's clock. It moved the cell ratio by about 0.3% only, so it is not the cause of that difference, which stays open (review table, RV-14).
