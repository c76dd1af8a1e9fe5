"""Bench figures from the records that the decks write

Run as `python3 -m eskewsampler.post BENCH [FOLDER] [--cycles N]`; FOLDER defaults to $SIGNOFF_DIR, and
--cycles gives whole another tone of N cycles in its 16 samples a channel.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from .measure import (MeasureError, crossings, db, edge_pairs, fit_sine, h3_terms, lowest_near, read_table,
                      sample_at, settled_from, sfdr_db, sndr_db, step_bandwidth, tone_bin, window_change)
from .record import (CHANNELS, FIRST_SAMPLE, READ_DELAY, TURN, WHOLE_TONE, Tone, channel_samples, check_release,
                     sampling_edges, time_average)

GATES = [f"s{channel}" for channel in range(CHANNELS)]
OUTPUTS = [f"out{channel}" for channel in range(CHANNELS)]
SOURCES = [f"vsd{index}" for index in range(2 * CHANNELS)]
HOLDS = [f"hold{channel}" for channel in range(CHANNELS)]
WAKE_COLUMNS = ["time", "clk", "power_down", "vbp", "vbu"] + GATES + OUTPUTS + SOURCES

# The window only pairs a gate's fall with the rise two channels on, which comes once a turn. On the
# drawn core break-before-make reaches 452 ps at ss_cold.
EDGE_WINDOW = 800e-12
DIP_WINDOW = 200e-12
WAKE_TOLERANCE = 2e-3
STEADY_AGREEMENT = 0.5e-3
FULL_SCALE = 0.5
GAIN_RANGE = (0.75, 1.0)
WAKE_RUNS = {0: "+FS", 1: "-FS"}
WAKE_CODES = [0, 127] * (CHANNELS // 2)
SETTLE_TURNS = 3
STEADY_TURNS = 2
PD_SETTLE = 20e-9
HOLD_EARLY = 0.3e-9
SETTLE_WINDOW = (5.0e-9, 6.0e-9)
# Smallest output step that counts as full scale, 70 % of the 0.5 V step that the outputs repeat at a gain near 1
FULL_STEP = 0.35
H3_TERMS = ["held", "change", "follower", "sum"]
BW_RAIL = 20e-3
BW_WINDOW = 1e-9
STEP_SEEN = 5e-3


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


SIMULATOR_LINES = {"sim_points": "Transient timepoints", "sim_iterations": "Transient iterations",
                   "sim_cpu_s": "Total analysis time (seconds)"}


def simulator_statistics(text):
    """Time points, Newton iterations and analysis CPU time of the last transient in an ngspice log
    that ran `rusage all`."""
    found = {}
    for name, label in SIMULATOR_LINES.items():
        values = re.findall(rf"(?m)^{re.escape(label)}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not values:
            raise MeasureError(f"the ngspice log has no '{label}' line")
        found[name] = float(values[-1])
    return found


def report_simulator(folder, bench):
    """Print the run's simulator statistics, from the sign-off's run.log or a hand run's BENCH.log."""
    for name in ("run.log", f"{bench}.log"):
        log = folder / name
        if log.is_file():
            for figure, value in simulator_statistics(log.read_text(errors="replace")).items():
                report(figure, value, 6)
            return
    if os.environ.get("SIGNOFF_DIR"):
        raise MeasureError(f"{folder} holds no ngspice log")
    print(f"{bench}: no ngspice log in {folder}, so no simulator statistics", file=sys.stderr)


def gate_figures(table, first):
    """Break before make and the tracking neighbour's dip, over every sampling edge after first."""
    vdd = float(np.mean(table["supply"]))
    gaps, dips = [], []
    for channel in range(CHANNELS):
        falls = sampling_edges(table, channel)
        falls = falls[falls >= first]
        if falls.size == 0:
            raise MeasureError(f"switch gate {channel} never falls after {first * 1e9:.0f} ns")
        later = f"s{(channel + 2) % CHANNELS}"
        rises = crossings(table["time"], table[later], 0.5, "rise")
        falls_inside = falls[falls + EDGE_WINDOW < table["time"][-1]]
        gaps.extend(edge_pairs(falls_inside, rises, EDGE_WINDOW))
        neighbour = table[f"s{(channel + 1) % CHANNELS}"]
        dips.extend(vdd - lowest_near(table["time"], neighbour, falls_inside, DIP_WINDOW))
    return min(gaps), max(dips)


