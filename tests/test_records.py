import json
import math
import os
import shutil
import struct
import zlib
from pathlib import Path

import numpy as np
import pytest

from eskewsampler import histogram, records
from eskewsampler.records import RecordError

CASE = Path(__file__).parent / "cases/skew_records/tt"
FIRST = CASE / "spec/trim/tt_sample_10001/command.log"


def copy_case(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(CASE, folder)
    return folder


def edit(folder, sample, old, new):
    log = folder / f"spec/trim/tt_sample_{sample}/command.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


def read_png(path):
    """Width, height and RGB pixels of an unfiltered 8-bit PNG."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    position, chunks = 8, {}
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        assert struct.unpack(">I", data[position + 8 + length:position + 12 + length])[0] == zlib.crc32(kind + body)
        chunks[kind] = chunks.get(kind, b"") + body
        position += 12 + length
    width, height = struct.unpack(">II", chunks[b"IHDR"][:8])
    rows = np.frombuffer(zlib.decompress(chunks[b"IDAT"]), dtype=np.uint8).reshape(height, 3 * width + 1)
    assert not rows[:, 0].any()
    return width, height, rows[:, 1:].reshape(height, width, 3)


def test_record_read_back():
    print("records: three samples of seed 1 read back in order")
    record = records.read_run(CASE, "tt", 3, 1)
    assert [sample.number for sample in record] == [10001, 10002, 10003]
    first = record[0]
    assert first.finished
    assert first.figures["offset_trimmed_mv"] == pytest.approx(0.148)
    assert first.figures["offset_untrimmed_mv"] == pytest.approx(7.1)
    assert first.figures["skew_rms_ps"] == pytest.approx(0.6819)
    assert first.channels["offsets_mv"][3] == pytest.approx(-0.148)
    assert first.channels["skew_ps"] == pytest.approx([-0.5, 1.2, -0.3, 0.2, -1.3, 0.4, 0.1, 0.2])
    assert first.largest_skew() == (4, pytest.approx(-1.3))
    assert record[1].largest_skew() == (0, pytest.approx(3.1))


def test_sample_numbers_follow_the_seed():
    print("records: signoff's sample numbers for seeds 0, 1 and 7")
    assert records.sample_numbers(0, 3) == [1, 2, 3]
    assert records.sample_numbers(1, 2) == [10001, 10002]
    assert records.sample_numbers(7, 1) == [70001]


def test_limits_are_the_specification_rows():
    print("records: limits from the locked rows")
    assert records.limit("offset_trimmed_mv") == 1.0
    assert records.limit("skew_rms_ps") == 2.0


def test_largest_skew_in_either_order():
    print("records: largest channel skew, both orders and signs")
    for skew, expected in (([0.1, -2.0, 1.5, 0, 0, 0, 0, 0], (1, -2.0)), ([0.1, 1.5, -2.0, 0, 0, 0, 0, 0], (2, -2.0)),
                           ([2.0, -1.5, 0, 0, 0, 0, 0, 0], (0, 2.0)), ([-1.5, 2.0, 0, 0, 0, 0, 0, 0], (1, 2.0))):
        sample = records.Sample(1, {}, {"skew_ps": skew})
        assert sample.largest_skew() == expected


def test_failed_sample_is_kept_and_counts_against_the_rows(tmp_path):
    print("records: a trim error stays in the table as a failed sample")
    record = records.read_run(CASE, "tt", 3, 1)
    assert record[2].failure == "mid read: channel 5 moved 0.134 mV between its rounds, which must agree within 0.100 mV"
    run = {"command": "signoff sim (test case)", "revision": "test", "options": "trtol=1"}
    path, met = records.write_record(record, "tt", run, "test", tmp_path, tmp_path)
    assert not met
    text = path.read_text()
    rows = {line.split()[0]: line for line in text.splitlines() if line.startswith("1000")}
    assert rows["10001"].endswith("met")
    assert rows["10002"].endswith("missed skew")
    assert rows["10003"].endswith("failed (1)")
    assert "1. sample 10003: mid read: channel 5 moved 0.134 mV" in text
    distribution = {line.split("  ")[0]: line for line in text.splitlines() if "  " in line}
    assert distribution["Trimmed offset, largest channel (mV)"].endswith("2 of 3")
    assert distribution["Skew RMS (ps)"].endswith("1 of 3")
    assert distribution["Both rows"].endswith("1 of 3")

    # Mean and sigma of the two finished samples' skew RMS
    cells = distribution["Skew RMS (ps)"].split()
    assert float(cells[3]) == pytest.approx((0.6819 + 2.244) / 2, abs=1e-3)
    assert float(cells[4]) == pytest.approx(np.std([0.6819, 2.244], ddof=1), abs=1e-3)
    assert float(cells[5]) == pytest.approx(2.244, abs=1e-3)


def test_offset_row_missed_on_either_sample(tmp_path):
    print("records: an offset over the row, on the first or the second sample")
    for sample in (10001, 10002):
        folder = copy_case(tmp_path / str(sample))
        old = {10001: "offset_trimmed_mv = 0.148", 10002: "offset_trimmed_mv = 0.144"}[sample]
        edit(folder, sample, old, "offset_trimmed_mv = 1.2")
        values = folder / "spec/values.csv"
        values.write_text(values.read_text().replace(f"tt sample {sample},{old.split()[-1]},", f"tt sample {sample},1.2,"))
        record = records.read_run(folder, "tt", 3, 1)
        rows, _ = records.sample_rows(record, 1.0, 2.0)
        assert rows[sample - 10001][-1] == ("missed offset" if sample == 10001 else "missed offset and skew")
        distribution = {row[0]: row for row in records.distribution_rows(record, 1.0, 2.0)}
        assert distribution["Trimmed offset, largest channel (mV)"][-1] == "1 of 3"
        assert distribution["Trimmed offset, largest channel (mV)"][3] == "1.200"


def test_cut_log_is_a_failed_sample():
    print("records: a log cut before its figures is a failed sample")
    text = "\n".join(FIRST.read_text().splitlines()[:4])
    sample = records.read_log(text, 10001)
    assert not sample.finished
    assert "offset_untrimmed_mv" in sample.failure and "trim round 3" in sample.failure


def test_missing_figure_and_crash_are_failed_samples():
    print("records: a missing figure, a crash, an empty log and nan are failed samples")
    text = FIRST.read_text()
    assert records.read_log(text.replace("skew_max_ps = 1.3\n", ""), 1).failure.startswith("no skew_max_ps")
    crash = text.split("trim codes")[0] + "Traceback (most recent call last):\nZeroDivisionError: float division by zero\n"
    assert records.read_log(crash, 1).failure == "the bench crashed: ZeroDivisionError: float division by zero"
    assert records.read_log("", 1).failure == "the log is empty"
    assert records.read_log(text.replace("skew_rms_ps = 0.6819", "skew_rms_ps = nan"), 1).failure == \
        "skew_rms_ps not a number"


@pytest.mark.parametrize("old, new, message", [
    ("skew_rms_ps = 0.6819", "skew_rms_ps = 0.68.19", "not a number"),
    ("offset_trimmed_mv = 0.148", "offset_trimmed_mv = ", "not a number"),
    ("+0.100 +0.200\n", "+0.100\n", "lists 7 channels"),
    ("+0.0020 +0.1120", "+0.0020 +O.1120", "not a number"),
    ("skew_max_ps = 1.3\n", "skew_max_ps = 1.3\nskew_max_ps = 1.3\n", "twice"),
])
def test_garbled_output_is_refused(tmp_path, old, new, message):
    print(f"records: garbled output refused ({message})")
    folder = copy_case(tmp_path)
    edit(folder, 10001, old, new)
    with pytest.raises(RecordError, match=message):
        records.read_run(folder, "tt", 3, 1)


def test_missing_output_is_refused(tmp_path):
    print("records: a missing log, a missing run and a stray sample refused")
    folder = copy_case(tmp_path)
    (folder / "spec/trim/tt_sample_10002/command.log").unlink()
    with pytest.raises(RecordError, match="no output for sample 10002"):
        records.read_run(folder, "tt", 3, 1)
    with pytest.raises(RecordError, match="does not exist"):
        records.read_run(tmp_path / "nothing", "tt", 3, 1)
    with pytest.raises(RecordError, match="not one of the 2 samples"):
        records.read_run(CASE, "tt", 2, 1)
    with pytest.raises(RecordError, match="no output for sample 10004"):
        records.read_run(CASE, "tt", 4, 1)
    with pytest.raises(RecordError, match="not one of"):
        records.read_run(CASE, "ss_cold", 3, 1)


def test_run_that_signoff_voided_is_a_failed_sample(tmp_path):
    print("records: a sample whose figures signoff did not take is a failed sample")
    folder = copy_case(tmp_path)
    values = folder / "spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if "sample 10002" not in line))
    record = records.read_run(folder, "tt", 3, 1)
    assert record[0].finished
    assert record[1].failure.startswith("signoff took none of its figures")


def test_signoff_values_must_exist_and_agree(tmp_path):
    print("records: a missing values.csv and a figure that signoff read otherwise refused")
    folder = copy_case(tmp_path)
    values = folder / "spec/values.csv"
    values.write_text(values.read_text().replace("tt sample 10002,2.244", "tt sample 10002,2.245"))
    with pytest.raises(RecordError, match="signoff took 2.245"):
        records.read_run(folder, "tt", 3, 1)
    values.write_text("garbled\n")
    with pytest.raises(RecordError, match="header"):
        records.read_run(folder, "tt", 3, 1)
    values.unlink()
    with pytest.raises(RecordError, match="did not finish"):
        records.read_run(folder, "tt", 3, 1)


def test_main_refuses_and_writes_nothing(tmp_path):
    print("records: the command refuses a garbled run and writes no table")
    folder = copy_case(tmp_path)
    edit(folder, 10002, "trim skew (ps): +3.100", "trim skew (ps): +3.1.00")
    arguments = ["records", "tt", "--records", "--folder", str(folder), "--samples", "3", "--seed", "1",
                 "--results", str(tmp_path / "results"), "--pictures", str(tmp_path / "pictures")]
    assert records.main(arguments) == 1
    assert not (tmp_path / "results/skew-records-tt.rst").exists()
    with pytest.raises(SystemExit):
        records.main(["records", "nocorner", "--records"])


def test_main_writes_the_table_and_histograms(tmp_path):
    print("records: the command rewrites table and histograms from a kept run")
    arguments = ["records", "tt", "--records", "--folder", str(CASE), "--samples", "3", "--seed", "1",
                 "--results", str(tmp_path / "results"), "--pictures", str(tmp_path / "pictures")]
    assert records.main(arguments) == 1
    text = (tmp_path / "results/skew-records-tt.rst").read_text()
    assert "Written by `make skew-records RECORD=tt RECORDS=1`" in text
    assert "drawn core's extraction" in text
    assert ".. image:: ../pictures/skew-records-tt-skew.png" in text
    for name in ("skew", "offset"):
        width, height, _ = read_png(tmp_path / f"pictures/skew-records-tt-{name}.png")
        assert height == histogram.PANEL_HEIGHT
        assert width == histogram.PANEL_WIDTH * (2 if name == "skew" else 1)


def test_kept_run_must_match_what_is_asked(tmp_path):
    print("records: a kept run of other samples refused")
    folder = tmp_path / "tt"
    folder.mkdir()
    (tmp_path / "tt.json").write_text('{"corner": "tt", "samples": 2, "seed": 1, "command": "c", "revision": "r"}')
    assert records.kept_run("tt", None, None, folder)["samples"] == 2
    with pytest.raises(RecordError, match="samples 2, not 30"):
        records.kept_run("tt", 30, None, folder)
    with pytest.raises(RecordError, match="missing"):
        records.kept_run("tt", None, None, tmp_path / "other")


def test_histogram_bars_follow_the_counts(tmp_path):
    print("histogram: bar heights of 3, 1 and 2 values")
    path = tmp_path / "bars.png"
    values = [1.0, 1.0, 1.0, 2.0, 3.0, 3.0]
    [(edges, counts)] = histogram.picture(path, [histogram.Panel("Test", "value", values, [3.5])])
    assert sorted(counts[counts > 0].tolist()) == [1, 2, 3]
    assert counts.sum() == len(values) and edges[0] <= 0 and edges[-1] >= 3.5
    _, _, pixels = read_png(path)
    bars = np.all(pixels == histogram.BARS, axis=2)
    heights = bars.sum(axis=0)
    columns = {round(float(edges[np.searchsorted(edges, value, side="right") - 1]), 6) for value in values}
    assert len(columns) == 3
    tallest = heights.max()
    assert tallest > 100
    levels = sorted({int(height) for height in heights if height})
    assert len(levels) == 3
    assert levels[0] * 3 == pytest.approx(tallest, abs=2)
    assert levels[1] * 3 == pytest.approx(2 * tallest, abs=2)


def test_histogram_limits_and_symmetry():
    print("histogram: bins hold every value and limit, symmetric about zero when asked")
    edges = histogram.bin_edges([-0.16, 0.05, 0.12], [-1.0, 1.0], symmetric=True, bins=48)
    assert edges[0] <= -1.0 and edges[-1] >= 1.0
    assert edges[0] == pytest.approx(-edges[-1])
    assert np.diff(edges) == pytest.approx(0.05)
    edges = histogram.bin_edges([0.7, 2.4], [2.0])
    assert edges[0] == 0 and edges[-1] >= 2.4


def test_histogram_refuses_what_it_cannot_draw(tmp_path):
    print("histogram: nan, unknown characters and long text refused")
    with pytest.raises(histogram.PictureError, match="not a number"):
        histogram.picture(tmp_path / "a.png", [histogram.Panel("Test", "value", [1.0, float("nan")])])
    with pytest.raises(histogram.PictureError, match="font"):
        histogram.picture(tmp_path / "b.png", [histogram.Panel("Test \u00b5", "value", [1.0])])
    with pytest.raises(histogram.PictureError, match="too long"):
        histogram.picture(tmp_path / "c.png", [histogram.Panel("T" * 60, "value", [1.0])])


def test_run_keeps_what_it_ran(tmp_path, monkeypatch):
    print("records: a run through a stand-in signoff keeps its command, samples and seed")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    stand_in = bin_folder / "signoff"
    stand_in.write_text("#!/bin/sh\n"
                        "out=$(echo \"$@\" | sed 's/.*--out \\([^ ]*\\).*/\\1/')\n"
                        f"rm -rf \"$out\" && cp -r {CASE} \"$out\" && echo stand-in signoff \"$@\"\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    folder = tmp_path / "run" / "tt"
    arguments = ["records", "tt", "--samples", "3", "--seed", "1", "--jobs", "1", "--folder", str(folder),
                 "--results", str(tmp_path / "results"), "--pictures", str(tmp_path / "pictures")]
    assert records.main(arguments) == 1
    kept = json.loads((tmp_path / "run/tt.json").read_text())
    assert kept["samples"] == 3 and kept["seed"] == 1 and kept["status"] == 0
    assert "--corner tt --samples 3 --seed 1" in kept["command"] and kept["command"].endswith("-j 1")
    assert "stand-in signoff sim" in (tmp_path / "run/tt.log").read_text()
    text = (tmp_path / "results/skew-records-tt.rst").read_text()
    assert "Written by `make skew-records RECORD=tt SAMPLES=3`" in text
    assert records.main(arguments[:1] + ["tt", "--records", "--folder", str(folder), "--results",
                                         str(tmp_path / "results"), "--pictures", str(tmp_path / "pictures")]) == 1
    assert "RECORDS=1" in (tmp_path / "results/skew-records-tt.rst").read_text()


def test_run_that_signoff_judged_nowhere_keeps_printed_figures(tmp_path):
    print("records: with no sample judged by signoff, the finished samples keep their printed figures")
    folder = copy_case(tmp_path)
    (folder / "spec/values.csv").write_text("row,where,value,unit,netlist\n")
    record = records.read_run(folder, "tt", 3, 1)
    assert [sample.finished for sample in record] == [True, True, False]
    assert record[0].unjudged and record[1].unjudged
    rows, failures = records.sample_rows(record, 1.0, 2.0)
    assert rows[0][-1] == "met, printed"
    assert len(failures) == 1


def spread_sample(number, untrimmed, reach, failure=None):
    return records.Sample(number, {"range_min_mv": reach}, {"untrimmed_mv": untrimmed}, failure)


def test_untrimmed_spread_and_cover_known_answer():
    print("records: untrimmed mean 4.5 mV, sigma 2.366 mV, range 18 mV, cover 5.70 sigma, in both orders")
    values = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]
    for reaches in ((20.0, 18.0), (18.0, 20.0)):
        record = [spread_sample(1, values, reaches[0]), spread_sample(2, values, reaches[1])]
        mean, sigma, reach, cover = records.untrimmed_spread(record)
        assert mean == pytest.approx(4.5)
        assert sigma == pytest.approx(math.sqrt(84 / 15))
        assert reach == 18.0
        assert cover == pytest.approx((18.0 - 4.5) / math.sqrt(84 / 15))

    # A negative mean costs cover as a positive one does
    record = [spread_sample(1, [-value for value in values], 18.0), spread_sample(2, values[::-1], 20.0)]
    assert records.untrimmed_spread(record)[0] == pytest.approx(0.0)
    record = [spread_sample(1, [-value for value in values], 18.0)]
    assert records.untrimmed_spread(record)[3] == pytest.approx((18.0 - 4.5) / np.std(values, ddof=1))


def test_untrimmed_spread_leaves_out_failed_samples():
    print("records: a failed sample's range and offsets stay out of the cover")
    values = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]
    record = [spread_sample(1, values, 18.0), spread_sample(2, [40.0] * 8, 2.0, failure="mid read: channel 1 moved")]
    mean, sigma, reach, _ = records.untrimmed_spread(record)
    assert (mean, reach) == (pytest.approx(4.5), 18.0)
    assert sigma == pytest.approx(np.std(values, ddof=1))
    assert records.untrimmed_spread([spread_sample(2, [1.0] * 8, 18.0, failure="refused")]) is None


def test_case_cover_in_table_and_output(tmp_path, capsys):
    print("records: the case's cover written in the table and printed")
    record = records.read_run(CASE, "tt", 3, 1)
    untrimmed = [7.1, -4.6, 3.3, 1.2, -3.6, 4.5, -6.8, 1.2, 1.8, -1.8, -0.6, 0.3, 2.7, -2.1, 0.6, -0.9]
    mean, sigma, reach, cover = records.untrimmed_spread(record)
    assert mean == pytest.approx(np.mean(untrimmed))
    assert sigma == pytest.approx(np.std(untrimmed, ddof=1))
    assert reach == pytest.approx(18.92)
    assert cover == pytest.approx((18.92 - abs(np.mean(untrimmed))) / np.std(untrimmed, ddof=1))
    arguments = ["records", "tt", "--records", "--folder", str(CASE), "--samples", "3", "--seed", "1",
                 "--results", str(tmp_path / "results"), "--pictures", str(tmp_path / "pictures")]
    records.main(arguments)
    text = (tmp_path / "results/skew-records-tt.rst").read_text()
    row = [line for line in text.splitlines() if line.startswith("16 ")]
    assert len(row) == 1
    assert row[0].split() == ["16", f"{mean:+.3f}", f"{sigma:.3f}", "18.920", f"{cover:.2f}"]
    assert f"cover {cover:.2f} sigma" in capsys.readouterr().out


def test_missing_untrimmed_line_is_a_failed_sample():
    print("records: a log without the untrimmed offsets is a failed sample")
    text = FIRST.read_text()
    line = [entry for entry in text.splitlines(keepends=True) if entry.startswith("trim untrimmed")][0]
    sample = records.read_log(text.replace(line, ""), 1)
    assert not sample.finished and "'trim untrimmed (mV)'" in sample.failure
