# Ring starts one cell late at ss_cold

## What failed

In the wake-up sweep at ss_cold, with power-down released 0.89 ns after a rising clock crossing at the pins, the ring left reset with its token in cell 1. S1 rose first and S0 first rose a turn later for a full two-period track, so channel 1 and not channel 0 took the first sample. It happened at both clock common modes (0.6 and 0.8 V). Every switch pulse was still clocked and the ring stayed one-hot. The other three phases at ss_cold and all four at ff_hot started at T[0] with a first track of one period.

## Cause

While RST is high, cell 0 toggles on every CK edge through TIN0 = NOR(T0..T6), so that loop must turn round within one period. In a steady 1 ns period at ss_cold it leaves about 340 ps of setup. The receiver's first period after power-down is shorter. In a run of the whole macro at ss_cold (common mode 0.6 V, power-down held 9.13 ns), the first CK rise at cell 0 came 1.75 ns after the release and the next one only 0.897 ns later. TIN0 rose 0.70 ns after the first edge, 202 ps before the second. Cell 0's master node TM had reached 0.89 V of 1.08 V when the second edge closed it, and the slave resolved slowly (its TSB stalled near 0.35 V), so T0 took 0.58 ns to rise instead of about 0.3 ns. TIN0 then stayed high through the third edge, cell 0 skipped one toggle, and after the 8 edges that esk_rstsync counts the token sat in cell 1 when RST fell. A run with power-down held 5 ns at the same phase passed with a first period of 0.920 ns and 225 ps of setup, so the margin is gone within a few tens of picoseconds of the receiver's start-up timing.

The power-down hold is not the cause. The operating point already holds T0 at VDD (1.08 V at the start of the transient), and the token set is complete before the first edge with a 5 ns hold and with a 9 ns one. That 5 ns run started at T[0] with a 0.64 ns first track. So the earlier result, where this phase started at T[1] after a 5 ns hold, is better explained by this race than by an incomplete set.

## Fix

The release no longer counts on the toggle. The same race stopped the ring at ss_cold in every run once the drawn core's extraction entered the macro, because its token master node carries 12 fF of wire: there cell 0 skipped an edge at 7.8 ns even after a 5 ns hold. So the ring's reset was changed:

- RST clears the token masters of cells 1 to 7 (an NMOS on TM, twice TG1), and PD clears that of cell 0.
- The token repair holds TIN0 high under RST (a PMOS pull-up and a footer under its pull-downs, on RSTB), so cell 0 takes a token on every edge under RST, cells 1 to 7 none, and no edge needs to toggle anything.
- The driver's NOR is held high under RST in the same way, so a release inside a CK-high phase leaves the driver master's hold stored until the next edge.
- The receiver holds CK high in power-down, so the masters are closed there and no clear fights an input gate while the clock stands.
- RST and RSTB are driven by 16x buffers and settle 230 to 520 ps after an edge, and the first edge after the release moves the token to cell 1.

## Run that covers it

`make wake-phases` releases power-down at 0.13, 0.37, 0.61 and 0.89 ns into a period after 8 periods of power-down, at clock common modes 0.6 and 0.8 V, at ss_cold and ff_hot. Before the fix the ss_cold rows at 0.89 ns were refused with S1 first and a 1.65 ns first track of S0. On the present circuit, with the drawn core's extraction, all 16 runs start at T[0] with a one-period first track (0.57 to 0.60 ns at ss_cold, 0.86 ns at ff_hot), and the wake bench passes at every corner.

The figures of the cause come from hand-run copies of the wake deck that also saved CK, TIN0, TM, TSB, T0 to T7 and RST, released at the 0.89 ns phase after 5 and 8 periods of power-down, and from the same kind of run on the drawn core. They are not part of the project.
