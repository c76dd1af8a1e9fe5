# Driver master still settling at the sampling edge at ss_cold

## What failed

At ss_cold the skew sensitivity testbench found the sampling instant moved by the driver's master input path: 0.16 ps per mV of TG3's PMOS threshold, 0.14 ps per mV of MDMN's and 0.03 to 0.05 ps per mV of the NOR's PMOS, against 0.002 ps per mV of TG3's PMOS at tt. With the kit's sigmas the master latch and its gate give 1.61 ps and the NOR 0.50 ps of the 1.96 ps sigma a channel at ss_cold, so the RMS over eight channels would be 1.83 ps in the mean and up to 2.98 ps in 99 % of dice there. The skew row is judged at tt only, where the same groups give 0.15 and 0.01 ps.

## Cause

The master is not settled when CK rises. In the same testbench at ss_cold, with the clock from esk_clkrx, T falls 268 ps after the edge before the sampling edge, the NOR's series PMOS raise DN 100 ps later, TG3 passes it to DMB only once CK falls, and DM reaches 10 % of the supply 122 ps before the sampling edge, with 17 mV left at the edge. MDMN, which sinks DS through TG4 at the edge, still has its gate rising, so its current and the instant follow every device that charges DMB. The schematic's note of 200 ps of settling margin at ss_cold no longer holds.

## Fix

Not done in the schematic. Two sizes were tried in the same testbench at ss_cold with the other devices unchanged. TG3 at 1.2 um (both devices) and the NOR's PMOS at 2.4 um took TG3's PMOS share from 1.35 to 0.02 ps, the NOR's from 0.50 to 0.01 ps and MDMN's from 0.77 to 0.27 ps, but the ring testbench at ss_cold then gave 4 one-hot errors and started at T[1], because the wider NOR loads the token nets. TG3 at 1.2 um alone took TG3's PMOS share to 0.15 ps, MDMN's to 0.38 ps and the NOR's to 0.13 ps, and the ring testbench at ss_cold passed with it (no one-hot error, CK to S 112.8 ps against 119.3 ps, fall 30.0 ps, break-before-make 464.5 ps, neighbour's dip 1.5 mV). It passed at tt (CK to S 71.7 ps, break-before-make 262.1 ps) and ff_hot (52.0 ps, 170.1 ps) too, with no one-hot error. It still needs a new run of the skew sensitivity results at both corners before it replaces the present size.

The drawn core made the same margin fail outright. With DMB and DM carrying 28 and 20 fF of drawn wire, the driver master missed the edge at ss_cold in the whole circuit, so every track lasted one period instead of two, and at the release, where the master's input follows RSTB rather than T, the first edge after the release was missed too. The driver now has TG3 at 2.5 um, the DM pull-up at 4 um with its RST switch at 8 um, and the NOR at 1.5 um with a 4 um footer. With these sizes the wake bench on the extraction passes at every corner.

The whole circuit on the extraction then showed that the master still moved at the edge at ss_cold (failure note on the sampling phases at ss_cold). The NOR's series PMOS are now 6 um and TG3 is 5 um. With them the skew sensitivity results (schematic) give the master latch and its gate 0.27 ps and the NOR 0.01 ps at ss_cold, and a channel's sigma there falls from 1.96 to 1.04 ps. At tt it is 0.93 ps, most of it the switch driver inverters.

## Run that covers it

`make skew-sensitivity` at ss_cold (the master group's share in the skew sensitivity results), and a nominal run of the same testbench that saves DN, DMB and DM.
