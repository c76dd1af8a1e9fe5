"""Trimmed offset at the ends of supply and temperature"""

import argparse
import json
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import handrun
from .handrun import ROOT
from .record import CHANNELS
from .session import SessionError
from .trim import TesterError, TrimError, trim
from .trimbench import Conditions, SpiceTester

BUILD = ROOT / "build/trim-drift"
RESULTS = ROOT / "doc/results"
CORNER = "tt"

# The trim's own conditions first; its repeat in a process of its own must read what the trim kept
HELD = {"27 C, 1.2 V": (27, 1.2), "-40 C, 1.08 V": (-40, 1.08), "85 C, 1.32 V": (85, 1.32)}
TRIMMED = "27 C, 1.2 V"

# Mismatch parameters compared between the runs of a die, for the first devices of each pair
DRAWN = ["delvto", "factuo", "w", "l"]
DEVICES_A_PAIR = 4


class DriftError(RuntimeError):
    """Raised for a run that cannot be compared."""


def devices(netlist=handrun.CORE):
    """Instance paths of the first MOS devices of each pair in the macro, from the drawn core's extraction."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise DriftError(f"cannot read {netlist}: {error.strerror}") from None
    found = re.findall(r"(?mi)^(x\w+)\s.*?\b(sg13_lv_[np]mos)\b", text)[:DEVICES_A_PAIR]
    if len(found) < DEVICES_A_PAIR:
        raise DriftError(f"{netlist} holds {len(found)} MOS devices, {DEVICES_A_PAIR} needed")
    return [f"@n.xdut.xpair{pair}.{name.lower()}.n{model.lower()}" for pair in range(CHANNELS // 2)
            for name, model in found]


def drawn(session, paths):
    """The mismatch parameters that ngspice drew for each device, as printed text."""
    values = {}
    for path in paths:
        lines = session.command("print " + " ".join(f"{path}[{name}]" for name in DRAWN))
        for line in lines:
            match = re.match(r"\s*(@\S+)\s*=\s*(\S+)", line)
            if match:
                values[match[1]] = match[2]
    expected = len(paths) * len(DRAWN)
    if len(values) != expected:
        raise DriftError(f"ngspice printed {len(values)} of the {expected} drawn parameters")
    return values


def die_name(seed):
    return "nominal" if seed is None else f"seed {seed}"


def die_folder(seed):
    return BUILD / ("nominal" if seed is None else f"seed{seed}")


def trim_die(seed, paths):
    """Trim at tt, 27 C, 1.2 V, then read the held codes at each held condition in a run of its own."""
    folder = die_folder(seed)
    name = die_name(seed)
    result = {"seed": seed, "runs": {}}

    # Trim
    header, cells = handrun.prepare(folder / "trim", seed=seed, corner=CORNER)
    conditions = Conditions.of(CORNER)
    tester = SpiceTester(folder / "trim" / "session", header, cells, conditions, startup=folder / "trim")
    print(f"{name}: trim at {conditions}", flush=True)
    try:
        trimmed = trim(tester, tester.agreement_mv)
        result["draw"] = drawn(tester.session, paths)
        result["trim"] = {"codes": trimmed.codes, "offsets_mv": trimmed.offsets_mv,
                          "untrimmed_mv": trimmed.untrimmed_mv, "cost": tester.usage(), "stop": tester.stop}
    finally:
        tester.close()
    print(f"{name}: codes {' '.join(map(str, trimmed.codes))}", flush=True)

    # Held codes, a run at each condition
    for label, (temp, vdd) in HELD.items():
        run_folder = folder / re.sub(r"[^0-9a-z]+", "_", label.lower()).strip("_")
        header, cells = handrun.prepare(run_folder, seed=seed, corner=CORNER, temp=temp, vdd=vdd)
        held = Conditions(conditions.process, vdd, temp)
        tester = SpiceTester(run_folder / "session", header, cells, held, startup=run_folder)
        print(f"{name}: codes held at {held}", flush=True)
        try:
            tester.set_codes(trimmed.codes)
            rounds = [tester.read_offsets(), tester.read_offsets()]
            draw = drawn(tester.session, paths)
            cost = tester.usage()
        finally:
            tester.close()
        spread = max(abs(first - second) for first, second in zip(*rounds))
        result["runs"][label] = {"offsets_mv": [(first + second) / 2 for first, second in zip(*rounds)],
                                 "spread_mv": spread, "agreement_mv": tester.agreement_mv,
                                 "same_draw": draw == result["draw"], "cost": cost}
    return result


def check(result):
    """Refuse a die whose runs do not share the trim's draw, whose rounds disagree, or whose repeat of
    the trim's own conditions reads other offsets."""
    name = die_name(result["seed"])
    for label, run in result["runs"].items():
        if not run["same_draw"]:
            raise DriftError(f"{name}: the run at {label} drew other mismatch than the trim")
        if run["spread_mv"] > run["agreement_mv"]:
            raise DriftError(f"{name}: the rounds at {label} differ by {run['spread_mv']:.3f} mV, more than "
                             f"{run['agreement_mv']:.3f} mV")
    repeat = result["runs"][TRIMMED]
    moved = max(abs(a - b) for a, b in zip(repeat["offsets_mv"], result["trim"]["offsets_mv"]))
    if moved > repeat["agreement_mv"]:
        raise DriftError(f"{name}: the repeat at {TRIMMED} reads up to {moved:.3f} mV from the trim's kept offsets")
    return moved


