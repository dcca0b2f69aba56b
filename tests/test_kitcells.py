"""Kit cell conversion tests."""
import sys

import pytest

from garvane import kitcells

# Input wiring as a resistor chain, with a capacitor across two links of it
CELL = """* toy cell
.subckt PM_TOY%A vss 5 6 7 1
c1 1 vss 0.01f
c2 2 vss 0.02f $X=0.1 $Y=0.2
r1 5 2 1.5 $w=1e-08 $l=2e-08
+ $layer=M1
r2 2 1 0.05
r3 1 6 19.4
r4 1 7 1e-05
c3 2 6 0.005f
.ends
.subckt TOY VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_TOY%A vss A N_M0_g N_M1_g N_A_1 PM_TOY%A
r1 N_M0_d Y 0.2
r2 N_M1_d N_Y_3 0.2
r3 N_Y_3 Y 0.2
cc_1 N_Y_3 N_A_1 0.01f
.ends
"""


def report(name):
    print(f"test_kitcells: {name}", file=sys.stderr)


def converted(tmp_path, text=CELL):
    path = tmp_path / "cells.sp"
    path.write_text(text)
    lines = kitcells.extract(["TOY"], kit=str(path)).splitlines()
    return [line for line in lines if not line.startswith("*")]


def test_resistor_chain_merges_into_the_port(tmp_path):
    report("resistor chain merged")
    lines = converted(tmp_path)
    assert not [line for line in lines if line[0] in "rRxX"]
    assert "N0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07" in lines
    assert "N1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07" in lines


def test_port_names_and_capacitors_kept(tmp_path):
    report("port names and capacitors")
    lines = converted(tmp_path)
    assert lines[0] == ".subckt TOY VSS VDD A Y"
    assert lines[-1] == ".ends TOY"
    capacitors = sorted(line.split()[1:] for line in lines if line[0] in "cC")
    assert capacitors == [["A", "VSS", "0.01f"], ["A", "VSS", "0.02f"], ["Y", "A", "0.01f"]]


def test_capacitor_inside_a_merged_node_dropped(tmp_path):
    report("capacitor between merged nodes")
    lines = converted(tmp_path)
    assert not [line for line in lines if "0.005f" in line]


def test_resistor_between_two_ports_fails(tmp_path):
    report("resistor joining two ports")
    text = CELL.replace("r3 N_Y_3 Y 0.2", "r3 N_Y_3 Y 0.2\nr4 N_Y_3 A 0.2")
    with pytest.raises(ValueError, match="ports"):
        converted(tmp_path, text)


def test_resistor_too_large_for_wiring_fails(tmp_path):
    report("resistor above the wiring range")
    text = CELL.replace("r2 N_M1_d N_Y_3 0.2", "r2 N_M1_d N_Y_3 1k")
    with pytest.raises(ValueError, match="not wiring"):
        converted(tmp_path, text)


def test_internal_node_keeps_a_cell_name(tmp_path):
    report("internal node named from the cell")
    text = CELL.replace("r1 N_M0_d Y 0.2", "r1 N_M0_d N_X_2 0.2\ncx N_X_2 VSS 0.03f")
    lines = converted(tmp_path, text)
    assert "N0 n_m0_d A VSS VSS nmos_rvt L=2e-08 nfin=3 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07" in lines
    assert any(line.split()[1:] == ["n_m0_d", "VSS", "0.03f"] for line in lines)


def test_junctions_follow_the_fin_count():
    report("junction geometry from the fin count")
    line = "N0 Y A VSS VSS nmos_rvt L=2e-08 nfin=4"
    assert kitcells.junctions(line) == " asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07"
    with pytest.raises(ValueError):
        kitcells.junctions("N0 Y A VSS VSS nmos_rvt L=2e-08")
