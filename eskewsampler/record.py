"""Held samples from a macro transient"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError, crossings, sample_at, settled_from

FIXTURE = Path(__file__).resolve().parent.parent / "benches/fixture.spice"
CHANNELS = 8
TURN = 8e-9
READ_DELAY = 5.5e-9
GATE_LEVEL = 0.5
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix, as in 30n or 242.1875meg."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def fixture_parameter(name, path=FIXTURE):
    """A parameter that the bench fixture sets once for every deck and script."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    found = re.findall(rf"(?im)^\.param\b.*?\b{name}=(\S+)", text)
    if len(found) != 1:
        raise MeasureError(f"{path} sets {name} {len(found)} times, once expected")
    return spice_number(found[0])


# The bias has settled from this instant on, at every corner
FIRST_SAMPLE = fixture_parameter("tfirst")


@dataclass(frozen=True)
class Tone:
    """A coherent tone of cycles in samples of one channel."""
    cycles: int
    samples: int

    @property
    def hz(self):
        return self.cycles / (self.samples * TURN)


# whole: harmonics 2 to 8 fall in bins 2 to 8
WHOLE_TONE = Tone(31, 16)

# trim: skew fit per channel
TRIM_TONE = Tone(15, 8)


def clock_edges(table):
    """Rising zero crossings of the differential clock at the pins."""
    edges = crossings(table["time"], table["clk"], 0.0, "rise")
    if edges.size < 2:
        raise MeasureError("the clock shows fewer than two rising edges")
    return edges


def sampling_edges(table, channel):
    """Falling edges of channel's switch gate through the gate level."""
    name = f"s{channel}"
    if name not in table:
        raise MeasureError(f"the record has no switch gate {name}")
    return crossings(table["time"], table[name], GATE_LEVEL, "fall")


def nominal_instants(falls, clocks):
    """The clock edge that launched each fall: the last rising clock edge before it, within one period."""
    instants = []
    for fall in falls:
        earlier = clocks[clocks < fall]
        if earlier.size == 0 or fall - earlier[-1] > 1e-9:
            raise MeasureError(f"the gate fall at {fall * 1e9:.3f} ns has no clock edge within 1 ns before it")
        instants.append(earlier[-1])
    return np.array(instants)


def channel_samples(table, first=FIRST_SAMPLE, count=None, channels=CHANNELS, read_delay=READ_DELAY):
    """Nominal instants and differential held values of each channel, read read_delay after its edge.

    Samples whose instant lies before first are dropped, as are those that the record ends too soon to read.
    With count given, exactly that many samples a channel are returned, or the record is too short.
    """
    clocks = clock_edges(table)
    end = table["time"][-1]
    result = []
    for channel in range(channels):
        name = f"out{channel}"
        if name not in table:
            raise MeasureError(f"the record has no output {name}")
        instants = nominal_instants(sampling_edges(table, channel), clocks)
        instants = instants[(instants >= first) & (instants + read_delay <= end)]
        if count is not None:
            if instants.size < count:
                raise MeasureError(f"channel {channel}: {instants.size} samples after {first * 1e9:.0f} ns, {count} needed")
            instants = instants[:count]
        if instants.size == 0:
            raise MeasureError(f"channel {channel} took no sample after {first * 1e9:.0f} ns")
        values = sample_at(table["time"], table[name], instants + read_delay)
        result.append((instants, values))
    return result


