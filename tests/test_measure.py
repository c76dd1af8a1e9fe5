import math

import numpy as np
import pytest

from eskewsampler import measure
from eskewsampler.measure import MeasureError


def test_crossings_rising_and_falling():
    time = np.linspace(0, 2e-9, 2001)
    value = np.sin(2 * math.pi * 1e9 * time - 0.1)
    rises = measure.crossings(time, value, 0.0, "rise")
    falls = measure.crossings(time, value, 0.0, "fall")
    shift = 0.1 / (2 * math.pi * 1e9)
    assert rises == pytest.approx([shift, 1e-9 + shift], abs=1e-15)
    assert falls == pytest.approx([0.5e-9 + shift, 1.5e-9 + shift], abs=1e-15)


def test_crossings_reject_bad_direction_and_shapes():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, "rise")


def test_sample_at_interpolates_and_refuses_outside():
    assert measure.sample_at([0, 1], [0, 2], [0.25])[0] == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        measure.sample_at([0, 1], [0, 2], [1.5])


def test_fit_sine_recovers_amplitude_phase_offset():
    instants = np.arange(32) * 8e-9
    frequency = 61 / 256e-9
    values = 0.2 * np.sin(2 * math.pi * frequency * instants + 0.3) + 0.01
    amplitude, phase, offset, residuals = measure.fit_sine(instants, values, frequency)
    assert amplitude == pytest.approx(0.2, rel=1e-9)
    assert phase == pytest.approx(0.3, abs=1e-9)
    assert offset == pytest.approx(0.01, abs=1e-12)
    assert np.max(np.abs(residuals)) < 1e-12


def test_fit_sine_needs_samples():
    with pytest.raises(MeasureError):
        measure.fit_sine([0, 1, 2], [0, 1, 0], 1.0)


def test_timing_skew_sign_and_size():
    frequency = 61 / 256e-9
    instants = np.arange(16) * 8e-9
    delays = [2e-12, -2e-12, 0, 0, 0, 0, 0, 0]
    values = [np.sin(2 * math.pi * frequency * (instants + delay)) for delay in delays]
    deviations = measure.timing_skew([instants] * 8, values, frequency)
    assert deviations[0] == pytest.approx(2e-12, abs=1e-15)
    assert deviations[1] == pytest.approx(-2e-12, abs=1e-15)
    assert measure.rms(deviations) == pytest.approx(1e-12, rel=1e-6)


def test_tone_bin_folds():
    assert measure.tone_bin(61, 32) == 3
    assert measure.tone_bin(61, 256) == 61
    assert measure.tone_bin(17, 32) == 15


def test_sfdr_of_a_known_spur():
    count = 32
    index = np.arange(count)
    tone = np.sin(2 * math.pi * 3 * index / count)
    spur = 10 ** (-50 / 20) * np.sin(2 * math.pi * 9 * index / count)
    assert measure.sfdr_db(tone + spur, 3) == pytest.approx(50.0, abs=0.01)
    assert measure.sfdr_db(tone + 2 * spur, 3) == pytest.approx(50.0 - 6.02, abs=0.01)


def test_sfdr_ignores_dc_but_not_a_spur_next_to_it():
    count = 32
    index = np.arange(count)
    tone = np.sin(2 * math.pi * 3 * index / count) + 0.5
    spur = 0.01 * np.cos(2 * math.pi * 1 * index / count)
    assert measure.sfdr_db(tone + spur, 3) == pytest.approx(40.0, abs=0.01)


def test_sndr_sums_every_spur():
    count = 32
    index = np.arange(count)
    tone = np.sin(2 * math.pi * 3 * index / count)
    spurs = 0.01 * np.sin(2 * math.pi * 9 * index / count) + 0.01 * np.sin(2 * math.pi * 12 * index / count)
    assert measure.sndr_db(tone + spurs, 3) == pytest.approx(40.0 - 3.01, abs=0.01)


