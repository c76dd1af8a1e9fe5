# Sink bias late after release

## What failed

The full-strength branches are fed from VBS, which is made from the VBP replica VBPR through a 10 uA PMOS feed. With the feed switched in its source, the release of PD lifted VBPR by 88 mV. The feed then gave almost no current, and VBS was still 9 mV low 10 ns after PD fell, so VBP and VBU missed their settling aim. With the feed switched in its drain instead, VBPR fell by about 65 mV, VBS overshot by up to 86 mV and the full-strength sink overdrew VBP.

## Cause

VBPR carries only 2 uA. A feed five times its size couples its source or drain step into VBPR through its gate capacitance, and VBPR takes about 2 ns per 10 mV to recover. VBS also started from 0 V and had to be charged by the 10 uA feed.

## Fix

- The feed is split into two equal halves, one switched in its source (Mfeeda, Mfeedas) and one in its drain (Mfeedb, Mfeedbs), so their kicks on VBPR cancel to about 6 mV.
- The VBS diode is opened in power-down (Msinkds) and VBS is preset to IREF (Mpreset), about 0.1 V below its running level, so the sink starts at once.

## Run that covers it

benches/blocks/bias.sp prints vbp_settle_ns and vbu_settle_ns, the time from PD falling until VBP and VBU stay within 2 mV of their value 120 ns later. At tt they are 6.6 and 13.0 ns.
