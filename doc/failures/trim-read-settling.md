# Trim reads refused for a code change that had not settled

## What failed

In a whole sign-off run, two of the trim's mismatch samples stopped at their second read: channel 6
moved 0.074 and 0.079 mV between its last two rounds, against the 0.05 mV that a read must hold.
The reads after the first one then took samples from 3 ns after the new codes were written.

## Cause

A step of 32 codes moves about 10 mV of offset, and the DAC's steering nodes and the follower
sources still settled during the first round after the change. The read's own agreement check
refused it, as it should.

## Fix

A later read takes its samples from 11 ns after the codes are written, one turn more. A read then
takes 33.5 ns of simulated time, and a sample about 174 ns in all. All eight samples of the CI run
passed every read, with trimmed offsets of 0.13 to 0.15 mV.

`make trim-settle` later measured the settling of the largest step (every code from 64 to 0 or
127): at tt no sample whose edge lies 8.7 ns or more after the write moves by 0.05 mV. The probe and
computed reads now take their samples from 10 ns after the write, and the neighbour read, which
follows a step of one code, from 3 ns.

## Run that covers it

`trim` in the sign-off, eight mismatch samples at tt, and `make trim-settle`.
