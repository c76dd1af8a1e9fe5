"""Parallel fingers of the extracted core, merged

Magic writes every finger of a multi-finger transistor as a device of its own, so the drawn core
extracts to about five times the schematic's devices, and each one costs a full model evaluation
at every Newton step of the whole-circuit benches. Fingers that share their gate, bulk, model,
length and width and join the same two diffusion nets are one transistor, and are written back as
one device:

- Short fingers (L under 1 um: switches, followers, the driver) become m copies of their average
  finger. This is the extraction exactly, because the kit's outer fringe capacitance is divided
  by ng and a device of ng fingers would lose a fifth of its gate capacitance. The mismatch draw
  is shared, with the sigma of the whole area, as for a schematic device.
- Long fingers (the DAC's units and the bias's current sources) become one device of ng fingers
  with their widths summed. A shared draw would give their narrow fingers the width mismatch of
  one finger, and their static gates do not feel the fringe.

Junction areas and perimeters are summed in both cases, drain and source taken the right way
round. Transistors whose four terminals are one net carry no current and no charge, and are
dropped. Capacitors, resistors and every wire capacitance pass through unchanged.

Run as `python3 layout/parallel.py EXTRACTED MERGED`.
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
LONG = 1e-6
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(ValueError):
    """Raised when the extracted netlist has a line that this script cannot read."""


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def joined(lines):
    """Lines with SPICE continuations joined."""
    result = []
    for line in lines:
        if line.startswith("+") and result:
            result[-1] += " " + line[1:].strip()
        else:
            result.append(line.rstrip("\n"))
    return result


def merge(lines):
    """The netlist's lines with parallel fingers merged; returns lines and the counts before and after."""
    output, devices = [], OrderedDict()
    slot = None
    before = dropped = 0
    for line in joined(lines):
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS:
            before += 1
            drain, gate, source, bulk, model = fields[1:6]
            parameters = {}
            for field in fields[6:]:
                name, sign, text = field.partition("=")
                if not sign:
                    raise MergeError(f"cannot read the parameter {field!r} of {fields[0]}")
                parameters[name.lower()] = text
            if "w" not in parameters or "l" not in parameters:
                raise MergeError(f"{fields[0]} has no w or l")
            if len({drain, gate, source, bulk}) == 1:
                dropped += 1
                continue

            # Fingers with the same gate, bulk, model and length join one key, either way round
            long = value(parameters["l"]) >= LONG
            key = (tuple(sorted((drain, source))), gate, bulk, model, parameters["l"],
                   None if long else parameters["w"],
                   tuple(sorted((name, text) for name, text in parameters.items()
                                if name not in SUMMED + ("ng", "m"))))
            if key not in devices:
                if slot is None:
                    slot = len(output)
                    output.append(None)
                devices[key] = {"name": fields[0], "nodes": (drain, gate, source, bulk), "model": model, "long": long,
                                "parameters": parameters, "sums": {name: 0.0 for name in SUMMED}, "fingers": 0}
            device = devices[key]
            if parameters.get("m", "1") not in ("1", "1.0"):
                raise MergeError(f"{fields[0]} has m={parameters['m']}, which this script does not merge")
            # A finger drawn the other way round brings its drain area to the merged source
            swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if drain != device["nodes"][0] else {}
            for name in SUMMED:
                if name in parameters:
                    device["sums"][swap.get(name, name)] += value(parameters[name])
            device["fingers"] += int(value(parameters.get("ng", "1")))
        else:
            output.append(line)

    # Write the merged transistors where the first one stood
    merged = []
    for device in devices.values():
        drain, gate, source, bulk = device["nodes"]
        fields = [device["name"], drain, gate, source, bulk, device["model"]]
        count = device["fingers"]
        for name, text in device["parameters"].items():
            if name == "w" and not device["long"]:
                fields.append(f"w={text}")
            elif name in SUMMED:
                share = 1 if device["long"] else count
                fields.append(f"{name}={device['sums'][name] / share:.6g}")
            elif name not in ("ng", "m"):
                fields.append(f"{name}={text}")
        fields.append(f"ng={count}" if device["long"] else f"m={count}")
        merged.append(" ".join(fields))
    if slot is None:
        raise MergeError("the netlist holds no transistor")
    output[slot:slot + 1] = merged
    return output, before, len(merged), dropped


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        output, before, after, dropped = merge(lines)
    except (OSError, MergeError) as error:
        print(f"parallel: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(output) + "\n")
    print(f"parallel: {before} extracted transistors, {after} after merging fingers, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
