# Driver master still settling at the sampling edge at ss_cold

## What failed

At ss_cold the skew sensitivity testbench found the sampling instant moved by the driver's master input path: 0.16 ps per mV of TG3's PMOS threshold, 0.14 ps per mV of MDMN's and 0.03 to 0.05 ps per mV of the NOR's PMOS, against 0.002 ps per mV of TG3's PMOS at tt. With the kit's sigmas the master latch and its gate give 1.61 ps and the NOR 0.50 ps of the 1.96 ps sigma a channel at ss_cold, so the RMS over eight channels would be 1.83 ps in the mean and up to 2.98 ps in 99 % of dice there. The skew row is judged at tt only, where the same groups give 0.15 and 0.01 ps.

## Cause

The master is not settled when CK rises. In the same testbench at ss_cold, with the clock from esk_clkrx, T falls 268 ps after the edge before the sampling edge, the NOR's series PMOS raise DN 100 ps later, TG3 passes it to DMB only once CK falls, and DM reaches 10 % of the supply 122 ps before the sampling edge, with 17 mV left at the edge. MDMN, which sinks DS through TG4 at the edge, still has its gate rising, so its current and the instant follow every device that charges DMB. The schematic's note of 200 ps of settling margin at ss_cold no longer holds.

## Fix

Not done. The master's input path (the NOR's PMOS pair, TG3 and the DMB keeper MDMKN) must settle DMB well before the edge at ss_cold, and its sizes must then pass the ring testbench at every corner (the first widening of MDMN stopped the master at ss_cold, see the note on the driver master at ss_cold).

## Run that covers it

`make skew-sensitivity` at ss_cold (the master group's share in the skew sensitivity results), and a nominal run of the same testbench that saves DN, DMB and DM.
