"""Bench decks run by hand at the typical corner

For work outside the sign-off: a start-up file, a typical header (with mismatch at a seed, if
given), the cells as built by `make netlist`, and a deck whose includes point back into the project.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["esk_clkrx", "esk_bias", "esk_drv", "esk_tokfix", "esk_sf", "esk_tdac"]
SECTIONS = [("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")]


class RunError(RuntimeError):
    """Raised when ngspice fails or leaves errors in its log."""


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def prepare(folder, seed=None, vdd=1.2, temp=27):
    """Write the start-up file, header and cells into folder; returns the header and cells paths."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((kit() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi) + "set num_threads=1\n")
    models = kit() / "libs.tech/ngspice/models"
    suffix = "_mismatch" if seed is not None else ""
    lines = [f".lib {models / name} {section}{suffix}" for name, section in SECTIONS]
    lines += [f".option seed={seed or 1} trtol=1", f".temp {temp}", f".param vdd={vdd}"]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    stdcells = kit() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cells = folder / "cells.spice"
    cells.write_text("\n".join([f".include {stdcells}"] +
                               [f".include {ROOT / 'build/netlist' / (cell + '.spice')}" for cell in CELLS]) + "\n")
    return header, cells


def bench_deck(name, header, cells, params=None):
    """A bench deck from benches/, its includes made absolute and its .param values replaced."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    text = re.sub(r"(?m)^\.include (\S+)", lambda match: f".include {(ROOT / 'benches' / match[1]).resolve()}", text)
    for key, value in (params or {}).items():
        text, count = re.subn(rf"(?m)^(\.param .*\b{key}=)\S+", rf"\g<1>{value}", text)
        if count != 1:
            raise RunError(f"the deck {name} sets no parameter {key}")
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {cells}\n{body}"


def run(folder, deck, name="run", startup=None):
    """Run a deck in folder, with the start-up file of startup if given; returns the log text."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ)
    if startup is not None:
        environment.update(SPICE_USERINIT_DIR=str(Path(startup).resolve()), PDK="ihp-sg13g2")
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / f"{name}.log").read_text(errors="replace")
    failures = log_errors(text)
    if status != 0 or failures:
        raise RunError(f"{name}: ngspice failed ({failures[0] if failures else f'exit {status}'})")
    return text


def log_errors(text):
    """Lines of an ngspice log that make its results worthless."""
    return [line.strip() for line in text.splitlines()
            if re.match(r"\s*(error|fatal)\b", line, re.I) or "timestep too small" in line.lower()]
