Bench times
===========

The CI run of this revision took 273 CPU minutes for the whole sign-off and 50.3 minutes of wall
time on 8 cores (see CI run below), with the drawn core's extraction in every whole-circuit bench.
The budget is 200 CPU-minutes and 30 minutes of wall time on 8 cores, with the Python model bench
and the control logic still to come, so the budget is not met. A simulated nanosecond of the whole
macro (about 760 transistors, one ngspice thread) costs 5 to 8 s of CPU at the configuration's
settings, so the benches are cut to what their figures need and no bench uses a sample before the
bias has settled.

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
     - 224.5 ns
     - 8 mismatch samples at tt
   * - wake
     - +FS and -FS, each run on a turn at a time until its samples have held within 2 mV for three
       turns (12 turns at most)
     - 58.5 ns (+FS) and 59 ns (-FS) at tt and ss_cold: the release, six turns and a read
     - 3 corners
   * - bw
     - clock stopped high after 20 periods, 1 ns of step response
     - 23.2 ns
     - ss_cold, and again for the fault feed_trunk_ohms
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
     - 28.24 ns
     - 34.24 ns
     - the same deck and settings, started from the operating point found at trtol 1 (see below)
   * - ff_hot
     - 23.24 ns
     - 34.24 ns
     - `make first-sample`, trtol 1 and reltol 1e-4

At ss_cold the operating point fails at reltol 1e-4 (timestep too small at node ``iref``), so
`make first-sample` finds it at the configuration's settings and starts the transient from it. The
ring then starts 3 ns later than from an ordinary start. The last mid-code sample that still lies
0.05 mV or more from its final value is channel 1's at 27.24 ns (0.061 mV), so every sample from
28 ns on is usable. The results table refuses that run anyway, because channel 1's last three samples
spread by 0.028 mV, more than the half tolerance that the table asks of a final value. At the
configuration's settings a DC held sample wanders by up to 0.1 mV from one turn to the next at
ss_cold and ff_hot, which would hide a 0.05 mV bias error, so the measurement uses the tight settings.
The benches use ``tfirst`` = 28 ns, which leaves 0.76 ns at ss_cold and 4.76 ns at tt and ff_hot.

Simulator settings
------------------

The configuration runs every bench with trapezoidal integration at the default reltol and trtol 1.
The error on a tone comes from the timing of the sampling instant, a gate fall a few hundred
picoseconds after the clock source's breakpoint. These settings were compared with a tight
reference, sample by sample.

