"""The benches' check for the drawn core's extraction"""

import pytest

from eskewsampler import handrun

EXTRACTED = """.subckt esk_pair INP INN S VSS
X1 INP S xcha_hp VSS sg13_lv_nmos w=5u l=0.2u m=2
X2 xcha_hp VSS cap_cmim l=8.06u w=8.06u
.ends esk_pair
"""
SCHEMATIC = """.subckt esk_pair INP INN S VSS
xcha INP INN S VSS esk_ch
.ends esk_pair
.subckt esk_ch INP INN S VSS
XMSP HP S INP VSS sg13_lv_nmos w=10u l=0.2u ng=2
.ends esk_ch
"""


def test_an_extracted_core_passes_inline_and_included(tmp_path):
    print("checking a netlist with the extracted core, inline and through an include")
    inline = tmp_path / "inline.spice"
    inline.write_text("* cells\n" + EXTRACTED)
    handrun.require_drawn_core(inline)
    core = tmp_path / "core.spice"
    core.write_text(EXTRACTED)
    cells = tmp_path / "cells.spice"
    cells.write_text(f".include {core}\n")
    handrun.require_drawn_core(cells)


@pytest.mark.parametrize("text", [SCHEMATIC, "* no core at all\n", EXTRACTED.replace(".subckt esk_pair", ".subckt esk_other")])
def test_a_schematic_or_missing_core_is_refused(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(handrun.RunError):
        handrun.require_drawn_core(netlist)


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(handrun.RunError):
        handrun.require_drawn_core(tmp_path / "missing.spice")
