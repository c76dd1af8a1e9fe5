"""Production offset trim"""

import math
from dataclasses import dataclass, field
from typing import Protocol, Sequence

CHANNELS = 8
CODE_MIN = 0
CODE_MAX = 127
CODE_MID = 64
PROBE_STEP = 32

# Smallest step a code that the probe allows for (mV), under the 0.240 mV of the ss_cold record's dice
LSB_LEAST = 0.2

# A step below half of that is a stuck DAC, not a weak one
STEP_LEAST = LSB_LEAST / 2

# A round on a tester averages this many samples of each ADC (8.2 us at 125 MS/s), which brings the
# 0.29 mV RMS of kT/C noise of one held sample to 0.009 mV
ROUND_SAMPLES = 1024

# Rounds of each read
MID_ROUNDS = 2
PROBE_ROUNDS = 1
COMPUTED_ROUNDS = 2
NEIGHBOUR_ROUNDS = 1

# The computed code's read may lie this many LSB from the probe's prediction
PREDICTION_LSB = 2.0

# Largest kept offset (mV). A step at a major carry can reach 1.34 LSB, so half an LSB is no pass mark.
KEPT_LIMIT = 0.5

# Each neighbour read moves the channels that are not bracketed yet by one code. A computed read
# within 2 LSB of a prediction that lies within half an LSB of zero needs three at most.
NEIGHBOUR_READS = 4


class TesterError(RuntimeError):
    """Raised when the tester returns missing or garbled offsets."""


class TrimError(RuntimeError):
    """Raised when a channel's trim cannot be found from what the tester returned."""


class Tester(Protocol):
    """The tester's side: inputs shorted at common mode, one round of eight differential offsets in mV.

    A round averages ROUND_SAMPLES samples of each ADC. The tester waits for a write of new codes to
    settle before the round that follows it.
    """

    def set_codes(self, codes: Sequence[int]) -> None: ...

    def read_offsets(self) -> Sequence[float]: ...


@dataclass
class TrimResult:
    codes: list
    offsets_mv: list
    untrimmed_mv: list
    lsb_mv: list
    rounds: int = 0
    neighbour_reads: int = 0
    history: list = field(default_factory=list)


def _round(tester, channels, step):
    try:
        offsets = list(tester.read_offsets())
    except TypeError as error:
        raise TesterError(f"{step}: the tester returned no offsets") from error
    if len(offsets) != channels:
        raise TesterError(f"{step}: {len(offsets)} offsets for {channels} channels")
    values = []
    for channel, offset in enumerate(offsets):
        if isinstance(offset, bool) or not isinstance(offset, (int, float)):
            raise TesterError(f"{step}: channel {channel} offset {offset!r} is not a number")
        if not math.isfinite(offset):
            raise TesterError(f"{step}: channel {channel} offset is {offset}")
        values.append(float(offset))
    return values


class _Reader:
    """Writes codes and reads rounds, keeping count and history."""

    def __init__(self, tester, channels, agreement_mv):
        if not agreement_mv > 0:
            raise TrimError(f"an agreement of {agreement_mv} mV between rounds cannot be met")
        self.tester = tester
        self.channels = channels
        self.agreement = agreement_mv
        self.rounds = 0
        self.history = []

    def read(self, codes, rounds, step):
        codes = [int(code) for code in codes]
        self.tester.set_codes(codes)
        taken = []
        for _ in range(rounds):
            taken.append(_round(self.tester, self.channels, step))
            self.rounds += 1
        means = [sum(values) / rounds for values in zip(*taken)]
        self.history.append((step, codes, means))

        # Refuse a read whose rounds disagree
        moved = [(channel, max(values) - min(values)) for channel, values in enumerate(zip(*taken))]
        moved = [(channel, spread) for channel, spread in moved if spread > self.agreement]
        if moved:
            named = ", ".join(f"channel {channel} moved {spread:.3f} mV" for channel, spread in moved)
            raise TrimError(f"{step}: {named} between its rounds, which must agree within {self.agreement:.3f} mV")
        return means


def _clip(code):
    return max(CODE_MIN, min(CODE_MAX, code))


def _sign(value):
    return (value > 0) - (value < 0)


def probe_codes(untrimmed):
    """A probe towards zero, at least PROBE_STEP codes and far enough that the zero lies between it and mid code.

    With the DAC's smallest LSB the probe passes the zero of every channel that the range covers, so the
    computed code is interpolated between two reads rather than extrapolated past them.
    """
    codes = []
    for offset in untrimmed:
        distance = max(PROBE_STEP, math.ceil(abs(offset) / LSB_LEAST))
        codes.append(_clip(CODE_MID - distance if offset >= 0 else CODE_MID + distance))
    return codes


