"""Mismatch records of trimmed offset and skew

Run as `python3 -m eskewsampler.records CORNER [--samples N] [--seed S] [--jobs J] [--records]`. The trim
bench runs once a mismatch sample through `signoff sim`, into build/skew-records/CORNER, and the table goes
to doc/results/skew-records-CORNER.rst with its histograms in doc/.
"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import histogram
from .handrun import CONFIG, LIMITS, ROOT
from .record import CHANNELS

BUILD = ROOT / "build/skew-records"
RESULTS = ROOT / "doc/results"
PICTURES = ROOT / "doc"
SAMPLES = {"tt": 30, "ss_cold": 8, "ff_hot": 8}
SEED = 1
WIDTH = 110

# What the trim bench prints for a finished sample
FIGURES = ["offset_untrimmed_mv", "offset_trimmed_mv", "lsb_min_mv", "lsb_max_mv", "range_min_mv", "skew_rms_ps",
           "skew_max_ps"]
CHANNEL_LINES = {"skew_ps": "trim skew (ps)", "offsets_mv": "trim offsets (mV)", "untrimmed_mv": "trim untrimmed (mV)"}
FAILURE = "trim: "


class RecordError(Exception):
    """Raised for a run whose output is missing or cannot be read."""


@dataclass
class Sample:
    number: int
    figures: dict
    channels: dict
    failure: str = None
    unjudged: bool = False

    @property
    def finished(self):
        return self.failure is None

    def largest_skew(self):
        """Channel and signed skew of the channel farthest from the mean instant."""
        skew = self.channels["skew_ps"]
        channel = max(range(CHANNELS), key=lambda index: abs(skew[index]))
        return channel, skew[channel]


def trim_rows():
    """The specification's rows that judge a trim figure, from the locked limits."""
    with open(LIMITS, "rb") as handle:
        return [row for row in tomllib.load(handle)["spec"] if row.get("figure", "").startswith("trim.")]


def limit(figure):
    """The specification's max for a trim figure."""
    rows = [row for row in trim_rows() if row["figure"] == f"trim.{figure}" and "max" in row]
    if len(rows) != 1:
        raise RecordError(f"{LIMITS.name} gives {len(rows)} rows with a max for trim.{figure}, one expected")
    return float(rows[0]["max"])


def sample_numbers(seed, samples):
    """The sample numbers that signoff gives the mismatch runs of a seed."""
    return [abs(seed) % 100_000 * 10_000 + index + 1 for index in range(samples)]


def number(text, name):
    try:
        return float(text)
    except ValueError:
        raise RecordError(f"{name}: {text!r} is not a number") from None


def read_log(text, sample):
    """A sample from its command log: figures and channel lists, or the reason it failed.

    A figure or channel line that is printed but cannot be read is refused, because a change of the
    bench's output must not pass as a failed die.
    """
    figures, channels, failures = {}, {}, []
    for line in text.splitlines():
        line = line.rstrip()
        match = re.fullmatch(r"(\w+)\s*=\s*(.*)", line)
        if match and match[1] in FIGURES:
            if match[1] in figures:
                raise RecordError(f"sample {sample} prints {match[1]} twice")
            figures[match[1]] = number(match[2].strip(), match[1])
        for key, label in CHANNEL_LINES.items():
            if line.startswith(label + ":"):
                if key in channels:
                    raise RecordError(f"sample {sample} prints '{label}' twice")
                words = line[len(label) + 1:].split()
                if len(words) != CHANNELS:
                    raise RecordError(f"sample {sample}: '{label}' lists {len(words)} channels, not {CHANNELS}")
                channels[key] = [number(word, label) for word in words]
        if line.startswith(FAILURE):
            failures.append(line[len(FAILURE):])

    # Name the first reason found, in the order a run can fail
    missing = [name for name in FIGURES if name not in figures] + \
              [f"'{label}'" for key, label in CHANNEL_LINES.items() if key not in channels]
    unusable = [name for name, value in figures.items() if not math.isfinite(value)] + \
               [f"'{label}'" for key, label in CHANNEL_LINES.items() if key in channels
                and not all(map(math.isfinite, channels[key]))]
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    failure = None
    if failures:
        failure = failures[0]
    elif any(line.startswith("Traceback") for line in lines):
        failure = f"the bench crashed: {lines[-1]}"
    elif not lines:
        failure = "the log is empty"
    elif missing:
        failure = f"no {', '.join(missing)} (the log ends with '{lines[-1][:80]}')"
    elif unusable:
        failure = f"{', '.join(unusable)} not a number"
    return Sample(sample, figures, channels, failure)


