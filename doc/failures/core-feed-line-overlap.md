# Drawn core: mirrored clock columns unbalanced the feeds

## What failed

When CK and CKB were moved to mirror positions about the channel's axis (2.4 um either side of it), the feeds' two halves no longer matched. CK gave 17.26 fF to channel A against 17.64 fF to channel B, and CKB 16.42 fF against 16.02 fF. Before the move every feed's halves had agreed within 0.06 fF.

## Cause

Each feed is a Metal3 line from its tap in slice A to its tap in slice B, cut in the middle at its entry. The four lines lay 0.6 um apart. A line's neighbour that taps 4.8 um further right overlaps the line's B half over its whole length but its A half only in part, so the B half saw more of its neighbour. With the four taps 0.6 um apart the offsets had been too small to show.

## Fix

A VSS line now separates each feed line from the next, 1.2 um from each. The shields span the whole pair, centred on the entries, so both halves of a feed see the same neighbours. They are tied to VSS on the VSS column of each slice. The halves now agree within 0.06 fF.

## Run that covers it

`make layout-feeds`, which prints each feed's capacitance to channels A and B.
