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
