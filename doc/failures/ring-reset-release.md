# Two tokens after a late RST release

## What failed

At ss_cold the ring testbench reported onehot_errors = 5 and s_pulses = 25. Just after release two tokens ran in the ring, three switches tracked at once, and the token repair needed seven edges to remove the extra token.

## Cause

The clock runs while RST is high, so every token master keeps sampling. Cells 1 to 7 are cleared at their output by MCLR, but the latch of cell 1 holds the token that cell 0 showed on the last edge. Cell 0 was set by a strong MSET on TSB, which restored its token in every CK-low phase. A release while CK was high revealed the token of cell 1 and removed the one of cell 0, so the ring stayed one-hot. At ss_cold RST fell 475 to 500 ps after the rising CK edge, at the falling edge, and cell 0 kept its token while cell 1 revealed its own.

## Fix

MSET is now a weak long device (0.15 um by 10 um, about 2.3 uA), and the TSB keeper pull-up is weaker still (0.15 um by 4 um, about 1.4 uA). The set completes in about 8 ns with the clock stopped but cannot flip the slave within half a period (ring_static.sp prints set_ns and clocked_t_mv). While the clock runs under RST, cell 0 therefore toggles through TIN0, and the latch of cell 1 always holds the complement. The ring is one-hot at whatever phase RST falls, and after the 8 edges that esk_rstsync counts, cell 0 holds the token (first_sample = 0 at tt, ss_cold and ff_hot). Note that a power-down shorter than about 8 ns leaves the set incomplete, and the ring then starts one cell later, still one-hot.

## Run that showed it

The ring testbench (benches/blocks/ring.sp) at ss_cold.
