import math
from pathlib import Path

import pytest

from eskewsampler import skew
from eskewsampler.skew import SkewError

CASE = Path(__file__).parent / "cases/skew_sensitivity.log"

# Constants in the kit's form (V um, m, fraction um), typed in for the test
CONSTANTS = {
    ("nmos", "delvto"): 0.0039, ("nmos", "factuo"): 0.005, ("nmos", "dl"): 2e-9,
    ("pmos", "delvto"): 0.0022, ("pmos", "factuo"): 0.0033, ("pmos", "dl"): 2e-9,
    ("cmim", "area"): 0.01,
}

PMOS = {"XMTG1P", "XMTMBP", "XMTMKP", "XMTG2P", "XMTP", "XMTKP", "XMNOR3", "XMNOR4", "XMNORP", "XMTG3P", "XMDMP",
        "XMDMKP", "XMDMR", "XMTG4P", "XMDSKP", "XMAP", "XMBP", "XMBRP"}


def driver_line(name):
    model = "sg13_lv_pmos" if name in PMOS else "sg13_lv_nmos"
    width = "20u" if name == "XMBN" else "1u"
    return f"{name} a b c d {model} w={width} l=0.13u ng=1 m=1"


DRIVER = "\n".join([".subckt esk_drv CK CKB TIN TPREV TCLR RST RSTB T S VDD VSS"]
                   + [driver_line(name) for _, cell, names in skew.GROUPS if cell == "esk_drv" for name in names]
                   + [".ends"])

CHANNEL = """.subckt esk_ch INP INN S
XMSP HP S INP VSS sg13_lv_nmos w=10u l=0.2u ng=2
XMSN HN S INN VSS sg13_lv_nmos w=10u l=0.2u ng=2
XCP HP VSS cap_cmim w=8.06u l=8.06u
XCN HN VSS cap_cmim w=8.06u l=8.06u
.ends esk_ch
"""


def sizes():
    return {"esk_drv": skew.device_sizes("esk_drv", DRIVER), "esk_ch": skew.device_sizes("esk_ch", CHANNEL)}


def test_known_case_gives_the_hand_sum():
    print("skew: known case, three devices stepped")
    nominal, shifts = skew.read_log(CASE.read_text())
    assert nominal["delay_ps"] == pytest.approx(72.5)
    devices, groups, total = skew.skew_budget(shifts, sizes(), CONSTANTS)
    threshold = 50.0 * 0.0039 / math.sqrt(20 * 0.13)
    length = 0.2e9 * 2e-9
    capacitor = -10.0 * 0.01 / 8.06
    by_group = {group["group"]: group for group in groups}
    assert by_group["switch driver inverters (SB, S)"]["share"] == pytest.approx(math.hypot(threshold, length), rel=1e-6)
    assert by_group["hold capacitors"]["share"] == pytest.approx(abs(capacitor), rel=1e-6)
    assert by_group["sampling switches"]["share"] == 0
    assert total == pytest.approx(math.sqrt(threshold ** 2 + length ** 2 + capacitor ** 2), rel=1e-6)
    assert total == pytest.approx(0.4181, abs=1e-4)


def test_largest_device_in_either_order():
    print("skew: largest device of a group, both orders")
    _, shifts = skew.read_log(CASE.read_text())
    for first, second in ((0.3, 0.1), (0.1, 0.3)):
        shifts[("esk_drv", "XMAN", "delvto")]["dt_ps"] = first
        shifts[("esk_drv", "XMBP", "delvto")]["dt_ps"] = second
        shifts[("esk_drv", "XMAP", "length")]["dt_ps"] = 0.0
        shifts[("esk_drv", "XMBN", "delvto")]["dt_ps"] = 0.0
        _, groups, _ = skew.skew_budget(shifts, sizes(), CONSTANTS)
        driver = next(group for group in groups if group["group"].startswith("switch driver"))
        assert driver["largest"] == ("XMAN" if first > second else "XMBP")


def test_sigma_follows_type_and_area():
    print("skew: kit sigmas by type and area")
    nmos = skew.sigmas("sg13_lv_nmos", 4e-6, 0.25e-6, 1, CONSTANTS)
    pmos = skew.sigmas("sg13_lv_pmos", 4e-6, 0.25e-6, 1, CONSTANTS)
    assert nmos["delvto"] == pytest.approx(0.0039)
    assert pmos["delvto"] == pytest.approx(0.0022)
    assert nmos["length"] == pytest.approx(2e-9)
    assert skew.sigmas("sg13_lv_nmos", 4e-6, 0.25e-6, 4, CONSTANTS)["delvto"] == pytest.approx(0.0039 / 2)
    assert skew.sigmas("cap_cmim", 10e-6, 10e-6, 1, CONSTANTS)["scale"] == pytest.approx(0.001)


def test_sign_and_size_of_a_step_count():
    print("skew: doubling a step doubles its share")
    _, shifts = skew.read_log(CASE.read_text())
    _, _, once = skew.skew_budget(shifts, sizes(), CONSTANTS)
    for key in shifts:
        shifts[key]["dt_ps"] *= -2
    _, _, twice = skew.skew_budget(shifts, sizes(), CONSTANTS)
    assert twice == pytest.approx(2 * once)


def test_log_without_done_line_fails():
    print("skew: cut log refused")
    text = CASE.read_text().replace("skew_sensitivity: done", "")
    with pytest.raises(SkewError):
        skew.read_log(text)


def test_garbled_line_fails():
    print("skew: failed measure refused")
    text = CASE.read_text().replace("xmbn.nsg13_lv_nmos delvto dt_ps 0.5", "xmbn.nsg13_lv_nmos delvto dt_ps ")
    with pytest.raises(SkewError):
        skew.read_log(text)


def test_missing_step_fails():
    print("skew: missing step refused")
    text = "\n".join(line for line in CASE.read_text().splitlines() if "xmtg4n.nsg13_lv_nmos factuo" not in line)
    _, shifts = skew.read_log(text)
    with pytest.raises(SkewError):
        skew.skew_budget(shifts, sizes(), CONSTANTS)


def test_missing_nominal_fails():
    print("skew: missing nominal figure refused")
    text = CASE.read_text().replace("fall_ps = 19.8\n", "")
    with pytest.raises(SkewError):
        skew.read_log(text)
