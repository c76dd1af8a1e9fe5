# Wire capacitance of each channel's P and N halves
import re
import sys

source = sys.argv[1]
limit = 2.0
pairs = [("hp", "hn"), ("sp", "sn"), ("outp", "outn"), ("xsfp_drain", "xsfn_drain")]
units = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}

# Sum every capacitor on each node of the flat extraction
print(f"halves: reading {source}")
totals = {}
with open(source) as handle:
    for line in handle:
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        match = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)[fF]?", words[3])
        if match is None:
            sys.exit(f"halves: unparsed capacitor line: {line.strip()}")
        value = float(match.group(1)) * units[match.group(2)]
        for node in words[1:3]:
            totals[node.lower()] = totals.get(node.lower(), 0.0) + value
if not totals:
    sys.exit("halves: the extraction holds no capacitor")


def node(channel, name):
    # ports carry the channel letter at the end, inner nets the channel's instance as a prefix
    for candidate in (f"x{channel}_{name}", f"{name}{channel[-1]}"):
        if candidate in totals:
            return totals[candidate]
    sys.exit(f"halves: the extraction holds no {name} of {channel}")


# Compare each P net with its N partner
worst = 0.0
for channel in ("cha", "chb"):
    for p, n in pairs:
        cp, cn = node(channel, p), node(channel, n)
        spread = 200.0 * abs(cp - cn) / (cp + cn)
        worst = max(worst, spread)
        print(f"{channel[-1].upper()} {p.upper()} {cp * 1e15:.2f} fF, {n.upper()} {cn * 1e15:.2f} fF, differ by {spread:.2f} %")
    print(f"{channel[-1].upper()} S {node(channel, 's') * 1e15:.2f} fF")
print(f"halves: worst P/N difference {worst:.2f} % against {limit:.0f} %")
sys.exit(0 if worst <= limit else 1)
