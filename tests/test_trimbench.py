import re
from pathlib import Path

import numpy as np
import pytest

from eskewsampler import trimbench
from eskewsampler.record import FIRST_SAMPLE, TRIM_TONE, TURN
from eskewsampler.trim import CODE_MID, trim
from eskewsampler.trimbench import Conditions, Measured
from synth import CLOCK_PHASE, macro_record

TT = Conditions("tt", 1.2, 27)
SS_COLD = Conditions("ss", 1.08, -40)
FF_HOT = Conditions("ff", 1.32, 85)
RELEASE = 14
OFFSETS = [0.004, -0.002, 0.001, 0.0, 0.003, -0.004, 0.002, -0.001]
STOP = 260e-9


# Read timing from the conditions

POINTS = [Measured(TT, 8.0e-9, 0.05, "test"), Measured(SS_COLD, 30.0e-9, 0.2, "test"),
          Measured(Conditions("tt", 1.08, -40), 20.0e-9, 0.12, "test"), Measured(FF_HOT, 7.0e-9, 0.08, "test")]


def test_read_timing_at_the_measured_points():
    print("trim bench: each measured point waits 1.4 times its settling, on a 0.5 ns grid")
    for point, wait in zip(POINTS, [11.5e-9, 42.0e-9, 28.0e-9, 10.0e-9]):
        settle, _ = trimbench.read_timing(point.conditions, POINTS)
        assert settle == pytest.approx(wait)


def test_read_timing_between_points_takes_a_slower_one():
    print("trim bench: conditions between measured points wait as the slower covering point")
    settle, _ = trimbench.read_timing(Conditions("tt", 1.2, 0), POINTS)
    assert settle == pytest.approx(28.0e-9)
    settle, _ = trimbench.read_timing(Conditions("tt", 1.32, 85), POINTS)
    assert settle == pytest.approx(11.5e-9)
    settle, _ = trimbench.read_timing(Conditions("ss", 1.32, 85), POINTS)
    assert settle == pytest.approx(42.0e-9)
    settle, _ = trimbench.read_timing(Conditions("sf", 1.2, 27), POINTS)
    assert settle == pytest.approx(42.0e-9)
    settle, _ = trimbench.read_timing(Conditions("ff", 1.2, 27), POINTS)
    assert settle == pytest.approx(11.5e-9)


def test_read_timing_outside_the_points_is_refused():
    print("trim bench: colder than -40 C, under 1.08 V and an unknown process are refused")
    for conditions in (Conditions("ss", 1.08, -45), Conditions("tt", 1.0, 27), Conditions("zz", 1.2, 27)):
        with pytest.raises(trimbench.TesterError):
            trimbench.read_timing(conditions, POINTS)


def test_agreement_follows_the_covering_wander_in_either_order():
    print("trim bench: the agreement covers the wander of the covering points, whichever comes first")
    for points in (POINTS, POINTS[::-1]):
        _, agreement = trimbench.read_timing(Conditions("tt", 1.2, 0), points)
        assert agreement == pytest.approx(max(trimbench.AGREEMENT_LEAST, trimbench.AGREEMENT_FACTOR * 0.12))
        _, agreement = trimbench.read_timing(TT, points)
        assert agreement == pytest.approx(max(trimbench.AGREEMENT_LEAST, trimbench.AGREEMENT_FACTOR * 0.05))


def test_bench_rule_covers_its_measured_points():
    print("trim bench: the rule's wait and agreement exceed every measured point's own")
    for point in trimbench.MEASURED:
        settle, agreement = trimbench.read_timing(point.conditions)
        assert settle > point.settle
        assert agreement > point.wander_mv


def test_conditions_from_the_environment():
    print("trim bench: conditions as signoff sets them, refused when missing or garbled")
    environment = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40"}
    assert Conditions.from_environment(environment) == SS_COLD
    with pytest.raises(trimbench.TesterError, match="SIGNOFF_TEMP"):
        Conditions.from_environment({"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08"})
    with pytest.raises(trimbench.TesterError, match="no number"):
        Conditions.from_environment(dict(environment, SIGNOFF_VDD="1.08V"))
    assert Conditions.of("ss_cold") == SS_COLD
    with pytest.raises(trimbench.TesterError, match="nocorner"):
        Conditions.of("nocorner")


