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
     - Sequencer bench (order of vco_en, fast, pll_rst and div_rst): met. Lock testbench prints
       the ring frequency 20 ns after RELEASE. The frequency after RELEASE waits for the first lock.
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
     - Lock measurement tests (stamp at the window's end, known answers). The four-phase and
       +-8% lock runs at tt and ss_hot are not run yet.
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
     - Load buffer on its own source in the lock and DLL testbenches: done. CI wall time:
       At tt the ratio is 1.042 (4.2% off, cellratio testbench, schematic); the other corners are not run in the testbench yet, and scratch runs put them 6% low to 17% high, so the dummies are still being sized.0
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
       x1.3 and each passive +-10%. The slow-corner lock run with the ring offset by 8% is not
       run yet.
