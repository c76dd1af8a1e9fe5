"""Production trim on the transistor circuit"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .handrun import ROOT, RunError, corners, require_drawn_core, signoff_paths
from .measure import MeasureError, read_table, rms, timing_skew
from .post import simulator_statistics
from .record import CHANNELS, FIRST_SAMPLE, READ_DELAY, TRIM_TONE, TURN, channel_samples, fixture_parameter
from .session import STOP, Session, SessionError
from .trim import CODE_MAX, CODE_MIN, TesterError, TrimError, trim

BITS = 7
TONE_AMPLITUDE = 0.125

# Process by speed, fastest lowest, with the skewed corners ranked as slow as ss
PROCESS_RANK = {"ff": 0, "tt": 1, "sf": 2, "fs": 2, "ss": 3}


@dataclass(frozen=True)
class Conditions:
    process: str
    vdd: float
    temp: float

    def __str__(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C"

    @classmethod
    def of(cls, value):
        """Conditions as given, or those of a sign-off corner named by value."""
        if isinstance(value, cls):
            return value
        entries = corners()
        if value not in entries:
            raise TesterError(f"no corner {value} in the sign-off's corners")
        entry = entries[value]
        return cls(entry["process"], float(entry["vdd"]), float(entry["temp"]))

    @classmethod
    def from_environment(cls, environment=os.environ):
        """The conditions that signoff sets for a command bench, which hand runs set the same way."""
        try:
            process = environment["SIGNOFF_PROCESS"]
            vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
        except KeyError as error:
            raise TesterError(f"{error.args[0]} is not set") from None
        except ValueError as error:
            raise TesterError(f"SIGNOFF_VDD or SIGNOFF_TEMP is no number ({error})") from None
        return cls(process, vdd, temp)


@dataclass(frozen=True)
class Measured:
    conditions: Conditions
    settle: float
    wander_mv: float
    source: str


# Measured on the drawn core's extraction without mismatch (make trim-settle). settle is the first
# sampling edge after a code write from which no sample moves by 0.05 mV, the slower of the largest steps
# and a one-code step that toggles every bit. wander is the largest change between consecutive settled
# samples of a channel, at tt the larger one of the CI run's eight mismatch dice (224 channel reads).
# Rounds that differed by 0.109 to 0.125 mV at ss_cold (28 ns waits) and 0.191 mV at tt, -40 C, 1.08 V
# (10 ns waits) had not settled and are no wander.
MEASURED = [
    Measured(Conditions("tt", 1.2, 27), 7.5e-9, 0.063, "trim-settle, CI trim dice"),
    Measured(Conditions("ss", 1.08, -40), 33.5e-9, 0.030, "trim-settle"),
    Measured(Conditions("ff", 1.32, 85), 7.5e-9, 0.038, "trim-settle"),
    Measured(Conditions("tt", 1.08, -40), 24.5e-9, 0.028, "trim-settle"),
    Measured(Conditions("tt", 1.32, 85), 7.5e-9, 0.043, "trim-settle"),
]

# A read waits 1.4 times the measured settling, rounded up to 0.5 ns, because mismatch moves it: at
# ss_cold the record's dice still stepped up to 45 ns after a write, against 33.5 ns without mismatch.
SETTLE_FACTOR = 1.4
SETTLE_GRID = 0.5e-9

# Rounds agree within 1.5 times the wander, and never closer than the 0.1 mV that the CI dice met at tt
AGREEMENT_FACTOR = 1.5
AGREEMENT_LEAST = 0.1


def covers(slower, conditions):
    """Whether slower is no faster than conditions in process, supply and temperature."""
    rank = PROCESS_RANK.get(conditions.process)
    if rank is None:
        raise TesterError(f"no process {conditions.process} is known to the trim's read timing")
    return (PROCESS_RANK[slower.process] >= rank and slower.vdd <= conditions.vdd + 1e-9
            and slower.temp <= conditions.temp + 1e-9)


def read_timing(conditions, measured=MEASURED):
    """Each read's wait after a code write (s) and the agreement of its rounds (mV) at the conditions.

    The conditions take the values of the nearest measured points that are no faster in process, supply
    and temperature (those that cover them and cover no other such point), the larger where there are
    several. Conditions between measured points so take a slower point's values, and conditions that no
    measured point covers (colder than -40 C or under 1.08 V) are refused.
    """
    conditions = Conditions.of(conditions)
    covering = [point for point in measured if covers(point.conditions, conditions)]
    if not covering:
        raise TesterError(f"no measured read settling covers {conditions}")
    nearest = [point for point in covering
               if not any(other is not point and other.conditions != point.conditions
                          and covers(point.conditions, other.conditions) for other in covering)]
    settle = math.ceil(SETTLE_FACTOR * max(point.settle for point in nearest) / SETTLE_GRID - 1e-6) * SETTLE_GRID
    agreement = max(AGREEMENT_LEAST, AGREEMENT_FACTOR * max(point.wander_mv for point in nearest))
    return settle, agreement


# The tone's first sample of each channel follows a DC sample and lands off the fitted sine (0.72 ps
# RMS of nominal skew with the tone used from 3 ns on), so the fit starts one turn and a track phase
# after the tone and the trimmed codes.
TONE_LEAD = TURN + 2e-9

# Read out the last sample a little after its read time
READ_OUT = READ_DELAY + 0.2e-9

# The tone is held off until the reads end, when the session moves its start
DECK = """* eskewsampler trim session
.include {header}
.include {netlist}
.include {root}/spice/eskewsampler.spice
.param tpd=5n pdop=1 vd=0 ain={amplitude} fin={frequency} ttone={tone_off} clkrun=1 clkdc=0 clkpulses=1e6 tstep=1 vstep=0
.param {codes}
.include {root}/benches/fixture.spice
.save v(clkp) v(clkn) {saves}
.end
"""


def gate_nodes():
    """Switch-gate node of each channel, as the top level names it."""
    for channel in range(CHANNELS):
        side = "a" if channel % 2 == 0 else "b"
        yield channel, f"xdut.xpair{channel // 2}.s{side}"


def usage(lines):
    """Time points, Newton iterations and analysis CPU seconds from ngspice's 'rusage all'."""
    try:
        return simulator_statistics("".join(lines))
    except MeasureError as error:
        raise TesterError(f"ngspice's rusage: {error}") from error