def test_usage_from_rusage():
    print("trim bench: time points, iterations and CPU from rusage, refused when missing")
    lines = ["Transient iterations = 61530\n", "Transient timepoints = 24061\n", "Total analysis time (seconds) = 1167.5\n"]
    assert trimbench.usage(lines) == {"sim_points": 24061, "sim_iterations": 61530, "sim_cpu_s": 1167.5}
    with pytest.raises(trimbench.TesterError, match="Transient timepoints"):
        trimbench.usage(lines[:1] + lines[2:])


# The tester on a stand-in session

def sample_edges(channel):
    """Instants of channel's samples in the synthetic record, by their count."""
    return [CLOCK_PHASE + edge * 1e-9 for edge in range(RELEASE + channel + 2, int(STOP / 1e-9), 8)]


DELAYS = [0.6e-12, -0.4e-12, 0.0, 0.2e-12, -0.8e-12, 0.0, 0.4e-12, 0.0]
LSB = 0.3e-3


class StandIn:
    """Answers the tester's commands as ngspice would, from synthetic records.

    Before the tone every sample of every channel carries its own count in microvolts on top of the
    channel's offset, and each code moves it by LSB a code from mid code, from the instant the code is
    written. From its start on, the tone with DELAYS replaces the DC record.
    """

    tables = None

    def __init__(self, folder, startup=None):
        self.folder = Path(folder)
        deck = (self.folder / "session.sp").read_text() if (self.folder / "session.sp").exists() else ""
        self.writes = [(0.0, [int(code) for code in re.findall(r"code\d=(\d+)", deck)] or [CODE_MID] * 8)]
        self.stop = None
        self.tone = None
        self.commands = []
        if StandIn.tables is None:
            errors = {(channel, count): count * 1e-6 for channel in range(8) for count in range(40)}
            names = ["time", "clk"] + [f"{kind}{channel}" for channel in range(8) for kind in ("s", "out")]
            dc, _ = macro_record(stop=STOP, release=RELEASE, level=0.0, offsets=OFFSETS, errors=errors, gain=1.0)
            tone, _ = macro_record(stop=STOP, release=RELEASE, hz=TRIM_TONE.hz, delays=DELAYS, offsets=OFFSETS)
            StandIn.tables = ({name: dc[name] for name in names}, {name: tone[name] for name in names})

    def command(self, text):
        self.commands.append(text)
        match = re.search(r"stop when time > (\S+)", text)
        if match:
            self.stop = float(match[1])
        bits = re.findall(r"alter @v\.xcode(\d)\.vb(\d)\[dc\]=(\S+)", text)
        if bits:
            codes = [0] * 8
            for channel, bit, level in bits:
                codes[int(channel)] += (level != "0") << int(bit)
            self.writes.append((self.stop, codes))
        match = re.search(r"alter @vinp\[sin\] = \[ \S+ \S+ \S+ (\S+)", text)
        if match:
            self.tone = float(match[1])
        match = re.search(r"wrdata (\S+)", text)
        if match:
            self.write(self.folder / match[1])
        if text == "rusage all":
            return ["Transient timepoints = 100\n", "Transient iterations = 300\n", "Total analysis time (seconds) = 2\n"]
        return []

    def write(self, path):
        dc, tone = StandIn.tables
        inside = dc["time"] <= self.stop
        time = dc["time"][inside]
        columns = {name: np.array(values[inside]) for name, values in dc.items()}
        for written, codes in self.writes:
            for channel, code in enumerate(codes):
                previous = [entry for entry in self.writes if entry[0] < written]
                before = previous[-1][1][channel] if previous else CODE_MID
                columns[f"out{channel}"][time >= written] += LSB * (code - before)
        if self.tone is not None:
            for channel in range(8):
                late = time >= self.tone
                columns[f"out{channel}"][late] = tone[f"out{channel}"][inside][late]
        names = list(columns)
        np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")

    def close(self):
        pass


