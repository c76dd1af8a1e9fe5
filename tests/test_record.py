import re
from pathlib import Path

import numpy as np
import pytest

from eskewsampler import record
from eskewsampler.measure import MeasureError
from synth import macro_record

BENCHES = Path(__file__).parent.parent / "benches"


def test_tones_are_coherent():
    assert record.WHOLE_TONE.hz == pytest.approx(242.1875e6)
    assert record.TRIM_TONE.hz == pytest.approx(234.375e6)
    assert record.WHOLE_TONE.hz * 16 * record.TURN == pytest.approx(31)
    assert record.TRIM_TONE.hz * 8 * record.TURN == pytest.approx(15)


def test_whole_deck_plays_its_tone():
    text = (BENCHES / "whole.sp").read_text()
    assert re.search(r"\bfin=242\.1875meg\b", text)
    assert re.search(r"(?m)^\.tran 50p \{tfirst\+134n\}", text)


def test_first_sample_lives_in_the_fixture(tmp_path):
    assert record.FIRST_SAMPLE == record.fixture_parameter("tfirst")
    assert 14e-9 < record.FIRST_SAMPLE < 60e-9
    fixture = tmp_path / "fixture.spice"
    fixture.write_text(".param tfirst=27n\n")
    assert record.fixture_parameter("tfirst", fixture) == pytest.approx(27e-9)
    fixture.write_text(".param tfirst=27n\n.param tfirst=30n\n")
    with pytest.raises(MeasureError, match="2 times"):
        record.fixture_parameter("tfirst", fixture)
    fixture.write_text(".param tfirst=soon\n")
    with pytest.raises(MeasureError, match="not a SPICE number"):
        record.fixture_parameter("tfirst", fixture)
    with pytest.raises(MeasureError, match="cannot read"):
        record.fixture_parameter("tfirst", tmp_path / "absent.spice")


@pytest.mark.parametrize("text, value", [("30n", 30e-9), ("242.1875meg", 242.1875e6), ("0.5", 0.5),
                                         ("2u", 2e-6), ("1e-9", 1e-9), ("80p", 80e-12), ("3ns", 3e-9)])
def test_spice_numbers(text, value):
    assert record.spice_number(text) == pytest.approx(value)


def dc_samples(kick, tau, settle_edge=None, final=0.1):
    """Eight channels of DC samples, each with its own kick that decays from 14 ns."""
    samples = []
    for channel in range(8):
        instants = 16e-9 + channel * 1e-9 + np.arange(10) * 8e-9
        values = final + kick[channel] * np.exp(-(instants - 14e-9) / tau)
        samples.append((instants, values))
    return samples


@pytest.mark.parametrize("slow", [0, 7])
def test_first_usable_sample_of_a_known_decay(slow):
    kick = [0.2e-3] * 8
    kick[slow] = 5e-3
    first, own = record.first_usable(dc_samples(kick, 5e-9), 0.05e-3)
    # 5 mV decays below 0.05 mV after 5 ns * ln(100) = 23.0 ns, at 37.0 ns. The slow channel's last
    # sample before that sets the first usable instant: the next sample of any channel.
    last_unsettled = {0: 32e-9, 7: 31e-9}[slow]
    assert first == pytest.approx(last_unsettled + 1e-9)
    assert own[slow] == pytest.approx(last_unsettled + 8e-9)
    assert own[slow] > first


def test_first_usable_sample_of_a_negative_kick():
    first, own = record.first_usable(dc_samples([-5e-3] * 8, 5e-9), 0.05e-3)
    # channel 5 samples at 37.0 ns, just before the decay ends, and channel 6 next at 38 ns
    assert first == pytest.approx(38e-9)
    assert own == pytest.approx([40e-9, 41e-9, 42e-9, 43e-9, 44e-9, 45e-9, 38e-9, 39e-9])


def test_first_usable_sample_refuses_a_record_still_moving():
    with pytest.raises(MeasureError, match="still moves"):
        record.first_usable(dc_samples([50e-3] * 8, 20e-9), 0.05e-3)
    with pytest.raises(MeasureError, match="samples"):
        record.first_usable([(np.array([1e-9, 9e-9]), np.array([0.0, 0.0]))], 0.05e-3)


