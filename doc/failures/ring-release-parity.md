# Ring leaves reset at the wrong cell with the drawn core

## What failed

With the drawn core's extraction in the macro, the wake bench at ss_cold was refused: channel 1
tracked first after the release, and channel 0's first track lasted two periods instead of one.

## Cause

The release relied on a parity. Cell 0 was set in power-down through a deliberately weak device
(about 8 ns with the clock stopped), and while the clock ran under RST its token toggled on every
edge, because the token repair fed back the inverse of T0 with cells 1 to 7 cleared. After the
eight edges of the reset release the token was back in cell 0 only if every one of those edges had
toggled it. In the extracted macro the first clock pulses after the receiver wakes are weak at
ss_cold, and the token master's node carries 12 fF of drawn wire, so one edge at 7.8 ns did not
toggle cell 0 (its master reached 0.9 V at the edge). The ring then left reset one cell late. The
weak set was a second hazard of the same kind, because it needed more power-down time than the
benches give it.

## Fix

The release no longer counts edges. RST clears the token masters of cells 1 to 7 (an NMOS on TM,
twice TG1), PD clears that of cell 0, and the token repair holds TIN0 high under RST (a PMOS pull-up
and a footer under its pull-downs, both on RSTB), so cell 0 takes a token on every edge under RST
and cells 1 to 7 none. The receiver now holds CK high in power-down, so the token masters are closed
there and no clear fights an input gate while the clock is stopped. The first edge after RST falls
moves the token to cell 1 whatever the clock did before. RST is driven by a 16x buffer and falls
230 to 520 ps after an edge, and RSTB, the reset flip-flop's own output, releases TIN0 a buffer
delay earlier.

## Run that covers it

`benches/blocks/ring.sp` at tt, ss_cold and ff_hot, and the wake bench of the sign-off at every
corner, which checks that channel 0's first track after the release lasts one period.