def whole(folder, tone=WHOLE_TONE):
    table = read_table(folder / "whole.txt", ["time", "clk", "supply", "idd"] + GATES + OUTPUTS + SOURCES + HOLDS)
    samples = channel_samples(table, count=tone.samples)

    # Fit one gain, delay and offset to every channel
    instants = np.concatenate([pair[0] for pair in samples])
    values = np.concatenate([pair[1] for pair in samples])
    amplitude, _, _, residuals = fit_sine(instants, values, tone.hz)
    report("hold_error_mv", np.max(np.abs(residuals)) * 1e3)

    # Spectra of each channel and of the interleaved record
    signal_bin = tone_bin(tone.cycles, tone.samples)
    report("sfdr_db", min(sfdr_db(pair[1], signal_bin) for pair in samples))
    order = np.argsort(instants)
    report("sndr_db", sndr_db(values[order], tone_bin(tone.cycles, values.size)))
    report("gain", amplitude / (FULL_SCALE / 2))

    # Third harmonic by term: held node after the edge, its change to the read, the follower
    terms = []
    for channel, (edges, output) in enumerate(samples):
        hold = table[f"hold{channel}"]
        early = sample_at(table["time"], hold, edges + HOLD_EARLY)
        read = sample_at(table["time"], hold, edges + READ_DELAY)
        terms.append(h3_terms(early, read, output, tone.cycles))
    worst = max(range(CHANNELS), key=lambda channel: terms[channel][-1])
    for name, value in zip(H3_TERMS, terms[worst]):
        report(f"h3_{name}_dbc", db(value))
    report("h3_channel", worst)
    for channel, values_of_channel in enumerate(terms):
        for name, value in zip(H3_TERMS, values_of_channel):
            report(f"h3_{name}_dbc_ch{channel}", db(value))

    # Outputs and held nodes between 5 and 6 ns after each edge
    report("settle_mv", max(window_change(table["time"], table[f"out{channel}"], edges, *SETTLE_WINDOW)
                            for channel, (edges, _) in enumerate(samples)) * 1e3)
    report("hold_change_mv", max(window_change(table["time"], table[f"hold{channel}"], edges, *SETTLE_WINDOW)
                                 for channel, (edges, _) in enumerate(samples)) * 1e3)

    # Supply power over whole turns
    start = instants.min()
    stop = start + tone.samples * TURN
    report("power_mw", float(np.mean(table["supply"])) * time_average(table["time"], table["idd"], start, stop) * 1e3)

    # Switch gates and current-source headroom
    gap, dip = gate_figures(table, FIRST_SAMPLE)
    report("bbm_ps", gap * 1e12)
    report("s_dip_mv", dip * 1e3)
    late = table["time"] >= FIRST_SAMPLE
    report("vsd_min_mv", min(table[name][late].min() for name in SOURCES) * 1e3)
    report_simulator(folder, "whole")


def settle(folder):
    table = read_table(folder / "settle.txt", ["time", "clk"] + GATES + OUTPUTS + HOLDS)
    end = table["time"][-1]
    outputs, holds = [], []
    for channel, (instants, values) in enumerate(channel_samples(table, first=FIRST_SAMPLE - TURN)):
        # Keep the sample before the first usable one for the first step alone
        if instants[0] >= FIRST_SAMPLE:
            raise MeasureError(f"channel {channel} took no sample in the turn before {FIRST_SAMPLE * 1e9:.0f} ns")
        inside = instants + SETTLE_WINDOW[1] <= end
        usable = np.nonzero((instants >= FIRST_SAMPLE) & inside)[0]
        if usable.size == 0:
            raise MeasureError(f"channel {channel} took no sample from {FIRST_SAMPLE * 1e9:.0f} ns that the record "
                               f"reads to {SETTLE_WINDOW[1] * 1e9:.0f} ns after its edge")

        # Require a full-scale step each way in every channel
        steps = values[usable] - values[usable - 1]
        if not (np.any(steps >= FULL_STEP) and np.any(steps <= -FULL_STEP)):
            shown = ", ".join(f"{step * 1e3:+.0f}" for step in steps)
            raise MeasureError(f"channel {channel} steps by {shown} mV, not {FULL_STEP * 1e3:.0f} mV or more "
                               f"each way")
        outputs.append(window_change(table["time"], table[f"out{channel}"], instants[usable], *SETTLE_WINDOW))
        holds.append(window_change(table["time"], table[f"hold{channel}"], instants[usable], *SETTLE_WINDOW))
    worst = int(np.argmax(outputs))
    report("settle_fs_mv", outputs[worst] * 1e3)
    report("settle_fs_channel", worst)
    report("hold_fs_mv", max(holds) * 1e3)
    report_simulator(folder, "settle")