def read_run(folder, corner, samples, seed):
    """Every sample of a signoff run, in order; refused if a sample's log is missing or garbled."""
    trim = Path(folder) / "spec" / "trim"
    if not trim.is_dir():
        raise RecordError(f"{trim} does not exist: no trim run was made there")
    expected = {f"{corner}_sample_{sample}": sample for sample in sample_numbers(seed, samples)}
    stray = sorted(path.name for path in trim.iterdir() if path.name not in expected)
    if stray:
        raise RecordError(f"{trim} holds {stray[0]}, which is not one of the {samples} samples of seed {seed} at {corner}")
    accepted = signoff_values(Path(folder) / "spec" / "values.csv")
    record = []
    for name, sample in expected.items():
        log = trim / name / "command.log"
        if not log.is_file():
            raise RecordError(f"{log} is missing: the run has no output for sample {sample}")
        try:
            record.append(read_log(log.read_text(errors="replace"), sample))
        except RecordError as error:
            raise RecordError(f"{log}: {error}") from None

    # Keep the printed figures of finished samples when signoff judged no sample of the run, which it
    # does for a row whose samples did not all finish
    rows = [row["name"] for row in trim_rows()]
    judged = any((name, f"{corner} sample {sample}") in accepted for name in rows for sample in expected.values())
    for (name, sample), entry in zip(expected.items(), record):
        if not entry.finished:
            continue
        if judged:
            check_accepted(entry, accepted, f"{corner} sample {sample}", trim / name / "command.log")
        else:
            entry.unjudged = True
    return record


def signoff_values(path):
    """{(row, where): value} of the figures that signoff accepted, from its values.csv."""
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise RecordError(f"{path} is missing: the signoff run did not finish") from None
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise RecordError(f"{path} does not start with signoff's header")
    values = {}
    for line in lines[1:]:
        cells = line.split(",")
        if len(cells) < 3:
            raise RecordError(f"{path}: cannot read the line {line!r}")
        values[cells[0], cells[1]] = number(cells[2], f"{path.name} {cells[0]}")
    return values


def check_accepted(sample, accepted, where, log):
    """Mark a finished sample failed when signoff took none of its figures, and refuse one it read otherwise.

    signoff voids a run whose output holds a simulator error or whose command never read the netlist,
    although the bench printed every figure.
    """
    rows = {row["name"]: row["figure"].split(".", 1)[1] for row in trim_rows()}
    taken = {name: accepted[name, where] for name in rows if (name, where) in accepted}
    if not taken:
        sample.failure = f"signoff took none of its figures (see {shown(log.parent)})"
        return
    for name, value in taken.items():
        printed = sample.figures[rows[name]]
        if not math.isclose(value, printed, rel_tol=1e-9, abs_tol=1e-12):
            raise RecordError(f"{log}: {rows[name]} = {printed}, but signoff took {value} for {name}")


def statistics(values, signed=False):
    """Mean, sigma and the value of largest magnitude, as table cells."""
    if not values:
        return ["", "", ""]
    sigma = f"{np.std(values, ddof=1):.3f}" if len(values) > 1 else ""
    form = "+.3f" if signed else ".3f"
    return [f"{np.mean(values):{form}}", sigma, f"{max(values, key=abs):{form}}"]