.. list-table::
   :header-rows: 1

   * - Settings
     - tt, 110 ns, 65 samples against gear at reltol 1e-4 (695 s)
     - ss_cold, 60 ns, 27 samples from 28 ns on against trtol 1 and reltol 1e-4 (631 s)
   * - trtol 1 (the configuration's)
     - 412 s, 0.23 mV
     - 359 s, 0.27 mV (1.06 mV before 28 ns)
   * - trtol 3
     - 316 s, 1.0 mV
     -
   * - trtol 1, reltol 3e-3
     - 314 s, 1.1 mV
     -
   * - gear, default tolerances
     - 318 s, 2.8 mV
     -
   * - default tolerances
     - 223 s, 5.8 mV
     -

The tt column is the earlier comparison on 110 ns of whole, and the ss_cold column an earlier run of
the settings comparison. The settings results in ``doc/results`` now hold the comparison at all three
corners on 60 ns of whole (schematic): trtol 1 is 0.292, 0.165 and 0.285 mV off the reference at
tt, ss_cold and ff_hot, and the other candidates (abstol, vntol and chgtol relaxed, trapezoidal
xmu, gear maxord 3, itl4, bypass, rshunt, fewer saved vectors, KLU) either cut no time points or
moved the samples further. At ss_cold the operating point fails at reltol 1e-4, with gear (in `make first-sample`) and
with trapezoidal integration (also when run alone, after 5.5 minutes), with a timestep too small at
node ``iref``. The comparison therefore finds the operating point once at the configuration's
settings and starts every transient from it with ``uic``. Gear at reltol 1e-4 is no good reference
at DC either, because its held samples wandered by up to 0.2 mV from one turn to the next at tt and
ff_hot. No setting that was tried holds the samples within 0.1 mV of the reference at both corners,
and the configuration keeps trtol 1.

Three other levers were measured and left out:

- An ``option trtol=7`` given while a transient is stopped does not reach the step control after
  ``resume``. On a two-pole probe the second half took 584 time points after the change, as many as
  at trtol 1 throughout, against 501 at trtol 7 from the start. The trim's DC reads can therefore not
  run at cheaper settings within the transient that carries the tone.
- Short steps only around the sampling instants, forced by a flat PWL source with a breakpoint every
  5 ps from 0.25 to 0.75 ns after each clock edge, cost about 4.6 time points a breakpoint on the
  probe (9333 points in 20 ns against 456), more than trtol 1 spends on the whole macro (about 115
  points a nanosecond).
- KLU saved 6 to 7 % (the matrix share of a run is 7.5 %). Started from the stored operating point
  with ``uic`` it stops at once with an out-of-memory message, because in KLU mode ngspice cannot
  make a matrix element that an initial condition needs (failure note on KLU with stored initial
  conditions). It is not used.

Trim reads
----------

The trim writes each code as a tester does, through 10 kohm into each bit pin, and a read must agree
with itself within 0.1 mV over its two rounds. The plan asks for 0.05 mV, but on the drawn core's
extraction the transient's own turn-to-turn wander of a DC held sample reached 0.063 mV (two of the
eight samples of a CI run stopped on it), so 0.1 mV is used and the difference is listed as open. `make trim-settle` steps every code from 64 to 0
or 127 after a mid-code read (the largest step that a read can see) and follows the samples for
80 ns. At tt and ff_hot a sample whose edge lies 8.5 ns or more after the write is within 0.05 mV of
its final value (the trim-settle results). The probe and computed reads
take their samples from 10 ns after the write, and so does the neighbour read, although it follows a
step of one code. At ss_cold the channels that step to 127 need 26.5 ns, so a read there waits 28 ns
(the trim-settle results). The sign-off runs the trim at tt alone, and only the mismatch record at
ss_cold pays for the longer wait. On the drawn core a step of one code that toggles six bits moved a held sample by
3 mV 3 ns after the write and still by 0.155 mV a turn later (a nominal run of the trim bench with
the neighbour read 3 ns after its write, refused). A read of two rounds then ends 31.7 ns after the
previous one. The tone and the trimmed codes start as the last read ends, and the fit takes each
channel's eight samples from 10 ns later, because a channel's first tone sample follows a DC sample
and lies up to 3.9 mV off its sine. The transient ends at 224.5 ns.

The nominal trim run (`signoff sim signoff/eskewsampler.toml trim --corner tt --samples 0`, no
mismatch) gives the skew that is left without mismatch. On the schematic core this is the numerical
floor, which must stay below 0.2 ps. On the drawn core's extraction it adds the skew that the wiring
leaves between channels.

.. list-table::
   :header-rows: 1

   * - Core and schedule
     - Skew RMS
     - Skew at most
   * - schematic, tone fitted from 10 ns after its start, every read 10 ns after its write (228.5 ns)
     - 0.045 ps
     - 0.086 ps
   * - schematic, tone fitted from 3 ns after its start, neighbour read 3 ns after its write (210.5 ns)
     - 0.72 ps
     - 1.43 ps
   * - schematic, neighbour read 3 ns after its write (217.5 ns)
     - 0.059 ps
     - 0.112 ps
   * - drawn core's extraction, before the replica switches and the wider driver master (224.5 ns)
     - 0.143 ps
     - 0.238 ps
   * - drawn core's extraction, the bench as it stands (224.5 ns)
     - 0.173 ps
     - 0.250 ps

On the present extraction the channels' deviations are -0.157, +0.184, -0.101, +0.212, -0.137,
-0.046, -0.205 and +0.250 ps (channels 0 to 7). All eight codes trim to 50 or 49 there, because the
drawn core leaves 4.46 mV of offset without mismatch, and the trimmed offset is 0.160 mV with an LSB
of 0.305 mV.

CPU time
--------

