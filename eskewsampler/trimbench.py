"""Production trim on the transistor circuit"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .handrun import ROOT, RunError, log_errors, require_drawn_core, signoff_paths
from .measure import MeasureError, read_table, rms, timing_skew
from .record import CHANNELS, FIRST_SAMPLE, READ_DELAY, TRIM_TONE, TURN, channel_samples
from .trim import CODE_MAX, CODE_MIN, TesterError, TrimError, trim

BITS = 7
ROUNDS = 2
READS = 4
# A read's two rounds must agree within a third of an LSB. The transient's own turn-to-turn wander of
# a DC held sample at the configuration's settings reaches 0.063 mV on the drawn core's extraction
# (largest of 224 channel reads in eight CI samples; median 0.002 mV), so the plan's 0.05 mV is
# listed as open.
AGREEMENT = 0.1e-3
STOP = 2e-6
TONE_AMPLITUDE = 0.125

# A read takes its samples from this long after the write, at each corner. A step of every code from
# 64 to 0 or 127 moves no sample by 0.05 mV from 8.5 ns after the write at tt and ff_hot, but at
# ss_cold the channels that step to 127 take 26.5 ns (make trim-settle).
SETTLE = {"tt": 10e-9, "ss_cold": 28e-9, "ff_hot": 10e-9}

# The neighbour read waits as long, although it follows a step of one code. Such a step can toggle six
# bits, and on the drawn core their write moved a held sample by 3 mV 3 ns after the write and
# still by 0.15 mV a turn later.
# The tone's codes differ from the last read's by one code at most and are used a turn later, so they
# are written with a shorter wait, and a larger step there is refused.
SETTLE_ONE_CODE = 3e-9

# The tone's first sample of each channel follows a DC sample and lands off the fitted sine (0.72 ps
# RMS of nominal skew with the tone used from 3 ns on), so the fit starts one turn and a track phase
# after the tone and the trimmed codes.
TONE_LEAD = TURN + 2e-9

# Read out the last sample a little after its read time
READ_OUT = READ_DELAY + 0.2e-9

DECK = """* eskewsampler trim session
.include {header}
.include {netlist}
.include {root}/spice/eskewsampler.spice
.param tpd=5n pdop=1 vd=0 ain={amplitude} fin={frequency} ttone={tone_start} clkrun=1 clkdc=0 clkpulses=1e6 tstep=1 vstep=0
.param {codes}
.include {root}/benches/fixture.spice
.save v(clkp) v(clkn) {saves}
.end
"""


def settle_at(corner):
    if corner not in SETTLE:
        raise TesterError(f"no settling time of a code write is known at corner {corner}")
    return SETTLE[corner]


def read_end(read, corner):
    """End of a read: two rounds after the first usable sample or the settling of its codes, read out."""
    if read == 1:
        return FIRST_SAMPLE + ROUNDS * TURN + READ_OUT
    return read_end(read - 1, corner) + settle_at(corner) + ROUNDS * TURN + READ_OUT


def tone_start(corner):
    """The tone starts as the last read ends, with the trimmed codes written at the same instant."""
    return read_end(READS, corner)


def tone_end(corner):
    return tone_start(corner) + TONE_LEAD + TRIM_TONE.samples * TURN + READ_OUT


def gate_nodes():
    """Switch-gate node of each channel, as the top level names it."""
    for channel in range(CHANNELS):
        side = "a" if channel % 2 == 0 else "b"
        yield channel, f"xdut.xpair{channel // 2}.s{side}"


class Session:
    """An ngspice process in pipe mode, one command at a time."""

    def __init__(self, folder, startup=None):
        environment = dict(os.environ)
        if startup is not None:
            environment.update(SPICE_USERINIT_DIR=str(Path(startup).resolve()), PDK="ihp-sg13g2")
        self.log = open(folder / "session.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "session.sp"], cwd=folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0

    def command(self, text):
        self.count += 1
        marker = f"command {self.count} done"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise TesterError(f"ngspice ended during '{text.splitlines()[0]}'")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        failures = log_errors("".join(lines))
        if failures:
            raise TesterError(f"ngspice: {failures[0]}")
        return lines

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()


class SpiceTester:
    """The tester's side on ngspice: set eight codes, run on, return eight offsets in mV."""

    def __init__(self, folder, header, netlist, corner, startup=None):
        self.folder = Path(folder)
        self.corner = corner
        self.settle = settle_at(corner)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.startup = startup
        self.session = None
        self.codes = None
        self.written = None
        self.round = 0
        self.stop = 0.0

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
            frequency=f"{TRIM_TONE.hz:.10g}", tone_start=f"{tone_start(self.corner):.6e}",
            codes=" ".join(f"code{channel}={code}" for channel, code in enumerate(self.codes))))
        self.session = Session(self.folder, self.startup)
        self.written = list(self.codes)
        self.session.command("set norefvalue\nset wr_singlescale\nset wr_vecnames")

    def write_codes(self, settle):
        step = max(abs(new - old) for new, old in zip(self.codes, self.written))
        if settle < self.settle and step > 1:
            raise TesterError(f"a step of {step} codes is written with {settle * 1e9:.0f} ns to settle, "
                              f"which holds for one code only")
        self.written = list(self.codes)
        lines = []
        for channel, code in enumerate(self.codes):
            for bit in range(BITS):
                level = "$&vdd_level" if (code >> bit) & 1 else "0"
                lines.append(f"alter @v.xcode{channel}.vb{bit}[dc]={level}")
        self.session.command("let vdd_level = v(vdd)[0]\n" + "\n".join(lines))

    def read_offsets(self):
        if self.codes is None:
            raise TesterError("no codes were set before a read")
        self.round += 1
        print(f"trim read {self.round}: codes {' '.join(map(str, self.codes))}", file=sys.stderr)

        # Run on to the end of this read
        if self.session is None:
            self.start()
            first = FIRST_SAMPLE
            self.stop = read_end(1, self.corner)
            self.session.command(f"stop when time > {self.stop:.4e}")
            self.session.command(f"tran 50p {STOP:.4e}")
        else:
            self.write_codes(self.settle)
            first = self.stop + self.settle
            self.stop = read_end(self.round, self.corner)
            self.session.command(f"delete all\nstop when time > {self.stop:.4e}")
            self.session.command("resume")

        # Take each channel's last two samples, which must agree
        record = self.write_record(f"read{self.round}.txt")
        try:
            samples = channel_samples(read_table(record, ["time", "clk"]), first=first)
        except MeasureError as error:
            raise TesterError(f"read {self.round}: {error}") from error
        offsets = []
        for channel, (_, values) in enumerate(samples):
            if values.size < ROUNDS:
                raise TesterError(f"read {self.round}: channel {channel} took {values.size} samples in the read")
            spread = np.ptp(values[-ROUNDS:])
            if spread > AGREEMENT:
                raise TesterError(f"read {self.round}: channel {channel} moved {spread * 1e3:.3f} mV "
                                  f"between its last two rounds")
            offsets.append(float(np.mean(values[-ROUNDS:])) * 1e3)
        return offsets

    def write_record(self, name):
        lets = [f"let s{channel} = v({gate})\nlet out{channel} = v(outp{channel}) - v(outn{channel})"
                for channel, gate in gate_nodes()]
        columns = " ".join(f"s{channel} out{channel}" for channel in range(CHANNELS))
        self.session.command("let clk = v(clkp) - v(clkn)\n" + "\n".join(lets) + f"\nwrdata {name} clk {columns}")
        return self.folder / name

    def read_skew(self, codes):
        """Write the trimmed codes, run the tone on and fit each channel's sine; returns deviations in s."""
        if self.session is None or self.round != READS:
            raise TesterError(f"the tone follows the {READS} reads, not read {self.round}")
        if abs(self.stop - tone_start(self.corner)) > 1e-12:
            raise TesterError(f"the reads ended at {self.stop * 1e9:.2f} ns, not at the tone's "
                              f"start {tone_start(self.corner) * 1e9:.2f} ns")
        self.set_codes(codes)
        print(f"trim tone: codes {' '.join(map(str, self.codes))}", file=sys.stderr)
        self.write_codes(SETTLE_ONE_CODE)
        first = self.stop + TONE_LEAD
        self.stop = tone_end(self.corner)
        self.session.command(f"delete all\nstop when time > {self.stop:.4e}")
        self.session.command("resume")
        record = self.write_record("tone.txt")
        try:
            samples = channel_samples(read_table(record, ["time", "clk"]), first=first, count=TRIM_TONE.samples)
            return timing_skew([pair[0] for pair in samples], [pair[1] for pair in samples], TRIM_TONE.hz)
        except MeasureError as error:
            raise TesterError(f"tone: {error}") from error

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
    except RunError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner is None:
        print("trim: SIGNOFF_CORNER is not set", file=sys.stderr)
        return 1
    try:
        tester = SpiceTester(Path(folder) / "session", header, netlist, corner)
    except TesterError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    try:
        result = trim(tester)
        deviations = tester.read_skew(result.codes)
    except (TesterError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        tester.close()

    print(f"trim codes: {' '.join(map(str, result.codes))}", file=sys.stderr)
    print(f"trim offsets (mV): {' '.join(f'{value:+.4f}' for value in result.offsets_mv)}", file=sys.stderr)
    print(f"offset_untrimmed_mv = {max(abs(value) for value in result.untrimmed_mv):.4g}")
    print(f"offset_trimmed_mv = {max(abs(value) for value in result.offsets_mv):.4g}")
    print(f"lsb_min_mv = {min(abs(value) for value in result.lsb_mv):.4g}")
    print(f"lsb_max_mv = {max(abs(value) for value in result.lsb_mv):.4g}")
    print(f"range_min_mv = {63.5 * min(abs(value) for value in result.lsb_mv):.4g}")
    print(f"trim skew (ps): {' '.join(f'{value * 1e12:+.3f}' for value in deviations)}", file=sys.stderr)
    print(f"skew_rms_ps = {rms(deviations) * 1e12:.4g}")
    print(f"skew_max_ps = {max(abs(value) for value in deviations) * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
