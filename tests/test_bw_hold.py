"""The bandwidth bench's held state, on the transistor netlists at the typical corner"""

import pytest

from eskewsampler import handrun, post


@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bw_hold")
    for cell in handrun.CELLS:
        path = handrun.ROOT / "build/netlist" / f"{cell}.spice"
        assert path.is_file(), f"{path} is missing: run make netlist first"
    return folder, handrun.prepare(folder)


def held_state(inputs, name, clock_offset):
    folder, (header, cells) = inputs
    run_folder = folder / name
    run_folder.mkdir()
    print(f"running the bw deck with CLKP - CLKN = {clock_offset} V")
    handrun.run(run_folder, handrun.bench_deck("bw", header, cells, {"clkdc": clock_offset}), "bw", startup=folder)
    return post.main(["post", "bw", str(run_folder)])


def test_bw_check_on_the_transistor_ring(inputs, capsys):
    assert held_state(inputs, "stopped", 0) == 1
    refused = capsys.readouterr()
    assert "not within 20 mV" in refused.err
    assert held_state(inputs, "held", 0.3) == 0
    accepted = capsys.readouterr()
    assert "bw_ghz = " in accepted.out