def wake_record(table, name, settle_rounds=SETTLE_TURNS):
    """Wake-up of one run: its release, settled instant, steady state per channel, bias errors, headroom.

    Refuses a ring that leaves its release with any pulse but its own, and a run whose every channel does
    not hold within the tolerance for settle_rounds samples after the settled one.
    """
    vdd = float(np.max(table["power_down"]))
    releases = crossings(table["time"], table["power_down"], vdd / 2, "fall")
    if releases.size != 1:
        raise MeasureError(f"{name}: power-down falls {releases.size} times, once expected")
    release = releases[0]
    try:
        check_release(table, release, vdd)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from error
    samples = channel_samples(table, first=release)
    steady = []
    for channel, (instants, values) in enumerate(samples):
        if values.size < STEADY_TURNS + 1:
            raise MeasureError(f"{name}: channel {channel} took {values.size} samples after release")
        tail = values[-STEADY_TURNS:]
        if np.ptp(tail) > STEADY_AGREEMENT:
            raise MeasureError(f"{name}: channel {channel} still moves {np.ptp(tail) * 1e3:.2f} mV at the end")
        steady.append(float(np.mean(tail)))
    # Leave out channel 0's first sample, whose track after the release is one clock period long
    first_track = float(samples[0][1][0] - steady[0])
    usable = [(pair[0][1:], pair[1][1:]) if channel == 0 else pair for channel, pair in enumerate(samples)]
    instants = np.concatenate([pair[0] for pair in usable])
    errors = np.concatenate([pair[1] - level for pair, level in zip(usable, steady)])
    settled = settled_from(instants, errors, WAKE_TOLERANCE)
    if settled is None or settled > instants.max() - settle_rounds * TURN:
        raise MeasureError(f"{name}: the samples do not stay within {WAKE_TOLERANCE * 1e3:.0f} mV for "
                           f"{settle_rounds} rounds")
    first = samples[0][0][0]
    index = np.searchsorted(table["time"], first)
    vbp_error = abs(table["vbp"][index] - table["vbp"][-1])
    vbu_error = abs(table["vbu"][index] - table["vbu"][-1])
    # Headroom once every channel has tracked, because a follower that has not is still cut off
    late = table["time"] >= max(settled, max(pair[0][0] for pair in samples))
    headroom = min(table[name][late].min() for name in SOURCES)
    return {"wake": settled - release, "steady": steady, "vbp": vbp_error, "vbu": vbu_error, "vsd": headroom,
            "first_track": first_track}


def wake_figures(results):
    """Figures of the +FS and -FS runs; both full scales must differ by the channel's gain."""
    gains = []
    for channel in range(CHANNELS):
        gain = (results["+FS"]["steady"][channel] - results["-FS"]["steady"][channel]) / FULL_SCALE
        if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
            raise MeasureError(f"channel {channel} at code {WAKE_CODES[channel]}: "
                               f"full scales differ by a gain of {gain:.3f}")
        gains.append(gain)
    report("wake_ns", max(result["wake"] for result in results.values()) * 1e9)
    report("vbp_error_mv", max(result["vbp"] for result in results.values()) * 1e3)
    report("vbu_error_mv", max(result["vbu"] for result in results.values()) * 1e3)
    report("vsd_min_mv", min(result["vsd"] for result in results.values()) * 1e3)
    report("gain_min", min(gains))
    report("first_track_error_mv", max(abs(result["first_track"]) for result in results.values()) * 1e3)


def wake(folder):
    results = {}
    for run, case in WAKE_RUNS.items():
        path = folder / f"wake_{run}.txt"
        table = read_table(path, WAKE_COLUMNS)
        results[case] = wake_record(table, path.name)
    wake_figures(results)


