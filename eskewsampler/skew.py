"""Sampling skew from device shifts"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

# Devices of the cell under test (esk_drv) and of its channel (esk_ch), grouped by what they do
GROUPS = [
    ("token flip-flop and NOR", "esk_drv",
     ["XMTG1N", "XMTG1P", "XMTMBN", "XMTMBP", "XMTMKN", "XMTMKP", "XMTG2N", "XMTG2P", "XMTN", "XMTP",
      "XMTKN", "XMTKP", "XMCLR", "XMNOR1", "XMNOR2", "XMNOR3", "XMNOR4", "XMNORR", "XMNORP"]),
    ("master latch and its gate (DMB, DM)", "esk_drv",
     ["XMTG3N", "XMTG3P", "XMDMN", "XMDMP", "XMDMKN", "XMDMKP", "XMDMR", "XMDMRN"]),
    ("slave gate and keeper (DS)", "esk_drv", ["XMTG4N", "XMTG4P", "XMDSKN", "XMDSKP"]),
    ("switch driver inverters (SB, S)", "esk_drv", ["XMAN", "XMAP", "XMBN", "XMBP", "XMBRP", "XMBRN"]),
    ("sampling switches", "esk_ch", ["XMSP", "XMSN"]),
    ("hold capacitors", "esk_ch", ["XCP", "XCN"]),
]
NETLISTS = {"esk_drv": ROOT / "build/netlist/esk_drv.spice", "esk_ch": ROOT / "spice/esk_ch.spice"}
BENCH_INSTANCES = {"xdut": "esk_drv", "xch": "esk_ch"}

# Steps that the testbench takes, in the units of each parameter
STEPS = {"delvto": 0.01, "length": 5e-9, "factuo": 0.01, "scale": 0.01}
MOS_PARAMETERS = ["delvto", "length", "factuo"]
THRESHOLD_ONLY = {"XMTG1N", "XMTG1P", "XMTMBN", "XMTMBP", "XMTMKN", "XMTMKP", "XMTG2N", "XMTG2P", "XMTN", "XMTP",
                  "XMTKN", "XMTKP", "XMCLR"}

# The 99th percentile of chi-square with 7 degrees of freedom is 18.48, so the RMS over eight channels
# with their mean removed stays below 1.52 sigma in 99 % of dice.
EIGHT_CHANNEL_RMS_99 = math.sqrt(18.475 / 8)
SKEW_LIMIT_PS = 2.0
DRIVER_BUDGET_PS = 1.0
SWITCH_BUDGET_PS = 0.6
CHANNEL_GROUPS = {"sampling switches", "hold capacitors"}

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class SkewError(Exception):
    pass


def si_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not match:
        raise SkewError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SI[match.group(2)]


def kit_mismatch(models=KIT_MODELS):
    """The kit's mismatch constants for the lv MOS and cap_cmim."""
    constants = {}
    text = (models / "sg13g2_moslv_mismatch.lib").read_text()
    for device in ("nmos", "pmos"):
        for name in ("delvto", "factuo", "dl"):
            match = re.search(rf"(?m)^\.param\s+sg13g2_lv_{device}_{name}_mm\s*=\s*([-+0-9.eE]+)", text)
            if not match:
                raise SkewError(f"the kit's mismatch library has no sg13g2_lv_{device}_{name}_mm")
            constants[(device, name)] = float(match.group(1))
    text = (models / "capacitors_mod_mismatch.lib").read_text()
    match = re.search(r"cap_carea_mm='agauss\(1,\s*([-+0-9.eE]+)", text)
    if not match:
        raise SkewError("the kit's capacitor mismatch library has no cap_carea_mm")
    constants[("cmim", "area")] = float(match.group(1))
    return constants


