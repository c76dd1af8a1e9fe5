# Feed capacitance to each channel
import os
import re
import subprocess
import sys

import klayout.db as db

source, folder = os.path.abspath(sys.argv[1]), os.path.abspath(sys.argv[2])
feeds = ["INP", "INN", "CK", "CKB"]
os.makedirs(folder, exist_ok=True)

# Cut each feed at its entry, so that the halves to channels A and B become nets of their own
layout = db.Layout()
layout.read(source)
top = layout.cell("esk_pair")
metal3 = layout.find_layer(30, 0)
label3 = layout.layer(30, 25)
entries = {}
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text() and shape.text_string in feeds:
            entries[shape.text_string] = shape.text_pos
            top.shapes(index).erase(shape)
missing = [net for net in feeds if net not in entries]
if missing:
    sys.exit(f"feeds: no label for {missing}")
metal = db.Region(top.shapes(metal3))
for net, point in entries.items():
    x, y = point.x, point.y
    line = [polygon.bbox() for polygon in metal.merged().each() if polygon.bbox().contains(point)]
    if not line:
        sys.exit(f"feeds: no Metal3 line under the label of {net}")
    box = line[0]
    metal -= db.Region(db.Box(x - 300, y - 200, x + 300, y + 200))
    top.shapes(label3).insert(db.Text(f"{net}_A", db.Trans(db.Point((box.left + x) // 2, y))))
    top.shapes(label3).insert(db.Text(f"{net}_B", db.Trans(db.Point((x + box.right) // 2, y))))
    print(f"feeds: {net} cut at x = {x / 1000:.3f} um, branches {(x - box.left) / 1000:.3f} and {(box.right - x) / 1000:.3f} um")
top.shapes(metal3).clear()
top.shapes(metal3).insert(metal)

# Magic writes each label's box on the text layer too, and reads it back as metal: drop those boxes
for shape in list(top.shapes(label3).each()):
    if not shape.is_text():
        top.shapes(label3).erase(shape)
cut = os.path.join(folder, "esk_pair_feeds.gds")
layout.write(cut)

# Extract capacitance with Magic, flat, so that both halves are treated alike
script = os.path.join(folder, "extract.tcl")
with open(script, "w") as handle:
    handle.write(f"gds readonly true\ngds read {cut}\nload esk_pair\nselect top cell\nflatten esk_pair_flat\nload esk_pair_flat\n"
                 f"extract path {folder}\nextract all\next2spice cthresh 0\next2spice format ngspice\n"
                 f"ext2spice -p {folder} -o {folder}/feeds.spice\nquit -noprompt\n")
rc = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script], cwd=folder, check=True,
               stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)

# Sum every capacitance on each half
totals = {}
with open(os.path.join(folder, "feeds.spice")) as handle:
    for line in handle:
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("C"):
            number, unit = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)[fF]?", words[3]).groups()
            value = float(number) * {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}[unit]
            for node in words[1:3]:
                totals[node] = totals.get(node, 0.0) + value
for net in feeds:
    a, b = totals.get(f"{net}_A"), totals.get(f"{net}_B")
    if a is None or b is None:
        sys.exit(f"feeds: the extraction holds no {net}_A or {net}_B")
    print(f"{net}: channel A {a * 1e15:.2f} fF, channel B {b * 1e15:.2f} fF, difference {(b - a) * 1e15:+.2f} fF")