def trim(tester, agreement_mv, channels=CHANNELS):
    """Each channel's code: the mid code, a probe, the computed code and its neighbours until bracketed.

    agreement_mv is how far the rounds of one read may differ. Raises TrimError naming the channel for a
    read whose rounds disagree, a stuck channel, one that moves the wrong way, a computed read far from
    its prediction, a channel left unbracketed and a kept offset over KEPT_LIMIT.
    """
    reader = _Reader(tester, channels, agreement_mv)

    # Read at mid code
    untrimmed = reader.read([CODE_MID] * channels, MID_ROUNDS, "mid read")

    # Probe each channel's step towards zero
    probe = probe_codes(untrimmed)
    probed = reader.read(probe, PROBE_ROUNDS, "probe read")
    lsb, refused = [], []
    for channel in range(channels):
        step = (probed[channel] - untrimmed[channel]) / (probe[channel] - CODE_MID)
        if step <= -STEP_LEAST:
            refused.append(f"channel {channel} moves the wrong way ({step:+.3f} mV a code from code {CODE_MID} "
                           f"to {probe[channel]})")
        elif step < STEP_LEAST:
            refused.append(f"channel {channel} is stuck ({step:+.3f} mV a code from code {CODE_MID} to "
                           f"{probe[channel]}, at least {STEP_LEAST:.3f} expected)")
        lsb.append(step)
    if refused:
        raise TrimError("probe read: " + ", ".join(refused))

    # Read at the computed code and check it against the probe's prediction
    computed = [_clip(round(CODE_MID - untrimmed[k] / lsb[k])) for k in range(channels)]
    first = reader.read(computed, COMPUTED_ROUNDS, "computed read")
    for channel in range(channels):
        predicted = untrimmed[channel] + lsb[channel] * (computed[channel] - CODE_MID)
        if abs(first[channel] - predicted) > PREDICTION_LSB * lsb[channel]:
            refused.append(f"channel {channel} reads {first[channel]:+.3f} mV at code {computed[channel]}, "
                           f"{(first[channel] - predicted) / lsb[channel]:+.1f} LSB from the probe's prediction")
    if refused:
        raise TrimError("computed read: " + ", ".join(refused))

    # Step each channel towards zero until two adjacent codes read with opposite signs
    code, offset = list(computed), list(first)
    kept = [None] * channels
    for channel in range(channels):
        if offset[channel] == 0:
            kept[channel] = (code[channel], 0.0)
    neighbour_reads = 0
    while True:
        neighbour = list(code)
        for channel in range(channels):
            if kept[channel] is not None:
                continue
            target = code[channel] - _sign(offset[channel])
            if not CODE_MIN <= target <= CODE_MAX:
                kept[channel] = (code[channel], offset[channel])
            else:
                neighbour[channel] = target
        open_channels = [channel for channel in range(channels) if kept[channel] is None]
        if not open_channels:
            break
        if neighbour_reads == NEIGHBOUR_READS:
            named = ", ".join(f"channel {channel} (code {code[channel]}, {offset[channel]:+.3f} mV)"
                              for channel in open_channels)
            raise TrimError(f"neighbour reads: {named} not bracketed after {NEIGHBOUR_READS} reads")

        # Bracketed channels hold their kept codes while the others step
        written = [kept[channel][0] if kept[channel] is not None else neighbour[channel] for channel in range(channels)]
        neighbour_reads += 1
        values = reader.read(written, NEIGHBOUR_ROUNDS, f"neighbour read {neighbour_reads}")
        for channel in open_channels:
            value = values[channel]
            if _sign(value) != _sign(offset[channel]):
                if abs(value) < abs(offset[channel]):
                    kept[channel] = (neighbour[channel], value)
                else:
                    kept[channel] = (code[channel], offset[channel])
            else:
                code[channel], offset[channel] = neighbour[channel], value

    # Refuse a kept offset over the pass mark
    codes = [entry[0] for entry in kept]
    offsets = [entry[1] for entry in kept]
    over = [f"channel {channel} best code {codes[channel]} leaves {offsets[channel]:+.3f} mV"
            for channel in range(channels) if abs(offsets[channel]) > KEPT_LIMIT]
    if over:
        raise TrimError(", ".join(over) + f", more than {KEPT_LIMIT} mV")
    return TrimResult(codes, offsets, untrimmed, lsb, reader.rounds, neighbour_reads, reader.history)
