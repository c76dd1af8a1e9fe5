"""Wake-up from power-down on the transistor circuit"""

import os
import sys
from pathlib import Path

from .handrun import ROOT, RunError, require_drawn_core, signoff_paths
from .measure import MeasureError, crossings, read_table
from .post import SETTLE_TURNS, WAKE_CODES, WAKE_COLUMNS, WAKE_RUNS, simulator_statistics, wake_figures, wake_record
from .record import CHANNELS, READ_DELAY, TURN, check_release
from .session import STOP, Session, SessionError

FULL_SCALE = 0.25

# Power-down crosses half the supply 0.79 ns after a rising clock edge for +FS, 0.29 ns after one for -FS
RELEASES = {"+FS": 5.0e-9, "-FS": 5.5e-9}

# The ring starts 8 edges after the release, so the first look comes 3 turns after it
FIRST_LOOK = 3
LAST_LOOK = 12

DECK = """* eskewsampler wake-up session
.include {header}
.include {netlist}
.include {root}/spice/eskewsampler.spice
.param tpd={release} pdop=1 vd={input} ain=0 fin=0 ttone=0 clkrun=1 clkdc=0 clkpulses=1e6 tstep=1 vstep=0
.param {codes}
.include {fixture}
.save {saves}
.end
"""


def saves():
    nodes = ["v(vdd)", "v(pd)", "v(clkp)", "v(clkn)", "v(xdut.vbp)", "v(xdut.vbu)"]
    nodes += [f"v(outp{channel}) v(outn{channel})" for channel in range(CHANNELS)]
    for pair in range(CHANNELS // 2):
        for side in "ab":
            nodes.append(f"v(xdut.xpair{pair}.s{side})")
            nodes.append(f"v(xdut.xpair{pair}.xch{side}_sp) v(xdut.xpair{pair}.xch{side}_sn)")
    return " ".join(nodes)


def record_lets():
    lines = ["let clk = v(clkp) - v(clkn)", "let power_down = v(pd)", "let vbp = v(xdut.vbp)", "let vbu = v(xdut.vbu)"]
    index = 0
    for channel in range(CHANNELS):
        pair, side = channel // 2, "ab"[channel % 2]
        lines.append(f"let s{channel} = v(xdut.xpair{pair}.s{side})")
        lines.append(f"let out{channel} = v(outp{channel}) - v(outn{channel})")
        for half in "pn":
            lines.append(f"let vsd{index} = v(vdd) - v(xdut.xpair{pair}.xch{side}_s{half})")
            index += 1
    return "\n".join(lines)


def wake_run(folder, name, header, netlist, release, level, fixture=ROOT / "benches/fixture.spice", startup=None):
    """One release, run on a turn at a time until the samples have held for SETTLE_TURNS turns."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "session.sp").write_text(DECK.format(
        header=header, netlist=netlist, root=ROOT, release=f"{release:.6e}", input=level, fixture=fixture,
        codes=" ".join(f"code{channel}={code}" for channel, code in enumerate(WAKE_CODES)), saves=saves()))
    session = Session(folder, startup)
    try:
        session.command("set wr_singlescale\nset wr_vecnames")
        columns = " ".join(name for name in WAKE_COLUMNS if name != "time")
        for look in range(FIRST_LOOK, LAST_LOOK + 1):
            stop = release + look * TURN + READ_DELAY
            session.command(f"delete all\nstop when time > {stop:.4e}")
            session.command(f"tran 50p {STOP:.4e}" if look == FIRST_LOOK else "resume")
            session.command(f"{record_lets()}\nwrdata {name}.txt {columns}")
            table = read_table(folder / f"{name}.txt", WAKE_COLUMNS)

            # Refuse a pulse that is not the ring's as soon as it shows
            vdd = float(table["power_down"].max())
            released = crossings(table["time"], table["power_down"], vdd / 2, "fall")
            if released.size != 1:
                raise MeasureError(f"{name}: power-down falls {released.size} times, once expected")
            try:
                check_release(table, released[0], vdd)
            except MeasureError as error:
                raise MeasureError(f"{name}: the run is refused, {error}") from error
            try:
                result = wake_record(table, name)
            except MeasureError as error:
                print(f"wake {name} after {look} turns: {error}", file=sys.stderr)
                continue
            print(f"wake {name}: settled {result['wake'] * 1e9:.2f} ns after the release, "
                  f"run ended {look} turns after it", file=sys.stderr)
            result["cost"] = simulator_statistics("".join(session.command("rusage all")))
            result["cost"]["sim_ns"] = stop * 1e9
            return result
        raise MeasureError(f"{name}: not settled for {SETTLE_TURNS} turns within {LAST_LOOK} turns of the release")
    finally:
        session.close()


def main():
    paths = signoff_paths("wake")
    if paths is None:
        return 2
    folder, header, netlist = paths
    try:
        require_drawn_core(netlist)
    except RunError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    results = {}
    try:
        for run, case in WAKE_RUNS.items():
            level = FULL_SCALE if case == "+FS" else -FULL_SCALE
            results[case] = wake_run(Path(folder) / f"wake_{run}", f"wake_{run}", header, netlist,
                                     RELEASES[case], level)
        wake_figures(results)

        # Simulator cost of both releases together
        for figure in ("sim_ns", "sim_points", "sim_iterations", "sim_cpu_s"):
            print(f"{figure} = {sum(result['cost'][figure] for result in results.values()):.6g}")
    except (MeasureError, SessionError) as error:
        print(f"wake at {os.environ.get('SIGNOFF_CORNER', 'this corner')}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
