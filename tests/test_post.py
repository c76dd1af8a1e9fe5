import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from eskewsampler import post
from synth import macro_record, write_table

CASES = Path(__file__).parent / "cases"


def figures(capsys, bench, folder):
    status = post.main(["post", bench, str(folder)])
    out = capsys.readouterr()
    values = {}
    for line in out.out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return status, values, out.err


def test_whole_figures_of_a_known_record(tmp_path, capsys):
    harmonics = [0.0] * 8
    harmonics[5] = 10 ** (-50 / 20)
    table, _ = macro_record(errors={(2, 5): 3e-3}, harmonics=harmonics)
    write_table(tmp_path / "whole.txt", table)
    status, values, _ = figures(capsys, "whole", tmp_path)
    assert status == 0
    assert values["hold_error_mv"] == pytest.approx(3.0, abs=0.05)
    assert values["sfdr_db"] == pytest.approx(50.0, abs=0.3)
    assert values["gain"] == pytest.approx(0.9, rel=1e-3)
    assert values["power_mw"] == pytest.approx(6.0, rel=1e-6)
    assert values["bbm_ps"] == pytest.approx(60.0, abs=21.0)
    assert values["s_dip_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["vsd_min_mv"] == pytest.approx(200.0)


@pytest.mark.parametrize("worst", [0, 7])
def test_whole_reports_the_worst_channel_in_either_place(tmp_path, capsys, worst):
    harmonics = [10 ** (-60 / 20)] * 8
    harmonics[worst] = 10 ** (-45 / 20)
    table, _ = macro_record(harmonics=harmonics)
    write_table(tmp_path / "whole.txt", table)
    _, values, _ = figures(capsys, "whole", tmp_path)
    assert values["sfdr_db"] == pytest.approx(45.0, abs=0.3)


def test_whole_sees_a_dip_of_the_tracking_neighbour(tmp_path, capsys):
    table, _ = macro_record(dip=0.08)
    write_table(tmp_path / "whole.txt", table)
    _, values, _ = figures(capsys, "whole", tmp_path)
    assert values["s_dip_mv"] == pytest.approx(80.0, abs=1e-3)


def test_whole_refuses_a_short_record(tmp_path, capsys):
    table, _ = macro_record(stop=200e-9)
    write_table(tmp_path / "whole.txt", table)
    status, values, err = figures(capsys, "whole", tmp_path)
    assert status == 1 and not values
    assert "needed" in err


@pytest.mark.parametrize("case", ["whole_garbled.txt", "whole_missing_column.txt"])
def test_whole_refuses_a_garbled_record(tmp_path, capsys, case):
    shutil.copy(CASES / case, tmp_path / "whole.txt")
    status, values, _ = figures(capsys, "whole", tmp_path)
    assert status == 1 and not values


def test_whole_needs_its_record(tmp_path, capsys):
    status, values, err = figures(capsys, "whole", tmp_path)
    assert status == 1 and "cannot read" in err


def test_skew_of_known_delays(tmp_path, capsys):
    delays = [3e-12, -3e-12, 1e-12, -1e-12, 0, 0, 0, 0]
    table, _ = macro_record(stop=186e-9, delays=delays)
    write_table(tmp_path / "skew.txt", table)
    status, values, _ = figures(capsys, "skew", tmp_path)
    assert status == 0
    assert values["skew_rms_ps"] == pytest.approx(math.sqrt(20 / 8), rel=1e-3)
    assert values["skew_max_ps"] == pytest.approx(3.0, rel=1e-3)


def wake_records(folder, frozen=False, kick=20e-3, gain=0.9):
    release = 30.05e-9
    for run, case in post.WAKE_RUNS.items():
        level = 0.25 if case == "+FS" else -0.25
        offsets = [0.02 if code == 127 else -0.02 for code in post.WAKE_CODES]
        table, _ = macro_record(stop=120e-9, release=40, level=level, gain=gain, kick=kick, tau=4e-9,
                                offsets=offsets, frozen=frozen)
        table["power_down"] = np.where(table["time"] < release, 1.2, 0.0)
        table["vbp"] = np.full_like(table["time"], 0.7)
        table["vbu"] = np.full_like(table["time"], 0.5)
        write_table(folder / f"wake_{run}.txt", table)


def test_wake_time_of_a_known_decay(tmp_path, capsys):
    wake_records(tmp_path)
    status, values, _ = figures(capsys, "wake", tmp_path)
    assert status == 0
    # kick 20 mV, tau 4 ns: within 2 mV after 9.2 ns, first edge on or after that is the ring's 10th
    first_edge = 0.24e-9 + 42e-9
    settled_edge = 0.24e-9 + (40 + 10) * 1e-9
    assert values["wake_ns"] == pytest.approx((settled_edge - 30.05e-9) * 1e9, abs=1e-3)
    assert settled_edge > first_edge
    assert values["gain_min"] == pytest.approx(0.9, rel=1e-6)


def test_wake_refuses_a_frozen_ring(tmp_path, capsys):
    wake_records(tmp_path, frozen=True)
    status, values, err = figures(capsys, "wake", tmp_path)
    assert status == 1 and not values


def test_wake_refuses_full_scales_that_do_not_differ(tmp_path, capsys):
    wake_records(tmp_path, gain=0.1)
    status, values, err = figures(capsys, "wake", tmp_path)
    assert status == 1 and "gain" in err


def bw_record(folder, levels, clock, pole=2e9, start=22e-9):
    time = np.concatenate([np.linspace(20e-9, start, 50, endpoint=False), start + np.arange(0, 1.2e-9, 0.5e-12)])
    rise = np.clip((time - start) / 1e-12, 0, 1)
    after = np.clip(time - start - 0.5e-12, 0, None)
    table = {"time": time, "supply": np.full_like(time, 1.2), "ck": np.full_like(time, clock),
             "emf": 0.02 * rise}
    for channel, level in enumerate(levels):
        table[f"s{channel}"] = np.full_like(time, level)
        table[f"hold{channel}"] = 0.01 * (1 - np.exp(-after * 2 * math.pi * pole)) if level > 0.6 else 0 * time
    write_table(folder / "bw.txt", table)


def test_bw_of_a_single_pole(tmp_path, capsys):
    bw_record(tmp_path, [1.2, 1.19] + [0.01] * 6, 1.2)
    status, values, _ = figures(capsys, "bw", tmp_path)
    assert status == 0
    assert values["bw_ghz"] == pytest.approx(2.0, rel=0.02)
    assert values["bw_channel"] == 0


def test_bw_takes_the_pair_across_the_ring_end(tmp_path, capsys):
    bw_record(tmp_path, [1.2] + [0.0] * 6 + [1.2], 0.0, pole=3e9)
    status, values, _ = figures(capsys, "bw", tmp_path)
    assert status == 0
    assert values["bw_channel"] == 7
    assert values["bw_ghz"] == pytest.approx(3.0, rel=0.02)


@pytest.mark.parametrize("levels, clock, message", [
    ([0.8, 0.8] + [0.4] * 6, 0.6, "switch gates"),
    ([1.2, 1.2, 0.0, 0.0, 0.0, 0.0, 0.05, 0.0], 1.2, "switch gates"),
    ([1.2, 0.0, 1.2] + [0.0] * 5, 1.2, "switch gates"),
    ([1.2, 1.2] + [0.0] * 6, 0.6, "CK"),
])
def test_bw_refuses_a_half_open_ring(tmp_path, capsys, levels, clock, message):
    bw_record(tmp_path, levels, clock)
    status, values, err = figures(capsys, "bw", tmp_path)
    assert status == 1 and message in err


def test_pd_current(tmp_path, capsys):
    time = np.linspace(0, 60e-9, 601)
    write_table(tmp_path / "pd.txt", {"time": time, "idd": np.where(time < 10e-9, 1e-3, 4e-6)})
    status, values, _ = figures(capsys, "pd", tmp_path)
    assert status == 0
    assert values["ipd_ua"] == pytest.approx(4.0, rel=1e-6)


def test_unknown_bench_is_refused(capsys):
    assert post.main(["post", "nothing", "."]) == 2
