"""Synthetic macro records with known answers"""

import math

import numpy as np

from eskewsampler.record import CHANNELS, FIRST_SAMPLE, TURN, WHOLE_TONE

CLOCK_PHASE = 0.24e-9
GATE_DELAY = 90e-12
STEP = 20e-12
WHOLE_STOP = FIRST_SAMPLE + 134e-9
SETTLE_STOP = FIRST_SAMPLE + 22e-9


def macro_record(stop=WHOLE_STOP, release=14, amplitude=0.25, gain=0.9, offsets=None, delays=None,
                 errors=None, harmonics=None, vdd=1.2, rise_delay=150e-12, dip=0.0, level=None,
                 kick=0.0, tau=5e-9, frozen=False, hz=WHOLE_TONE.hz, held_early=None, held_read=None,
                 late=None, held_late=None, runt=None):
    """Columns as the decks write them: clock, gates s0..s7, held outputs out0..out7, held nodes hold0..hold7.

    Channel k samples on clock edge n when the token leaves k+1, which is edge release + k + 2 + 8 m.
    Channel 0's first track is one period, every other track two. Its held output is
    gain * amplitude * sin(2 pi f (t_edge + delay_k)) + offset_k, plus a third harmonic of relative
    size harmonics[k] and the errors given by (channel, sample). The held node carries H3 of
    held_early[k] from the gate's fall and held_read[k] from 1 ns after it. late and held_late give
    (channel, sample) steps of the output and of the held node 5.5 ns after the edge. With level set,
    the input is DC at that level, and a kick decays from the ring's release with time constant tau.
    A frozen ring samples once and never again.
    runt (width, offset) adds a pulse to s0 that far after edge release.
    """
    harmonics = harmonics or [0.0] * CHANNELS
    held_early = held_early or [0.0] * CHANNELS
    held_read = held_read or list(held_early)
    offsets = offsets or [0.0] * CHANNELS
    delays = delays or [0.0] * CHANNELS
    errors = errors or {}
    late = late or {}
    held_late = held_late or {}
    time = np.arange(0.0, stop, STEP)
    clock_edges = CLOCK_PHASE + np.arange(0, int(stop / 1e-9) + 1) * 1e-9
    table = {"time": time, "clk": 0.3 * np.sin(2 * math.pi * (time - CLOCK_PHASE) / 1e-9)}
    table["supply"] = np.full_like(time, vdd)
    table["idd"] = np.full_like(time, 5e-3)

    for channel in range(CHANNELS):
        gate = np.zeros_like(time)
        out = np.zeros_like(time)
        hold = np.zeros_like(time)
        held = 0.0
        edges = [n for n in range(release + channel + 2, clock_edges.size + 2, 8)]
        for count, n in enumerate(edges):
            track = 1 if channel == 0 and count == 0 else 2
            if n >= clock_edges.size:
                gate[time >= clock_edges[n - track] + rise_delay] = vdd
                break
            fall = clock_edges[n] + GATE_DELAY
            rise = clock_edges[n - track] + rise_delay
            gate[(time >= rise) & (time < fall)] = vdd
            if dip:
                neighbour_edge = clock_edges[n - 1] + GATE_DELAY
                gate[np.abs(time - neighbour_edge) < 20e-12] -= dip
            if frozen and count > 0:
                gate[time >= rise] = 0.0
                break
            phase = 2 * math.pi * hz * (clock_edges[n] + delays[channel])
            if level is None:
                held = gain * amplitude * (math.sin(phase) + harmonics[channel] * math.sin(3 * phase))
                hold[time >= fall] = amplitude * (math.sin(phase) + held_early[channel] * math.sin(3 * phase))
                hold[time >= fall + 1e-9] = amplitude * (math.sin(phase) + held_read[channel] * math.sin(3 * phase))
            else:
                held = gain * level + kick * math.exp(-(clock_edges[n] - clock_edges[release]) / tau)
                hold[time >= fall] = level
            held += offsets[channel]
            held += errors.get((channel, count), 0.0)
            out[time >= fall + 1e-9] = held
            if (channel, count) in late:
                out[time >= clock_edges[n] + 5.5e-9] = held + late[(channel, count)]
            if (channel, count) in held_late:
                hold[time >= clock_edges[n] + 5.5e-9] += held_late[(channel, count)]
        if channel == 0 and runt is not None:
            width, offset = runt
            start = clock_edges[release] + offset
            gate[(time >= start) & (time < start + width)] = vdd
        table[f"s{channel}"] = gate
        table[f"out{channel}"] = out
        table[f"hold{channel}"] = hold
    for index in range(2 * CHANNELS):
        table[f"vsd{index}"] = np.full_like(time, 0.2 + 0.001 * index)
    return table, clock_edges


def square_record(stop=SETTLE_STOP, amplitude=0.25, gain=0.9, signs=None, **options):
    """Held outputs of gain * amplitude that change sign from each sample of a channel to the next, as a
    square wave at a sixteenth of the sample rate gives them, positive on even samples. signs gives
    (channel, sample) another sign."""
    signs = signs or {}
    errors = {}
    for channel in range(CHANNELS):
        for count in range(int(stop / TURN) + 2):
            sign = signs.get((channel, count), 1 if count % 2 == 0 else -1)
            errors[(channel, count)] = (sign - 1) * gain * amplitude
    return macro_record(stop=stop, level=amplitude, gain=gain, errors=errors, **options)


def write_table(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:>16}" for name in names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:16.9e}" for value in row) + "\n")
