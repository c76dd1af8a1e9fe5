# Bandwidth bench: the ring's .nodeset did not hold

## What failed

The first bandwidth bench held the clock with CLKP - CLKN at +0.3 V DC, set the ring's latches by
.nodeset with the token in cell 1, and ran .ac from the source EMF to channel 0's hold capacitors.
Its own check refused every run at tt: all eight switch gates sat at VDD instead of two.

## Cause

The whole macro's operating point does not converge in ngspice's direct Newton iterations, with
or without nodesets on every node (itl1 up to 3000 was tried), so ngspice falls back on dynamic
gmin stepping, which starts from zero and drops the nodesets. Gmin stepping then settles the
static latches in a state of its own, with every driver's master holding a one. Source stepping
alone failed. The check did what it is there for: the latches were not where the bench assumed.

## Fix

The bench lets the ring run from the release of power-down and stops the 50 ohm clock sources in
their high state after 20 periods, so CK is at a rail and the static latches hold two adjacent
channels in track. A 1 ps differential step then drives the input, and the bandwidth is taken from
the ratio of the hold capacitors' and the source EMF's impulse responses. The check now asks for
exactly two adjacent gates within 20 mV of VDD, the rest within 20 mV of VSS, and CK within 20 mV
of a rail, and measures the first channel of the tracking pair.

## Run that covers it

`bw` at ss_cold in the sign-off, and the test `test_bw_check_on_the_transistor_ring`, which runs the
bench with the clock never started (CLKP = CLKN, refused) and as it stands (accepted, 6.9 GHz at
tt).
