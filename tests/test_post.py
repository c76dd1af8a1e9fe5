import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from eskewsampler import post, record
from eskewsampler.measure import MeasureError
from eskewsampler.record import FIRST_SAMPLE, WHOLE_TONE
from synth import macro_record, square_record, write_table

CASES = Path(__file__).parent / "cases"


def figures(capsys, bench, folder, *extra):
    status = post.main(["post", bench, str(folder), *extra])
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
    # one sample of 128 pulls the common fit by its leverage, about 3/128
    assert values["hold_error_mv"] == pytest.approx(3.0 * (1 - 3 / 128), abs=0.03)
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
    table, _ = macro_record(stop=FIRST_SAMPLE + 120e-9)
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


def wake_table(case, frozen=False, kick=20e-3, gain=0.9, runt=None, release=0, stop=80e-9, errors=None):
    """One wake run: power-down falls 0.8 ns before clock edge release (edge 0.24 ns into a period)."""
    level = 0.25 if case == "+FS" else -0.25
    offsets = [0.02 if code == 127 else -0.02 for code in post.WAKE_CODES]
    table, edges = macro_record(stop=stop, release=release, level=level, gain=gain, kick=kick, tau=4e-9,
                                offsets=offsets, frozen=frozen, runt=runt, errors=errors)
    table["power_down"] = np.where(table["time"] < edges[release] - 0.8e-9, 1.2, 0.0)
    table["vbp"] = np.full_like(table["time"], 0.7)
    table["vbu"] = np.full_like(table["time"], 0.5)
    return table, edges


def wake_records(folder, release=13, **options):
    for run, case in post.WAKE_RUNS.items():
        table, _ = wake_table(case, release=release, **options)
        write_table(folder / f"wake_{run}.txt", table)


def test_wake_time_of_a_known_decay(tmp_path, capsys):
    wake_records(tmp_path)
    status, values, _ = figures(capsys, "wake", tmp_path)
    assert status == 0
    # kick 20 mV, tau 4 ns: within 2 mV after 9.2 ns, so the first edge on or after that is the 10th
    release = 0.24e-9 + 13e-9 - 0.8e-9
    settled_edge = 0.24e-9 + (13 + 10) * 1e-9
    assert values["wake_ns"] == pytest.approx((settled_edge - release) * 1e9, abs=0.02)
    assert values["gain_min"] == pytest.approx(0.9, rel=1e-6)


def test_wake_leaves_out_channel_zeros_first_sample(tmp_path, capsys):
    wake_records(tmp_path, errors={(0, 0): 30e-3})
    status, values, _ = figures(capsys, "wake", tmp_path)
    assert status == 0
    # the same settled edge as the known decay alone; the first sample carries 30 mV and its kick
    release = 0.24e-9 + 13e-9 - 0.8e-9
    settled_edge = 0.24e-9 + (13 + 10) * 1e-9
    assert values["wake_ns"] == pytest.approx((settled_edge - release) * 1e9, abs=0.02)
    assert values["first_track_error_mv"] == pytest.approx(30 + 20 * math.exp(-0.5), abs=0.01)


def test_wake_headroom_waits_for_every_channel_to_track():
    table, edges = wake_table("+FS", release=13, kick=0.0)
    # channel 7's first sample is on edge 13 + 9; its follower is cut off until its track begins
    table["vsd15"] = np.where(table["time"] < edges[13 + 8], -1e-3, 0.2)
    result = post.wake_record(table, "headroom")
    assert result["wake"] < edges[13 + 9] - edges[13]
    assert result["vsd"] == pytest.approx(0.2)
    table["vsd15"] = np.where(table["time"] < edges[13 + 10], -1e-3, 0.2)
    assert post.wake_record(table, "headroom")["vsd"] == pytest.approx(-1e-3)


def test_wake_refuses_a_frozen_ring(tmp_path, capsys):
    wake_records(tmp_path, frozen=True)
    status, values, err = figures(capsys, "wake", tmp_path)
    assert status == 1 and not values


