# Merged extraction lost a fifth of the follower's gate capacitance

## What failed

The first merge of the extracted core's parallel fingers wrote each transistor back as one device
of ng fingers with the widths summed. On the core testbench at ss_cold it gave 6.22 GHz of track
bandwidth, where the unmerged extraction gave 5.83 GHz.

## Cause

The kit's lv MOS model cards divide the outer fringe capacitance by ng. Eight fingers of the
follower as eight devices gave 41 fF of gate capacitance at 1 GHz (ss_cold, in saturation), the
same fingers as one device of ng = 8 gave 33 fF, and the schematic's device of ng = 8 (pre-layout)
55 fF. Junction areas given from the extraction are taken as they are, so they did not cause it.

## Fix

Short fingers (L under 1 um) are written back as m copies of their average finger, which is the
extraction exactly; the mismatch of m copies has the sigma of the whole area. Long fingers (the
DAC's units and the bias's current sources) stay one device of ng fingers, because a shared draw
would give their 0.3 um fingers the width mismatch of a single finger. The merged core gives
5.827 GHz, as the unmerged one does.

## Run that covers it

`signoff sim signoff/core.toml bw --corner ss_cold` on the merged and the unmerged extraction, and
`tests/test_parallel.py`.