class SpiceTester:
    """The tester's side on ngspice: set eight codes, run on a round, return eight offsets in mV.

    A round is one sample a channel, taken in the turn that starts at the window. After a code write the
    window starts the conditions' settling later.
    """

    def __init__(self, folder, header, netlist, conditions, startup=None):
        self.folder = Path(folder)
        self.conditions = Conditions.of(conditions)
        self.settle, self.agreement_mv = read_timing(self.conditions)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.startup = startup
        self.session = None
        self.codes = None
        self.written = None
        self.rounds = 0
        self.stop = 0.0
        self.window = None
        self.tone_start = None

    def set_codes(self, codes):
        if len(codes) != CHANNELS or any(not CODE_MIN <= code <= CODE_MAX for code in codes):
            raise TesterError(f"codes {codes} are not eight codes of 0 to 127")
        self.codes = [int(code) for code in codes]

    def start(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        saves = ["v(vdd)"]
        for channel, gate in gate_nodes():
            saves += [f"v({gate})", f"v(outp{channel})", f"v(outn{channel})"]
        (self.folder / "session.sp").write_text(DECK.format(
            header=self.header, netlist=self.netlist, root=ROOT, saves=" ".join(saves), amplitude=TONE_AMPLITUDE,
            frequency=f"{TRIM_TONE.hz:.10g}", tone_off=f"{STOP:.4e}",
            codes=" ".join(f"code{channel}={code}" for channel, code in enumerate(self.codes))))
        self.session = Session(self.folder, self.startup)
        self.written = list(self.codes)
        self.session.command("set norefvalue\nset wr_singlescale\nset wr_vecnames")

    def write_codes(self):
        self.written = list(self.codes)
        lines = []
        for channel, code in enumerate(self.codes):
            for bit in range(BITS):
                level = "$&vdd_level" if (code >> bit) & 1 else "0"
                lines.append(f"alter @v.xcode{channel}.vb{bit}[dc]={level}")
        self.session.command("let vdd_level = v(vdd)[0]\n" + "\n".join(lines))

    def run_to(self, stop):
        self.stop = stop
        self.session.command(f"delete all\nstop when time > {stop:.4e}")
        self.session.command("resume")

    def read_offsets(self):
        if self.codes is None:
            raise TesterError("no codes were set before a read")
        if self.tone_start is not None:
            raise TesterError("no read follows the tone")
        self.rounds += 1
        print(f"trim round {self.rounds}: codes {' '.join(map(str, self.codes))}", file=sys.stderr, flush=True)

        # Start, write new codes and wait for them, or run on a turn
        if self.session is None:
            self.start()
            self.window = FIRST_SAMPLE
            self.stop = self.window + TURN + READ_OUT
            self.session.command(f"stop when time > {self.stop:.4e}")
            self.session.command(f"tran 50p {STOP:.4e}")
        else:
            if self.codes != self.written:
                self.write_codes()
                self.window = self.stop + self.settle
            else:
                self.window += TURN
            self.run_to(self.window + TURN + READ_OUT)

        # Take each channel's one sample in the window
        record = self.write_record(f"round{self.rounds}.txt")
        try:
            samples = channel_samples(read_table(record, ["time", "clk"]), first=self.window)
        except MeasureError as error:
            raise TesterError(f"round {self.rounds}: {error}") from error
        offsets = []
        for channel, (instants, values) in enumerate(samples):
            inside = values[instants < self.window + TURN]
            if inside.size != 1:
                raise TesterError(f"round {self.rounds}: channel {channel} took {inside.size} samples in its turn")
            offsets.append(float(inside[0]) * 1e3)
        return offsets

    def write_record(self, name):
        lets = [f"let s{channel} = v({gate})\nlet out{channel} = v(outp{channel}) - v(outn{channel})"
                for channel, gate in gate_nodes()]
        columns = " ".join(f"s{channel} out{channel}" for channel in range(CHANNELS))
        self.session.command("let clk = v(clkp) - v(clkn)\n" + "\n".join(lets) + f"\nwrdata {name} clk {columns}")
        return self.folder / name

    def start_tone(self):
        """Start the tone as the reads end, in the same transient."""
        vcm = fixture_parameter("vcm")
        self.tone_start = self.stop
        for source, phase in (("vinp", 0), ("vinn", 180)):
            self.session.command(f"alter @{source}[sin] = [ {vcm:g} {2 * TONE_AMPLITUDE:g} {TRIM_TONE.hz:.10g} "
                                 f"{self.tone_start:.6e} 0 {phase} ]")

    def read_skew(self, codes):
        """Write the trimmed codes, run the tone on and fit each channel's sine; returns deviations in s."""
        if self.session is None:
            raise TesterError("the tone follows the reads, and none was made")
        self.set_codes(codes)
        print(f"trim tone: codes {' '.join(map(str, self.codes))}", file=sys.stderr, flush=True)

        # A kept code one step from the last read's waits the settling like any other write
        lead = TONE_LEAD
        if self.codes != self.written:
            self.write_codes()
            lead = max(lead, self.settle)
        self.start_tone()
        first = self.tone_start + lead
        self.run_to(first + TRIM_TONE.samples * TURN + READ_OUT)
        record = self.write_record("tone.txt")
        try:
            samples = channel_samples(read_table(record, ["time", "clk"]), first=first, count=TRIM_TONE.samples)
            return timing_skew([pair[0] for pair in samples], [pair[1] for pair in samples], TRIM_TONE.hz)
        except MeasureError as error:
            raise TesterError(f"tone: {error}") from error

    def usage(self):
        return usage(self.session.command("rusage all"))

    def close(self):
        if self.session is not None:
            self.session.close()


def main():
    paths = signoff_paths("trim")
    if paths is None:
        return 2
    folder, header, netlist = paths
    try:
        require_drawn_core(netlist)
        conditions = Conditions.from_environment()
        tester = SpiceTester(Path(folder) / "session", header, netlist, conditions)
    except (RunError, TesterError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"trim at {conditions}: reads wait {tester.settle * 1e9:.1f} ns after a write, rounds agree within "
          f"{tester.agreement_mv:.3f} mV", file=sys.stderr, flush=True)
    try:
        result = trim(tester, tester.agreement_mv)
        deviations = tester.read_skew(result.codes)
        cost = tester.usage()
    except (TesterError, TrimError, SessionError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        tester.close()

    print(f"trim codes: {' '.join(map(str, result.codes))}", file=sys.stderr)
    print(f"trim offsets (mV): {' '.join(f'{value:+.4f}' for value in result.offsets_mv)}", file=sys.stderr)
    print(f"trim untrimmed (mV): {' '.join(f'{value:+.4f}' for value in result.untrimmed_mv)}", file=sys.stderr)
    print(f"trim reads: {result.rounds} rounds, {result.neighbour_reads} neighbour reads, tone from "
          f"{tester.tone_start * 1e9:.1f} ns, transient {tester.stop * 1e9:.1f} ns", file=sys.stderr)
    print(f"offset_untrimmed_mv = {max(abs(value) for value in result.untrimmed_mv):.4g}")
    print(f"offset_trimmed_mv = {max(abs(value) for value in result.offsets_mv):.4g}")
    print(f"lsb_min_mv = {min(abs(value) for value in result.lsb_mv):.4g}")
    print(f"lsb_max_mv = {max(abs(value) for value in result.lsb_mv):.4g}")
    print(f"range_min_mv = {63.5 * min(abs(value) for value in result.lsb_mv):.4g}")
    print(f"trim skew (ps): {' '.join(f'{value * 1e12:+.3f}' for value in deviations)}", file=sys.stderr)
    print(f"skew_rms_ps = {rms(deviations) * 1e12:.4g}")
    print(f"skew_max_ps = {max(abs(value) for value in deviations) * 1e12:.4g}")
    print(f"sim_ns = {tester.stop * 1e9:.6g}")
    for name, value in cost.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
