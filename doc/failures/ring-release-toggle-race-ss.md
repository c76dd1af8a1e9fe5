# Ring starts one cell late at ss_cold

## What failed

In the wake-up sweep at ss_cold, with power-down released 0.89 ns after a rising clock crossing at the pins, the ring left reset with its token in cell 1. S1 rose first and S0 first rose a turn later for a full two-period track, so channel 1 and not channel 0 took the first sample. It happened at both clock common modes (0.6 and 0.8 V). Every switch pulse was still clocked and the ring stayed one-hot. The other three phases at ss_cold and all four at ff_hot started at T[0] with a first track of one period.

## Cause

While RST is high, cell 0 toggles on every CK edge through TIN0 = NOR(T0..T6), so that loop must turn round within one period. CK to TIN0 is about 610 ps at ss_cold, which leaves about 340 ps of setup in a steady 1 ns period. The receiver's first period after power-down is shorter. In a run of the whole macro at ss_cold (common mode 0.6 V, power-down held 9.13 ns), the first CK rise came 1.75 ns after the release, the next one 0.90 ns later, and the CK-low phase between them lasted 0.42 ns against 0.49 ns later on. At that second edge T0 took 0.58 ns to rise, against 0.31 ns in a run of the same phase that passed, a sign that the master closed on TIN0 part-way through its swing. TIN0 then fell too late for the third edge, so cell 0 skipped one toggle, and after the 8 edges that esk_rstsync counts the token sat in cell 1 when RST fell. TIN0 and the master nodes were not saved in these runs, so the setup margin at the second edge is inferred from T0.

The power-down hold is not the cause. The operating point already holds T0 at VDD (1.08 V at the start of the transient), and the token set is complete before the first edge with a 5 ns hold and with a 9 ns one. In a run with power-down held 5 ns, the 0.89 ns phase at 0.6 V common mode started at T[0] with a 0.64 ns first track, because the outcome depends on a few picoseconds at the second edge. So the earlier result, where this phase started at T[1] after a 5 ns hold, is better explained by this race than by an incomplete set.

## Fix

This is not fixed yet, and the wake-up sweep keeps both refused rows. Either of two changes would remove the dependence on the first edges:

- esk_rstsync releases RST only on an edge after which T0 is high (the release flip-flop's D taken from FULL and T0), so the parity of the count no longer matters.
- The count starts only after the receiver's first two edges, so that cell 0 toggles only on full periods.

## Run that covers it

`make wake-phases` releases power-down at 0.13, 0.37, 0.61 and 0.89 ns into a period after 8 periods of power-down, at clock common modes 0.6 and 0.8 V, at ss_cold and ff_hot. The ss_cold rows at 0.89 ns are refused with S1 first and a 1.65 ns first track of S0.
