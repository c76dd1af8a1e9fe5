"""Block testbenches at the crossings of the specification's ranges"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["bias", "clkrx", "ring", "channel"]

# process, supply, temperature, passives
CROSSINGS = {
    "ss_cold_high": ("ss", 1.32, -40, "wcs"),
    "ss_hot_low": ("ss", 1.08, 85, "wcs"),
    "ff_hot_low": ("ff", 1.08, 85, "bcs"),
    "ff_hot_wcs": ("ff", 1.32, 85, "wcs"),
    "ss_cold_bcs": ("ss", 1.08, -40, "bcs"),
}
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss_cold": ("ss", 1.08, -40, "wcs"),
    "ff_hot": ("ff", 1.32, 85, "bcs"),
}


def at_corner(text, process, supply, temp, passives):
    """The deck with its models, supply and temperature moved to a corner."""
    text = re.sub(r"mos_tt\b", f"mos_{process}", text)
    text = re.sub(r"res_typ\b", f"res_{passives}", text)
    text = re.sub(r"cap_typ\b", f"cap_{passives}", text)
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
    text, supplies = re.subn(r"(?m)^(\.param\s+v?supply\s*=\s*)[0-9.]+", rf"\g<1>{supply}", text)
    if temps != 1 or supplies != 1:
        raise SystemExit(f"the deck sets {temps} temperatures and {supplies} supplies, one of each expected")
    return text


def run(bench, name, corner):
    folder = ROOT / "build/crossings" / f"{bench}-{name}"
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    (folder / ".spiceinit").write_text((kit / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
    deck = at_corner((ROOT / "benches/blocks" / f"{bench}.sp").read_text(), *corner)
    (folder / "run.sp").write_text(deck)
    print(f"crossings: {bench} at {name}", flush=True, file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = re.findall(r"(?m)^([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout)
    failed = result.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)|timestep too small", result.stdout + result.stderr)
    return bench, name, dict(figures), bool(failed)


def main(argv):
    names = argv[1:] or list(CROSSINGS) + list(CORNERS)
    unknown = [name for name in names if name not in {**CROSSINGS, **CORNERS}]
    if unknown:
        print(f"crossings: no corner {', '.join(unknown)}", file=sys.stderr)
        return 2
    cases = {**CROSSINGS, **CORNERS}
    jobs = [(bench, name, cases[name]) for bench in BENCHES for name in names]
    with ThreadPoolExecutor(4) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    print("Written by make crossings from the block testbenches in benches/blocks (schematic)")
    for bench in BENCHES:
        rows = [result for result in results if result[0] == bench]
        keys = sorted({key for row in rows for key in row[2]})
        print(f"\n{bench}")
        print("figure".ljust(22) + "".join(row[1].rjust(14) for row in rows))
        for key in keys:
            print(key.ljust(22) + "".join(row[2].get(key, "-").rjust(14) for row in rows))
        print("run".ljust(22) + "".join(("FAILED" if row[3] else "ran").rjust(14) for row in rows))
    return 1 if any(row[3] for row in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
