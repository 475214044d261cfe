# Lock from other start phases and pre-tune errors

We ran the whole-circuit lock testbench at tt and ss_hot with the divider released at four phases against the reference, and with the ring's pre-tuned frequency moved 8% up and 8% down. `make offsets` runs the twelve cases three at a time (offsets/run.sh) and offsets/table.py writes the table below from their run folders. The runs are outside CI and simulate the schematic.

- The divider phase is set by a bench-side kit PMOS that holds div_rst high for div_phase quarters of a reference period past its normal release.
- The ring offset is a bench-side kit device on the ring diode, whose width was sized with the pretune testbench for +8% and -8% at each corner (0.72 and -0.65 um at tt, 0.72 and -0.54 um at ss_hot).

The runs were made on commit 9902649 (the offset branch, before the sequencer's DC current was added to the lock testbench; that source sits on an ideal supply and does not change the loops). A case marked "no lock" did not reach the 0.1% window inside the 1.4 us run. The stamp column reads the lock time from the waveform where the measurement's window ran out.

## Lock times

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


## Findings

- At ss_hot every case locks within 1000 ns (the slowest, ring 8% fast, at 1000 ns).
- At tt the lock time grows with the divider's start phase: 980 ns at phase 0, 1020 ns at phase 1, and about 1050 and 1080 ns at phases 2 and 3 (stamped from the waveform, since the run ends before the measurement's last window). The ring at release is 1.79 to 1.91 GHz in those cases, against 1.742 GHz at phase 0; why a later divider release leaves the ring faster was not analysed.
- At tt with the ring 8% fast the PLL had not pulled it in by the end of the run (last window 1.592 GHz), so this case is not locked in 1.4 us.
- These cases are listed in signoff/pending (lock-offset-runs). At tt the ring already starts 8.9% high at phase 0 (1.742 GHz), so the PLL has little of its 1000 ns left for a later or further start.