def test_wake_refuses_full_scales_that_do_not_differ(tmp_path, capsys):
    wake_records(tmp_path, gain=0.1)
    status, values, err = figures(capsys, "wake", tmp_path)
    assert status == 1 and "gain" in err


@pytest.mark.parametrize("runt, message", [
    ((0.4e-9, 0.3e-9), "runt"),        # cut short at release, as seen at ss_cold
    ((0.5e-9, -0.5e-9), "runt"),       # a pulse before the ring's first edge
    ((1.0e-9, 3.3e-9), "not the ring's"),  # a full extra pulse after channel 0's first track
])
def test_wake_refuses_a_pulse_that_is_not_the_rings(tmp_path, capsys, runt, message):
    wake_records(tmp_path, runt=runt)
    status, values, err = figures(capsys, "wake", tmp_path)
    assert status == 1 and not values
    assert message in err


def test_wake_checks_channel_zeros_first_track(tmp_path):
    table, edges = wake_table("+FS", release=13)
    rise, fall = record.check_release(table, edges[13] - 0.8e-9, 1.2)
    assert rise == pytest.approx(edges[14] + 150e-12, abs=30e-12)
    assert fall - rise == pytest.approx(1e-9 - 60e-12, abs=30e-12)
    assert rise - (edges[13] - 0.8e-9) == pytest.approx(1.8e-9 + 150e-12, abs=30e-12)


def test_wake_needs_rounds_after_the_settled_sample(tmp_path):
    table, _ = wake_table("+FS", release=13, stop=50e-9)
    with pytest.raises(MeasureError, match="3 rounds"):
        post.wake_record(table, "short")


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
    time = np.linspace(0, 28.5e-9, 571)
    idd = np.where(time < 10e-9, 1e-3, 4e-6) + np.where(time > 28.2e-9, 1e-3, 0.0)
    write_table(tmp_path / "pd.txt", {"time": time, "idd": idd})
    status, values, _ = figures(capsys, "pd", tmp_path)
    assert status == 0
    # whole clock periods from 20 ns: the step at 28.2 ns lies outside them
    assert values["ipd_ua"] == pytest.approx(4.0, rel=1e-6)


def test_pd_refuses_a_record_that_ends_too_soon(tmp_path, capsys):
    time = np.linspace(0, 20.5e-9, 206)
    write_table(tmp_path / "pd.txt", {"time": time, "idd": np.full_like(time, 4e-6)})
    status, values, err = figures(capsys, "pd", tmp_path)
    assert status == 1 and not values


def test_unknown_bench_is_refused(capsys):
    assert post.main(["post", "nothing", "."]) == 2


def dbc_level(db):
    return 10 ** (db / 20)


@pytest.mark.parametrize("worst", [0, 7])
def test_whole_prints_the_h3_terms_of_the_worst_channel(tmp_path, capsys, worst):
    early = [dbc_level(-80)] * 8
    read = [dbc_level(-80)] * 8
    out = [dbc_level(-80)] * 8
    # worst channel: -70 dBc held, grows to -60 dBc in phase, and the follower adds -66 dBc
    early[worst] = dbc_level(-70)
    read[worst] = dbc_level(-60)
    out[worst] = dbc_level(-60) + dbc_level(-66)
    other = 7 - worst
    early[other] = dbc_level(-64)
    table, _ = macro_record(held_early=early, held_read=read, harmonics=out)
    write_table(tmp_path / "whole.txt", table)
    status, values, _ = figures(capsys, "whole", tmp_path)
    assert status == 0
    assert values["h3_channel"] == worst
    assert values["h3_held_dbc"] == pytest.approx(-70, abs=0.1)
    assert values["h3_change_dbc"] == pytest.approx(20 * math.log10(dbc_level(-60) - dbc_level(-70)), abs=0.1)
    assert values["h3_follower_dbc"] == pytest.approx(-66, abs=0.1)
    total = dbc_level(-70) + (dbc_level(-60) - dbc_level(-70)) + dbc_level(-66)
    assert values["h3_sum_dbc"] == pytest.approx(20 * math.log10(total), abs=0.1)
    assert values[f"h3_held_dbc_ch{other}"] == pytest.approx(-64, abs=0.1)
    assert values[f"h3_sum_dbc_ch{worst}"] == values["h3_sum_dbc"]
    assert values["sfdr_db"] == pytest.approx(-20 * math.log10(dbc_level(-60) + dbc_level(-66)), abs=0.1)