def device_sizes(cell, text):
    """Model, W, L and m of every MOS and cap_cmim instance in one subcircuit's netlist."""
    sizes = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        model = next((field for field in fields if field in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim")), None)
        if model is None:
            continue
        parameters = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        if "w" not in parameters or "l" not in parameters:
            raise SkewError(f"{cell}: {fields[0]} has no w or l")
        sizes[fields[0].upper()] = (model, si_value(parameters["w"]), si_value(parameters["l"]),
                                    int(parameters.get("m", "1")))
    return sizes


def sigmas(model, width, length, count, constants):
    """One-sigma mismatch of each stepped parameter, as the kit's wrappers draw it."""
    area = count * width * length * 1e12
    if model == "cap_cmim":
        return {"scale": constants[("cmim", "area")] / math.sqrt(width * length * 1e12)}
    device = "nmos" if model.endswith("nmos") else "pmos"
    return {
        "delvto": constants[(device, "delvto")] / math.sqrt(area),
        "length": constants[(device, "dl")],
        "factuo": constants[(device, "factuo")] / math.sqrt(area),
    }


def read_log(text):
    """Nominal figures and each shift's change of the sampling instant from a testbench log."""
    if "skew_sensitivity: done" not in text:
        raise SkewError("the log does not end with the testbench's done line")
    nominal = {}
    for name in ("delay_ps", "fall_ps", "slope1_mv_ps", "slope2_mv_ps"):
        match = re.search(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", text)
        if not match:
            raise SkewError(f"the log has no nominal {name}")
        nominal[name] = float(match.group(1))
    shifts = {}
    for line in text.splitlines():
        if not line.startswith("shift "):
            continue
        match = re.fullmatch(r"shift (\S+) (\S+) dt_ps (\S+) ds_ps (\S+) dck_ps (\S+) doffset_mv (\S+)\s*", line)
        if not match:
            raise SkewError(f"cannot read the line {line!r}")
        path, parameter = match.group(1), match.group(2)
        try:
            values = [float(match.group(index)) for index in (3, 4, 5, 6)]
        except ValueError as error:
            raise SkewError(f"cannot read the line {line!r}") from error
        parts = path.split(".")
        if parts[0] not in BENCH_INSTANCES or len(parts) < 2 or parameter not in STEPS:
            raise SkewError(f"unknown device or parameter in {line!r}")
        key = (BENCH_INSTANCES[parts[0]], parts[1].upper(), parameter)
        if key in shifts:
            raise SkewError(f"{path} {parameter} is stepped twice")
        shifts[key] = dict(zip(("dt_ps", "ds_ps", "dck_ps", "doffset_mv"), values))
    return nominal, shifts


def skew_budget(shifts, sizes, constants):
    """Each device's and each group's one-sigma share of a channel's sampling instant, in ps."""
    devices = []
    for group, cell, names in GROUPS:
        for name in names:
            if name not in sizes[cell]:
                raise SkewError(f"{cell} has no device {name}")
            model, width, length, count = sizes[cell][name]
            if model == "cap_cmim":
                parameters = ["scale"]
            elif name in THRESHOLD_ONLY:
                parameters = ["delvto"]
            else:
                parameters = MOS_PARAMETERS
            sigma = sigmas(model, width, length, count, constants)
            terms = {}
            for parameter in parameters:
                if (cell, name, parameter) not in shifts:
                    raise SkewError(f"the log has no {parameter} step of {cell} {name}")
                slope = shifts[(cell, name, parameter)]["dt_ps"] / STEPS[parameter]
                terms[parameter] = (slope, sigma[parameter], slope * sigma[parameter])
            share = math.sqrt(sum(term[2] ** 2 for term in terms.values()))
            devices.append({"group": group, "cell": cell, "name": name, "model": model, "w": width,
                            "l": length, "terms": terms, "share": share})
    groups = []
    for group, _, _ in GROUPS:
        members = [device for device in devices if device["group"] == group]
        share = math.sqrt(sum(device["share"] ** 2 for device in members))
        largest = max(members, key=lambda device: device["share"])
        groups.append({"group": group, "share": share, "largest": largest["name"] if share > 0 else "-"})
    total = math.sqrt(sum(group["share"] ** 2 for group in groups))
    return devices, groups, total


def table(header, rows):
    """A reStructuredText simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return lines + [rule]


def corner_section(corner, nominal, devices, groups, total, clock_moved):
    lines = [corner, "-" * len(corner), ""]
    lines.append(f"CK to S {nominal['delay_ps']:.1f} ps, S fall 90-10 {nominal['fall_ps']:.1f} ps, "
                 f"tracked slope {abs(nominal['slope1_mv_ps']):.3f} mV/ps at the hold nodes.")
    lines.append("")
    rows = []
    for device in devices:
        if device["share"] < 0.01:
            continue
        terms = device["terms"]
        if device["model"] == "cap_cmim":
            rows.append([device["name"], f"{device['w'] * 1e6:g}/{device['l'] * 1e6:g}", "", "", "", "", "", "",
                         f"{terms['scale'][0] / 100:.3f} ps/%, sigma {terms['scale'][1] * 100:.3f} %",
                         f"{device['share']:.3f}"])
            continue
        length = [f"{terms['length'][0] * 1e-9:.3f}", f"{terms['length'][1] * 1e9:.1f}"] if "length" in terms else ["", ""]
        mobility = [f"{terms['factuo'][0] / 100:.3f}", f"{terms['factuo'][1] * 100:.3f}"] if "factuo" in terms else ["", ""]
        rows.append([device["name"], f"{device['w'] * 1e6:g}/{device['l'] * 1e6:g}",
                     f"{terms['delvto'][0] * 1e-3:.4f}", f"{terms['delvto'][1] * 1e3:.2f}",
                     *length, *mobility, "", f"{device['share']:.3f}"])
    lines += table(["Device", "W/L (um)", "ps/mV", "sigma Vth (mV)", "ps/nm", "sigma L (nm)", "ps/%",
                    "sigma uo (%)", "other", "share (ps)"], rows)
    lines.append("")
    rows = [[group["group"], group["largest"], f"{group['share']:.3f}", f"{100 * group['share'] ** 2 / total ** 2:.0f}"]
            for group in groups]
    rows.append(["RMS sum (one channel's sigma)", "", f"{total:.3f}", "100"])
    lines += table(["Group", "Largest device", "share (ps)", "of variance (%)"], rows)
    lines.append("")
    driver = math.sqrt(sum(group["share"] ** 2 for group in groups if group["group"] not in CHANNEL_GROUPS))
    channel = math.sqrt(sum(group["share"] ** 2 for group in groups if group["group"] in CHANNEL_GROUPS))
    lines.append(f"The driver's groups give {driver:.2f} ps against their budget line of {DRIVER_BUDGET_PS:.1f} ps, and "
                 f"the switches and hold capacitors {channel:.2f} ps against {SWITCH_BUDGET_PS:.1f} ps. No step moved "
                 f"the shared CK edge by more than {clock_moved:.3f} ps.")
    lines.append("")
    expected = total * math.sqrt(7 / 8)
    worst = total * EIGHT_CHANNEL_RMS_99
    lines.append(f"The RMS over the eight channels of one die is {expected:.2f} ps in the mean and at most "
                 f"{worst:.2f} ps in 99 % of dice, against half the specification's limit, "
                 f"{SKEW_LIMIT_PS / 2:.1f} ps.")
    lines.append("")
    return lines, worst


def main(argv):
    runs = []
    for argument in argv[1:]:
        corner, _, log = argument.partition("=")
        if not log:
            print(f"skew: expected CORNER=LOG, got {argument!r}", file=sys.stderr)
            return 2
        runs.append((corner, Path(log)))
    if not runs:
        print("skew: no logs given", file=sys.stderr)
        return 2
    try:
        constants = kit_mismatch()
        sizes = {cell: device_sizes(cell, path.read_text()) for cell, path in NETLISTS.items()}
        lines = ["Sampling skew sensitivity", "=========================", "",
                 "Written by `make skew-sensitivity` from benches/blocks/skew_sensitivity.sp (schematic). One",
                 "driver cell and its channel sample a 375 MHz differential tone near its zero crossing, twice,",
                 "on opposite slopes. Each MOS of the cell and both sampling switches take, one at a time, the",
                 "kit's mismatch parameters as steps (threshold, drawn length, mobility), and each hold",
                 "capacitor a scale step. The change of the held samples over the tracked slope gives the",
                 "change of the sampling instant. Each share is that sensitivity times the kit's own sigma for",
                 "the device's W and L, and the shares add as RMS. Devices whose share is under 0.01 ps are",
                 "left out of the device tables but counted in their group. The token flip-flop's devices take",
                 "the threshold step alone, and the kit's width term (4 nm) is not stepped. ps/% is per percent",
                 "of mobility or capacitance.", ""]
        for corner, log in runs:
            print(f"skew: reading {corner} from {log}", file=sys.stderr)
            nominal, shifts = read_log(log.read_text())
            devices, groups, total = skew_budget(shifts, sizes, constants)
            clock_moved = max(abs(shift["dck_ps"]) for shift in shifts.values())
            section, worst = corner_section(corner, nominal, devices, groups, total, clock_moved)
            lines += section
            print(f"skew: {corner} sigma {total:.3f} ps a channel, 99 % of dice below {worst:.3f} ps RMS",
                  file=sys.stderr)
    except (SkewError, OSError) as error:
        print(f"skew: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines).rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