def table(header, rows):
    """A reStructuredText simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def judge(sample, offset_limit, skew_limit):
    """Whether a finished sample meets the offset row and the skew row."""
    return sample.figures["offset_trimmed_mv"] <= offset_limit, sample.figures["skew_rms_ps"] <= skew_limit


def sample_rows(record, offset_limit, skew_limit):
    """The per-sample table and the failures it numbers."""
    rows, failures = [], []
    for sample in record:
        figures = sample.figures
        cells = [f"{figures[name]:.3f}" if name in figures else "" for name in ("offset_trimmed_mv", "offset_untrimmed_mv",
                                                                               "skew_rms_ps")]
        if sample.finished:
            channel, skew = sample.largest_skew()
            cells += [f"{skew:+.3f}", str(channel), f"{figures['lsb_min_mv']:.3f} to {figures['lsb_max_mv']:.3f}"]
            offset, rms = judge(sample, offset_limit, skew_limit)
            result = "met" if offset and rms else "missed " + " and ".join(
                name for name, met in (("offset", offset), ("skew", rms)) if not met)
            if sample.unjudged:
                result += ", printed"
        else:
            failures.append(f"sample {sample.number}: {sample.failure}")
            cells += ["", "", ""]
            result = f"failed ({len(failures)})"
        rows.append([str(sample.number), *cells, result])
    return rows, failures


def untrimmed_spread(record):
    """Mean and sigma of the untrimmed offset over every channel of the finished samples, the smallest
    trim range of any of them, and the range's cover in sigma, (range - |mean|) / sigma; None without
    two channels."""
    finished = [sample for sample in record if sample.finished]
    values = [value for sample in finished for value in sample.channels["untrimmed_mv"]]
    if len(values) < 2:
        return None
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    reach = min(sample.figures["range_min_mv"] for sample in finished)
    cover = (reach - abs(mean)) / sigma if sigma > 0 else math.inf
    return mean, sigma, reach, cover


def distribution_rows(record, offset_limit, skew_limit):
    """Mean, sigma, largest and how many samples meet each row, failed samples counted as missing."""
    finished = [sample for sample in record if sample.finished]
    count = len(record)
    judged = [judge(sample, offset_limit, skew_limit) for sample in finished]

    def meeting(index):
        return f"{sum(met[index] for met in judged)} of {count}"

    def column(name):
        return [sample.figures[name] for sample in finished]

    every_offset = [value for sample in finished for value in sample.channels["offsets_mv"]]
    every_untrimmed = [value for sample in finished for value in sample.channels["untrimmed_mv"]]
    every_skew = [value for sample in finished for value in sample.channels["skew_ps"]]
    largest_skew = [abs(sample.largest_skew()[1]) for sample in finished]
    return [
        ["Trimmed offset, largest channel (mV)", *statistics(column("offset_trimmed_mv")), f"at most {offset_limit:g}",
         meeting(0)],
        ["Untrimmed offset, largest channel (mV)", *statistics(column("offset_untrimmed_mv")), "printed", ""],
        ["Skew RMS (ps)", *statistics(column("skew_rms_ps")), f"at most {skew_limit:g}", meeting(1)],
        ["Skew, largest channel (ps)", *statistics(largest_skew), "", ""],
        ["Trimmed offset of every channel (mV)", *statistics(every_offset, signed=True), "", ""],
        ["Untrimmed offset of every channel (mV)", *statistics(every_untrimmed, signed=True), "printed", ""],
        ["Skew of every channel (ps)", *statistics(every_skew, signed=True), "", ""],
        ["Both rows", "", "", "", "", f"{sum(all(met) for met in judged)} of {count}"],
    ]


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def draw(record, corner, pictures, offset_limit, skew_limit):
    """The two histograms of a record; returns their paths."""
    finished = [sample for sample in record if sample.finished]
    failed = len(record) - len(finished)
    dice = f"{len(finished)} dice" + (f", {failed} failed not drawn" if failed else "")
    skew_path = Path(pictures) / f"skew-records-{corner}-skew.png"
    offset_path = Path(pictures) / f"skew-records-{corner}-offset.png"
    histogram.picture(skew_path, [
        histogram.Panel(f"Skew RMS of each die, {corner}", "RMS skew (ps)",
                        [sample.figures["skew_rms_ps"] for sample in finished], [skew_limit],
                        note=f"{dice}, limit {skew_limit:g} ps"),
        histogram.Panel(f"Skew of every channel, {corner}", "skew from the die's mean instant (ps)",
                        [value for sample in finished for value in sample.channels["skew_ps"]], symmetric=True,
                        note=f"{CHANNELS * len(finished)} channels of {dice}"),
    ])
    histogram.picture(offset_path, [
        histogram.Panel(f"Trimmed offset of every channel, {corner}", "offset after trim (mV)",
                        [value for sample in finished for value in sample.channels["offsets_mv"]],
                        [-offset_limit, offset_limit], symmetric=True, bins=48,
                        note=f"{CHANNELS * len(finished)} channels of {dice}"),
    ])
    return skew_path, offset_path


def write_record(record, corner, run, made_by, results=RESULTS, pictures=PICTURES):
    """The table and histograms of a record; returns the table's path and whether every sample met both rows."""
    offset_limit, skew_limit = limit("offset_trimmed_mv"), limit("skew_rms_ps")
    results, pictures = Path(results), Path(pictures)
    results.mkdir(parents=True, exist_ok=True)
    pictures.mkdir(parents=True, exist_ok=True)
    skew_path, offset_path = draw(record, corner, pictures, offset_limit, skew_limit)
    rows, failures = sample_rows(record, offset_limit, skew_limit)
    numbers = [sample.number for sample in record]

    title = f"Mismatch record of trimmed offset and skew at {corner}"
    caption = (f"Written by `{made_by}` (eskewsampler.records) from `{run['command']}`, run on revision "
               f"{run['revision']}: {len(record)} mismatch samples ({numbers[0]} to {numbers[-1]}), one trim bench "
               "transient a die. The figures come from the macro with the drawn core's extraction in its four pairs "
               "(the trim bench refuses any other netlist) and the receiver, bias, token repair and reset release as "
               f"schematics, simulator options {run['options']}. The histograms {shown(skew_path)} (skew RMS of each "
               f"die and skew of every channel) and {shown(offset_path)} (trimmed offset of every channel) are drawn "
               "by the same command. The skew of a channel is its sampling instant's deviation from the mean of its "
               "die's eight. A failed sample stays in the table with its reason and counts as missing both rows.")
    lines = [title, "=" * len(title), "", textwrap.fill(caption, WIDTH, break_on_hyphens=False, break_long_words=False)]
    if run.get("cpu"):
        lines += ["", f"The run took {run['wall'] / 60:.0f} minutes of wall time and {run['cpu'] / 60:.0f} CPU minutes "
                  f"({run['cpu'] / 60 / len(record):.1f} a sample) at {run['jobs']} samples at once."]
    lines += ["", *table(["Sample", "Trimmed offset, largest (mV)", "Untrimmed offset, largest (mV)", "Skew RMS (ps)",
                          "Skew, largest channel (ps)", "Channel", "LSB range (mV)", "Result"], rows), ""]
    if failures:
        lines += ["Failed samples:", "", *[f"{index}. {text}" for index, text in enumerate(failures, 1)], ""]
    if any(sample.unjudged for sample in record):
        lines += [textwrap.fill("signoff judged no sample of this run, because not every sample finished, so the "
                                "samples marked printed give the figures that the trim bench printed for them.", WIDTH),
                  ""]
    finished = sum(sample.finished for sample in record)
    lines += ["Distribution", "------------", "",
              textwrap.fill(f"Mean, sigma and largest are over the {finished} samples that finished, and the samples "
                            f"meeting a row are counted out of all {len(record)}. The largest is the value of largest "
                            "magnitude, and the sigma is the sample standard deviation.", WIDTH), "",
              *table(["Figure", "Mean", "Sigma", "Largest", "Specification's row", "Samples meeting"],
                     distribution_rows(record, offset_limit, skew_limit)), ""]
    spread = untrimmed_spread(record)
    lines += ["Trim range", "----------", "",
              textwrap.fill("The untrimmed offset's mean and sigma are taken over every channel of the samples that "
                            "finished, with its sign, and the range is the smallest range_min_mv of those samples. The "
                            "cover is (range - |mean|) / sigma.", WIDTH), ""]
    if spread:
        mean, sigma, reach, cover = spread
        lines += [*table(["Channels", "Mean (mV)", "Sigma (mV)", "Range (mV)", "Cover (sigma)"],
                         [[str(CHANNELS * finished), f"{mean:+.3f}", f"{sigma:.3f}", f"{reach:.3f}", f"{cover:.2f}"]]), ""]
    else:
        lines += ["No two channels finished, so the cover is not given.", ""]
    for path in (skew_path, offset_path):
        lines += [f".. image:: {os.path.relpath(path, results)}", ""]
    path = results / f"skew-records-{corner}.rst"
    path.write_text("\n".join(lines))
    met = all(sample.finished and all(judge(sample, offset_limit, skew_limit)) for sample in record)
    return path, met


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def simulate(corner, samples, seed, jobs, folder):
    """The trim bench once a sample through signoff, its output kept in folder; returns what was run."""
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "trim", "--corner", corner, "--samples", str(samples),
               "--seed", str(seed), "--out", shown(folder), "-j", str(jobs)]
    print(f"records: {' '.join(command)}", flush=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    started, revised = time.time(), revision()

    # Keep signoff's own account beside the run, which it empties first
    with open(folder.parent / f"{folder.name}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            print(line, end="", flush=True)
            log.write(line)
        status = process.wait()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(CONFIG, "rb") as handle:
        options = tomllib.load(handle).get("spice", {}).get("options", "")
    run = {"command": " ".join(command), "corner": corner, "samples": samples, "seed": seed, "jobs": jobs,
           "revision": revised, "options": options, "status": status, "wall": time.time() - started,
           "cpu": usage.ru_utime + usage.ru_stime}
    (folder.parent / f"{folder.name}.json").write_text(json.dumps(run, indent=1) + "\n")
    print(f"records: signoff exited with {status} after {run['wall'] / 60:.0f} minutes, {run['cpu'] / 60:.0f} CPU minutes",
          flush=True)
    return run


def kept_run(corner, samples, seed, folder):
    """What was run into folder, as the run left it, checked against the samples and seed asked for."""
    kept = folder.parent / f"{folder.name}.json"
    if not kept.is_file():
        if samples is None or seed is None:
            raise RecordError(f"{kept} is missing: give --samples and --seed of the run in {folder}")
        command = (f"signoff sim {CONFIG.relative_to(ROOT)} trim --corner {corner} --samples {samples} --seed {seed} "
                   f"--out {shown(folder)}")
        return {"command": command, "corner": corner, "samples": samples, "seed": seed, "revision": "unknown",
                "options": "as configured"}
    run = json.loads(kept.read_text())
    for name, asked in (("corner", corner), ("samples", samples), ("seed", seed)):
        if asked is not None and run.get(name) != asked:
            raise RecordError(f"the run in {folder} has {name} {run.get(name)}, not {asked}")
    return run


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m eskewsampler.records")
    parser.add_argument("corner", choices=SAMPLES)
    parser.add_argument("--samples", type=int, help="mismatch samples (30 at tt, 8 at ss_cold and ff_hot)")
    parser.add_argument("--seed", type=int, help=f"signoff's seed (default {SEED})")
    parser.add_argument("--jobs", type=int, default=2, help="samples at once, one ngspice thread each")
    parser.add_argument("--records", action="store_true", help="rewrite the table from the run already made")
    parser.add_argument("--folder", type=Path, help="signoff's output (default build/skew-records/CORNER)")
    parser.add_argument("--results", type=Path, default=RESULTS, help="folder of the table")
    parser.add_argument("--pictures", type=Path, default=PICTURES, help="folder of the histograms")
    arguments = parser.parse_args(argv[1:])
    if arguments.jobs < 1 or (arguments.samples is not None and arguments.samples < 1):
        parser.error("--jobs and --samples take 1 or more")
    folder = (arguments.folder or BUILD / arguments.corner).resolve()
    made_by = f"make skew-records RECORD={arguments.corner}"

    try:
        if arguments.records:
            run = kept_run(arguments.corner, arguments.samples, arguments.seed, folder)
            made_by += " RECORDS=1"
        else:
            samples = arguments.samples or SAMPLES[arguments.corner]
            seed = SEED if arguments.seed is None else arguments.seed
            run = simulate(arguments.corner, samples, seed, arguments.jobs, folder)
            made_by += f" SAMPLES={samples}" if samples != SAMPLES[arguments.corner] else ""
            made_by += f" SEED={seed}" if seed != SEED else ""
        record = read_run(folder, arguments.corner, run["samples"], run["seed"])
        path, met = write_record(record, arguments.corner, run, made_by, arguments.results, arguments.pictures)
    except (RecordError, histogram.PictureError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    # Report each sample as the table has it, then the range's cover
    for sample in record:
        if sample.finished:
            print(f"sample {sample.number}: trimmed offset {sample.figures['offset_trimmed_mv']:.3f} mV, "
                  f"skew {sample.figures['skew_rms_ps']:.3f} ps RMS")
        else:
            print(f"sample {sample.number}: failed, {sample.failure}")
    spread = untrimmed_spread(record)
    if spread:
        print(f"records: untrimmed offset mean {spread[0]:+.3f} mV, sigma {spread[1]:.3f} mV, range {spread[2]:.3f} mV, "
              f"cover {spread[3]:.2f} sigma")
    else:
        print("records: fewer than two channels finished, no cover")
    print(f"records: wrote {shown(path)}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