@pytest.fixture
def tester(tmp_path, monkeypatch):
    monkeypatch.setattr(trimbench, "Session", StandIn)
    made = trimbench.SpiceTester(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", TT)
    yield made
    made.close()


def expected_read(window):
    """Each channel's offset and sample count in mV for a window of one turn."""
    values = []
    for channel in range(8):
        counts = [count for count, instant in enumerate(sample_edges(channel)) if window <= instant < window + TURN]
        assert len(counts) == 1
        values.append((OFFSETS[channel] + counts[0] * 1e-6) * 1e3)
    return values


def test_rounds_take_one_sample_a_turn_and_wait_after_a_write(tester):
    print("trim bench: rounds follow each other a turn apart, and a write waits the settling")
    tester.set_codes([CODE_MID] * 8)
    assert tester.read_offsets() == pytest.approx(expected_read(FIRST_SAMPLE), abs=1e-9)
    assert tester.window == pytest.approx(FIRST_SAMPLE)
    assert tester.read_offsets() == pytest.approx(expected_read(FIRST_SAMPLE + TURN), abs=1e-9)
    stop = tester.stop
    assert stop == pytest.approx(FIRST_SAMPLE + 2 * TURN + trimbench.READ_OUT)

    # A new code is written at the stop and read the settling later
    tester.set_codes([CODE_MID - 1] + [CODE_MID] * 7)
    values = tester.read_offsets()
    assert tester.window == pytest.approx(stop + tester.settle)
    expected = expected_read(stop + tester.settle)
    expected[0] -= LSB * 1e3
    assert values == pytest.approx(expected, abs=1e-9)
    written = [text for text in tester.session.commands if "alter @v.xcode0.vb" in text]
    assert len(written) == 1 and "xcode0.vb6[dc]=0" in written[0] and "xcode0.vb5[dc]=$&vdd_level" in written[0]


def test_trim_and_tone_on_the_stand_in(tester):
    print("trim bench: the procedure finds the stand-in's codes, then the tone starts where the reads end")
    result = trim(tester, tester.agreement_mv)
    assert result.untrimmed_mv == pytest.approx([value * 1e3 for value in OFFSETS], abs=0.02)
    assert result.lsb_mv == pytest.approx([LSB * 1e3] * 8, abs=1e-3)
    for channel, code in enumerate(result.codes):
        assert code == round(CODE_MID - OFFSETS[channel] / LSB) or abs(result.offsets_mv[channel]) <= 0.15 + 0.01
    stop = tester.stop
    changed = result.codes != tester.written
    deviations = tester.read_skew(result.codes)
    alters = [text for text in tester.session.commands if text.startswith("alter @vin")]
    assert alters[0] == f"alter @vinp[sin] = [ 0.25 0.25 {TRIM_TONE.hz:.10g} {stop:.6e} 0 0 ]"
    assert alters[1].startswith("alter @vinn[sin] = [ 0.25 0.25 ") and alters[1].endswith(f"{stop:.6e} 0 180 ]")
    assert tester.tone_start == pytest.approx(stop)
    lead = max(trimbench.TONE_LEAD, tester.settle) if changed else trimbench.TONE_LEAD
    assert tester.stop == pytest.approx(stop + lead + TRIM_TONE.samples * TURN + trimbench.READ_OUT)
    mean = sum(DELAYS) / 8
    assert deviations == pytest.approx([delay - mean for delay in DELAYS], abs=0.05e-12)
    with pytest.raises(trimbench.TesterError, match="no read follows the tone"):
        tester.read_offsets()


def test_codes_out_of_range_are_refused(tester):
    print("trim bench: codes outside 0 to 127 and a read before any code are refused")
    with pytest.raises(trimbench.TesterError, match="no codes"):
        tester.read_offsets()
    for codes in ([64] * 7, [64] * 7 + [128], [-1] + [64] * 7):
        with pytest.raises(trimbench.TesterError, match="eight codes"):
            tester.set_codes(codes)


def test_incomparable_nearest_points_take_the_larger_in_either_order():
    print("trim bench: of two nearest points, one lower in supply and one colder, the larger values hold")
    low = Measured(Conditions("tt", 1.08, 27), 12.0e-9, 0.09, "test")
    cold = Measured(Conditions("tt", 1.2, -40), 15.0e-9, 0.07, "test")
    for points in ([low, cold, POINTS[1]], [POINTS[1], cold, low]):
        settle, agreement = trimbench.read_timing(Conditions("tt", 1.2, 27), points)
        assert settle == pytest.approx(21.0e-9)
        assert agreement == pytest.approx(max(trimbench.AGREEMENT_LEAST, trimbench.AGREEMENT_FACTOR * 0.09))
