"""Held samples from a macro transient"""

import numpy as np

from .measure import MeasureError, crossings, sample_at

CHANNELS = 8
TURN = 8e-9
FIRST_SAMPLE = 50e-9
READ_DELAY = 5.5e-9
GATE_LEVEL = 0.5

# Coherent tone: 61 cycles in 32 samples of one channel
TONE_CYCLES = 61
TONE_SAMPLES = 32
TONE_HZ = TONE_CYCLES / (TONE_SAMPLES * TURN)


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


def check_turns(table, first, channels=CHANNELS, tolerance=50e-12):
    """Every switch gate must rise once a turn from first on; returns the pulses counted a channel."""
    counts = []
    for channel in range(channels):
        rises = crossings(table["time"], table[f"s{channel}"], GATE_LEVEL, "rise")
        rises = rises[rises >= first]
        if rises.size < 2:
            raise MeasureError(f"switch gate {channel} pulses {rises.size} times after {first * 1e9:.1f} ns")
        gaps = np.diff(rises)
        if np.any(np.abs(gaps - TURN) > tolerance):
            worst = gaps[np.argmax(np.abs(gaps - TURN))]
            raise MeasureError(f"switch gate {channel} pulses {worst * 1e9:.3f} ns apart, not once every 8 ns")
        counts.append(rises.size)
    return counts


def time_average(time, value, start, stop):
    """Mean of value over [start, stop], trapezoidal on the simulator's own steps."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the record")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    level = np.interp(grid, time, value)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))
