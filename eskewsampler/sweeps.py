"""Measurements and sweeps outside the sign-off

Run as `python3 -m eskewsampler.sweeps NAME [--jobs N] [--only CASE ...] [--stop NS]` with NAME one of
first-sample, trim-settle, wake-phases, sfdr-sweep, settings or settings-table. Each run has its own folder
under build/sweeps.
"""

import argparse
import contextlib
import json
import math
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import handrun, post
from .measure import MeasureError, crossings, read_table
from .record import (CHANNELS, FIRST_SAMPLE, TURN, WHOLE_TONE, Tone, channel_samples, check_release, first_usable,
                     gate_pulses, turn_errors)
from .session import SessionError
from .trim import TesterError

BUILD = handrun.ROOT / "build/sweeps"
RESULTS = handrun.ROOT / "doc/results"
CORNERS = ["tt", "ss_cold", "ff_hot"]
TOLERANCE = 0.05e-3
MID_CHANNELS = 4
FIRST_SAMPLE_STOP = "88n"

# The tight reference. At the sign-off's settings a DC held sample wanders by up to 0.1 mV from one
# turn to the next at ss_cold and ff_hot, which hides a 0.05 mV bias error. Gear at reltol 1e-4 wandered
# as much at tt and ff_hot and stopped with a timestep too small at ss_cold.
TIGHT = "trtol=1 reltol=1e-4"
START_FROM_OPERATING_POINT = {"ss_cold"}

# At ss_cold the operating point fails at reltol 1e-4 and 2e-4, also from a .nodeset of the one found at
# the configuration's settings, and at reltol 5e-4 a DC held sample still wanders by 0.036 mV over three
# turns. The first-sample run there starts from stored states (uic), which starts the ring a clock period
# late, so its instants are moved by the ring's start in a short ordinary run at the configuration's settings.
RING_START_STOP = "24n"

# Release phases after a rising clock edge at the pins (0.24 ns into every period), clock common modes.
# Power-down falls in the ninth period, so it is held 8.37 to 9.13 ns from the start, no less than the
# 8 ns minimum of the power-down port. The operating point already holds cell 0's token set.
PHASES = [0.13e-9, 0.37e-9, 0.61e-9, 0.89e-9]
CLOCK_MODES = [0.6, 0.8]
CLOCK_EDGE = 0.24e-9
PD_HALF = 25e-12
PD_HOLD_PERIODS = 8

# Odd cycle counts in 16 samples keep harmonics 2 to 8 in distinct bins
SFDR_TARGET = 52.0
SWEEP_CYCLES = [13, 19, 25, 31, 37, 43, 49, 55, 61]


def cpu_seconds(log):
    """ngspice's own user time from a run log (rusage)."""
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.]+)", log)
    return float(found[-1]) if found else math.nan


def run_deck(folder, name, corner, params=None, stop=None, options=None):
    """One deck at one corner in its own folder; returns the run's log."""
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = handrun.prepare(folder, corner=corner, options=options)
    deck = handrun.bench_deck(name, header, cells, params)
    if stop is not None:
        deck, count = re.subn(r"(?m)^\.tran (\S+) \S+", rf".tran \g<1> {stop}", deck)
        if count != 1:
            raise handrun.RunError(f"the deck {name} has no .tran line to shorten")
    started = time.time()
    print(f"{folder.name}: started", flush=True)
    log = handrun.run(folder, deck, name, startup=folder)
    print(f"{folder.name}: done in {time.time() - started:.0f} s", flush=True)
    return log


def operating_point(folder, name, corner):
    """The deck's operating point at the configuration's settings, written as initial conditions.

    At ss_cold the operating point fails at reltol 1e-4 (timestep too small at node iref), so every
    run of a settings comparison starts from this one, and differs from the others only in its
    transient.
    """
    folder.mkdir(parents=True, exist_ok=True)
    states = folder / "operating_point.ic"
    header, cells = handrun.prepare(folder, corner=corner)
    deck = handrun.bench_deck(name, header, cells)
    deck = re.sub(r"(?ms)^\.tran .*?^\.endc", "", deck)
    deck = deck.replace("\n.end", "\n.control\nop\nwrnodev operating_point.ic\n.endc\n.end")
    print(f"{folder.parent.name}: operating point at the configuration's settings", flush=True)
    handrun.run(folder, deck, "operating_point", startup=folder)
    return states


def run_from_operating_point(folder, name, corner, stop, options, states):
    """A deck whose transient starts from the given initial conditions."""
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = handrun.prepare(folder, corner=corner, options=options)
    deck = handrun.bench_deck(name, header, cells)
    deck, count = re.subn(r"(?m)^\.tran (\S+) \S+", rf".include {states}\n.tran \g<1> {stop} uic", deck)
    if count != 1:
        raise handrun.RunError(f"the deck {name} has no .tran line")
    print(f"{folder.name}: started", flush=True)
    return handrun.run(folder, deck, name, startup=folder)