def step_start(table):
    """The input step's start, the last record index before it and the supply there"""
    steps = crossings(table["time"], table["emf"], float(np.mean(table["emf"][:2])) + STEP_SEEN, "rise")
    if steps.size != 1:
        raise MeasureError(f"the input shows {steps.size} steps, one expected")
    start = steps[0] - 2e-12
    before = np.searchsorted(table["time"], start - 5e-12) - 1
    return start, before, float(table["supply"][before])


def check_clock(table, before, vdd):
    clock = float(table["ck"][before])
    if min(abs(clock), abs(clock - vdd)) > BW_RAIL:
        raise MeasureError(f"CK sits at {clock:.3f} V, not within 20 mV of a rail")


def bw(folder):
    table = read_table(folder / "bw.txt", ["time", "supply", "ck", "emf"] + GATES + HOLDS)
    start, before, vdd = step_start(table)

    # The latches must hold two adjacent channels tracking, with the clock at a rail
    levels = [float(table[name][before]) for name in GATES]
    tracking = [channel for channel, level in enumerate(levels) if abs(level - vdd) <= BW_RAIL]
    holding = [channel for channel, level in enumerate(levels) if abs(level) <= BW_RAIL]
    adjacent = len(tracking) == 2 and tracking[1] - tracking[0] in (1, CHANNELS - 1)
    if not adjacent or len(holding) != CHANNELS - 2:
        shown = ", ".join(f"{level:.3f}" for level in levels)
        raise MeasureError(f"the switch gates sit at {shown} V, not two adjacent ones within 20 mV of "
                           f"{vdd:.2f} V and the rest within 20 mV of 0 V")
    check_clock(table, before, vdd)

    # Step response of the first tracking channel
    channel = tracking[0] if tracking[1] - tracking[0] == 1 else tracking[1]
    corner = step_bandwidth(table["time"], table["emf"], table[f"hold{channel}"], start, BW_WINDOW)
    report("bw_ghz", corner / 1e9)
    report("bw_channel", channel)
    report_simulator(folder, "bw")


def pd(folder):
    table = read_table(folder / "pd.txt", ["time", "idd"])
    turns = int((table["time"][-1] - PD_SETTLE) / (TURN / CHANNELS))
    if turns < 1:
        raise MeasureError(f"the record ends before {PD_SETTLE * 1e9:.0f} ns and a clock period")
    stop = PD_SETTLE + turns * TURN / CHANNELS
    report("ipd_ua", time_average(table["time"], table["idd"], PD_SETTLE, stop) * 1e6)
    report_simulator(folder, "pd")


def core_bw(folder):
    table = read_table(folder / "core_bw.txt", ["time", "supply", "ck", "emf", "sa", "sb", "holda", "holdb"])
    start, before, vdd = step_start(table)

    # Channel A must track, with the clock at a rail
    gate = float(table["sa"][before])
    if abs(gate - vdd) > BW_RAIL:
        raise MeasureError(f"channel A's switch gate sits at {gate:.3f} V, not within 20 mV of {vdd:.2f} V")
    check_clock(table, before, vdd)

    # Step response at channel A's hold capacitors
    corner = step_bandwidth(table["time"], table["emf"], table["holda"], start, BW_WINDOW)
    report("bw_ghz", corner / 1e9)
    report("sb_v", float(table["sb"][before]))


BENCHES = {"whole": whole, "settle": settle, "wake": wake, "bw": bw, "pd": pd, "core_bw": core_bw}


def main(argv):
    arguments = list(argv[1:])
    cycles = None
    if "--cycles" in arguments:
        at = arguments.index("--cycles")
        try:
            cycles = int(arguments[at + 1])
        except (IndexError, ValueError):
            cycles = 0
        del arguments[at:at + 2]
    usage = f"usage: python3 -m eskewsampler.post {{{','.join(BENCHES)}}} [FOLDER] [--cycles N]"
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(usage, file=sys.stderr)
        return 2
    bench = arguments[0]
    if cycles is not None and (bench != "whole" or cycles <= 0 or cycles % 2 == 0):
        print(f"--cycles takes an odd count of cycles, for whole only\n{usage}", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if cycles is not None:
            whole(Path(folder), Tone(cycles, WHOLE_TONE.samples))
        else:
            BENCHES[bench](Path(folder))
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
