import re
from pathlib import Path

import numpy as np
import pytest

from eskewsampler import record
from eskewsampler.measure import MeasureError
from synth import macro_record

BENCHES = Path(__file__).parent.parent / "benches"


def test_tone_is_coherent():
    assert record.TONE_HZ == pytest.approx(238.28125e6)
    assert record.TONE_HZ * record.TONE_SAMPLES * record.TURN == pytest.approx(61)


@pytest.mark.parametrize("deck", ["whole.sp", "skew.sp", "wake.sp", "bw.sp", "pd.sp"])
def test_decks_use_the_same_tone(deck):
    text = (BENCHES / deck).read_text()
    assert re.search(r"\bfin=238\.28125meg\b", text)


def test_channel_samples_read_the_held_value():
    table, edges = macro_record(stop=120e-9, level=0.1, gain=1.0, offsets=[0.001 * k for k in range(8)])
    samples = record.channel_samples(table)
    for channel, (instants, values) in enumerate(samples):
        assert instants[0] >= record.FIRST_SAMPLE
        assert np.all(np.isin(np.round(instants, 15), np.round(edges, 15)))
        assert np.diff(instants) == pytest.approx(8e-9)
        assert values == pytest.approx(0.1 + 0.001 * channel)


def test_channel_samples_with_too_few():
    table, _ = macro_record(stop=120e-9)
    with pytest.raises(MeasureError, match="needed"):
        record.channel_samples(table, count=16)


def test_nominal_instants_need_a_launching_edge():
    with pytest.raises(MeasureError, match="no clock edge"):
        record.nominal_instants(np.array([5e-9]), np.array([1e-9, 2e-9]))
    assert record.nominal_instants(np.array([2.1e-9]), np.array([1e-9, 2e-9])) == pytest.approx([2e-9])


def test_check_turns_counts_and_refuses_a_wrong_period():
    table, _ = macro_record(stop=120e-9)
    assert min(record.check_turns(table, 50e-9)) >= 7
    table["s3"] = np.where((table["time"] > 80e-9) & (table["time"] < 83e-9), 1.2, table["s3"])
    with pytest.raises(MeasureError, match="gate 3"):
        record.check_turns(table, 50e-9)


def test_time_average_on_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    value = np.array([0.0, 2.0, 2.0, 2.0])
    assert record.time_average(time, value, 1.0, 4.0) == pytest.approx(2.0)
    assert record.time_average(time, value, 0.0, 1.0) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        record.time_average(time, value, 0.0, 5.0)
