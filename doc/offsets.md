# Lock from four divider phases and with the ring offset

The lock testbench runs the whole circuit from power-up to lock. For these runs it carries two bench-side start cases, both off in the sign-off run: the divider released later against the reference, and the ring moved off its pre-tuned frequency by a kit device on its bias. Every figure here comes from the schematic at nominal (no mismatch samples), at tt and at ss_hot. The runs are not part of CI: `make test` does not call them.

## Start cases

**Divider phase.** The sequencer releases div_rst on the reference edge one period after fast falls, and the divider's first edge follows within about 1 ns. With div_phase set to 1, 2 or 3, a kit PMOS (16 um, gate from fast through a digital delay) holds div_rst high for that many quarters of the 10 ns divider period past that release. It holds div_rst at 1.13 V against the bridge buffer's NMOS at tt and 1.02 V at ss_hot (scratch operating point of the two devices alone), well above the divider's reset threshold. The table gives the release that results (div_rst after fast) and the lag of the divider's first edge behind the reference edge before it, which is the time from the detector's first up rise to its first dn rise. The four lags are distinct, 0.9, 3.8, 6.0 and 8.7 ns at tt and 1.6, 4.2, 6.7 and 9.1 ns at ss_hot. The steps are not exactly 2.5 ns because the divider starts on the first ring edge after its reset falls.

**Ring offset.** ring_offset is the width in um of a kit device on the ring diode (vbn, the node ahead of the coarse filters), l = 0.5 um as the unit. A positive width is a PMOS whose gate is on vbp, so it mirrors the ring diodes' own PMOS copy and adds a share of their current. A negative width is an NMOS diode in parallel with the ring diode, which steals a share. Both coarse lines follow vbn, so the NMOS and PMOS halves of the ring move together. The widths were set with the pretune testbench, which carries the same device (`signoff sim signoff/pescal.toml pretune --corner CORNER --at ring_offset=W`):

| Corner | f_mid, no device (GHz) | Faster: width, f_mid, change | Slower: width, f_mid, change |
|---|---|---|---|
| tt | 1.6080 | 0.72 um, 1.7355 GHz, +7.93% | -0.65 um, 1.4791 GHz, -8.02% |
| ss_hot | 1.3708 | 0.72 um, 1.4818 GHz, +8.10% | -0.54 um, 1.2616 GHz, -7.97% |

These pretune runs were made on the tree of the first offsets commit before it was committed, with the same device lines as that commit (build/offset_pt_*). The other widths tried were 0.4 um (+4.35% at tt), -0.2 um (-3.40% at tt), -0.52 um (-6.59% at tt) and -0.68 um (-8.35% at tt, -9.90% at ss_hot).

With both parameters at 0 the `.if` blocks drop out. We compared ngspice's expanded listing of the tt phase-0 deck with the same deck with the start-case lines removed, and the two are the same line for line, so the sign-off figures do not move.

## Running

```
make offsets
```

This builds the sequencer and runs offsets/run.sh, which starts the 12 runs (tt and ss_hot, div_phase 0 to 3, and the two offsets) three at a time, each with `signoff sim signoff/pescal.toml lock --corner CORNER --at SETTING --samples 0 -j 1 --out build/offsets/CORNER.CASE`. offsets/table.py then writes the table below from the run folders and build/offsets/table.md with the runs that reported errors. t_lock is the value the lock measurement printed. A run that printed none is shown as no lock. The stamp is the same measurement's lock time worked from the run's lock.txt, for runs in which the window after lock runs past the end of the 1.4 us run. The target exits non-zero if any case has no printed lock time or is over 1000 ns. A pass takes about 2 hours of wall time on three cores.

## Lock times

The table below is written by offsets/table.py. The runs were made by `make offsets` on commit 9902649 (schematic, nominal). The later commits change only the table script, its test and the notes. CPU time is that of the whole signoff sim run.

<!-- table written by offsets/table.py -->
| Corner | Case | Setting | div_rst after fast (ns) | Divider's first edge after the reference (ns) | Ring at release (GHz) | vtune at the end (V) | Restarts | t_lock (ns) | Stamp from lock.txt (ns) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | phase0 | div_phase=0 | 10.00 | 0.91 | 1.742 | 0.502 | 0 | 980 | 980 | 28.5 |
| tt | phase1 | div_phase=1 | 12.57 | 3.77 | 1.792 | 0.502 | 0 | 1020 (over) | 1020 | 28.5 |
| tt | phase2 | div_phase=2 | 15.07 | 6.00 | 1.838 | 0.502 | 0 | no lock | 1050 | 28.8 |
| tt | phase3 | div_phase=3 | 17.57 | 8.70 | 1.910 | 0.502 | 0 | no lock | 1080 | 29.1 |
| tt | faster | ring_offset=0.72 | 10.00 | 0.95 | 1.855 | 0.374 | 0 | no lock | - | 29.0 |
| tt | slower | ring_offset=-0.65 | 10.01 | 1.08 | 1.642 | 0.593 | 0 | 750 | 750 | 28.7 |
| ss_hot | phase0 | div_phase=0 | 10.00 | 1.62 | 1.591 | 0.582 | 0 | 570 | 570 | 28.1 |
| ss_hot | phase1 | div_phase=1 | 12.59 | 4.18 | 1.628 | 0.583 | 0 | 800 | 800 | 27.9 |
| ss_hot | phase2 | div_phase=2 | 15.09 | 6.68 | 1.664 | 0.583 | 0 | 910 | 910 | 27.9 |
| ss_hot | phase3 | div_phase=3 | 17.59 | 9.11 | 1.655 | 0.583 | 0 | 690 | 690 | 26.6 |
| ss_hot | faster | ring_offset=0.72 | 10.01 | 1.41 | 1.657 | 0.495 | 0 | 1000 | 1000 | 26.7 |
| ss_hot | slower | ring_offset=-0.54 | 9.99 | 1.27 | 1.486 | 0.695 | 0 | 910 | 910 | 26.8 |

