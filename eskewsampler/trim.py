"""Production offset trim"""

import math
from dataclasses import dataclass
from typing import Protocol, Sequence

CHANNELS = 8
CODE_MIN = 0
CODE_MAX = 127
CODE_MID = 64
PROBE_STEP = 32


class TesterError(RuntimeError):
    """Raised when the tester returns missing or garbled offsets."""


class TrimError(RuntimeError):
    """Raised when a channel's trim cannot be found from what the tester returned."""


class Tester(Protocol):
    """The tester's side: inputs shorted at common mode, eight differential offsets in mV."""

    def set_codes(self, codes: Sequence[int]) -> None: ...

    def read_offsets(self) -> Sequence[float]: ...


@dataclass
class TrimResult:
    codes: list
    offsets_mv: list
    untrimmed_mv: list
    lsb_mv: list


def _read(tester, codes, step):
    tester.set_codes(list(codes))
    try:
        offsets = list(tester.read_offsets())
    except TypeError as error:
        raise TesterError(f"{step}: the tester returned no offsets") from error
    if len(offsets) != len(codes):
        raise TesterError(f"{step}: {len(offsets)} offsets for {len(codes)} channels")
    values = []
    for channel, offset in enumerate(offsets):
        if isinstance(offset, bool) or not isinstance(offset, (int, float)):
            raise TesterError(f"{step}: channel {channel} offset {offset!r} is not a number")
        if not math.isfinite(offset):
            raise TesterError(f"{step}: channel {channel} offset is {offset}")
        values.append(float(offset))
    return values


def _clip(code):
    return max(CODE_MIN, min(CODE_MAX, code))


def trim(tester, channels=CHANNELS):
    """Find each channel's code in four reads: mid code, a probe step, the computed code, its neighbour."""

    # Read at mid code
    mid = [CODE_MID] * channels
    untrimmed = _read(tester, mid, "mid code")

    # Probe each channel's step towards zero
    probe = [CODE_MID - PROBE_STEP if offset > 0 else CODE_MID + PROBE_STEP for offset in untrimmed]
    probed = _read(tester, probe, "probe code")
    lsb = []
    for channel in range(channels):
        step = (probed[channel] - untrimmed[channel]) / (probe[channel] - CODE_MID)
        if abs(step) < 1e-3:
            raise TrimError(f"channel {channel}: the offset moved {step * 1e3:.3f} uV a code, too little to trim")
        lsb.append(step)

    # Read at the computed code
    computed = [_clip(round(CODE_MID - untrimmed[k] / lsb[k])) for k in range(channels)]
    first = _read(tester, computed, "computed code")

    # Read its neighbour on the side of zero
    neighbour = []
    for channel in range(channels):
        towards = -1 if first[channel] / lsb[channel] > 0 else 1
        code = computed[channel] + towards
        if code < CODE_MIN or code > CODE_MAX:
            code = computed[channel] - towards
        neighbour.append(code)
    second = _read(tester, neighbour, "neighbour code")

    # Keep the better of the two
    codes, offsets = [], []
    for channel in range(channels):
        if abs(second[channel]) < abs(first[channel]):
            codes.append(neighbour[channel])
            offsets.append(second[channel])
        else:
            codes.append(computed[channel])
            offsets.append(first[channel])
    return TrimResult(codes, offsets, untrimmed, lsb)
