"""Merging the extracted core's parallel fingers"""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("parallel", Path(__file__).parent.parent / "layout" / "parallel.py")
parallel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(parallel)

NETLIST = """* core, extracted by Magic
.subckt core IN H S VDD VSS
X1 IN S H VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0
X2 H S IN VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0
X3 IN S H VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0
X4 H S IN VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.2u pre_layout=0
X5 U VB VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=4u pre_layout=0
X6 VSS VB U VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=4u pre_layout=0
X7 VDD VDD VDD VDD sg13_lv_pmos ad=1p pd=8u as=1p ps=8u w=4u l=0.5u pre_layout=0
X8 H VSS cap_cmim l=8.06u w=8.06u
Cw0 H S 1.5e-15
.ends core
"""


def merged(text=NETLIST):
    lines, before, after, dropped = parallel.merge(text.splitlines(keepends=True))
    devices = {line.split()[0]: line for line in lines if line.startswith("X")}
    return lines, devices, (before, after, dropped)


def parameters(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_short_fingers_become_copies_of_the_average_finger():
    print("merging four switch fingers drawn both ways round")
    _, devices, counts = merged()
    assert counts == (7, 2, 1)
    switch = parameters(devices["X1"])
    assert devices["X1"].split()[1:5] == ["IN", "S", "H", "VSS"]
    assert switch["m"] == "4" and switch["w"] == "4u" and "ng" not in switch
    assert float(switch["ad"]) * 4 == pytest.approx((1.36 + 0.76 + 0.76 + 1.36) * 1e-12)
    assert float(switch["as"]) * 4 == pytest.approx((0.76 + 0.76 + 0.76 + 0.76) * 1e-12)
    assert float(switch["pd"]) * 4 == pytest.approx((8.68 + 4.38 + 4.38 + 8.68) * 1e-6)


def test_long_fingers_become_one_device_of_summed_width():
    _, devices, _ = merged()
    unit = parameters(devices["X5"])
    assert unit["ng"] == "2" and "m" not in unit
    assert float(unit["w"]) == pytest.approx(0.6e-6)
    assert float(unit["as"]) == pytest.approx(57e-15 + 57e-15)
    assert float(unit["ad"]) == pytest.approx(57e-15 + 0.102e-12)


def test_shorted_dummies_go_and_the_rest_passes_through():
    lines, devices, _ = merged()
    assert "X7" not in devices
    assert "X8 H VSS cap_cmim l=8.06u w=8.06u" in lines
    assert "Cw0 H S 1.5e-15" in lines
    assert lines[-1] == ".ends core"


def test_fingers_of_other_widths_stay_apart():
    text = NETLIST.replace("X3 IN S H VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u",
                           "X3 IN S H VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u")
    _, devices, counts = merged(text)
    assert counts[1] == 3
    assert parameters(devices["X3"])["m"] == "1"


@pytest.mark.parametrize("line", ["X9 A B C D sg13_lv_nmos w=1u", "X9 A B C D sg13_lv_nmos w=1u l=0.13u ad=1q",
                                  "X9 A B C D sg13_lv_nmos w 1u l=0.13u"])
def test_garbled_transistors_are_refused(line):
    with pytest.raises(parallel.MergeError):
        parallel.merge([line + "\n"])


def test_a_netlist_without_transistors_is_refused(tmp_path, capsys):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt core A VSS\nX1 A VSS cap_cmim l=8u w=8u\n.ends core\n")
    assert parallel.main(["parallel", str(source), str(tmp_path / "out.spice")]) == 1
    assert "no transistor" in capsys.readouterr().err
    assert parallel.main(["parallel", str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