Every run finished, and none restarted the sequencer. At tt fast falls 411 ns after rst_n is released, and at ss_hot 261 ns after, so the PLL has 589 ns at tt and 739 ns at ss_hot to settle within the limit. The phase-0 runs reproduce the sign-off deck's figures (980 ns at tt, ring at 1.742 GHz 20 ns after release).

At ss_hot every case locks within 1000 ns. The ring offset by +8% reaches exactly 1000 ns, with no margin.

## Cases over 1000 ns

Four cases at tt miss:

| Case | t_lock (ns) | What is seen |
|---|---|---|
| phase1 | 1020 | ring at 1.792 GHz at release, divider leads by up to 4.0 ns at 740 ns, phase back within 0.3 ns at 1040 ns |
| phase2 | 1050, stamp only | ring at 1.838 GHz, lead up to 4.2 ns at 760 ns, back at 1070 ns |
| phase3 | 1080, stamp only | ring at 1.910 GHz, lead up to 4.4 ns at 770 ns, back at 1100 ns |
| faster (+8%) | no lock in 1.4 us, 1560 in a 2.2 us run | ring at 1.855 GHz, vtune pulled to 0.31 V, lead up to 7.8 ns at 720 ns, back at 1230 ns, last window of the 1.4 us run 0.51% slow, then 0.2% fast from 1360 to 1520 ns |

phase2 and phase3 printed no lock time because the lock measurement also averages the supply current and ripple over the 16 cycles after lock, and those windows end past 1.4 us. Their stamps come from the same lock-time function and are over the limit in any case.

What the saved waveforms show in every slow case is the loop winding back the phase that the divider gains while the ring is fast. The ring at tt starts 8.9% fast in the phase-0 run (1.742 GHz against 1.608 GHz in the pretune testbench), so in its first 100 ns the divider gains up to 3.7 ns on the reference. The loop then runs the ring about 1.5% slow for about 300 ns until that phase is given back, and the 16-cycle windows pass only once the phase is back near zero (1000 ns absolute, 980 ns stamp). A later divider start first gives a long up pulse (3.8 to 8.7 ns), which raises vtune and makes the ring still faster at release (1.79 to 1.91 GHz), so the divider then gains more phase. Each quarter period costs 30 to 40 ns at tt. With the ring 8% fast the lead grows to 7.8 ns and takes until 1230 ns to unwind, after which the ring overshoots to 0.2% fast and the stamp comes at 1560 ns. The ring offset by -8% cancels most of the ring's error at release (1.642 GHz) and locks in 750 ns.

At ss_hot the ring starts close to 1.6 GHz (1.591 GHz), so the same mechanism costs less, although a later phase still adds up to 340 ns (phase2). The phase-3 lag of 9.1 ns ends 0.9 ns before the next reference edge, and the detector's next comparison already reads a 1.8 ns lead, so the loop corrects a small error and phase3 locks sooner than phase2 there.

We have not changed any cell. Ways to mend it that we have not tried are a ring that starts nearer 1.6 GHz at tt, a shorter DLL acquisition at tt (411 ns against 261 ns at ss_hot), or a divider released with its first edge on the reference edge whatever the start. The case stays open in the pending list.

## Open items

- The in-circuit pre-tune differs from the pretune testbench at both corners. The ring runs at 1.742 GHz 20 ns after release at tt and 1.591 GHz at ss_hot, where the pretune testbench gives 1.608 and 1.371 GHz. The ±8% devices sized in the pretune testbench therefore moved the ring at release by -5.7% and +6.5% at tt and by -6.6% and +4.1% at ss_hot. We have not traced that difference.
- No run includes mismatch, and ss_cold and ff_cold were not run.
- The 1.4 us run is too short for a lock over about 1040 ns to be printed. The +8% case at tt was run once more by hand from its own run folder with `.tran 50p 2.2u` and otherwise the same deck (build/scratch, 51.5 CPU minutes). Its figures up to 1.4 us match the `make offsets` run, and the lock measurement printed 1560 ns. That run is not part of `make offsets`.
