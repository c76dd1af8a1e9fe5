import numpy as np
import pytest

from eskewsampler import sweeps
from synth import macro_record, write_table


def released_table(release=13, runt=None):
    table, edges = macro_record(stop=40e-9, release=release, level=0.25, runt=runt)
    table["power_down"] = np.where(table["time"] < edges[release] - 0.8e-9, 1.2, 0.0)
    return table, edges


def test_release_summary_of_a_ring_that_starts_at_channel_zero():
    table, edges = released_table()
    summary = sweeps.release_summary(table)
    assert summary["release"] == pytest.approx(edges[13] - 0.8e-9, abs=30e-12)
    assert summary["first"] == [0, 1]
    assert summary["first_rise"] == pytest.approx(1.8e-9 + 150e-12, abs=30e-12)
    assert summary["track0"] == pytest.approx(1e-9 - 60e-12, abs=30e-12)
    assert summary["track"] == pytest.approx(2e-9 - 60e-12, abs=30e-12)


def test_release_summary_of_a_ring_that_starts_one_cell_late():
    table, edges = released_table()
    table["s0"][table["time"] < edges[21]] = 0.0
    summary = sweeps.release_summary(table)
    assert summary["first"] == [1]
    assert summary["track0"] == pytest.approx(2e-9 - 60e-12, abs=30e-12)


def test_release_summary_sees_a_runt():
    table, _ = released_table(runt=(0.3e-9, 0.3e-9))
    summary = sweeps.release_summary(table)
    assert summary["first"] == [0]
    assert summary["track0"] == pytest.approx(0.3e-9, abs=30e-12)


def test_release_summary_needs_one_release():
    table, _ = released_table()
    table["power_down"][:] = 1.2
    with pytest.raises(sweeps.MeasureError, match="0 times"):
        sweeps.release_summary(table)


def test_wake_release_holds_power_down_eight_periods():
    for phase in sweeps.PHASES:
        crossing = sweeps.wake_release(phase) + sweeps.PD_HALF
        assert crossing >= 8e-9
        assert (crossing - sweeps.CLOCK_EDGE) % 1e-9 == pytest.approx(phase, abs=1e-15)


def test_sweep_tones_are_odd_and_span_the_band():
    cycles = sweeps.SWEEP_CYCLES
    assert all(count % 2 == 1 for count in cycles) and len(cycles) >= 5
    assert sweeps.Tone(cycles[0], 16).hz == pytest.approx(101.5625e6)
    assert sweeps.Tone(cycles[-1], 16).hz == pytest.approx(476.5625e6)


def test_post_figures_of_parallel_runs_stay_apart(tmp_path):
    folders = []
    for level in (-50, -60):
        tone = sweeps.Tone(13, 16)
        table, _ = macro_record(hz=tone.hz, harmonics=[10 ** (level / 20)] * 8)
        folder = tmp_path / f"h3_{-level}"
        folder.mkdir()
        write_table(folder / "whole.txt", table)
        folders.append(folder)
    results = sweeps.parallel(folders, lambda folder: sweeps.post_figures("whole", folder, "--cycles", "13"), 2)
    for folder, level in zip(folders, (50, 60)):
        status, figures, _ = results[folder]
        assert status == 0
        assert figures["sfdr_db"] == pytest.approx(level, abs=0.1)


def test_post_figures_gives_the_refusal(tmp_path):
    status, figures, refusal = sweeps.post_figures("whole", tmp_path)
    assert status == 1 and not figures
    assert "whole.txt" in refusal


def test_tone_columns_carry_the_output_and_held_changes(tmp_path):
    tone = sweeps.Tone(61, 16)
    table, _ = macro_record(hz=tone.hz, late={(2, 5): 0.3e-3}, held_late={(6, 9): -0.2e-3})
    write_table(tmp_path / "whole.txt", table)
    status, figures, _ = sweeps.post_figures("whole", tmp_path, "--cycles", "61")
    assert status == 0
    columns = sweeps.tone_columns(figures)
    assert columns[-2:] == ["0.300", "0.200"]
    assert columns[1] == "met"
