import math

import pytest

from eskewsampler import trimbench
from eskewsampler.measure import rms, timing_skew
from eskewsampler.record import FIRST_SAMPLE, TRIM_TONE, channel_samples
from eskewsampler.trim import CODE_MAX, CODE_MIN, TrimError, trim
from synth import macro_record
from eskewsampler import trim as trimming


class SimulatedTester:
    """Offsets of known sign and size, a step that follows the corner, rounded like a settled read."""

    def __init__(self, offsets, lsb, zero_code=63.5):
        self.offsets = offsets
        self.lsb = lsb
        self.zero_code = zero_code
        self.codes = None
        self.reads = 0

    def set_codes(self, codes):
        assert len(codes) == len(self.offsets)
        assert all(CODE_MIN <= code <= CODE_MAX for code in codes)
        self.codes = list(codes)

    def read_offsets(self):
        self.reads += 1
        return [offset + step * (code - self.zero_code)
                for offset, step, code in zip(self.offsets, self.lsb, self.codes)]


OFFSETS = [0.3, -0.3, 11.0, -11.0, 0.0, 2.5, -6.2, 8.8]


@pytest.mark.parametrize("corner_lsb", [0.25, 0.33, 0.5])
def test_trim_reaches_half_a_step(corner_lsb):
    tester = SimulatedTester(OFFSETS, [corner_lsb] * 8)
    result = trim(tester)
    assert tester.reads == 4
    for offset, code, final in zip(OFFSETS, result.codes, result.offsets_mv):
        assert abs(final) <= corner_lsb / 2 + 1e-9
        assert code == pytest.approx(63.5 - offset / corner_lsb, abs=0.5 + 1e-9)
    assert result.lsb_mv == pytest.approx([corner_lsb] * 8)


def test_trim_with_a_step_of_each_sign_and_size_per_channel():
    steps = [0.25, 0.5, -0.33, 0.41, -0.25, 0.3, 0.45, -0.5]
    result = trim(SimulatedTester(OFFSETS, steps))
    for step, final in zip(steps, result.offsets_mv):
        assert abs(final) <= abs(step) / 2 + 1e-9


def test_trim_signs_of_large_offsets():
    result = trim(SimulatedTester([11.0, -11.0] * 4, [0.33] * 8))
    assert result.codes[0] < 64 < result.codes[1]
    assert result.untrimmed_mv[0] > 0 > result.untrimmed_mv[1]


def test_trim_stops_at_both_ends_of_the_range():
    result = trim(SimulatedTester([30.0, -30.0] + [0.0] * 6, [0.33] * 8))
    assert result.codes[0] == CODE_MIN
    assert result.codes[1] == CODE_MAX
    assert result.offsets_mv[0] == pytest.approx(30.0 - 0.33 * 63.5)
    assert result.offsets_mv[1] == pytest.approx(-30.0 + 0.33 * 63.5)


class GarbledTester(SimulatedTester):
    def __init__(self, garble):
        super().__init__(OFFSETS, [0.33] * 8)
        self.garble = garble

    def read_offsets(self):
        values = super().read_offsets()
        return self.garble(values)


@pytest.mark.parametrize("garble, message", [
    (lambda values: values[:7], "7 offsets"),
    (lambda values: values + [0.0], "9 offsets"),
    (lambda values: None, "no offsets"),
    (lambda values: ["0.1"] + values[1:], "not a number"),
    (lambda values: [math.nan] + values[1:], "nan"),
    (lambda values: values[:3] + [math.inf] + values[4:], "inf"),
    (lambda values: [True] + values[1:], "not a number"),
])
def test_garbled_tester_data_raises(garble, message):
    with pytest.raises(trimming.TesterError, match=message):
        trim(GarbledTester(garble))


def test_a_channel_that_does_not_move_raises():
    with pytest.raises(TrimError, match="channel 2"):
        trim(SimulatedTester(OFFSETS, [0.33, 0.33, 0.0, 0.33, 0.33, 0.33, 0.33, 0.33]))


def test_trim_bench_reads_a_known_skew_from_its_tone_record():
    delays = [1.0e-12, -1.0e-12, 0.5e-12, 0, 0, 0, 0, -0.5e-12]
    start = 150e-9
    table, _ = macro_record(stop=start + 80e-9, hz=TRIM_TONE.hz, delays=delays, offsets=[0.002] * 8)
    samples = channel_samples(table, first=start, count=TRIM_TONE.samples)
    deviations = timing_skew([pair[0] for pair in samples], [pair[1] for pair in samples], TRIM_TONE.hz)
    mean = sum(delays) / 8
    assert deviations == pytest.approx([delay - mean for delay in delays], abs=0.05e-12)
    assert rms(deviations) == pytest.approx(math.sqrt(sum((d - mean) ** 2 for d in delays) / 8), abs=0.01e-12)

    # the tone starts as the fourth read ends, and the record holds its eight samples a channel
    assert trimbench.tone_start("tt") == pytest.approx(trimbench.read_end(4, "tt"))
    assert trimbench.tone_end("tt") - trimbench.tone_start("tt") >= 8e-9 + 8 * 8e-9 + 5.5e-9


def test_trim_reads_wait_for_their_codes():
    ends = [trimbench.read_end(read, "tt") for read in (1, 2, 3, 4)]
    assert ends[0] == pytest.approx(FIRST_SAMPLE + 16e-9 + 5.7e-9)
    assert ends[1] - ends[0] == pytest.approx(10e-9 + 16e-9 + 5.7e-9)
    assert ends[3] - ends[2] == pytest.approx(10e-9 + 16e-9 + 5.7e-9)

    # at ss_cold every read after the first waits the longer settling of that corner
    cold = [trimbench.read_end(read, "ss_cold") for read in (1, 2, 3, 4)]
    assert cold[0] == pytest.approx(ends[0])
    assert cold[3] - cold[2] == pytest.approx(trimbench.SETTLE["ss_cold"] + 16e-9 + 5.7e-9)
    assert trimbench.SETTLE["ss_cold"] > trimbench.SETTLE["tt"]


def test_trim_refuses_a_corner_without_settling():
    with pytest.raises(trimbench.TesterError, match="nocorner"):
        trimbench.read_end(2, "nocorner")


@pytest.mark.parametrize("step, refused", [(1, False), (2, True), (-3, True)])
def test_a_short_settle_takes_one_code_only(tmp_path, step, refused):
    tester = trimbench.SpiceTester(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt")
    tester.written = [64] * 8
    tester.set_codes([64] * 7 + [64 + step])
    if refused:
        with pytest.raises(trimbench.TesterError, match="one code only"):
            tester.write_codes(trimbench.SETTLE_ONE_CODE)
    else:
        tester.session = type("Recorder", (), {"command": lambda self, text: None})()
        tester.write_codes(trimbench.SETTLE_ONE_CODE)
        assert tester.written == [64] * 7 + [65]
