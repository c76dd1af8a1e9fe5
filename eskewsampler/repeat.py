"""Mismatch kept across the trim's reads

Runs the trim's mid-code read twice, as separate ngspice processes with one mismatch header, and
prints both sets of offsets. They must be equal: a mismatch sample is one draw, however its reads
are split between runs.

Run as `python3 -m eskewsampler.repeat FOLDER [SEED]` after `make netlist`.
"""

import sys
from pathlib import Path

from .handrun import prepare
from .trim import CODE_MID, TesterError
from .trimbench import SpiceTester


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[1]).resolve()
    seed = int(argv[2]) if len(argv) == 3 else 3
    header, cells = prepare(folder, seed=seed)
    reads = []
    for attempt in (1, 2):
        tester = SpiceTester(folder / f"attempt{attempt}", header, cells, "tt", startup=folder)
        tester.set_codes([CODE_MID] * 8)
        try:
            reads.append(tester.read_offsets())
        except TesterError as error:
            print(f"repeat: {error}", file=sys.stderr)
            return 1
        finally:
            tester.close()
        print(f"read {attempt} offsets (mV): {' '.join(f'{value:+.4f}' for value in reads[-1])}")
    difference = max(abs(a - b) for a, b in zip(*reads))
    print(f"largest difference between the two reads: {difference * 1e3:.3f} uV")
    return 0 if difference < 1e-3 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
