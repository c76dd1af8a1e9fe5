"""The drawn core's bandwidth figure from synthetic records"""

import math

import numpy as np
import pytest

from eskewsampler import post
from synth import write_table


def core_record(folder, gate, clock, pole=2e9, start=11e-9):
    time = np.concatenate([np.linspace(9e-9, start, 50, endpoint=False), start + np.arange(0, 1.2e-9, 0.5e-12)])
    rise = np.clip((time - start) / 1e-12, 0, 1)
    after = np.clip(time - start - 0.5e-12, 0, None)
    response = 0.01 * (1 - np.exp(-after * 2 * math.pi * pole))
    table = {"time": time, "supply": np.full_like(time, 1.08), "ck": np.full_like(time, clock),
             "emf": 0.02 * rise, "sa": np.full_like(time, gate), "sb": np.full_like(time, gate),
             "holda": response, "holdb": response}
    write_table(folder / "core_bw.txt", table)


def run_post(capsys, folder):
    status = post.main(["post", "core_bw", str(folder)])
    out = capsys.readouterr()
    values = dict((name, float(value)) for name, _, value in
                  (line.partition(" = ") for line in out.out.splitlines()))
    return status, values, out.err


def test_core_bw_of_a_single_pole(tmp_path, capsys):
    core_record(tmp_path, 1.075, 1.08)
    status, values, _ = run_post(capsys, tmp_path)
    assert status == 0
    assert values["bw_ghz"] == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("gate, clock, message", [
    (1.05, 1.08, "switch gate"),
    (0.0, 1.08, "switch gate"),
    (1.08, 0.5, "CK"),
])
def test_core_bw_refuses_a_channel_out_of_track(tmp_path, capsys, gate, clock, message):
    core_record(tmp_path, gate, clock)
    status, _, err = run_post(capsys, tmp_path)
    assert status == 1 and message in err