def post_figures(bench, folder, *extra):
    """Figures that the post script prints for a run folder, or its refusal.

    The post script runs as a process of its own, because a redirected sys.stdout is shared by every
    thread of the sweep and caught the other runs' progress lines or lost the figures.
    """
    done = subprocess.run([sys.executable, "-m", "eskewsampler.post", bench, str(folder), *extra], cwd=handrun.ROOT,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if not separator:
            raise MeasureError(f"{folder.name}: the post script printed '{line}'")
        figures[name.strip()] = float(value)
    return done.returncode, figures, done.stderr.strip()


def parallel(cases, work, jobs):
    results = {}
    with ThreadPoolExecutor(jobs) as pool:
        futures = {case: pool.submit(work, case) for case in cases}
        for case, future in futures.items():
            try:
                results[case] = future.result()
            except (handrun.RunError, MeasureError, TesterError, SessionError, OSError) as error:
                results[case] = error
    return results


def sweep_time(name, arguments, wall):
    """A sentence on the sweep's wall and CPU time, kept beside its runs so that a table rewritten from
    kept records still gives the time of the runs that made them."""
    kept = BUILD / name / "timing.json"
    if arguments.records:
        if not kept.exists():
            return []
        timing = json.loads(kept.read_text())
    else:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        timing = {"wall": wall, "cpu": usage.ru_utime + usage.ru_stime, "jobs": arguments.jobs}
        kept.parent.mkdir(parents=True, exist_ok=True)
        kept.write_text(json.dumps(timing) + "\n")
    return ["", f"The sweep took {timing['wall'] / 60:.0f} minutes of wall time and {timing['cpu'] / 60:.0f} CPU minutes "
            f"at {timing['jobs']} runs at once."]


def write_results(name, title, header, rows, notes, footer=()):
    RESULTS.mkdir(parents=True, exist_ok=True)
    path = RESULTS / f"{name}.rst"
    lines = [title, "=" * len(title), "", *notes, "", *table_lines(header, rows), ""]
    if footer:
        lines += [*footer, ""]
    path.write_text("\n".join(lines))
    print(f"wrote {path.relative_to(handrun.ROOT)}")


# First usable sample

def first_sample(arguments):
    corners = arguments.only or CORNERS

    def work(corner):
        folder = BUILD / "first-sample" / corner
        kept = folder / "first_sample.log"
        if arguments.records and kept.exists() and not handrun.log_errors(kept.read_text()):
            log = kept.read_text()
        elif corner in START_FROM_OPERATING_POINT:
            states = operating_point(folder / "operating_point", "first_sample", corner)
            log = run_from_operating_point(folder, "first_sample", corner, arguments.stop or FIRST_SAMPLE_STOP,
                                           TIGHT, states)
        else:
            log = run_deck(folder, "first_sample", corner, stop=arguments.stop, options=TIGHT)
        columns = ["time", "clk"] + post.GATES + post.OUTPUTS
        samples = channel_samples(read_table(folder / "first_sample.txt", columns), first=0.0)

        # Move a run from stored states onto an ordinary start's ring
        if corner in START_FROM_OPERATING_POINT:
            ordinary = folder / "ring_start"
            if not (arguments.records and (ordinary / "first_sample.txt").exists()):
                run_deck(ordinary, "first_sample", corner, stop=RING_START_STOP)
            start = channel_samples(read_table(ordinary / "first_sample.txt", columns), first=0.0, channels=1)[0][0][0]
            shift = samples[0][0][0] - start
            print(f"{corner}: the run from stored states starts the ring {shift * 1e9:.2f} ns late", flush=True)
            samples = [(instants - shift, values) for instants, values in samples]
        mid_samples, end_samples = samples[:MID_CHANNELS], samples[MID_CHANNELS:]

        # Never before channel 0's second sample, whose first track is one period long
        ring_start, second = samples[0][0][0], samples[0][0][1]
        mid, _ = first_usable(mid_samples, TOLERANCE)
        ends, _ = first_usable(end_samples, TOLERANCE)
        first_track = abs(samples[0][1][0] - np.mean(samples[0][1][-3:]))
        turns = list(zip(turn_errors(mid_samples, ring_start), turn_errors(end_samples, ring_start)))
        # The benches' first sample: the earliest instant from the fixture's tfirst on
        used = min(instants[instants >= FIRST_SAMPLE][0] for instants, _ in samples)
        return max(mid, second), max(ends, second), first_track, turns, cpu_seconds(log), used

    results = parallel(corners, work, arguments.jobs)
    rows, turn_rows, late, failed = [], {}, False, False
    for corner, result in results.items():
        if isinstance(result, Exception):
            rows.append([corner, "failed", str(result), "", ""])
            failed = True
            continue
        mid, ends, first_track, turns, cpu, used = result
        late |= mid > used + 1e-12
        rows.append([corner, f"{mid * 1e9:.2f}", f"{ends * 1e9:.2f}", f"{first_track * 1e3:.2f}", f"{cpu:.0f}"])
        print(f"{corner}: first usable sample {mid * 1e9:.2f} ns at mid code, {ends * 1e9:.2f} ns at codes 0 and 127, "
              f"channel 0's first sample {first_track * 1e3:.2f} mV off")
        for number, ((start, mid_error), (_, end_error)) in enumerate(turns, 1):
            turn_rows.setdefault(number, {})[corner] = (start, mid_error, end_error)
            print(f"{corner}: turn {number} from {start * 1e9:.2f} ns, largest error {mid_error * 1e3:.3f} mV at mid code, "
                  f"{end_error * 1e3:.3f} mV at codes 0 and 127")

    # One row a turn, two columns a corner
    ran = [corner for corner in corners if not isinstance(results[corner], Exception)]
    header = ["Turn"] + [f"{corner} {what}" for corner in ran for what in ("from (ns)", "mid (mV)", "0/127 (mV)")]
    table = []
    for number in sorted(turn_rows):
        row = [str(number)]
        for corner in ran:
            start, mid_error, end_error = turn_rows[number].get(corner, (None, None, None))
            row += ["", "", ""] if start is None else [f"{start * 1e9:.2f}", f"{mid_error * 1e3:.3f}",
                                                       f"{end_error * 1e3:.3f}"]
        table.append(row)
    write_results("first-sample", "First usable sample", ["Corner", "Mid code (ns)", "Codes 0 and 127 (ns)",
                  "Channel 0's first sample (mV)", "CPU (s)"], rows,
                  ["Written by `make first-sample` from benches/first_sample.sp (DC input at +FS, power-down released",
                   f"at 5 ns, {TIGHT}), on the macro with the drawn core's extraction in its four pairs. A sample is",
                   f"usable from the instant after which no channel's held sample moves by {TOLERANCE * 1e3:.2f} mV or more",
                   "from its final value, and never before channel 0's second sample, because its first track after the",
                   "release is one clock period long. Channels 0 to 3 hold mid code, as every bench's first read does,",
                   f"and 4 to 7 the ends of the range. The benches use {FIRST_SAMPLE * 1e9:.0f} ns. The first sample of",
                   "channel 0 is given as its distance from the channel's final value. At ss_cold the operating point",
                   "fails at reltol 1e-4, so that run starts from the one found at the configuration's settings (uic),",
                   "which starts the ring a clock period late, and its instants are moved back onto the ring of an",
                   f"ordinary {RING_START_STOP}s run at the configuration's settings."],
                  ["The largest distance of any sample from its channel's final value, a ring turn at a time from",
                   "channel 0's first sample:", "", *table_lines(header, table)])
    if failed or late:
        print(f"a corner failed or settled after the benches' first sample at {FIRST_SAMPLE * 1e9:.0f} ns")
        return 1
    return 0


def table_lines(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    return [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule,
            *("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows), rule]


# Trim read settling

# Conditions of the trim's reads: the corners, and tt process at the ends of supply and temperature
TRIM_CONDITIONS = {"tt": ("tt", None, None), "ss_cold": ("ss_cold", None, None), "ff_hot": ("ff_hot", None, None),
                   "tt_cold": ("tt", -40, 1.08), "tt_hot": ("tt", 85, 1.32)}

# Largest steps on channels 0, 1, 4 and 5 (64 to 0 and to 127), a one-code step that toggles every bit
# on the others (64 to 63)
CODE_STEP = [0, 127, 63, 63, 0, 127, 63, 63]
ONE_CODE = [channel for channel, code in enumerate(CODE_STEP) if code == 63]


def trim_conditions(name):
    """The corner, temperature and supply of a trim-settle case, and its conditions."""
    from .trimbench import Conditions
    corner, temp, vdd = TRIM_CONDITIONS[name]
    base = Conditions.of(corner)
    return corner, temp, vdd, Conditions(base.process, base.vdd if vdd is None else vdd,
                                         base.temp if temp is None else temp)


def settled_after(delays, errors):
    """The first delay from which no error reaches the tolerance."""
    order = np.argsort(delays)
    delays, errors = np.asarray(delays)[order], np.abs(np.asarray(errors))[order]
    outside = np.nonzero(errors >= TOLERANCE)[0]
    if outside.size and outside[-1] + 1 >= delays.size:
        raise MeasureError(f"a sample {delays[-1] * 1e9:.1f} ns after the write is still "
                           f"{errors[-1] * 1e3:.3f} mV from its final value")
    return float(delays[outside[-1] + 1] if outside.size else delays[0])


def step_figures(samples, written, mid):
    """Settling of the large and the one-code steps, and the largest change between consecutive settled
    samples of a channel (the mid read's two rounds included).

    A channel's final value is the mean of its last two samples.
    """
    large, one = ([], []), ([], [])
    for channel, (instants, values) in enumerate(samples):
        final = np.mean(values[-2:])
        target = one if channel in ONE_CODE else large
        target[0].extend(instants - written)
        target[1].extend(values - final)
    settle_large, settle_one = settled_after(*large), settled_after(*one)
    wander = max(abs(second - first) for first, second in mid)
    for instants, values in samples:
        settled = values[instants - written >= max(settle_large, settle_one)]
        if settled.size > 1:
            wander = max(wander, float(np.max(np.abs(np.diff(settled)))))
    return settle_large, settle_one, wander


def trim_settle(arguments):
    from .trimbench import SpiceTester, read_timing
    cases = arguments.only or list(TRIM_CONDITIONS)
    unknown = [case for case in cases if case not in TRIM_CONDITIONS]
    if unknown:
        print(f"trim-settle: no case {unknown[0]}; the cases are {', '.join(TRIM_CONDITIONS)}", file=sys.stderr)
        return 2

    def work(case):
        corner, temp, vdd, conditions = trim_conditions(case)
        folder = BUILD / "trim-settle" / case
        kept = folder / "step.json"
        if arguments.records and kept.exists():
            print(f"{case}: kept run", flush=True)
            run = json.loads(kept.read_text())
        else:
            header, cells = handrun.prepare(folder, corner=corner, temp=temp, vdd=vdd)
            tester = SpiceTester(folder / "session", header, cells, conditions, startup=folder)
            print(f"{case}: started ({conditions})", flush=True)
            try:
                tester.set_codes([64] * CHANNELS)
                mid = list(zip(tester.read_offsets(), tester.read_offsets()))
                written = tester.stop
                tester.set_codes(CODE_STEP)
                tester.write_codes()
                tester.run_to(written + arguments.look * 1e-9)
                record = tester.write_record("step.txt")
                cost = tester.usage()
            finally:
                tester.close()
            run = {"written": written, "mid_mv": mid, "record": str(record), "cost": cost}
            kept.write_text(json.dumps(run) + "\n")
            print(f"{case}: done, {cost['sim_points']:.0f} time points, {cost['sim_cpu_s']:.0f} s", flush=True)
        samples = channel_samples(read_table(Path(run["record"]), ["time", "clk"]), first=run["written"])
        mid = [(first * 1e-3, second * 1e-3) for first, second in run["mid_mv"]]
        return conditions, run, step_figures(samples, run["written"], mid), samples

    results = parallel(cases, work, arguments.jobs)
    rows, failed = [], False
    for case, result in results.items():
        if isinstance(result, Exception):
            rows.append([case, "", "", "", "failed", str(result), "", "", "", "", ""])
            failed = True
            continue
        conditions, run, (settle_large, settle_one, wander), samples = result
        settle, agreement = read_timing(conditions)
        rows.append([case, conditions.process, f"{conditions.vdd:g}", f"{conditions.temp:g}",
                     f"{settle_large * 1e9:.1f}", f"{settle_one * 1e9:.1f}", f"{wander * 1e3:.3f}",
                     f"{settle * 1e9:.1f}", f"{agreement:.3f}", f"{run['cost']['sim_points']:.0f}",
                     f"{run['cost']['sim_cpu_s']:.0f}"])
        for channel, (instants, values) in enumerate(samples):
            final = np.mean(values[-2:])
            for instant, value in zip(instants, values):
                print(f"{case}: channel {channel} code {CODE_STEP[channel]}, sample {(instant - run['written']) * 1e9:5.1f} ns "
                      f"after the write, {(value - final) * 1e3:+8.4f} mV from final")
    write_results("trim-settle", "Trim read settling", ["Case", "Process", "Supply (V)", "Temperature (C)",
                  "Settled, largest step (ns)", "Settled, one code (ns)", "Wander (mV)", "Bench's wait (ns)",
                  "Bench's agreement (mV)", "Time points", "CPU (s)"], rows,
                  ["Written by `make trim-settle` on the drawn core's extraction without mismatch, each case a",
                   "separate run with the corner's passives. After a mid-code read of two rounds the codes of channels",
                   "0, 1, 4 and 5 step to 0 or 127 (the largest change a read can see) and those of the others to 63,",
                   "one code that toggles every bit. A sample is settled once no later one moves by",
                   f"{TOLERANCE * 1e3:.2f} mV or more from its channel's final value (the mean of its last two samples),",
                   "and the time counts from the code write to the sampling edge. The wander is the largest change",
                   "between consecutive settled samples of a channel, with the mid read's two rounds. The bench's",
                   "wait and agreement are the trim bench's rule at each case's conditions, and the CPU time is",
                   f"ngspice's analysis time of the run ({arguments.look:.0f} ns after the write)."])
    return 1 if failed else 0


# Wake-up at four release phases

def release_summary(table):
    """What the switch gates do after the power-down release, whether or not the ring is the ring's.

    Returns the gates whose first pulse starts within 0.2 ns of the earliest one, that earliest rise
    counted from the release, channel 0's first track and the median of every later track, the widths
    taken at 0.1 vdd as the release check takes them.
    """
    vdd = float(np.max(table["power_down"]))
    releases = crossings(table["time"], table["power_down"], vdd / 2, "fall")
    if releases.size != 1:
        raise MeasureError(f"power-down falls {releases.size} times, once expected")
    release = float(releases[0])
    pulses = {channel: [pulse for pulse in gate_pulses(table["time"], table[f"s{channel}"], vdd) if pulse[0] > release]
              for channel in range(CHANNELS)}
    rises = {channel: found[0][0] for channel, found in pulses.items() if found}
    if not rises:
        raise MeasureError("no switch gate rises after the release")
    earliest = min(rises.values())
    first = sorted(channel for channel, rise in rises.items() if rise - earliest < 0.2e-9)
    track0 = None
    if pulses[0] and pulses[0][0][1] is not None:
        track0 = pulses[0][0][1] - pulses[0][0][0]
    later = [fall - rise for channel, found in pulses.items() for index, (rise, fall, _) in enumerate(found)
             if fall is not None and (channel, index) != (0, 0)]
    return {"release": release, "first": first, "first_rise": earliest - release, "track0": track0,
            "track": float(np.median(later)) if later else None}


def wake_release(phase):
    """The fixture's tpd for a release phase: power-down crosses half the supply phase after a clock edge."""
    return PD_HOLD_PERIODS * TURN / CHANNELS + CLOCK_EDGE + phase - PD_HALF


def wake_phases(arguments):
    from .wakebench import FULL_SCALE, wake_run
    cases = [(corner, mode, phase) for corner in ("ss_cold", "ff_hot") for mode in CLOCK_MODES for phase in PHASES]
    if arguments.only:
        cases = [case for case in cases if f"{case[0]}:{case[1]}:{case[2] * 1e9:.2f}" in arguments.only]

    def work(case):
        corner, mode, phase = case
        folder = BUILD / "wake-phases" / f"{corner}_{mode:.1f}_{phase * 1e9:.2f}"
        kept = folder / "outcome.json"
        if arguments.records and kept.exists():
            return json.loads(kept.read_text())
        kept.unlink(missing_ok=True)

        # Run the +FS release with the clock's common mode changed in a copy of the fixture
        header, cells = handrun.prepare(folder, corner=corner)
        fixture = folder / "fixture.spice"
        text, count = re.subn(r"\bvclkcm=\S+", f"vclkcm={mode}", (handrun.ROOT / "benches/fixture.spice").read_text(),
                              count=1)
        if count != 1:
            raise MeasureError("the fixture sets no vclkcm")
        fixture.write_text(text)
        started = time.time()
        print(f"{folder.name}: started", flush=True)
        outcome = {"wake": None, "refusal": None}
        try:
            outcome["wake"] = wake_run(folder, "wake", header, cells, wake_release(phase), FULL_SCALE,
                                       fixture=fixture, startup=folder)["wake"]
        except MeasureError as error:
            outcome["refusal"] = str(error)
        outcome["wall"] = time.time() - started
        print(f"{folder.name}: done in {outcome['wall']:.0f} s", flush=True)

        # Describe the release from the last record, refused or not
        outcome.update(release_summary(read_table(folder / "wake.txt", post.WAKE_COLUMNS)))
        kept.write_text(json.dumps(outcome, indent=1) + "\n")
        return outcome

    started = time.time()
    results = parallel(cases, work, arguments.jobs)
    timing = sweep_time("wake-phases", arguments, time.time() - started)
    rows, refusals = [], []
    late_start = any(not isinstance(result, Exception) and result["refusal"] and result["first"][0] == 1
                     for result in results.values())
    for (corner, mode, phase), result in results.items():
        label = [corner, f"{mode:.1f}", f"{phase * 1e9:.2f}"]
        if isinstance(result, Exception):
            refusals.append(f"{' '.join(label)}: the run failed, {result}")
            rows.append(label + ["", "", "", "", "", f"failed ({len(refusals)})", ""])
            continue
        track0 = f"{result['track0'] * 1e9:.2f}" if result["track0"] is not None else "none"
        track = f"{result['track'] * 1e9:.2f}" if result["track"] is not None else "none"
        if result["refusal"]:
            refusals.append(f"{' '.join(label)}: {result['refusal']}")
            check, wake = f"refused ({len(refusals)})", ""
        else:
            check, wake = "passed", f"{result['wake'] * 1e9:.1f}"
        rows.append(label + [f"{result['release'] * 1e9:.2f}", " ".join(f"S{channel}" for channel in result["first"]),
                             f"{result['first_rise'] * 1e9:.2f}", track0, track, check, wake])
        print(f"{' '.join(label)}: {check}, first {result['first']}, S0 first track {track0} ns, wake-up {wake or '-'} ns")
    write_results("wake-phases", "Wake-up at four release phases",
                  ["Corner", "Clock CM (V)", "Phase (ns)", "PD held (ns)", "First gates", "First rise (ns)",
                   "S0 first track (ns)", "Later tracks (ns)", "Ring check", "Wake-up (ns)"], rows,
                  ["Written by `make wake-phases` (eskewsampler.sweeps) from the wake bench's +FS run on the",
                   "macro with the drawn core's extraction in its four pairs: input at +FS, trim codes 0 on even channels and",
                   f"127 on odd ones, clock 0.3 V a side at the common mode given, simulator options {handrun.spice_options()}.",
                   "Power-down is held from the start of the transient, longer than the 5 ns that the other benches",
                   "hold, and falls the given phase after a rising clock crossing at the pins, 8 periods",
                   "in. The first rise counts from the release, and track widths are taken at 0.1 VDD. The ring",
                   "check refuses any switch pulse but the ring's after the release and a first track of channel 0",
                   "that is not one period long. The wake-up is the time from the release to the first sampling",
                   "edge after which every sample stays within 2 mV. A refused run was stopped at the first",
                   "record that showed the fault.", *timing],
                  ["Refusals:", ""] + [f"{number}. {text}" for number, text in enumerate(refusals, 1)] +
                  (["", "A ring that starts at T[1] is described in the failure note Ring starts one cell late at",
                    "ss_cold."] if late_start else []) if refusals else [])
    return 0 if not refusals else 1


# Single-channel SFDR over the tone's range

def tone_columns(figures):
    """One tone's figures in the order of the sweep's table."""
    return ([f"{figures['sfdr_db']:.1f}", "met" if figures["sfdr_db"] >= SFDR_TARGET else "missed"] +
            [f"{figures[f'h3_{term}_dbc']:.1f}" for term in post.H3_TERMS] +
            [f"{figures['h3_channel']:.0f}", f"{figures['hold_error_mv']:.2f}", f"{figures['settle_mv']:.3f}",
             f"{figures['hold_change_mv']:.3f}"])


# Corners of a full sweep. --only can name tt cases as well.
SWEEP_CORNERS = ("ss_cold", "ff_hot")


def sfdr_sweep(arguments):
    if arguments.only:
        cases = [(corner, cycles) for corner in CORNERS for cycles in SWEEP_CYCLES
                 if f"{corner}:{cycles}" in arguments.only]
    else:
        cases = [(corner, cycles) for corner in SWEEP_CORNERS for cycles in SWEEP_CYCLES]

    def work(case):
        corner, cycles = case
        folder = BUILD / "sfdr-sweep" / f"{corner}_{cycles}"
        tone = Tone(cycles, WHOLE_TONE.samples)
        kept = folder / "whole.log"
        if arguments.records and kept.exists() and not handrun.log_errors(kept.read_text()) and \
                not math.isnan(cpu_seconds(kept.read_text())):
            log = kept.read_text()
        else:
            log = run_deck(folder, "whole", corner, {"fin": f"{tone.hz:.10g}"}, stop=arguments.stop)
        status, figures, refusal = post_figures("whole", folder, "--cycles", str(cycles))
        return tone.hz, status, figures, refusal, cpu_seconds(log)

    started = time.time()
    results = parallel(cases, work, arguments.jobs)
    timing = sweep_time("sfdr-sweep", arguments, time.time() - started)
    command = "make sfdr-sweep" + (f" ONLY='{' '.join(arguments.only)}'" if arguments.only else "")
    rows, failures, missed = [], [], []
    for (corner, cycles), result in results.items():
        label = [corner, f"{Tone(cycles, WHOLE_TONE.samples).hz / 1e6:.1f}", str(cycles)]
        if isinstance(result, Exception):
            failures.append(f"{corner} {label[1]} MHz: the run failed, {result}")
            rows.append(label + [f"failed ({len(failures)})"] + [""] * 10)
            continue
        _, status, figures, refusal, run_cpu = result
        if status != 0:
            failures.append(f"{corner} {label[1]} MHz: {refusal}")
            rows.append(label + [f"refused ({len(failures)})"] + [""] * 9 + [f"{run_cpu / 60:.1f}"])
            continue
        if figures["sfdr_db"] < SFDR_TARGET:
            missed.append(f"{corner} {label[1]} MHz")
        rows.append(label + tone_columns(figures) + [f"{run_cpu / 60:.1f}"])
        print(f"{corner} {label[1]} MHz: SFDR {figures['sfdr_db']:.1f} dB, H3 sum {figures['h3_sum_dbc']:.1f} dBc, "
              f"output change {figures['settle_mv']:.3f} mV, held change {figures['hold_change_mv']:.3f} mV")
    write_results("sfdr-sweep", "Single-channel SFDR over the input band",
                  ["Corner", "Tone (MHz)", "Cycles", "SFDR (dB)", "52 dB", "H3 held (dBc)", "H3 change (dBc)",
                   "H3 follower (dBc)", "H3 sum (dBc)", "H3 channel", "Hold error (mV)", "Output change (mV)",
                   "Held change (mV)", "CPU (min)"], rows,
                  [f"Written by `{command}` (eskewsampler.sweeps) from the whole bench on the macro with the",
                   "drawn core's extraction in its four pairs, its tone changed to an odd number of cycles in the 16 samples",
                   f"of each channel, simulator options {handrun.spice_options()}. The whole sweep runs nine tones from 101.6",
                   "to 476.6 MHz at ss_cold and ff_hot, one of them the bench's own 242.2 MHz"
                   + (", and this table holds the cases that --only chose." if arguments.only else ".") +
                   " SFDR is the worst channel's, and the H3 terms (held node",
                   "0.3 ns after the edge, its change to the read at 5.5 ns, the follower from held node to pin and",
                   "their amplitude sum) are those of the channel with the largest sum. The schematic target is",
                   "52 dB of SFDR at every corner and tone from 100 to 480 MHz (48 dB after extraction), and the",
                   "design budget is -62 dBc for each H3 term and -52 dBc for their sum. The output and held",
                   "changes are the largest change of any output and of any differential held node from 5 to 6 ns",
                   "after its sampling edge, which the output port holds within 0.5 mV.", *timing],
                  (["Failures:", ""] + [f"{number}. {text}" for number, text in enumerate(failures, 1)] + [""]
                   if failures else []) +
                  ([f"SFDR is below 52 dB at {len(missed)} of {len(rows)} runs. The failure note SFDR falls with the tone",
                    "at ss_cold describes the ss_cold runs."] if missed else []))
    return 0 if not failures and not missed else 1


# Simulator settings against the tight reference

# Most candidates keep trtol 1 and change one option. ngspice ignores itl3 (it warns that the option is
# unsupported), so it has no case. ngspice's OSDI load evaluates every device at every iteration, so bypass
# is kept only to show that it changes nothing.
SETTINGS = {
    "reference": TIGHT,
    "reltol 3e-5": "trtol=1 reltol=3e-5",
    "trtol 1": "trtol=1",
    "abstol 1e-11": "trtol=1 abstol=1e-11",
    "vntol 1e-5": "trtol=1 vntol=1e-5",
    "chgtol 2e-14": "trtol=1 chgtol=2e-14",
    "chgtol 1e-13": "trtol=1 chgtol=1e-13",
    "abstol, vntol, chgtol x10": "trtol=1 abstol=1e-11 vntol=1e-5 chgtol=1e-13",
    "trtol 3, chgtol 3.3e-15": "trtol=3 chgtol=3.3e-15",
    "trap, xmu 0.4": "trtol=1 method=trap xmu=0.4",
    "itl4 6": "trtol=1 itl4=6",
    "itl4 20": "trtol=1 itl4=20",
    "newtrunc": "trtol=1 newtrunc",
    "bypass": "trtol=1 bypass=1",
    "rshunt 1e12": "trtol=1 rshunt=1e12",
    "trtol 1, KLU, ordinary start": "trtol=1 klu",
    "trtol 1, fewer vectors": "trtol=1",
    "trtol 1, ordinary start": "trtol=1",
    "gear, maxord 3": "trtol=1 method=gear maxord=3",
    "trtol 1, KLU": "trtol=1 klu",
    "trtol 1, reltol 3e-4, KLU": "trtol=1 reltol=3e-4 klu",
}
ORDINARY_START = {"trtol 1, ordinary start", "trtol 1, KLU, ordinary start"}
FEWER_VECTORS = {"trtol 1, fewer vectors"}

# Only what the comparison reads: the clock, the switch gates and the outputs
FEWER_SAVES = ".save v(clkp) v(clkn)\n" + "".join(
    f"+ v(xdut.xpair{pair}.s{side}) v(outp{2 * pair + index}) v(outn{2 * pair + index})\n"
    for pair in range(4) for index, side in enumerate("ab"))
FEWER_COLUMNS = " ".join(["clk"] + post.GATES + post.OUTPUTS)

STATISTICS = {"points": r"Transient timepoints = (\d+)", "accepted": r"Accepted timepoints = (\d+)",
              "rejected": r"Rejected timepoints = (\d+)",
              "iterations": r"Transient iterations = (\d+)", "load": r"Transient load time = ([0-9.eE+-]+)",
              "analysis": r"Transient analysis time = ([0-9.eE+-]+)"}


def run_statistics(log):
    """Time points, Newton iterations and load time of a run's transient, from rusage all."""
    found = {}
    for name, pattern in STATISTICS.items():
        values = re.findall(pattern, log)
        found[name] = float(values[-1]) if values else math.nan
    return found


def settings_deck(name, header, cells, stop, states):
    """The whole bench cut to stop, started from states unless the case asks for an ordinary start."""
    deck = handrun.bench_deck("whole", header, cells)
    tran = rf".tran \g<1> {stop}" if name in ORDINARY_START else rf".include {states}\n.tran \g<1> {stop} uic"
    deck, count = re.subn(r"(?m)^\.tran (\S+) \S+", tran, deck)
    if count != 1:
        raise handrun.RunError("the deck whole has no .tran line")
    deck = re.sub(r"(?m)^rusage$", "rusage all", deck)
    if name in FEWER_VECTORS:
        deck = re.sub(r"(?ms)^\.save .*?\n(?!\+)", FEWER_SAVES, deck, count=1)
        deck = re.sub(r"(?m)^let (supply|idd|hold\d|vsd\d+) = .*\n", "", deck)
        deck = re.sub(r"(?m)^wrdata whole\.txt .*$", f"wrdata whole.txt {FEWER_COLUMNS}", deck)
    return deck


def compare(name, samples, reference):
    """Largest held-sample difference from the reference, over all samples and from the first usable one."""
    errors, usable = [], []
    for (instants, values), (reference_instants, reference_values) in zip(samples, reference):
        count = min(values.size, reference_values.size)
        if np.any(np.abs(instants[:count] - reference_instants[:count]) > 1e-12):
            raise MeasureError(f"{name}: the sampling edges differ from the reference's")
        errors.extend(values[:count] - reference_values[:count])
        usable.extend(instants[:count] >= FIRST_SAMPLE)
    errors = np.abs(np.array(errors))
    return errors, errors[np.array(usable)]


def settings_folder(corner, name):
    return BUILD / "settings" / f"{corner}_{re.sub(r'[^a-z0-9]+', '_', name.lower())}"


def settings_record(folder):
    """Held samples, CPU time and step statistics of a finished run."""
    log = (folder / "whole.log").read_text(errors="replace")
    table = read_table(folder / "whole.txt", ["time", "clk"] + post.GATES + post.OUTPUTS)
    return channel_samples(table, first=0.0), cpu_seconds(log), run_statistics(log)


def settings_figures(name, record, reference, ordinary, span):
    """One run's figures against the reference.

    An ordinary start puts the ring's first edge elsewhere than the stored operating point does, so
    such a run is compared with trtol 1 from an ordinary start instead when its edges differ.
    """
    samples, cpu, statistics = record
    points = statistics["points"]
    figure = {"cpu": cpu, "largest": None, "late": None, "samples": 0,
              "points": statistics["accepted"] / (span * 1e9), "rejected": statistics["rejected"] / points,
              "iterations": statistics["iterations"] / points, "per_ns": statistics["iterations"] / (span * 1e9),
              "load": statistics["load"] / statistics["analysis"], "against": ""}
    try:
        errors, late = compare(name, samples, reference)
    except MeasureError:
        if name not in ORDINARY_START:
            raise
        if name == "trtol 1, ordinary start" or not isinstance(ordinary, tuple):
            figure["against"] = "its ring starts at another instant than the reference's"
            return figure
        errors, late = compare(name, samples, ordinary[0])
        figure["against"] = "against trtol 1, ordinary start"
    figure.update(largest=errors.max(), late=late.max(), samples=late.size)
    return figure


def settings_failure(folder):
    """The line of a run's log that names its failure, or None for a run that did not fail."""
    log = folder / "whole.log"
    if not log.exists():
        return None
    lines = log.read_text(errors="replace").splitlines()
    causes = [line.strip() for line in lines if "out of memory" in line or "timestep too small" in line.lower()]
    return (causes or handrun.log_errors("\n".join(lines)) or [None])[0]


def settings(arguments):
    corner = (arguments.only or ["ss_cold"])[0]
    stop = arguments.stop or "70n"
    span = float(stop.rstrip("n")) * 1e-9

    states = operating_point(BUILD / "settings" / f"{corner}_operating_point", "whole", corner)

    def work(name):
        folder = settings_folder(corner, name)
        if not (arguments.records and (folder / "whole.txt").exists()):
            header, cells = handrun.prepare(folder, corner=corner, options=SETTINGS[name])
            print(f"{folder.name}: started", flush=True)
            handrun.run(folder, settings_deck(name, header, cells, stop, states), "whole", startup=folder)
        return settings_record(folder)

    chosen = arguments.settings or SETTINGS
    unknown = [name for name in chosen if name not in SETTINGS]
    if unknown:
        print(f"no such settings: {', '.join(unknown)}")
        return 1
    names = ["reference"] + [name for name in SETTINGS if name in chosen and name != "reference"]
    results = parallel(names, work, arguments.jobs)
    if isinstance(results["reference"], Exception):
        print(f"the reference failed: {results['reference']}")
        return 1

    # Tabulate every run against the reference
    rows = []
    for name, result in results.items():
        if isinstance(result, Exception):
            cause = settings_failure(settings_folder(corner, name)) or str(result)
            rows.append([name, SETTINGS[name], "failed", "", "", "", "", "", "", "", "", cause])
            print(f"{name}: failed ({cause})")
            continue
        try:
            figure = settings_figures(name, result, results["reference"][0], results.get("trtol 1, ordinary start"), span)
        except MeasureError as error:
            rows.append([name, SETTINGS[name], f"{result[1]:.0f}", "", "", "", "", "", "", "", "", str(error)])
            print(f"{name}: {error}")
            continue
        largest, late = (("", "") if figure["late"] is None else
                         (f"{figure['largest'] * 1e3:.3f}", f"{figure['late'] * 1e3:.3f}"))
        rows.append([name, SETTINGS[name], f"{figure['cpu']:.0f}", f"{figure['per_ns']:.0f}", largest, late,
                     "" if figure["late"] is None else f"{figure['samples']}", f"{figure['points']:.0f}",
                     f"{100 * figure['rejected']:.0f}",
                     f"{figure['iterations']:.2f}", f"{100 * figure['load']:.0f}", figure["against"]])
        print(f"{name}: {figure['cpu']:.0f} s, {figure['per_ns']:.0f} iterations a ns, "
              + ("" if figure["late"] is None else
                 f"held samples within {figure['late'] * 1e3:.3f} mV from the first usable sample on, ")
              + f"{figure['points']:.0f} points a ns, {100 * figure['rejected']:.0f} % rejected, "
              f"{figure['iterations']:.2f} iterations a step {figure['against']}".rstrip())
    write_results(f"settings-{corner}", f"Simulator settings at {corner}", ["Settings", "Options", "CPU (s)",
                  "Iterations a ns", "Largest difference (mV)", f"From {FIRST_SAMPLE * 1e9:.0f} ns on (mV)", "Samples",
                  "Points a ns", "Rejected (%)", "Iterations a step", "Load (%)", "Note"], rows,
                  [f"Written by `python3 -m eskewsampler.sweeps settings --only {corner} --stop {stop} --jobs 2`",
                   f"(with `--settings` naming the cases run at this corner): the whole bench's tone to {stop}s, every",
                   "held sample read 5.5 ns after its edge and compared with the reference run. Every run starts",
                   "from the operating point found at the configuration's settings (uic), except an ordinary start.",
                   "CPU is ngspice's own analysis time. The statistics come from its `rusage all`: Newton iterations",
                   "a simulated ns, accepted time points a simulated ns, the share of the steps tried that were",
                   "rejected, iterations a step tried, and the share of the transient spent loading the devices."])
    return 0


def settings_table(arguments):
    """One table of every settings run made so far, a column group a corner; runs nothing."""
    span = float((arguments.stop or "60n").rstrip("n")) * 1e-9
    corners = arguments.only or CORNERS
    cells = {}
    for corner in corners:
        try:
            reference = settings_record(settings_folder(corner, "reference"))
        except (MeasureError, OSError):
            continue
        ordinary = None
        with contextlib.suppress(MeasureError, OSError):
            ordinary = settings_record(settings_folder(corner, "trtol 1, ordinary start"))
        for name in SETTINGS:
            folder = settings_folder(corner, name)
            if not (folder / "whole.txt").exists():
                failure = settings_failure(folder)
                if failure is not None:
                    cells[corner, name] = ["failed", "", failure]
                continue
            figure = settings_figures(name, settings_record(folder), reference[0], ordinary, span)
            if figure["late"] is None:
                note = "(2)"
            else:
                note = f"{figure['late'] * 1e3:.3f}" + (" (1)" if figure["against"] else "")
            cells[corner, name] = [f"{figure['cpu']:.0f}", f"{figure['per_ns']:.0f}", note]

    ran = [corner for corner in corners if any(key[0] == corner for key in cells)]
    rows = []
    for name in SETTINGS:
        if not any((corner, name) in cells for corner in ran):
            continue
        row = [name, SETTINGS[name]]
        for corner in ran:
            row += cells.get((corner, name), ["", "", ""])
        rows.append(row)
    header = ["Settings", "Options"]
    for corner in ran:
        header += [f"{corner} CPU (s)", f"{corner} iterations a ns", f"{corner} difference (mV)"]

    # Spread of CPU time over runs that did the same work as trtol 1
    same = [float(cells[corner, name][0]) for corner, name in cells if corner == ran[0]
            and cells[corner, name][1] == cells.get((corner, "trtol 1"), [None, None])[1]]
    spread = (f"At {ran[0]}, the {len(same)} runs that took as many iterations as trtol 1 used\n"
              f"{min(same):.0f} to {max(same):.0f} s of CPU, with the load of the machine." if len(same) > 1 else "")
    write_results("settings-corners", "Simulator settings at every corner", header, rows,
                  ["Written by `python3 -m eskewsampler.sweeps settings-table` from the runs of the settings",
                   f"command (`--stop {arguments.stop or '60n'}`), without running anything. A difference is the largest",
                   f"of any held sample from {FIRST_SAMPLE * 1e9:.0f} ns on against the reference at the same corner.",
                   "(1) marks a run compared with trtol 1 from an ordinary start instead, and (2) a run whose ring",
                   "starts at another instant than the reference's, so that it cannot be compared. An empty cell was",
                   "not run. Iterations a ns are Newton iterations a simulated ns, which set the CPU time more",
                   "reliably than the CPU time itself.", spread])
    return 0


COMMANDS = {"settings": settings, "settings-table": settings_table, "first-sample": first_sample, "trim-settle": trim_settle, "wake-phases": wake_phases,
            "sfdr-sweep": sfdr_sweep}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m eskewsampler.sweeps")
    parser.add_argument("name", choices=COMMANDS)
    parser.add_argument("--jobs", type=int, default=3, help="runs at once (at most 4)")
    parser.add_argument("--only", nargs="*", help="cases to run, as the table names them")
    parser.add_argument("--stop", help="a shorter transient, to try the plumbing")
    parser.add_argument("--settings", nargs="*", help="settings: candidates to compare with the reference")
    parser.add_argument("--records", action="store_true", help="first-sample, trim-settle, settings, wake-phases, sfdr-sweep: keep runs already made")
    # a 40 ns look at ss_cold ended before the channels that step to 127 had reached their final values
    parser.add_argument("--look", type=float, default=80.0, help="trim-settle: ns run on after the code step")
    arguments = parser.parse_args(argv[1:])
    if not 1 <= arguments.jobs <= 4:
        parser.error("--jobs takes 1 to 4")
    return COMMANDS[arguments.name](arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