def first_used(channel, release=14):
    """Count of channel's first sample at or after the first usable instant, in macro_record's ring."""
    return math.ceil((FIRST_SAMPLE - 0.24e-9 - (release + 2 + channel) * 1e-9) / 8e-9 - 1e-9)


@pytest.mark.parametrize("channel, sample", [(0, 0), (7, 15)])
def test_whole_settle_sees_a_late_step(tmp_path, capsys, channel, sample):
    steps = {(channel, first_used(channel) + sample): 0.7e-3, (3, first_used(3) + 4): -0.2e-3}
    table, _ = macro_record(late=steps)
    write_table(tmp_path / "whole.txt", table)
    status, values, _ = figures(capsys, "whole", tmp_path)
    assert status == 0
    assert values["settle_mv"] == pytest.approx(0.7, abs=1e-6)


def test_whole_settle_of_a_clean_record(tmp_path, capsys):
    table, _ = macro_record()
    write_table(tmp_path / "whole.txt", table)
    _, values, _ = figures(capsys, "whole", tmp_path)
    assert values["settle_mv"] == pytest.approx(0.0, abs=1e-9)
    assert values["hold_change_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("channel, sample", [(0, 0), (7, 15)])
def test_whole_sees_the_held_node_move(tmp_path, capsys, channel, sample):
    steps = {(channel, first_used(channel) + sample): -0.4e-3, (3, first_used(3) + 4): 0.15e-3}
    table, _ = macro_record(held_late=steps)
    write_table(tmp_path / "whole.txt", table)
    status, values, _ = figures(capsys, "whole", tmp_path)
    assert status == 0
    assert values["hold_change_mv"] == pytest.approx(0.4, abs=1e-6)
    assert values["settle_mv"] == pytest.approx(0.0, abs=1e-9)


# Full-scale steps

def test_settle_of_a_known_record(tmp_path, capsys):
    table, _ = square_record(late={(2, first_used(2)): 0.6e-3}, held_late={(5, first_used(5) + 1): 0.25e-3})
    write_table(tmp_path / "settle.txt", table)
    status, values, _ = figures(capsys, "settle", tmp_path)
    assert status == 0
    assert values["settle_fs_mv"] == pytest.approx(0.6, abs=1e-6)
    assert values["settle_fs_channel"] == 2
    assert values["hold_fs_mv"] == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("worst, other", [(0, 7), (7, 0)])
def test_settle_reports_the_worst_channel_in_either_place(tmp_path, capsys, worst, other):
    steps = {(worst, first_used(worst) + 1): 0.8e-3, (other, first_used(other)): -0.3e-3}
    table, _ = square_record(late=steps)
    write_table(tmp_path / "settle.txt", table)
    status, values, _ = figures(capsys, "settle", tmp_path)
    assert status == 0
    assert values["settle_fs_mv"] == pytest.approx(0.8, abs=1e-6)
    assert values["settle_fs_channel"] == worst


def test_settle_leaves_out_the_sample_before_the_first_usable_one(tmp_path, capsys):
    table, _ = square_record(late={(4, first_used(4) - 1): 2e-3})
    write_table(tmp_path / "settle.txt", table)
    status, values, _ = figures(capsys, "settle", tmp_path)
    assert status == 0
    assert values["settle_fs_mv"] == pytest.approx(0.0, abs=1e-9)


def test_settle_refuses_steps_of_half_scale(tmp_path, capsys):
    table, _ = square_record(amplitude=0.125)
    write_table(tmp_path / "settle.txt", table)
    status, values, err = figures(capsys, "settle", tmp_path)
    assert status == 1 and not values
    assert "channel 0 steps by" in err


def test_settle_refuses_a_channel_that_steps_one_way(tmp_path, capsys):
    sample = first_used(3) + 1
    table, _ = square_record(signs={(3, sample): 1 if sample % 2 else -1})
    write_table(tmp_path / "settle.txt", table)
    status, values, err = figures(capsys, "settle", tmp_path)
    assert status == 1 and not values
    assert "channel 3 steps by" in err


def test_settle_refuses_a_record_that_ends_too_soon(tmp_path, capsys):
    table, _ = square_record(stop=FIRST_SAMPLE + 14e-9)
    write_table(tmp_path / "settle.txt", table)
    status, values, _ = figures(capsys, "settle", tmp_path)
    assert status == 1 and not values


def test_settle_needs_the_sample_before_the_first_usable_one(tmp_path, capsys):
    table, _ = square_record(release=22, stop=FIRST_SAMPLE + 30e-9)
    write_table(tmp_path / "settle.txt", table)
    status, values, err = figures(capsys, "settle", tmp_path)
    assert status == 1 and not values
    assert "turn before" in err


def test_settle_refuses_a_garbled_record(tmp_path, capsys):
    table, _ = square_record()
    write_table(tmp_path / "settle.txt", table)
    lines = (tmp_path / "settle.txt").read_text().splitlines()
    lines[900] = lines[900].replace("e", "x", 1)
    (tmp_path / "settle.txt").write_text("\n".join(lines) + "\n")
    status, values, err = figures(capsys, "settle", tmp_path)
    assert status == 1 and not values
    assert "not a number" in err


def test_settle_refuses_a_record_without_its_held_nodes(tmp_path, capsys):
    table, _ = square_record()
    del table["hold6"]
    write_table(tmp_path / "settle.txt", table)
    status, values, err = figures(capsys, "settle", tmp_path)
    assert status == 1 and "hold6" in err


def test_settle_needs_its_record(tmp_path, capsys):
    status, values, err = figures(capsys, "settle", tmp_path)
    assert status == 1 and "cannot read" in err


def test_whole_takes_another_tone(tmp_path, capsys):
    tone = record.Tone(13, 16)
    table, _ = macro_record(hz=tone.hz, harmonics=[dbc_level(-55)] * 8)
    write_table(tmp_path / "whole.txt", table)
    status, values, _ = figures(capsys, "whole", tmp_path, "--cycles", "13")
    assert status == 0
    assert values["sfdr_db"] == pytest.approx(55.0, abs=0.1)
    assert post.main(["post", "whole", str(tmp_path), "--cycles", "12"]) == 2
    assert post.main(["post", "bw", str(tmp_path), "--cycles", "13"]) == 2


RUSAGE = """Total iterations = 1131
Transient iterations = 1128
Transient timepoints = 565
Accepted timepoints = 565
Total analysis time (seconds) = 0.00291094
"""


def test_simulator_statistics_of_a_known_log():
    found = post.simulator_statistics("Circuit: * t\n" + RUSAGE.replace("565", "400", 1) + RUSAGE)
    assert found == {"sim_points": 565, "sim_iterations": 1128, "sim_cpu_s": pytest.approx(0.00291094)}


@pytest.mark.parametrize("line", ["Transient iterations", "Transient timepoints", "Total analysis time"])
def test_simulator_statistics_refuse_a_log_without_a_line(line):
    text = "\n".join(entry for entry in RUSAGE.splitlines() if not entry.startswith(line))
    with pytest.raises(MeasureError, match="no '"):
        post.simulator_statistics(text)
    with pytest.raises(MeasureError):
        post.simulator_statistics(RUSAGE.replace("= 1128", "= many"))


def test_bench_log_gives_its_statistics(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    post.report_simulator(tmp_path, "whole")
    assert "no simulator statistics" in capsys.readouterr().err
    (tmp_path / "whole.log").write_text(RUSAGE)
    post.report_simulator(tmp_path, "whole")
    assert "sim_points = 565" in capsys.readouterr().out
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "whole.log").unlink()
    with pytest.raises(MeasureError, match="no ngspice log"):
        post.report_simulator(tmp_path, "whole")
