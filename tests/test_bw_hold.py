"""The bandwidth bench's held state, on the transistor netlists at the typical corner"""

from concurrent.futures import ThreadPoolExecutor

from eskewsampler import handrun, post


def run_bw(folder, header, cells, name, params):
    run_folder = folder / name
    run_folder.mkdir()
    handrun.run(run_folder, handrun.bench_deck("bw", header, cells, params), "bw", startup=folder)
    return run_folder


def test_bw_check_on_the_transistor_ring(tmp_path, capsys):
    for cell in handrun.CELLS:
        path = handrun.ROOT / "build/netlist" / f"{cell}.spice"
        assert path.is_file(), f"{path} is missing: run make netlist first"
    assert handrun.CORE.is_file(), f"{handrun.CORE} is missing: run make core-extracted first"
    header, cells = handrun.prepare(tmp_path)

    # Run the bench with the clock never started (CLKP = CLKN) and as it stands
    print("running the bw deck with CLKP = CLKN and with the clock stopped high, side by side")
    with ThreadPoolExecutor(2) as pool:
        stopped = pool.submit(run_bw, tmp_path, header, cells, "stopped", {"clkrun": 0})
        held = pool.submit(run_bw, tmp_path, header, cells, "held", {})
        stopped_folder, held_folder = stopped.result(), held.result()

    assert post.main(["post", "bw", str(stopped_folder)]) == 1
    refused = capsys.readouterr()
    assert "not two adjacent ones" in refused.err or "CK sits" in refused.err
    assert post.main(["post", "bw", str(held_folder)]) == 0
    accepted = capsys.readouterr()
    assert "bw_ghz = " in accepted.out
