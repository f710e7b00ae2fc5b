"""Leakage at the decks' gmin"""

import pytest

from monopitch.study.spice import Ngspice, kit_netlist, local_setting

CIRCUIT = """
.option abstol=1e-15
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 {vdd}
vb b 0 0
vcin cin 0 {vdd}
x1 a b cin vgnd vgnd vpwr vpwr cout sum sky130_fd_sc_hd__fa_1
"""


@pytest.mark.parametrize("corner", ["tt_027C_1v80", "ss_125C_1v60"])
def test_leakage_at_1e15_against_1e18(tmp_path, corner):
    netlist = kit_netlist("sky130_fd_sc_hd__fa_1")
    currents = {}
    for gmin in (1e-15, 1e-18):
        setting = local_setting(corner, tmp_path / f"g{gmin:.0e}", netlist)
        values = Ngspice(setting, [netlist], gmin=gmin).operating_point("leak", CIRCUIT, ["i(vpwr)"])
        currents[gmin] = -values["i(vpwr)"]
        print(f"{corner}, gmin {gmin:.0e}: {currents[gmin] * 1e12:.4f} pA")
    assert currents[1e-18] > 0
    assert abs(currents[1e-15] - currents[1e-18]) / currents[1e-18] <= 0.01


def test_default_gmin_would_fail_the_bound(tmp_path):
    """At ngspice's default gmin of 1e-12 the same state reads well off, so the bound above can fail."""
    netlist = kit_netlist("sky130_fd_sc_hd__fa_1")
    currents = {}
    for gmin in (1e-12, 1e-18):
        setting = local_setting("tt_027C_1v80", tmp_path / f"g{gmin:.0e}", netlist)
        values = Ngspice(setting, [netlist], gmin=gmin).operating_point("leak", CIRCUIT, ["i(vpwr)"])
        currents[gmin] = -values["i(vpwr)"]
    print(f"1e-12: {currents[1e-12] * 1e12:.3f} pA, 1e-18: {currents[1e-18] * 1e12:.3f} pA")
    assert abs(currents[1e-12] - currents[1e-18]) / currents[1e-18] > 0.01
