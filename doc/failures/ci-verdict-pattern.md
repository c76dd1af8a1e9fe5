# CI refused an OPEN sign-off

## What failed

The first clean-clone run of the CI script passed its installs, netlists and tests, and the
sign-off ended `SIGNOFF OPEN` with every failure on the open list. The script still exited 1.

## Cause

The script compared the whole verdict line with the bare words `SIGNOFF PASS` or `SIGNOFF OPEN`,
but the line carries the configuration's name and a summary after them.

## Fix

The script matches the verdict's first words and accepts anything after them. It still fails on
`SIGNOFF FAIL`, `SIGNOFF ERROR` and a missing verdict.

## Run that covers it

The CI script at every landing. The fixed pattern was checked against that run's own verdict line
and against a FAIL line.
