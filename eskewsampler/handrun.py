"""Bench decks run by hand, outside the sign-off"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["esk_clkrx", "esk_bias", "esk_tokfix"]
CORE = ROOT / "build/core/esk_pair.merged.spice"
LIMITS = ROOT / "signoff/eskewsampler.limits.toml"
CONFIG = ROOT / "signoff/eskewsampler.toml"


class RunError(RuntimeError):
    """Raised when ngspice fails or leaves errors in its log."""


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def corners():
    """The sign-off's corners by name, as the locked limits give them."""
    with open(LIMITS, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


def spice_options():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle).get("spice", {}).get("options", "")


def model_lines(corner, mismatch=False):
    """The kit's model sections of a corner, in the sign-off's order."""
    process = corner["process"]
    end = "_mismatch" if mismatch else ""
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
                "RES": f"res_{corner.get('res', 'typ')}{end}", "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
                "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}", "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    models = kit() / "libs.tech/ngspice/models"
    return [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()] + \
        [f".include {models}/sg13g2_bondpad.lib"]


def prepare(folder, seed=None, corner="tt", options=None, temp=None, vdd=None):
    """Write the start-up file, header and cells into folder; returns the header and cells paths.

    temp and vdd replace the corner's own, with its process and passives kept.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((kit() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi) +
                                       "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
    entry = corners()[corner]
    options = spice_options() if options is None else options
    lines = model_lines(entry, seed is not None)
    temp = entry["temp"] if temp is None else temp
    vdd = entry["vdd"] if vdd is None else vdd
    lines += [f".option seed={seed or 1} {options}", f".temp {temp}", f".param vdd={vdd}"]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    stdcells = kit() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cells = folder / "cells.spice"
    if not CORE.is_file():
        raise RunError(f"{CORE} is missing: run make core-extracted first")
    cells.write_text("\n".join([f".include {stdcells}", f".include {CORE}"] +
                               [f".include {ROOT / 'build/netlist' / (cell + '.spice')}" for cell in CELLS]) + "\n")
    return header, cells


def require_drawn_core(netlist):
    """Refuse a netlist whose esk_pair is not the drawn core's extraction.

    The extraction flattens the core, so its hold nodes are xcha_hp and the like, where the schematic
    has xcha.hp; a schematic esk_pair would otherwise pass unnoticed.
    """
    path = Path(netlist)
    try:
        texts = [path.read_text()]
        for include in re.findall(r"(?m)^\.include\s+(\S+)", texts[0]):
            included = Path(include.strip("'\"")) if Path(include.strip("'\"")).is_absolute() else path.parent / include
            if included.is_file() and included.suffix == ".spice":
                texts.append(included.read_text())
    except OSError as error:
        raise RunError(f"cannot read the netlist {path}: {error.strerror}") from error
    for text in texts:
        body = re.search(r"(?ms)^\.subckt esk_pair\b.*?^\.ends", text)
        if body and re.search(r"\bxcha_hp\b", body.group(0)):
            return
    raise RunError(f"{path} holds no extracted esk_pair: the drawn core must be listed with its layout")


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


def signoff_paths(bench):
    """Run folder, header and netlist that signoff gives a command bench; None, with a message, if unset"""
    try:
        return tuple(os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        print(f"{bench}: {error.args[0]} is not set", file=sys.stderr)
        return None