def test_signal_bin_must_exist():
    with pytest.raises(MeasureError):
        measure.sfdr_db(np.ones(32), 16 + 1)


def test_settled_from():
    instants = np.arange(6.0)
    assert measure.settled_from(instants, [5, 3, 1.5, 0.5, 0.1, 0.2], 1.0) == 3.0
    assert measure.settled_from(instants, [0, 0, 0, 0, 0, 0], 1.0) == 0.0
    assert measure.settled_from(instants, [0, 0, 0, 0, 0, 2], 1.0) is None
    assert measure.settled_from(instants[::-1], [0.2, 0.1, 0.5, 1.5, 3, 5], 1.0) == 3.0


def test_edge_pairs_and_lowest_near():
    gaps = measure.edge_pairs([1.0, 5.0], [1.2, 4.9], 0.5)
    assert gaps == pytest.approx([0.2, -0.1])
    with pytest.raises(MeasureError):
        measure.edge_pairs([1.0], [3.0], 0.5)
    time = np.arange(10.0)
    value = np.array([5, 5, 4, 5, 5, 5, 5, 3, 5, 5.0])
    assert measure.lowest_near(time, value, [2.0, 7.0], 1.0) == pytest.approx([4, 3])
    assert measure.lowest_near(time, value, [7.0, 2.0], 1.0) == pytest.approx([3, 4])


def test_read_table(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" time v(a) b\n 0 1 2\n 1e-9 1.5 2.5\n")
    table = measure.read_table(path, ["time", "v(a)", "b"])
    assert table["b"] == pytest.approx([2, 2.5])


@pytest.mark.parametrize("text, message", [
    (" time a\n 0 1\n 1e-9 x\n", "not a number"),
    (" time a\n 0 1\n 1e-9\n", "fields"),
    (" time a\n 0 1\n", "fewer than"),
    (" time a\n 1e-9 1\n 0 1\n", "backwards"),
    (" time a\n 0 nan\n 1e-9 1\n", "not finite"),
    (" time b\n 0 1\n 1e-9 1\n", "missing columns a"),
])
def test_read_table_refuses_garbled(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_table(path, ["time", "a"])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("pole", [1.5e9, 4e9])
def test_step_bandwidth_of_a_single_pole(pole):
    time = np.arange(0, 2e-9, 0.2e-12)
    stimulus = np.clip((time - 0.5e-9) / 1e-12, 0, 1)
    response = 0.5 * (1 - np.exp(-np.clip(time - 0.5e-9, 0, None) * 2 * math.pi * pole))
    assert measure.step_bandwidth(time, stimulus, response, 0.5e-9, 1.2e-9) == pytest.approx(pole, rel=0.02)


def test_step_bandwidth_needs_a_step_inside_the_record():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError, match="inside"):
        measure.step_bandwidth(time, time, time, 0.9e-9, 0.5e-9)
    with pytest.raises(MeasureError, match="no step"):
        measure.step_bandwidth(time, 0 * time, time, 0.2e-9, 0.5e-9)


def test_sixteen_samples_keep_harmonics_apart():
    bins = measure.harmonic_bins(31, 16)
    assert bins == [1, 2, 3, 4, 5, 6, 7, 8]
    assert len(set(bins)) == 8
    assert len(set(measure.harmonic_bins(30, 16))) < 8


@pytest.mark.parametrize("hd3_db", [-40.0, -62.0])
def test_sixteen_sample_spectrum_reads_back_hd3(hd3_db):
    index = np.arange(16)
    phase = 2 * math.pi * 31 * index / 16 + 0.7
    samples = 0.2 * np.sin(phase) + 0.2 * 10 ** (hd3_db / 20) * np.sin(3 * phase + 0.4) + 0.05
    assert measure.db(abs(measure.relative_h3(samples, 31))) == pytest.approx(hd3_db, abs=0.1)
    assert measure.sfdr_db(samples, 1) == pytest.approx(-hd3_db, abs=0.1)
    assert abs(measure.harmonic(samples, 31, 1)) == pytest.approx(0.2, rel=1e-9)


