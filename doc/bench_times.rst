Bench times
===========

The whole sign-off, with the model and the control logic that are still to come, must fit 200 CPU
minutes and should aim at 170, because CI may run on 2 cores within 120 minutes. CPU time on these
machines moves by a third with their load, so every bench also prints ngspice's time points and
Newton iterations for its run (``sim_points``, ``sim_iterations``), which do not move with the load,
beside ngspice's analysis time (``sim_cpu_s``); the command benches print their simulated time
(``sim_ns``) too. Cost in ngspice is the device count times the time points, because every device is
evaluated at every step.

The CI run of this revision on a clean clone (8 cores, no other work on the machine) took
117.2 CPU minutes for the whole sign-off and 20.4 minutes of wall time (1223 s with installs,
netlists, the core's layout and extraction and the tests). The earlier revision's CI runs took
201.6 and 273.1 CPU minutes on a machine that carried other work. Allowing a third for the load,
this revision's sign-off would take about 156 CPU minutes.

CPU table
---------

Each row is one bench of the CI run, the drawn core's extraction in all four pairs. Time points and
iterations are those of one run (the range over the runs), and the CPU is the sum of ngspice's
analysis time over the bench's runs. The command benches' own Python, the netlist reading and the
post scripts take the rest of the 116.8 CPU minutes that ``/usr/bin/time`` measured over
``signoff run signoff/eskewsampler.toml``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated a run
     - Runs
     - Time points a run
     - Iterations a run
     - CPU, CI run
     - After the next step's levers
   * - trim
     - 210.5 ns (six rounds and one neighbour read, then the tone)
     - 8 dice at tt
     - 31,089 to 32,606
     - 107,932 to 113,168
     - 71.5 min
     - about 59 min (esk_ctrl co-simulated)
   * - whole
     - 162 ns
     - 3 corners
     - 20,861 to 25,956
     - 71,938 to 89,881
     - 20.7 min
     - about 17 min (esk_ctrl co-simulated)
   * - wake
     - 117.5 ns (both releases)
     - 3 corners
     - 14,414 to 17,703
     - 49,419 to 61,298
     - 14.4 min
     - about 20 min (esk_ctrl as kit-cell transistors)
   * - settle
     - 50 ns
     - 3 corners and ss, 1.08 V, 85 C
     - 5,789 to 7,478
     - 19,845 to 25,850
     - 7.6 min
     - about 6 min (esk_ctrl co-simulated)
   * - bw
     - 23.2 ns
     - ss_cold, and again for the fault feed_trunk_ohms
     - 2,314 to 2,342
     - 7,701 to 7,762
     - 1.4 min
     - about 1.2 min
   * - pd
     - 28.2 ns
     - tt
     - 1,429
     - 3,825
     - 0.3 min
     - 0.3 min
   * - core (``signoff/core.toml``)
     - 
     - DRC, LVS, the core's bandwidth and the layout fault
     - 
     - 
     - 0.4 min
     - 0.4 min
   * - model
     - one core, receiver and bias, 16 samples a channel
     - 3 corners and its fault
     - not built
     - 
     - 
     - about 10 min
   * - logic and flow
     - 
     - 1
     - not built
     - 
     - 
     - about 3 min
   * - sum
     - 
     - 
     - 
     - 
     - 117.2 CPU minutes (115.9 of analysis)
     - about 117

The levers of the next step are costed from this run. esk_ctrl co-simulated through d_cosim, where
only its function acts (whole, trim, settle, bw, pd), removes the reset release's 158 of the macro's
791 transistors, about 18 % of those benches' device evaluations. In wake its flow's gate-level
netlist runs as kit-cell transistors, which adds about 318 transistors (an earlier trial of esk_ctrl
gave about 476 against the reset release's 158), about 37 % more for that bench. The model's
reference run of one core (about 190 transistors) for 16 samples a channel from the first usable
sample costs about 1.6 CPU minutes a corner at this run's rate of 3.2 ms a transistor and simulated
ns, six runs with its fault. The logic's bench and flow take the plan's estimate. The trim's new
procedure saved 14 ns a die against the 224.5 ns of the earlier schedule (6 % of its transient).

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
   * - whole
     - 16 samples a channel of a 242.1875 MHz tone from the first usable sample, read 5.5 ns after each
       edge, the last one read out to 6 ns
     - tfirst + 134 ns = 162 ns
   * - settle
     - a 62.5 MHz square wave, one sample a channel before the first usable one and two from it on,
       read out to 6 ns after the edge
     - tfirst + 22 ns = 50 ns
   * - trim
     - a mid read of two rounds, a probe read of one, a computed read of two and one-round neighbour
       reads until each channel is bracketed, each waiting for its codes to settle, then the trimmed
       codes and a 234.375 MHz tone, 8 samples a channel
     - 210.5 ns at tt with one neighbour read (each further one adds 24.2 ns), 356.5 ns at ss_cold
   * - wake
     - +FS and -FS, each run on a turn at a time until its samples have held within 2 mV for three
       turns (12 turns at most)
     - 58.5 ns (+FS) and 59 ns (-FS)
   * - bw
     - clock stopped high after 20 periods, 1 ns of step response
     - 23.2 ns
   * - pd
     - 20 ns of settling, then eight clock periods averaged
     - 28.2 ns

First usable sample
-------------------

A held sample is usable once the bias and the ring's start move it by less than 0.05 mV, and never
before channel 0's second sample, because its first track after the release is one clock period
long. `make first-sample` runs ``benches/first_sample.sp`` at every corner with a DC input at +FS,
channels 0 to 3 at mid code (as every bench's first read) and 4 to 7 at codes 0 and 127, at
trtol 1 and reltol 1e-4, and writes each ring turn's largest error to the first-sample results in
``doc/results``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mid code
     - Codes 0 and 127
     - Channel 0's first sample
     - CPU
   * - tt
     - 23.24 ns
     - 35.24 ns
     - 3.41 mV off
     - 458 s
   * - ss_cold
     - 28.24 ns
     - 34.24 ns
     - 0.17 mV off (started from stored states, below)
     - 377 s
   * - ff_hot
     - 24.24 ns
     - 30.24 ns
     - 14.06 mV off
     - 451 s

At ss_cold the operating point fails at reltol 1e-4 and 2e-4, also from a ``.nodeset`` of the one
found at the configuration's settings, and at reltol 5e-4 a DC held sample still wanders by 0.036 mV
over three turns. The run therefore starts from the operating point found at the configuration's
settings (``uic``), which starts the ring a clock period late, and its instants are moved back by the
ring's start in a 24 ns ordinary run at the configuration's settings. The benches use ``tfirst`` =
28 ns, so their first sample is the one at 28.24 ns at every corner, the first usable one at
ss_cold. The wake bench prints channel 0's first-sample error from an ordinary start: 5.7, 40 and
16.8 mV at tt, ss_cold and ff_hot in the CI run.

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

The trim writes each code as a tester does, through 10 kohm into each bit pin. A round is one sample
of each channel, and the rounds of a read must agree within 0.1 mV. The plan asks for 0.05 mV, but
on the drawn core's extraction the transient's own turn-to-turn wander of a DC held sample reached
0.063 mV at tt (largest of 224 channel reads in a CI run), so 0.1 mV is used and the difference is
listed as open. Each read waits for its codes to settle by a time taken from the process, supply and
temperature of the run: 1.4 times the settling that `make trim-settle` measured at the nearest
measured conditions that are no faster, for the largest step (every code to 0 or 127) or a step of
one code that toggles every bit, whichever is slower.

.. list-table::
   :header-rows: 1

   * - Conditions
     - Settled, largest step
     - Settled, one code
     - Wander
     - Wait
   * - tt, 1.2 V, 27 C
     - 6.5 ns
     - 7.5 ns
     - 0.039 mV
     - 10.5 ns
   * - ss, 1.08 V, -40 C
     - 26.5 ns
     - 33.5 ns
     - 0.030 mV
     - 47.0 ns
   * - ff, 1.32 V, 85 C
     - 6.5 ns
     - 7.5 ns
     - 0.038 mV
     - 10.5 ns
   * - tt, 1.08 V, -40 C
     - 18.5 ns
     - 24.5 ns
     - 0.028 mV
     - 34.5 ns
   * - tt, 1.32 V, 85 C
     - 6.5 ns
     - 7.5 ns
     - 0.043 mV
     - 10.5 ns

The sign-off runs the trim at tt alone, and only the records at ss_cold and the drift at -40 C pay for
the longer waits. The tone and the trimmed codes start as the last read ends, and the fit takes each
channel's eight samples from 10 ns later, because a channel's first tone sample follows a DC sample
and lies up to 3.9 mV off its sine. Every CI die took six rounds and one neighbour read, 210.5 ns.

The nominal trim run (`signoff sim signoff/eskewsampler.toml trim --corner C --samples 0`, no
mismatch) gives the offset and the skew that are left without mismatch. On the schematic core the
skew is the numerical floor, which must stay below 0.2 ps. On the drawn core's extraction it adds
the skew that the wiring leaves between channels.

.. list-table::
   :header-rows: 1

   * - Core, corner and schedule
     - Skew RMS
     - Skew at most
   * - schematic, tt, tone fitted from 10 ns after its start, every read 10 ns after its write
     - 0.045 ps
     - 0.086 ps
   * - schematic, tt, neighbour read 3 ns after its write
     - 0.059 ps
     - 0.112 ps
   * - drawn core's extraction, tt, before the feed shields and the 276 ohm resistor (224.5 ns)
     - 0.173 ps
     - 0.250 ps
   * - drawn core's extraction, tt, the bench as it stands (210 ns)
     - 0.179 ps
     - 0.303 ps
   * - drawn core's extraction, ss_cold, the bench as it stands (356.5 ns)
     - 0.321 ps
     - 0.733 ps
   * - drawn core's extraction, ff_hot, the bench as it stands (210 ns)
     - 0.168 ps
     - 0.286 ps

In those runs every channel trims to code 63, and the offset at mid code is 0.196, 0.481 and
0.594 mV at ss_cold, tt and ff_hot (the drawn core left 4.46 mV at tt before the feed shields). The
runs took 862, 472 and 504 s of analysis.

Mismatch records
----------------

`make skew-records` runs the trim bench once a mismatch sample, outside CI, and keeps the 30-sample
record at tt and the 8-sample ones at ss_cold and ff_hot. On this revision the record at ss_cold took
111 CPU minutes and 41 minutes of wall time at three samples at once (13.9 a sample, 356.5 ns each),
and the one at ff_hot 72 CPU minutes and 27 minutes of wall time (9.0 a sample), both while the
machine ran other work. At the CI run's rate the 30-sample record at tt would take about 5 CPU
hours.