def test_channel_samples_read_the_held_value():
    table, edges = macro_record(stop=record.FIRST_SAMPLE + 70e-9, level=0.1, gain=1.0,
                                offsets=[0.001 * k for k in range(8)])
    samples = record.channel_samples(table)
    for channel, (instants, values) in enumerate(samples):
        assert instants[0] >= record.FIRST_SAMPLE
        assert np.all(np.isin(np.round(instants, 15), np.round(edges, 15)))
        assert np.diff(instants) == pytest.approx(8e-9)
        assert values == pytest.approx(0.1 + 0.001 * channel)


def test_channel_samples_with_too_few():
    table, _ = macro_record(stop=record.FIRST_SAMPLE + 100e-9)
    with pytest.raises(MeasureError, match="needed"):
        record.channel_samples(table, count=16)


def test_nominal_instants_need_a_launching_edge():
    with pytest.raises(MeasureError, match="no clock edge"):
        record.nominal_instants(np.array([5e-9]), np.array([1e-9, 2e-9]))
    assert record.nominal_instants(np.array([2.1e-9]), np.array([1e-9, 2e-9])) == pytest.approx([2e-9])


def release_record(**options):
    table, edges = macro_record(stop=120e-9, release=13, **options)
    return table, edges[13] - 0.8e-9


def test_check_release_passes_the_rings_own_pulses():
    table, release = release_record()
    rise, fall = record.check_release(table, release, 1.2)
    assert fall - rise == pytest.approx(0.94e-9, abs=30e-12)


def test_check_release_refuses_a_pulse_off_the_ring():
    table, release = release_record()
    table["s3"] = np.where((table["time"] > 80e-9) & (table["time"] < 81.9e-9), 1.2, table["s3"])
    with pytest.raises(MeasureError, match="gate 3"):
        record.check_release(table, release, 1.2)


def test_check_release_refuses_a_stopped_ring():
    table, release = release_record(frozen=True)
    with pytest.raises(MeasureError, match="ring stopped"):
        record.check_release(table, release, 1.2)


def test_check_release_refuses_a_half_swing_pulse():
    table, release = release_record()
    table["s5"] = np.where(table["time"] > 60e-9, np.minimum(table["s5"], 0.9), table["s5"])
    with pytest.raises(MeasureError, match="gate 5"):
        record.check_release(table, release, 1.2)


def test_time_average_on_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    value = np.array([0.0, 2.0, 2.0, 2.0])
    assert record.time_average(time, value, 1.0, 4.0) == pytest.approx(2.0)
    assert record.time_average(time, value, 0.0, 1.0) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        record.time_average(time, value, 0.0, 5.0)


@pytest.mark.parametrize("slow, sign", [(3, 1), (6, -1)])
def test_turn_errors_of_a_known_decay(slow, sign):
    kick = [0.2e-3] * 8
    kick[slow] = sign * 5e-3
    samples = dc_samples(kick, 5e-9)
    turns = record.turn_errors(samples, start=16e-9)
    assert len(turns) == 10
    assert turns[0][0] == pytest.approx(16e-9)
    assert turns[1][0] == pytest.approx(24e-9)
    # the slow channel samples slow ns into each turn, 2 + slow ns after the kick starts
    for number in (0, 1, 2):
        expected = 5e-3 * np.exp(-(2e-9 + slow * 1e-9 + number * 8e-9) / 5e-9)
        assert turns[number][1] == pytest.approx(expected, rel=1e-3)


def test_turn_errors_refuse_a_sample_before_the_first_turn():
    with pytest.raises(MeasureError, match="before the first turn"):
        record.turn_errors(dc_samples([1e-3] * 8, 5e-9), start=18e-9)
    with pytest.raises(MeasureError, match="samples"):
        record.turn_errors([(np.array([16e-9, 24e-9]), np.array([0.0, 0.0]))], start=16e-9)
