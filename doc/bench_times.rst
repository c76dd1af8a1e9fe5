Bench times
===========

The whole sign-off must stay within 200 CPU minutes, and within 30 minutes of wall time on 8 cores,
with the drawn core's extracted netlist, the Python model bench and the control logic still to come.
What exists now aims at 140 CPU minutes. A simulated nanosecond of the whole macro (about 760
transistors, one ngspice thread) costs 4.5 to 6 s of CPU at the configuration's settings, so the
benches are cut to what their figures need and no bench uses a sample before the bias has settled.

Records
-------

Every transient starts in power-down and releases it at 5 ns, except wake, which releases it at 5.0
and 5.5 ns. The benches use no sample taken before the first usable sample, ``tfirst`` in the bench
fixture, which the post scripts and the trim bench read from there too.

.. list-table::
   :header-rows: 1

   * - Bench
     - Record
     - Simulated time a run
     - Runs in the sign-off
   * - whole
     - 16 samples a channel of a 242.1875 MHz tone from the first usable sample, read 5.5 ns after each
       edge, the last one read out to 6 ns
     - tfirst + 134 ns = 162 ns
     - 3 corners
   * - trim
     - four reads of two rounds, then the trimmed codes and a 234.375 MHz tone, 8 samples a channel
     - @TRIM_NS@
     - 8 mismatch samples at tt
   * - wake
     - +FS and -FS, each run on a turn at a time until its samples have held within 2 mV for three
       turns (12 turns at most)
     - @WAKE_NS@
     - 3 corners
   * - bw
     - clock stopped high after 20 periods, 1 ns of step response
     - 23.2 ns
     - ss_cold, and again for the fault hold_cap_size
   * - pd
     - 20 ns of settling, then eight clock periods averaged
     - 28.2 ns
     - tt

First usable sample
-------------------

A held sample is usable once the bias moves it by less than 0.05 mV. `make first-sample` runs
``benches/first_sample.sp`` at every corner with a DC input at +FS, channels 0 to 3 at mid code (as
every bench's first read) and 4 to 7 at codes 0 and 127, and writes its table to the first-sample
results in ``doc/results``. The instant it gives is the one after the last sample of any channel that
still lies 0.05 mV or more from its channel's final value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mid code
     - Codes 0 and 127
     - Run
   * - tt
     - 23.24 ns
     - 30.24 ns
     - `make first-sample`, trtol 1 and reltol 1e-4
   * - ss_cold
     - about 26.2 ns
     - about 34 ns
     - the same deck at the configuration's trtol 1, see below
   * - ff_hot
     - 23.24 ns
     - 34.24 ns
     - `make first-sample`, trtol 1 and reltol 1e-4

At ss_cold the operating point fails at reltol 1e-4 (timestep too small at node ``iref``, with gear
and with trapezoidal integration), so the table's row for ss_cold is a refusal. The figure above comes
from the same deck at the configuration's settings, where a DC held sample wanders by up to 0.1 mV
from one turn to the next at ss_cold and ff_hot. The mid-code channels at ss_cold lie 0.09 to 0.10 mV
from their final values at 23.2 to 25.2 ns, and within that wander from 26.2 ns on. The benches use
``tfirst`` = 28 ns.

Simulator settings
------------------

@SETTINGS@

Trim reads
----------

@TRIM@

CPU time
--------

@CPU@
