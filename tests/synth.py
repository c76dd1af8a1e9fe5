"""Synthetic macro records with known answers"""

import math

import numpy as np

from eskewsampler.record import CHANNELS, TONE_HZ

CLOCK_PHASE = 0.24e-9
GATE_DELAY = 90e-12
STEP = 20e-12


def macro_record(stop=314e-9, release=14, amplitude=0.25, gain=0.9, offsets=None, delays=None,
                 errors=None, harmonics=None, vdd=1.2, rise_delay=150e-12, dip=0.0, level=None,
                 kick=0.0, tau=5e-9, frozen=False):
    """Columns as the decks write them: clock, gates s0..s7, held outputs out0..out7.

    Channel k samples on clock edge n when the token leaves k+1, which is edge release + k + 2 + 8 m.
    Its held output is gain * amplitude * sin(2 pi f (t_edge + delay_k)) + offset_k, plus a third
    harmonic of relative size harmonics[k] and the errors given by (channel, sample). With level set,
    the input is DC at that level, and a kick decays from the ring's release with time constant tau.
    A frozen ring samples once and never again.
    """
    harmonics = harmonics or [0.0] * CHANNELS
    offsets = offsets or [0.0] * CHANNELS
    delays = delays or [0.0] * CHANNELS
    errors = errors or {}
    time = np.arange(0.0, stop, STEP)
    clock_edges = CLOCK_PHASE + np.arange(0, int(stop / 1e-9) + 1) * 1e-9
    table = {"time": time, "clk": 0.3 * np.sin(2 * math.pi * (time - CLOCK_PHASE) / 1e-9)}
    table["supply"] = np.full_like(time, vdd)
    table["idd"] = np.full_like(time, 5e-3)

    for channel in range(CHANNELS):
        gate = np.zeros_like(time)
        out = np.zeros_like(time)
        held = 0.0
        edges = [n for n in range(release + channel + 2, clock_edges.size + 2, 8)]
        for count, n in enumerate(edges):
            if n >= clock_edges.size:
                gate[time >= clock_edges[n - 2] + rise_delay] = vdd
                break
            fall = clock_edges[n] + GATE_DELAY
            rise = clock_edges[n - 2] + rise_delay
            gate[(time >= rise) & (time < fall)] = vdd
            if dip:
                neighbour_edge = clock_edges[n - 1] + GATE_DELAY
                gate[np.abs(time - neighbour_edge) < 20e-12] -= dip
            if frozen and count > 0:
                gate[time >= rise] = 0.0
                break
            phase = 2 * math.pi * TONE_HZ * (clock_edges[n] + delays[channel])
            if level is None:
                held = gain * amplitude * (math.sin(phase) + harmonics[channel] * math.sin(3 * phase))
            else:
                held = gain * level + kick * math.exp(-(clock_edges[n] - clock_edges[release]) / tau)
            held += offsets[channel]
            held += errors.get((channel, count), 0.0)
            out[time >= fall + 1e-9] = held
        table[f"s{channel}"] = gate
        table[f"out{channel}"] = out
    for index in range(2 * CHANNELS):
        table[f"vsd{index}"] = np.full_like(time, 0.2 + 0.001 * index)
    return table, clock_edges


def write_table(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:>16}" for name in names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:16.9e}" for value in row) + "\n")