def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def write_table(results, made_by, timing, path):
    """The drift table: each die's codes, trimmed offsets and held offsets at every condition."""
    cold, hot = list(HELD)[1:]
    dice, channels, failures = [], [], []
    for seed, result in results.items():
        name = die_name(seed)
        if isinstance(result, Exception):
            failures.append(f"{name}: {result}")
            dice.append([name, "failed", "", "", "", ""])
            continue
        trimmed = result["trim"]["offsets_mv"]
        runs = result["runs"]
        dice.append([name, f"{max(map(abs, trimmed)):.3f}", f"{result['moved']:.3f}",
                     f"{min(runs[cold]['offsets_mv']):+.3f} to {max(runs[cold]['offsets_mv']):+.3f}",
                     f"{min(runs[hot]['offsets_mv']):+.3f} to {max(runs[hot]['offsets_mv']):+.3f}",
                     f"{max(run['cost']['sim_cpu_s'] for run in runs.values()):.0f}, {result['trim']['cost']['sim_cpu_s']:.0f}"])
        for channel in range(CHANNELS):
            channels.append([name, str(channel), str(result["trim"]["codes"][channel]),
                             f"{result['trim']['untrimmed_mv'][channel]:+.3f}", f"{trimmed[channel]:+.3f}",
                             *[f"{runs[label]['offsets_mv'][channel]:+.3f}" for label in HELD]])
    lines = ["Trimmed offset at the ends of supply and temperature",
             "====================================================", "",
             f"Written by `{made_by}` (eskewsampler.drift). Each die is trimmed at tt, 27 C and 1.2 V by the",
             "production procedure, and its codes are then held and read in two rounds at each condition below,",
             "every condition a separate ngspice run with the same mismatch seed and tt process. The runs simulate the",
             "macro with the drawn core's extraction in its four pairs. Every run of a die prints the mismatch",
             f"parameters ({', '.join(DRAWN)}) that ngspice drew for {DEVICES_A_PAIR} devices of each pair, and the",
             "table is refused unless they are identical in all its runs. The repeat at 27 C and 1.2 V must read the",
             "trim's kept offsets within the agreement of a read's rounds.", ""]
    if timing:
        lines += [f"The runs took {timing['wall'] / 60:.0f} minutes of wall time and {timing['cpu'] / 60:.0f} CPU "
                  f"minutes at {timing['jobs']} {'die' if timing['jobs'] == 1 else 'dice'} at once.", ""]
    lines += table(["Die", "Trimmed, largest (mV)", "Repeat, largest change (mV)", f"At {cold} (mV)",
                    f"At {hot} (mV)", "Analysis CPU, held and trim (s)"], dice)
    lines += [""]
    if failures:
        lines += ["Failed dice:", "", *[f"{index}. {text}" for index, text in enumerate(failures, 1)], ""]
    lines += ["Channels", "--------", "", "Offsets in mV, each the mean of the read's two rounds.", ""]
    lines += table(["Die", "Channel", "Code", "Untrimmed", "Trimmed", *[f"At {label}" for label in HELD]], channels)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m eskewsampler.drift")
    parser.add_argument("--dice", type=int, default=2, help="mismatch dice beside the nominal one, seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=2, help="dice at once, one ngspice thread each")
    parser.add_argument("--records", action="store_true", help="rewrite the table from the runs kept in build/trim-drift")
    parser.add_argument("--results", type=Path, default=RESULTS, help="folder of the table")
    arguments = parser.parse_args(argv[1:])
    if arguments.dice < 0 or not 1 <= arguments.jobs <= 4:
        parser.error("--dice takes 0 or more and --jobs 1 to 4")
    seeds = [None] + list(range(1, arguments.dice + 1))
    made_by = "make trim-drift" + (f" DRIFT_DICE={arguments.dice}" if arguments.dice != 2 else "") + \
        (" RECORDS=1" if arguments.records else "")
    timing_path = BUILD / "timing.json"

    def work(seed):
        kept = die_folder(seed) / "drift.json"
        if arguments.records:
            if not kept.is_file():
                raise DriftError(f"{kept} is missing: no run of {die_name(seed)} is kept")
            result = json.loads(kept.read_text())
        else:
            result = trim_die(seed, devices())
            kept.write_text(json.dumps(result, indent=1) + "\n")
        result["moved"] = check(result)
        return result

    started = time.time()
    results = {}
    with ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {seed: pool.submit(work, seed) for seed in seeds}
        for seed, future in futures.items():
            try:
                results[seed] = future.result()
            except (DriftError, TesterError, TrimError, SessionError, handrun.RunError, OSError, ValueError) as error:
                print(f"{die_name(seed)}: {error}", file=sys.stderr)
                results[seed] = error
    if arguments.records:
        timing = json.loads(timing_path.read_text()) if timing_path.is_file() else None
    else:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        timing = {"wall": time.time() - started, "cpu": usage.ru_utime + usage.ru_stime, "jobs": arguments.jobs}
        BUILD.mkdir(parents=True, exist_ok=True)
        timing_path.write_text(json.dumps(timing) + "\n")

    path = arguments.results / "trim-drift.rst"
    write_table(results, made_by, timing, path)
    for seed, result in results.items():
        if not isinstance(result, Exception):
            print(f"{die_name(seed)}: " + ", ".join(
                f"{label} {min(run['offsets_mv']):+.3f} to {max(run['offsets_mv']):+.3f} mV"
                for label, run in result["runs"].items()))
    print(f"drift: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 1 if any(isinstance(result, Exception) for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