Each figure below is the CPU time of one run made with `signoff sim` on the schematic netlists.
Decks print ngspice's own analysis time (``rusage``), and for the command benches the figure is the
user time of the whole command (ngspice, with a few seconds of Python). These runs shared the
8 cores with two other runs of the same kind and with other work (a load of about 8), so they are
no quiet-machine figures, and the real sign-off has not been run on these benches yet.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Simulated
     - CPU
     - Runs in the sign-off
     - Sign-off CPU
   * - whole
     - tt
     - 162 ns
     - 1065 s
     - 3
     - 52 min
   * - whole
     - ss_cold
     - 162 ns
     - 895 s
     -
     -
   * - trim
     - tt, no mismatch
     - 217.5 ns
     - 1462 s
     - 8
     - 195 min
   * - wake
     - tt
     - 117.5 ns
     - 743 s
     - 3
     - 37 min
   * - wake
     - ss_cold
     - 117.5 ns
     - 658 s
     -
     -
   * - bw
     - ss_cold
     - 23.2 ns
     - 100 s
     - 1, and 1 for the fault
     - 3.3 min
   * - pd
     - tt
     - 28.2 ns
     - 64 s
     - 1
     - 1.1 min

The ff_hot runs were not made. Their rows count ff_hot at 1.08 times tt, the ratio of the two
corners' first-sample runs at the configuration's settings (581 s and 537 s for 100 ns). The fault
feed_trunk_ohms reruns its row, bandwidth, at ss_cold, the one corner that the row names.

The sum is 288 CPU minutes, against the 200-minute bound and the 140-minute aim, so the budget
is not met. The trim's eight mismatch samples take two thirds of it. Its transient cannot be
shortened further without breaking a rule of the procedure (four reads of two rounds, the settling
above, eight tone samples a channel), and its DC reads cannot run at cheaper settings within the
transient that carries the tone.

`.ci/run` prints the CPU time of every ``signoff run`` in minutes (``CPU time of signoff run``),
measured by ``/usr/bin/time`` over the command and every process that it starts.
It also prints their sum (``CPU time of the whole sign-off``) and the run's wall time.

Mismatch records
----------------

`make skew-records` runs the trim bench once a mismatch sample, outside CI, and keeps the 30-sample
record at tt and the 8-sample one at ss_cold. A trial of two samples at tt (seed 1, two samples at
once, on a machine that carried other work at a load of 5 to 7) took 42 CPU minutes and 21 minutes
of wall time, 20.8 CPU minutes a sample with signoff's LVS of the core included. At that rate the
record at tt costs about 10.5 CPU hours, or 5 hours of wall time at the target's two samples at once.
The record at ss_cold, whose reads wait 28 ns after a write, took 178 CPU minutes and 33 minutes of
wall time at eight samples at once (22.2 CPU minutes a sample, three of them stopped at their third
or fourth read).

CI run
------

The CI run of this revision on a clean clone, 8 cores, measured:

.. list-table::
   :header-rows: 1

   * - Configuration
     - CPU
   * - ``signoff/core.toml`` (DRC, LVS, the extracted core's bandwidth, the layout fault)
     - 0.9 min
   * - ``signoff/eskewsampler.toml`` (whole 3, trim 8, wake 3, bw 1, pd 1, the circuit fault), on
       the drawn core's extraction
     - 272.2 min
   * - whole sign-off
     - 273.1 CPU minutes, 50.3 min of wall time (3020 s) with installs, netlists, the core's layout
       and extraction and the tests

The sum misses the 200-minute budget by 37 %, and the wall time the 30-minute aim by 20 minutes;
both stay listed in ``signoff/pending`` (``ci_time``). The previous revision's CI run took 230.0 CPU
minutes (229.2 for ``signoff/eskewsampler.toml``), and every whole-circuit run took longer in this
one: ``whole`` 1005, 948 and 934 s of analysis at tt, ss_cold and ff_hot against 816, 743 and 859 s,
and ``bw`` 153 s against about 100 s. The circuit changes of this revision do not explain it. The
first 50 ns of the CI run's ``whole`` deck at tt (drawn core's extraction) took 297.4 s as it stands and 297.1 s with the driver's NOR and TG3
at their earlier sizes, run side by side, and 260.5 s as it stands and 263.3 s without the replica
switches in another pair of runs. The same deck thus took 260 s in one run and 297 s in another on
this machine, so the CPU time of a run varies by more than 10 % with the machine's state, and the
cause of the rise is not found. An earlier run on the drawn core, with the trim's
neighbour read 3 ns after its write, stopped in two of the eight trim samples on the read agreement
and took 214.2 CPU minutes for ``signoff/eskewsampler.toml``. The per-bench figures
above were measured on the schematic core before the extraction entered the benches.