def time_average(time, value, start, stop):
    """Mean of value over [start, stop], trapezoidal on the simulator's own steps."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the record")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    level = np.interp(grid, time, value)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))


def first_usable(samples, tolerance, tail=3):
    """First instant from which no DC sample of any channel moves by tolerance or more from its final value.

    The final value of a channel is the mean of its last tail samples, which must agree within half the
    tolerance. Returns the instant, which follows the last unsettled sample of any channel, and each
    channel's own first settled instant.
    """
    instants, errors, own = [], [], []
    for channel, (times, values) in enumerate(samples):
        values = np.asarray(values, dtype=float)
        if values.size < tail + 1:
            raise MeasureError(f"channel {channel} took {values.size} samples, more than {tail} needed")
        spread = np.ptp(values[-tail:])
        if spread > tolerance / 2:
            raise MeasureError(f"channel {channel} still moves {spread * 1e3:.3f} mV over its last {tail} samples")
        error = values - np.mean(values[-tail:])
        settled = settled_from(times, error, tolerance)
        if settled is None or settled > times[-tail]:
            raise MeasureError(f"channel {channel} never stays within {tolerance * 1e3:.3f} mV of its final value")
        own.append(settled)
        instants.extend(times)
        errors.extend(error)
    return settled_from(instants, errors, tolerance), own


def turn_errors(samples, start, tail=3):
    """Largest error of any channel's DC sample against its final value, a ring turn at a time.

    The first turn opens at start (channel 0's first sampling instant) and every turn lasts TURN. The
    final value of a channel is the mean of its last tail samples. Returns (turn start, largest error)
    for every turn that holds a sample.
    """
    turns = {}
    for channel, (times, values) in enumerate(samples):
        values = np.asarray(values, dtype=float)
        if values.size < tail + 1:
            raise MeasureError(f"channel {channel} took {values.size} samples, more than {tail} needed")
        errors = np.abs(values - np.mean(values[-tail:]))
        for instant, error in zip(times, errors):
            if instant < start - 1e-12:
                raise MeasureError(f"channel {channel} samples at {instant * 1e9:.2f} ns, before the first turn")
            turn = int((instant - start + 1e-12) // TURN)
            turns[turn] = max(turns.get(turn, 0.0), float(error))
    return [(start + turn * TURN, turns[turn]) for turn in sorted(turns)]


def gate_pulses(time, gate, vdd, low=0.1, high=0.9):
    """Pulses of a switch gate above low * vdd, each as (rise, fall, peak); an open pulse ends at None."""
    time = np.asarray(time, dtype=float)
    gate = np.asarray(gate, dtype=float)
    rises = crossings(time, gate, low * vdd, "rise")
    falls = crossings(time, gate, low * vdd, "fall")
    pulses = []
    for rise in rises:
        after = falls[falls > rise]
        fall = float(after[0]) if after.size else None
        inside = (time >= rise) & (time <= (fall if fall is not None else time[-1]))
        peak = float(gate[inside].max()) if np.any(inside) else float(np.interp(rise, time, gate))
        pulses.append((float(rise), fall, peak))
    return pulses


def check_release(table, release, vdd, tolerance=0.2e-9, channels=CHANNELS):
    """The ring's pulses after a release, and no others.

    Channel 0 tracks first, for one period, as the token starts at T[0]. Channel k then rises k - 1
    periods after it, every later track lasts two periods, and each gate pulses once a turn. Every
    pulse must reach 0.9 vdd. Widths are taken at 0.1 vdd and compared with the two-period tracks'
    median, because a gate rises more slowly than it falls. Returns channel 0's first rise and fall.
    """
    period = TURN / channels
    found = {}
    for channel in range(channels):
        pulses = [pulse for pulse in gate_pulses(table["time"], table[f"s{channel}"], vdd) if pulse[0] > release]
        if not pulses:
            raise MeasureError(f"switch gate {channel} never pulses after the release")
        found[channel] = pulses
    widths = [fall - rise for channel, pulses in found.items() for index, (rise, fall, _) in enumerate(pulses)
              if fall is not None and (channel, index) != (0, 0)]
    if not widths:
        raise MeasureError("no switch gate completes a two-period track after the release")
    track = float(np.median(widths))

    # Channel 0's first track: one clock period shorter than the others
    rise, fall, peak = found[0][0]
    if fall is None:
        raise MeasureError("switch gate 0 never falls after its first rise")
    if abs(fall - rise - (track - period)) > tolerance or peak < 0.9 * vdd:
        raise MeasureError(f"switch gate 0's first track after the release lasts {(fall - rise) * 1e9:.2f} ns and "
                           f"reaches {peak:.2f} V, against {(track - period) * 1e9:.2f} ns and full swing for one "
                           f"clock period: a runt or a missing pulse")
    start = rise

    # Every other pulse: on the ring's own edge, two periods long, full swing, to the record's end
    end = float(table["time"][-1])
    for channel, pulses in found.items():
        if end - pulses[-1][0] > TURN + tolerance:
            raise MeasureError(f"switch gate {channel} last rises at {pulses[-1][0] * 1e9:.2f} ns and not in the "
                               f"{(end - pulses[-1][0]) * 1e9:.1f} ns after it: the ring stopped")
        first_rise = start + (period * (channel - 1) if channel else 0.0)
        for index, (rise, fall, peak) in enumerate(pulses):
            if channel == 0 and index == 0:
                continue
            turn = index - 1 if channel == 0 else index
            expected = first_rise + turn * TURN + (7 * period if channel == 0 else 0.0)
            if abs(rise - expected) > tolerance:
                raise MeasureError(f"switch gate {channel} rises at {rise * 1e9:.2f} ns, "
                                   f"{expected * 1e9:.2f} ns expected: a pulse that is not the ring's")
            if fall is None:
                continue
            if abs(fall - rise - track) > tolerance or peak < 0.9 * vdd:
                raise MeasureError(f"switch gate {channel} tracks {(fall - rise) * 1e9:.2f} ns from "
                                   f"{rise * 1e9:.2f} ns and reaches {peak:.2f} V, against {track * 1e9:.2f} ns "
                                   f"and full swing for two periods")
    return found[0][0][:2]
