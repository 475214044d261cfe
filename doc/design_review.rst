Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases by hand and with small behavioural iterations, and each finding below comes with
its failing case. A second reading of the plan added three cases (SR rows). The table keeps the
fix and the run that covers each case, with what that run shows now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result now
   * - DR-1
     - A ring stage's fixed switch delay is 4% of a line cell's delay but 45% of its own, so a
       plain tenfold current ratio lands 20% low at ss and 14% high at ff.
     - rows 1, 2
     - Time-scaled replica: a ring stage is ten unit cells, switches included, and each line
       cell carries dummies up to the ring stage's capacitance on every node.
     - cellratio testbench, ratio of a line cell to ten ring stages at the line's locked bias,
       target within 3%. At tt the ratio is 1.042 (4.2% off, cellratio testbench, schematic); the other corners are not run in the testbench yet, and scratch runs put them 6% low to 17% high, so the dummies are still being sized.
   * - DR-2
     - The plan's filter has 50.5 deg at nominal and 45 to 48 deg with wcs passives and Kfine
       12% high.
     - row pll_pm
     - Filter re-derived over Kfine x0.6 to x1.3 and passives +-10%. Later changed again for
       SR-3 (R1 12 kohm, C1 13 pF, C2 0.2 pF, R3 10 kohm, C3 0.2 pF).
     - tools/pll_filter.py (model): 58.8 deg nominal, 52.5 deg worst with each passive on its
       own, at Kfine 0.9 GHz/V. The model testbench's pll_pm_deg at four corners waits for the
       measured Kfine.
   * - DR-3
     - A fine pair referenced to VDD/2 sees only +-0.29 V at 1.08 V and leaves saturation, so
       Kfine rises to 3 to 4.5 GHz/V.
     - rows 3, pll_pm
     - Fine V-to-I that works from 0.25 V to VDD-0.25 V with no amplifier, Kfine within 30% of
       its design value, fine lines equal to the coarse lines at mid vtune.
     - pretune testbench: Kfine at VDD/2 from a vtune sweep, fine_up_pct and fine_down_pct.
       At tt Kfine is 1.11 GHz/V, fine_up 16.0%, fine_down 27.4%; at ff_cold 3.41 GHz/V, 36.0% and 39.9% (pretune testbench, nominal, schematic). At ss_hot and ss_cold the testbench finds no edge yet. Not met.
   * - DR-4
     - The coarse filter capacitors on the line's diode nodes put a 40 to 50 ns pole inside the
       DLL loop, so the delay overshoots and RELEASE freezes an error.
     - row 4
     - The ring diodes are fed from a copy of the V-to-I current, never from the line's bias
       nodes. DLL capacitor 2 pF.
     - dll testbench with pescal_vcobias attached and fast high, delay error at cycles 16, 24
       and 32. Run at tt, dll_start 0: the pump's bias did not start after the supply ramp, so the line stayed at 0.42 periods. Not met.
   * - DR-5
     - Enabling the ring as fast falls draws its gate charge from the filter capacitors, a 25 to
       30 mV step, and the ring starts 20% slow.
     - row 1
     - vco_en rises at the start of SETTLE with the bypass closed, fast falls at RELEASE.
     - Sequencer bench (order of vco_en, fast, pll_rst and div_rst): met. Lock testbench at tt
       (schematic): 1.658 GHz 20 ns after RELEASE, against 1.634 GHz at mid vtune in the
       pretune testbench.
   * - DR-6
     - RESET erases a rail start, and two taps alias at 2.4 and 7 periods.
     - row 4
     - dll_start 0 to 3 (power-up, power-up with the filter at VDD, from lock with vctrl pulled
       to VDD or to ground). The check reads taps 1 to 15.
     - dll testbench at four starts (not met yet, as DR-4). Sequencer bench: zero and two periods and 1.2
       periods rejected, 1.04 periods accepted, met. Planted logic fault, a restart that skips
       dll_rst, is caught by the sequencer bench.
   * - DR-7
     - The lock budget left out the 16-cycle window and the divider's start phase.
     - row 1
     - Row 1 is stamped at the end of the window. The divider has a reset, released on a
       reference edge.
     - Lock measurement tests (stamp at the window's end, known answers). Lock testbench
       (schematic, make offsets): from four divider phases 980, 1020, 1050 and 1080 ns at tt
       and 570, 800, 910 and 690 ns at ss_hot; the later phases miss at tt (not met yet).
   * - DR-8
     - The sequencer sees no PLL signal, so locked stays high with the reference stopped.
     - product function
     - The divider goes to the sequencer; no reference for 4 divider cycles restarts; locked
       needs the divider's phase (SR-2).
     - Sequencer bench: locked falls within 9 divider cycles of a lost reference (4 cycles
       after the synchroniser), and the returning reference restarts the sequence: met.
   * - DR-9
     - Through the closed loop the ring's own noise and the unfiltered fine branch give
       -84.8 dBc/Hz and about 6 ps.
     - rows 5, 6
     - Ring own noise -92 dBc/Hz, bias lines -95 dBc/Hz together, ring budget 350 uA; the
       phase-noise testbench prints each source's share.
     - pnoise testbench: not written yet.
   * - DR-10
     - The pretune runs cost 250 CPU minutes and the load buffer adds 190 uA to the measured
       supply.
     - minor
     - CI budget of 50 minutes; the clock-tree buffer is on its own supply source in every
       testbench.
     - Load buffer on its own source in the lock and DLL testbenches: done. CI wall time is
       printed by the CI script.
   * - SR-1
     - The phase-noise estimate leaves out noise folding, so a ring's white noise reads 10 dB
       low and its jitter share 3.2 times low.
     - rows 5, 6
     - Each stage's own white noise power is multiplied by ten (twice the stage count) before
       conversion; flicker and shared bias noise are not.
     - pnoise testbench: not written yet. The rule is part of its description.
   * - SR-2
     - locked counts divider cycles against reference cycles, so it rises while the PLL is
       several percent off, and can drop in true lock.
     - product function
     - locked needs the divider low at tap 15 and high at tap 1 on 128 reference cycles in a
       row.
     - Sequencer bench: locked stays low with the divider 0.5% fast or slow for 400 cycles,
       rises after a clean start: met.
   * - SR-3
     - With R1 and C1 10% high and Kfine 30% low, PLL acquisition from an 8% error takes
       615 ns and lock 1095 ns.
     - row 1
     - R1 12 kohm, C1 13 pF, C2 0.2 pF (the suggested C1 of 14 pF alone settles in 740 ns and
       drops the worst margin to 47 deg).
     - tools/pll_filter.py (model): worst settling 640 ns against 680 ns, over Kfine x0.7 to
       x1.3 and each passive +-10%. Lock testbench with the ring offset by +8% and -8%
       (schematic, make offsets): 1000 and 910 ns at ss_hot, met; at tt -8% locks in 750 ns and
       +8% locks only at 1560 ns (a 2.2 us run by hand), not met yet.

Review of the first whole circuit
---------------------------------

The landed netlists, testbenches and one whole CI run were read again, with small AC runs of the
array and its bias at tt. Figures are from the schematic unless marked.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result now
   * - RV-1
     - After a supply ramp the DLL pump's bias stays off for about 1 us, so in CI's lock runs
       the line never locked and the ring never started.
     - rows 1, 4, 7
     - Start-up branches in the pump and its dump buffer that switch off near the unit
       current. RESET holds dll_rst for 12 reference cycles after the synchroniser.
     - cp testbench, up current after the ramp: 127% at 100 ns and 104% at 200 ns at tt; the
       other corners are not rerun with it yet. dll testbench at tt, dll_start 0: the line
       locks. Sequencer bench: met with the longer RESET.
   * - RV-2
     - The lock run took about 30 CPU minutes for 1.4 us with the ring never started.
     - CI
     - The lock and dll testbenches run trap at reltol 1e-3 with a 50 ps step limit. The
       open-loop frequency testbenches (pretune, cellratio) run trap at reltol 1e-4.
     - dll at tt, dll_start 0: 1.0113 periods in 4.2 CPU minutes (trap 1e-3) against 1.0142
       in 11.9 (gear 1e-4). Lock run at tt: 29.6 CPU minutes (980 ns). pretune at tt: 181 CPU
       seconds with the false-position search and 5 ps ring steps, against 427 before (error
       0.47% against 0.50%). The array's configuration runs beside the whole circuit's. CI in a
       fresh clone of c3fcfcf: 68 min 22 s (82 min before), still over the 60 minute aim; the
       extracted array's ratio runs at ss_cold and ff_cold timed out at 30 minutes there. The
       lock time with trap at reltol 1e-4 was not compared (the run was stopped to free a core).
   * - RV-3
     - A failing measure served as the too-slow flag of the bisections, and the 14 ns ring
       window held too few edges below 0.86 GHz.
     - rows 2, 3
     - The bisection first checks that tap16 switches at all; ring windows are 20 ns.
     - cellratio and pretune print at tt. The other corners are not rerun yet.
   * - RV-4
     - The unit ran at about a third of its budget near weak inversion, the diodes were long
       devices at a tenth of the unit current, and the lock point sat near the end of the
       V-to-I's range (line gain 38 to 131 ns/V, cell ratio 0.87 to 1.32 over corners).
     - rows 2, 3, pll_pm
     - Every line and ring-copy diode is a copy of its unit and the V-to-I resistor is
       50 kohm. The spread that remains comes from the cell's charge sharing (failure notes,
       "the line cell's delay depends on its rest time"): three attempts on the cell and one on
       the DLL's range are recorded there, none closes it. Not mended; pending.
     - cellratio, schematic, fast high: ratio 1.02 (tt), 0.855 (ss_hot), 0.818 (ss_cold),
       1.265 (ff_cold); vctrl at lock 0.67, 0.30, 0.11 and 0.89 V; line gain 25, 11, 9 and
       66 ns/V. A copy of the cellratio deck with the fine units on the coarse lines: 1.007,
       0.862, 0.860, 1.184. cellmode at each
       corner's lock current: 0.80 to 0.87 as a ring, 0.84 to 1.04 at 100 MHz.
   * - RV-5
     - The PLL's detector carried the DLL's start latch and answered the divider's release
       with a 9 ns dn pulse where a 1 ns up pulse is right.
     - row 1
     - The PLL has its own detector without the latch (pescal_pfd_pll).
     - pfd testbench at tt: first up pulse 1368 ps, dn 349 ps (pairing_pll 1). The lock
       testbench prints the first pump pulse after div_rst.
   * - RV-6
     - With fast high the 10 pF filters sat behind the ring diodes' 30 to 45 kohm, so the
       coarse lines lagged vctrl by about 1 us.
     - row 1
     - The ring diodes now carry the unit current (about 4 kohm) and the filters are 2 pF
       behind 1 Mohm (80 kHz).
     - Lock testbench at tt: the coarse lines are within 0.3 mV (NMOS) and 1.6 mV (PMOS) of
       the ring diodes' nodes at release, and the ring is 3.6% high 20 ns after it, once vmid is
       tied to the preset vtune until release (it took about 1 us to settle).
   * - RV-7
     - The fine lines lagged vtune by 47 and 106 deg at 5 MHz inside the PLL loop.
     - pll_pm, rows 1, 6
     - The V-to-I's output reaches vbnf through 16 Mohm and 1.1 pF, and vtune reaches vbnf
       directly through 0.5 pF, sized to the V-to-I's gain at mid vtune, so the fine line has
       no pole inside the PLL's bandwidth. The PMOS fine line runs on two units.
     - ringbias testbench at tt (schematic): vbnf lags vtune by 0 deg and vbpf by 9.0 deg at
       5 MHz; fine current 1.0035 times a coarse unit at mid vtune (0.78 at ss_cold). Lock
       testbench at tt: 980 ns, ring 1.742 GHz 20 ns after release. The filter and the model
       do not include this response yet.
   * - RV-8
     - Line gain and bias poles far from the model's: per-cycle gain up to 1.7 and bias poles
       of 17 and 43 ns.
     - dll_pm, row 4
     - As RV-4; the DLL pump runs at 40 uA for a per-cycle gain near 0.25.
     - dll testbench at tt: no overshoot past the tap window, 1.0113 periods. The model's
       parameters are not updated yet.
   * - RV-9
     - The line's dummies had their gates on the ring's coarse lines and kicked them at every
       line edge.
     - ripple, rows 5, 6
     - Their gates are on the line's own bias lines.
     - Lock testbench at tt: 0.40 mV on vbnc and 0.61 mV on vbpc peak-to-peak over the 16
       cycles after lock.
   * - RV-10
     - The fine branch alone gave about -74.5 dBc/Hz at 1 MHz.
     - row 5
     - The fine V-to-I's own noise is filtered (16 Mohm, about 1.7 pF in all) with vtune fed
       forward, and the coarse NMOS filter is 20 Mohm. A smaller fine share would not help,
       since the branch's noise is its input-referred noise times Kfine.
     - pnoise testbench (schematic): -85.85 dBc/Hz at tt (ring NMOS units 82%, fine branch 9%,
       ring PMOS 7%, coarse 2%), -87.2 at ss_cold, -76.8 at ff_cold (ring NMOS units 93%, in
       weak inversion). ss_hot not run. Met at tt and ss_cold; listed for the rest.
   * - RV-11
     - The lock testbench's supply current leaves out the sequencer.
     - row 7
     - The lock testbench draws the sequencer's mean current in LOCKED from its measured supply
       through a DC source, which make seqcurrent writes from the seqcurrent testbench at tt.
       lock.idd_ma now includes it.
     - seqcurrent testbench (schematic of the synthesised logic on the kit's cells, with the
       flow's clock tree shape and estimated wire loads), mean over 8 reference cycles in
       LOCKED: 247.4 uA at tt, about three times the hand estimate, and 216.4, 214.0 and
       285.0 uA at ss_hot, ss_cold and ff_cold. The lock testbench gave 0.515 mA at tt without
       it and has not been run with it yet.
   * - RV-12
     - The model bench's block decks are text inside Python, and a nominal fallback let it
       print figures on stand-in parameters.
     - rows 6, pll_pm, dll_pm
     - Not mended yet.
     - Listed in signoff/pending.

Review of the corners work
--------------------------

The landed netlists, testbenches and one whole CI run were read again, with copies of the
cellratio testbench at all four corners. The fixes below are on the re-sized unit. Figures are
from the schematic, each from the run named beside it, with `signoff sim` at the corner named and
no mismatch samples unless the row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result now
   * - RV-13
     - The switches, not the rest time, set the replica's corner spread: with minimum switches
       the cell ratio against tt moved by -14.5% (ss_cold) and +17.2% (ff_cold).
     - rows 1, 2, 3, 5
     - Switches 2.25 times minimum in the line cell and the ring stage, chosen from a sweep of
       2.0, 2.25 and 2.5 times on steady edges at all four corners (failure notes, "the line
       cell on steady edges"); the constant ratio re-centred by one design constant, the line
       cell's dummies for eleven units; a 1.6 kohm V-to-I with every bias device four units;
       the fine V-to-I rebuilt as a shift of the ring's NMOS diode voltage set by a ratio of two
       resistors, so that the fine current equals a coarse unit at mid vtune at every corner.
     - cellratio testbench on steady edges, four corners, no samples, on the tree of the commit
       that brought 11.5 dummy units: 0.986 (tt), 1.011 (ss_hot), 0.999 (ss_cold) and 0.984
       (ff_cold), each within 3% of 1. ringbias testbench: fine current 1.0082, 1.0066,
       1.0069 and 1.0057 times a coarse unit at mid vtune. The switch sweep is in the failure
       notes. Kfine is not within 30% of one design value at every corner: pretune gives about
       1.2 GHz/V at tt and 0.40 to 0.45 GHz/V at ss_hot (RV-21's run), since at ss the ring
       runs near its top speed; listed under row 3 and pll_pm.
   * - RV-14
     - The line-lock testbenches timed the first reference edge after an operating point.
     - rows 2, 3, 5, array ratio
     - cellratio, pretune, pnoise, ringbias and array_ratio drive a 100 MHz reference with the
       input buffer's duty (52%) through a kit buffer and time the ninth edge.
     - Not met. At tt the pretune testbench gives 1.544 GHz at mid vtune and the lock
       testbench's ring runs at 1.674 GHz 20 ns after release (whole run on commit 2d0e0e1),
       8.5% apart; cellratio with fast high gives 1.578 GHz. Loading the ring with its real
       output buffer moved the ratio by 0.3% only; the DLL's bias in the lock testbench puts
       vbn 2.6 mV above pretune's (an operating point by hand), about 3 to 4% of ring
       current; the rest is not found. Listed under row 2 in signoff/pending.
   * - RV-15
     - The DLL's per-cycle gain ran from 0.18 to 1.32 over the corners with a fixed 40 uA pump.
     - dll_pm, row 4
     - The DLL pump carries half of one copy of the re-sized unit's current (pescal_cp_copy), so
       that K, which goes as the pump current over the unit current, holds over the corners.
     - dll testbench, whole run on commit 2d0e0e1: K 0.31 to 0.36 at tt and 0.41 to 0.46 at
       ff_cold (15% overshoot), but 0.03 to 0.05 at ss_hot and 0.03 to 0.09 at ss_cold, where
       the line's gain near lock is 2 to 9 ns/V against 82 to 116. Not near 0.3 at ss. The
       filter's reset now holds vctrl at a quarter of VDD (failure notes), so the DLL locks
       from power-up at every corner (0.989 to 0.995 periods).
   * - RV-16
     - The ring's own noise was -86.4 dBc/Hz at tt, 5.6 dB over the plan's -92.
     - rows 5, 6
     - The re-sized unit runs at several times its former current (about 19 uA at tt's lock
       against 2.6 uA).
     - pnoise testbench (an estimate from .noise), whole run on commit 2d0e0e1: -90.0 dBc/Hz
       at tt (ring NMOS 71%), -94.9 at ss_hot, -94.7 at ss_cold, -86.7 at ff_cold (ring NMOS
       51%, PMOS 10%). Row 5 is met at every corner; the ring's own term is near -91 at tt
       but not at ff_cold. The jitter arithmetic is not written yet; row 6 stays pending.
   * - RV-17
     - The rail starts of row 4 end on the sequencer's reset path (found by reading).
     - row 4
     - The dll testbench prints the dll_rst pulses after the pull.
     - dll testbench, whole run on commit 2d0e0e1: after the pull to VDD (dll_start 2) one
       dll_rst pulse at tt, ss_hot and ff_cold, so the tap check catches it and the DLL
       restarts through RESET; after the pull to ground (dll_start 3) one pulse at tt and
       ff_cold, none at ss_hot and ss_cold, where the line recovers from the rail too slowly
       (0.964 and 0.975 periods at the end of the run, pending).
   * - RV-18
     - The sequencer drew 247 uA at tt in LOCKED.
     - row 7
     - The kit's latch clock gate (sg13g2_lgcp_1) stops the taps, the timeout, the state
       machine and the outputs' flops in LOCKED; only the watchdog and the lock count run.
     - seqcurrent testbench at tt (make seqcurrent, synthesised netlist on the kit's cells):
       95.13 uA in LOCKED; 84.3, 82.9 and 111.7 uA at ss_hot, ss_cold and ff_cold. seqflow
       (stock OpenROAD flow): 0 violations. seqbench (Icarus): 0 failures, 0 unknown outputs
       and 2 listed misses, both the same change: with the taps no longer sampled in LOCKED,
       two wrong tap patterns there neither drop locked nor restart through RESET; a line lost
       in LOCKED drops locked once the divider phase is lost.
   * - RV-19
     - The lock runs took about 30 CPU minutes and CI started ten simulations on eight cores,
       so the lock runs were stopped at their limit.
     - CI, row 1
     - The lock testbench holds its steps to 15 ps and sets xtrtol back to 7 (ngspice sets
       trtol to 1 in a circuit with XSPICE code models, the sequencer's bridges). make signoff
       gives the array's configuration two cores and the whole circuit's the rest, so CI never
       starts more simulations than cores, and .ci/run prints its wall time.
     - Lock testbench at tt, one core each, on the tree of the commit that brought the
       re-sized DLL pump (reset to ground, former fine V-to-I), run once outside CI: with
       15 ps steps and trap at reltol 1e-3, 760 ns in 24.6 CPU minutes (97,290 time points,
       15 ms each, 3.7 iterations a point); the accurate setting, trap at reltol 1e-4 with the
       same steps, 760 ns in 41.3 CPU minutes; 25 ps steps, 750 ns in 16.9 CPU minutes. The
       15 ps setting is kept: it agrees with the accurate one, but it is not under the aim of
       15 CPU minutes: by the step limit, the ring running from release to the end of the run
       takes about two thirds of the points. The whole CI's wall time is printed by .ci/run.
   * - RV-20
     - layout/array.py had grown to 754 lines with its own track assignment and riser planner.
     - layout, matching
     - Not done here: the array is redrawn on the re-sized unit, from a fixed table of tracks
       per net and a placement list, in the corners-and-layout issue's drawing.
     - Not run. The drawn array on this tree is still the former unit, so the array
       configuration's LVS and extracted ratio are listed in signoff/pending.
   * - RV-21
     - Mismatch alone moved the pre-tune by up to 12.9% at tt; the replica's diodes and mirrors
       were single units near weak inversion.
     - row 2
     - Every replica and copy diode and mirror is four units (two in series by two in
       parallel), and the unit runs in moderate inversion. Interleaving the copies with the
       devices they copy is layout work and follows with the drawing.
     - pretune with eight samples, whole run on commit 2d0e0e1: tt 1.2 to 8.5% (nominal 3.5%),
       ss_hot 0.2 to 2.7%, ss_cold 0.3 to 5.3%, ff_cold 0.2 to 10.2%, every sample landing.
       By hand from the spread's dependence on the corner, the fine V-to-I's narrow mirrors
       dominated before (tt 1.42 to 1.74 GHz over the samples); with long devices the
       spread at tt fell to 1.50 to 1.58 GHz in a run of that tree. Not met at tt and ff_cold.