def test_eight_sample_skew_fit_reads_back_a_delay():
    frequency = 15 / 64e-9
    delays = [0.7e-12, -0.3e-12, 0, 0, 0, 0, 0, -0.4e-12]
    instants = [4e-9 + channel * 1e-9 + np.arange(8) * 8e-9 for channel in range(8)]
    values = [0.22 * np.sin(2 * math.pi * frequency * (times + delay)) + 0.003 * channel
              for channel, (times, delay) in enumerate(zip(instants, delays))]
    deviations = measure.timing_skew(instants, values, frequency)
    assert deviations == pytest.approx(delays, abs=0.05e-12)
    assert measure.rms(deviations) * 1e12 == pytest.approx(math.sqrt((0.49 + 0.09 + 0.16) / 8), abs=0.01)


def test_relative_h3_ignores_gain_and_delay():
    index = np.arange(16)
    phase = 2 * math.pi * 31 * index / 16
    base = np.sin(phase) + 0.01 * np.sin(3 * phase)
    shifted = 0.8 * (np.sin(phase + 0.3) + 0.01 * np.sin(3 * phase + 0.9))
    assert measure.relative_h3(shifted, 31) == pytest.approx(measure.relative_h3(base, 31), abs=1e-12)


def test_h3_terms_add_as_vectors():
    index = np.arange(16)
    phase = 2 * math.pi * 31 * index / 16

    def node(h3, gain=1.0):
        return gain * (np.sin(phase) + h3 * np.sin(3 * phase))

    # the held node grows from 1e-3 to 3e-3, the follower takes away 1e-3
    held, change, follower, total = measure.h3_terms(node(1e-3), node(3e-3, 1.05), node(2e-3, 0.9), 31)
    assert held == pytest.approx(1e-3, rel=1e-6)
    assert change == pytest.approx(2e-3, rel=1e-6)
    assert follower == pytest.approx(1e-3, rel=1e-6)
    assert total == pytest.approx(4e-3, rel=1e-6)

    # two terms in antiphase still count both
    held, change, follower, total = measure.h3_terms(node(2e-3), node(-2e-3), node(-2e-3), 31)
    assert (held, change, follower) == pytest.approx((2e-3, 4e-3, 0.0), abs=1e-9)


def test_h3_needs_a_fundamental():
    with pytest.raises(MeasureError):
        measure.relative_h3(np.zeros(16), 31)
    with pytest.raises(MeasureError):
        measure.harmonic(np.zeros(4), 31, 3)


def test_window_change():
    time = np.arange(0, 20e-9, 0.1e-9)
    value = np.where(time > 15.5e-9, 1e-3, 0.0) + np.where(time > 2.2e-9, 4e-3, 0.0)
    # the step at 2.2 ns lies before the window of the edge at 0, the one at 15.5 ns inside that of 10 ns
    assert measure.window_change(time, value, [0.0, 10e-9], 5e-9, 6e-9) == pytest.approx(1e-3)
    assert measure.window_change(time, value, [0.0], 5e-9, 6e-9) == pytest.approx(0.0)
    with pytest.raises(MeasureError, match="outside"):
        measure.window_change(time, value, [15e-9], 5e-9, 6e-9)


def test_nyquist_spur_at_its_amplitude():
    count = 64
    index = np.arange(count)
    tone = np.sin(2 * np.pi * 5 * index / count)
    spur = 0.01 * np.cos(np.pi * index)
    expected = 10 * np.log10(0.5 / 0.01 ** 2)
    assert measure.sfdr_db(tone + spur, 5) == pytest.approx(expected, abs=1e-6)
    assert measure.sndr_db(tone + spur, 5) == pytest.approx(expected, abs=1e-6)
