# Held samples off by 6 mV at the default step control

## What failed

The whole-circuit tone run at tt with ngspice's default tolerances (trapezoidal, reltol 1e-3,
trtol 7) gave a hold error of 2.5 mV and a worst SFDR of 45 dB. The same netlist run with gear
integration at reltol 1e-4 gave 0.42 mV and 63 dB. Single samples differed by up to 6.7 mV
between the two runs.

## Cause

The sampling instant is the fall of a switch gate that the ring drives through the receiver and
the driver, several hundred picoseconds after the clock source's own breakpoint. At the default
truncation tolerance the simulator crossed that fall in steps of tens of picoseconds, and on a
tone that slews 0.37 V/ns differentially each picosecond of error costs 0.37 mV. A stand-alone
channel, whose gate comes from a pulse source with its own breakpoints, did not show it.

## Fix

The benches run with trtol 1 at the default reltol. Over the first 70 held samples its samples lie
within 0.35 mV of the gear run (0.1 mV RMS), and it takes 3.4 s a simulated nanosecond against
5.7 s for gear at reltol 1e-4. A trtol of 2 left 1.4 mV and a trtol of 3 left 6.1 mV.

## Run that covers it

`whole` at tt, compared sample by sample with a gear run at reltol 1e-4 on one netlist (125 ns,
eight samples a channel). The option is set once for every bench in the configuration's spice
section.
