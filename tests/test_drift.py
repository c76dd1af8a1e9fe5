import copy

import pytest

from eskewsampler import drift

NETLIST = """* extracted core
.subckt esk_pair VDD VSS
X0 VSS VBU xchb_unit3 VSS sg13_lv_nmos w=2.4e-06 l=4u
C1 a b 1f
X1 VDD VBP xcha_sn VDD sg13_lv_pmos w=4u l=0.5u m=30
X2 a VBU VSS VSS sg13_lv_nmos w=4.8e-06 l=4u
R3 a b 10
X3 xdrva_dm CK xdrva_ds VSS sg13_lv_nmos w=1u l=0.13u m=6
X4 xcha_sp VBP VDD VDD sg13_lv_pmos w=4u l=0.5u m=30
.ends
"""


def kept_result(offsets=None, spread=0.01, same=True):
    offsets = offsets or {label: [0.1 * channel for channel in range(8)] for label in drift.HELD}
    return {
        "seed": 1,
        "draw": {"@n.x[l]": "1.3e-07"},
        "trim": {"codes": [50] * 8, "offsets_mv": [0.1 * channel for channel in range(8)],
                 "untrimmed_mv": [4.0] * 8, "cost": {"sim_cpu_s": 600.0, "sim_points": 1, "sim_iterations": 1}, "stop": 1e-7},
        "runs": {label: {"offsets_mv": values, "spread_mv": spread, "agreement_mv": 0.1, "same_draw": same,
                         "cost": {"sim_cpu_s": 300.0, "sim_points": 1, "sim_iterations": 1}} for label, values in offsets.items()},
    }


def test_devices_of_each_pair(tmp_path):
    print("drift: the first four MOS devices of the core in each of the four pairs")
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    paths = drift.devices(path)
    assert len(paths) == 16
    assert paths[:4] == ["@n.xdut.xpair0.x0.nsg13_lv_nmos", "@n.xdut.xpair0.x1.nsg13_lv_pmos",
                         "@n.xdut.xpair0.x2.nsg13_lv_nmos", "@n.xdut.xpair0.x3.nsg13_lv_nmos"]
    assert paths[-1] == "@n.xdut.xpair3.x3.nsg13_lv_nmos"
    path.write_text("\n".join(NETLIST.splitlines()[:5]))
    with pytest.raises(drift.DriftError, match="2 MOS devices"):
        drift.devices(path)
    with pytest.raises(drift.DriftError, match="cannot read"):
        drift.devices(tmp_path / "missing.spice")


class Printer:
    def __init__(self, missing=0):
        self.missing = missing

    def command(self, text):
        names = text.split()[1:]
        return [f"{name} = {index * 1e-3:e}\n" for index, name in enumerate(names[self.missing:])]


def test_drawn_parameters_are_read_and_counted():
    print("drift: every drawn parameter printed, or the draw is refused")
    values = drift.drawn(Printer(), ["@n.a", "@n.b"])
    assert len(values) == 8 and values["@n.b[l]"] == f"{3e-3:e}"
    with pytest.raises(drift.DriftError, match="6 of the 8"):
        drift.drawn(Printer(missing=1), ["@n.a", "@n.b"])


def test_check_passes_a_die_that_holds():
    print("drift: a die whose runs share the draw, agree and repeat the trim passes")
    assert drift.check(kept_result()) == pytest.approx(0.0)


def test_check_refuses_another_draw_a_disagreement_and_a_repeat_that_moved():
    print("drift: another draw, rounds 0.2 mV apart and a repeat 0.3 mV off are refused")
    with pytest.raises(drift.DriftError, match="drew other mismatch"):
        drift.check(kept_result(same=False))
    with pytest.raises(drift.DriftError, match="differ by 0.200 mV"):
        drift.check(kept_result(spread=0.2))
    result = kept_result()
    result["runs"][drift.TRIMMED]["offsets_mv"][5] += 0.3
    with pytest.raises(drift.DriftError, match="0.300 mV from the trim"):
        drift.check(result)


def test_table_gives_each_die_and_channel(tmp_path):
    print("drift: the table lists the held offsets' spans and a failed die")
    result = kept_result()
    result["runs"]["-40 C, 1.08 V"]["offsets_mv"] = [-1.3 - 0.1 * channel for channel in range(8)]
    result["runs"]["85 C, 1.32 V"]["offsets_mv"] = [1.7 + 0.2 * channel for channel in range(8)]
    result["moved"] = 0.004
    nominal = copy.deepcopy(result)
    nominal["seed"] = None
    path = tmp_path / "trim-drift.rst"
    drift.write_table({None: nominal, 1: result, 2: drift.DriftError("seed 2: test")}, "make trim-drift",
                      {"wall": 600, "cpu": 1200, "jobs": 2}, path)
    text = path.read_text()
    assert "Written by `make trim-drift`" in text
    rows = [line for line in text.splitlines() if line.startswith("seed 1  ") and " to " in line]
    assert len(rows) == 1
    assert "-2.000 to -1.300" in rows[0] and "+1.700 to +3.100" in rows[0] and "0.004" in rows[0]
    assert any(line.startswith("nominal") for line in text.splitlines())
    assert "1. seed 2: seed 2: test" in text
    channel = [line for line in text.splitlines() if line.startswith("seed 1") and line.split()[2] == "7"]
    assert channel and channel[0].split()[-2:] == ["-2.000", "+3.100"]
