"""Waveform and spectrum measurements"""

import math

import numpy as np


class MeasureError(ValueError):
    """Raised when a record is missing, garbled or too short to measure."""


# Tables written by ngspice's wrdata

def read_table(path, required=(), min_rows=2):
    """Read a wrdata table (wr_singlescale, wr_vecnames) into a dict of arrays."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 1 + min_rows:
        raise MeasureError(f"{path}: fewer than {min_rows} data rows")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({error})") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {name: data[:, column] for column, name in enumerate(names)}
    if "time" in table and np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    return table


# Edges and samples

def crossings(time, value, level, direction):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    before, after = value[:-1], value[1:]
    if direction == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample_at(time, value, instants):
    """Values at the given instants, by linear interpolation inside the record."""
    time = np.asarray(time, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(
            f"instants {instants.min():.4g} to {instants.max():.4g} s lie outside the record "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(instants, time, np.asarray(value, dtype=float))


def edge_pairs(falls, rises, window):
    """Pair each fall with the first rise that follows it within window; returns the gaps."""
    rises = np.sort(np.asarray(rises, dtype=float))
    gaps = []
    for fall in np.asarray(falls, dtype=float):
        near = rises[(rises > fall - window) & (rises < fall + window)]
        if near.size == 0:
            raise MeasureError(f"no rising edge within {window:.3g} s of the fall at {fall:.4g} s")
        gaps.append(near[0] - fall)
    return np.array(gaps)


def lowest_near(time, value, instants, window):
    """Lowest value within +-window of each instant."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    lows = []
    for instant in np.asarray(instants, dtype=float):
        inside = (time >= instant - window) & (time <= instant + window)
        if not np.any(inside):
            raise MeasureError(f"no points within {window:.3g} s of {instant:.4g} s")
        lows.append(value[inside].min())
    return np.array(lows)


# Sine fits at a known frequency

def fit_sine(instants, values, frequency):
    """Least-squares fit of a sin(wt) + b cos(wt) + c; returns amplitude, phase, offset, residuals."""
    instants = np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    if instants.shape != values.shape or instants.size < 4:
        raise MeasureError("a sine fit needs four or more samples with their instants")
    if frequency <= 0:
        raise MeasureError("the frequency must be positive")
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(omega * instants), np.cos(omega * instants), np.ones_like(instants)])
    (a, b, c), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residuals = values - basis @ np.array([a, b, c])
    return math.hypot(a, b), math.atan2(b, a), c, residuals


def timing_skew(channel_instants, channel_values, frequency):
    """Per-channel timing deviations (s, mean removed) from sine fits at a known frequency.

    A channel that samples late sees a larger phase, so its deviation is positive.
    """
    phases = []
    for instants, values in zip(channel_instants, channel_values):
        amplitude, phase, _, _ = fit_sine(instants, values, frequency)
        if amplitude <= 0:
            raise MeasureError("a channel shows no tone")
        phases.append(phase)
    phases = np.unwrap(np.array(phases))
    deviations = phases / (2 * math.pi * frequency)
    return deviations - deviations.mean()


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(np.sqrt(np.mean(values ** 2)))


# Spectra of coherent records

def spectrum(samples):
    """Single-sided spectrum of a coherent record, bins 0 to N/2, each tone at its RMS over the square root of 2."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 8:
        raise MeasureError("a spectrum needs eight or more samples")
    magnitude = np.abs(np.fft.rfft(samples)) / samples.size

    # Scale the Nyquist bin of an even record like the others: it has no mirror bin, and a tone there
    # has the RMS of its peak
    if samples.size % 2 == 0:
        magnitude[-1] /= math.sqrt(2)
    return magnitude


def tone_bin(cycles, count):
    """Bin of a tone of the given cycles per record, folded into 0..count/2."""
    folded = cycles % count
    return int(min(folded, count - folded))


def sfdr_db(samples, signal_bin):
    """Fundamental against the largest other bin, DC left out."""
    magnitude = spectrum(samples)
    if not 0 < signal_bin < magnitude.size:
        raise MeasureError(f"signal bin {signal_bin} lies outside 1..{magnitude.size - 1}")
    others = np.delete(magnitude, [0, signal_bin])
    spur = others.max()
    if magnitude[signal_bin] <= 0:
        raise MeasureError("no signal in its bin")
    if spur <= 0:
        return math.inf
    return 20 * math.log10(magnitude[signal_bin] / spur)


def sndr_db(samples, signal_bin):
    """Fundamental against every other bin, DC left out."""
    magnitude = spectrum(samples)
    if not 0 < signal_bin < magnitude.size:
        raise MeasureError(f"signal bin {signal_bin} lies outside 1..{magnitude.size - 1}")
    power = magnitude ** 2
    noise = power.sum() - power[0] - power[signal_bin]
    if power[signal_bin] <= 0:
        raise MeasureError("no signal in its bin")
    if noise <= 0:
        return math.inf
    return 10 * math.log10(power[signal_bin] / noise)


def harmonic(samples, cycles, order):
    """Complex amplitude of harmonic order of a coherent tone of cycles in the record, unfolded."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 8:
        raise MeasureError("a spectrum needs eight or more samples")
    count = samples.size
    index = (order * cycles) % count
    bins = np.fft.fft(samples) / count
    return complex(2 * bins[index]) if index not in (0, count // 2) else complex(bins[index])


def harmonic_bins(cycles, count, orders=range(1, 9)):
    """Folded bins of each harmonic order of a tone of cycles in count samples."""
    return [tone_bin(order * cycles, count) for order in orders]


def relative_h3(samples, cycles):
    """Third harmonic against the fundamental, as a phasor that gain and delay leave unchanged."""
    first = harmonic(samples, cycles, 1)
    third = harmonic(samples, cycles, 3)
    if abs(first) <= 0:
        raise MeasureError("no fundamental in the record")
    return third * abs(first) ** 2 / first ** 3


def h3_terms(held_early, held_read, output, cycles):
    """The held node's H3 early, its change to the read, the follower's H3 and their sum, as ratios."""
    early = relative_h3(held_early, cycles)
    read = relative_h3(held_read, cycles)
    pin = relative_h3(output, cycles)
    terms = [abs(early), abs(read - early), abs(pin - read)]
    return terms + [sum(terms)]


def db(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


# Settling

def window_change(time, value, instants, start, stop):
    """Largest peak-to-peak change of value within [instant + start, instant + stop] of any instant."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size == 0:
        raise MeasureError("no instants to look after")
    if instants.min() + start < time[0] or instants.max() + stop > time[-1]:
        raise MeasureError("a settling window lies outside the record")
    changes = []
    for instant in instants:
        inside = (time > instant + start) & (time < instant + stop)
        ends = np.interp([instant + start, instant + stop], time, value)
        level = np.concatenate([ends, value[inside]])
        changes.append(level.max() - level.min())
    return float(max(changes))


def settled_from(instants, errors, tolerance):
    """First instant after which every error stays within tolerance; None if never."""
    instants = np.asarray(instants, dtype=float)
    errors = np.abs(np.asarray(errors, dtype=float))
    if instants.shape != errors.shape or instants.size == 0:
        raise MeasureError("settling needs samples with their instants")
    order = np.argsort(instants)
    instants, errors = instants[order], errors[order]
    outside = np.nonzero(errors > tolerance)[0]
    if outside.size == 0:
        return float(instants[0])
    if outside[-1] == instants.size - 1:
        return None
    return float(instants[outside[-1] + 1])


# Frequency response from a step

def step_bandwidth(time, stimulus, response, start, window, resolution=10e6, sample=0.25e-12):
    """-3 dB frequency of response against stimulus, from a step at start, over window after it.

    Both records are taken as changes from their values just before the step. The impulse responses
    (their derivatives on a uniform grid) are zero-padded to the resolution asked and divided in
    frequency, and the -3 dB point is found against the gain at DC.
    """
    time = np.asarray(time, dtype=float)
    if start - 10 * sample < time[0] or start + window > time[-1]:
        raise MeasureError("the step and its window do not lie inside the record")
    grid = np.arange(start - 10 * sample, start + window, sample)
    drive = np.interp(grid, time, np.asarray(stimulus, dtype=float))
    output = np.interp(grid, time, np.asarray(response, dtype=float))
    drive, output = drive - drive[0], output - output[0]
    if abs(drive[-1]) <= 0:
        raise MeasureError("the stimulus shows no step")
    count = int(2 ** math.ceil(math.log2(1 / (resolution * sample))))
    spectrum_in = np.fft.rfft(np.diff(drive), count)
    spectrum_out = np.fft.rfft(np.diff(output), count)
    gain = np.abs(spectrum_out / spectrum_in)
    if gain[0] <= 0:
        raise MeasureError("the response shows no step")
    level_db = 20 * np.log10(gain / gain[0])
    frequency = np.fft.rfftfreq(count, sample)
    below = np.nonzero(level_db < -3.0)[0]
    if below.size == 0 or frequency[below[0]] > 0.2 / sample:
        raise MeasureError("the response stays within 3 dB over the frequencies that the grid resolves")
    index = below[0]
    share = (-3.0 - level_db[index - 1]) / (level_db[index] - level_db[index - 1])
    return float(frequency[index - 1] + share * (frequency[index] - frequency[index - 1]))
