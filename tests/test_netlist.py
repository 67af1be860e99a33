from pathlib import Path

import pytest

from tramline.netlist import Hierarchy, NetlistError, deck_hierarchy, parse, read_with_includes
from tramline.spice import Corner, Deck

CELLS = """
.subckt tia in out vdd vss
XM1 out pg vdd vdd sg13_lv_pmos w=14u l=0.18u ng=7 m=8
XR2 pg in vss rppd w=0.5e-6 l=72e-6 m=1 b=0
XC1 pg in cap_cmim w=30e-6 l=120e-6 m=1
.ends
.subckt tia_replica out vdd vss
XM1 out pg vdd vdd sg13_lv_pmos w=14u l=0.18u ng=7 m=2
XC1 pg out cap_cmim w=30e-6 l=30e-6 m=1
XC2 out vss cap_cmim w=36e-6 l=36e-6 m=1
.ends
"""
HIERARCHICAL = """
.subckt rx_frontend in tia_out ref vdd vss
xtia in tia_out vdd vss tia
xreplica ref vdd vss tia_replica
xdecouple ref vss cap_cmim w=20e-6 l=20e-6 m=1
.ends rx_frontend
"""
# an extracted block: flat, the children's nodes joined with '_', its own device names
FLAT = """
.subckt rx_frontend in tia_out ref vdd vss
X0 tia_out xtia_pg vdd vdd sg13_lv_pmos w=14u l=0.18u ng=7 m=8
X1 xtia_pg in cap_cmim w=30e-6 l=120e-6 m=1
X2 ref xreplica_pg vdd vdd sg13_lv_pmos w=14u l=0.18u ng=7 m=2
X3 xreplica_pg ref cap_cmim w=30e-6 l=30e-6 m=1
X4 ref vss cap_cmim w=36e-6 l=36e-6 m=1
X5 ref
+ vss cap_cmim w=20e-6 l=20e-6 m=1
.ends
"""
TOP = ["xfrontend pad tia_out ref supply 0 rx_frontend"]


def test_hierarchical_names():
    hierarchy = Hierarchy(parse([CELLS, HIERARCHICAL]), TOP)
    assert hierarchy.node("xfrontend.xtia.pg") == "xfrontend.xtia.pg"
    assert hierarchy.cap_inner_nodes("xfrontend.xtia.pg") == ["xfrontend.xtia.xc1.1"]
    assert sorted(hierarchy.cap_inner_nodes("ref")) == ["xfrontend.xdecouple.1", "xfrontend.xreplica.xc2.1"]
    assert hierarchy.node("REF") == "ref"


def test_flat_extracted_names():
    hierarchy = Hierarchy(parse([CELLS, FLAT]), TOP)
    assert hierarchy.node("xfrontend.xtia.pg") == "xfrontend.xtia_pg"
    assert hierarchy.node("xfrontend.xreplica.pg") == "xfrontend.xreplica_pg"
    assert hierarchy.cap_inner_nodes("xfrontend.xtia_pg") == ["xfrontend.x1.1"]
    assert sorted(hierarchy.cap_inner_nodes("ref")) == ["xfrontend.x4.1", "xfrontend.x5.1"]


def test_missing_node_fails():
    for text in (HIERARCHICAL, FLAT):
        hierarchy = Hierarchy(parse([CELLS, text]), TOP)
        with pytest.raises(NetlistError):
            hierarchy.node("xfrontend.xtia.gate")
        with pytest.raises(NetlistError):
            hierarchy.node("xfrontend.xslicer.pg")


def test_garbled_netlists_fail():
    with pytest.raises(NetlistError, match="twice"):
        parse([CELLS, HIERARCHICAL, HIERARCHICAL])
    with pytest.raises(NetlistError):
        parse([".subckt a x y\nr1 x y 1k\n"])
    with pytest.raises(NetlistError):
        Hierarchy(parse([CELLS, HIERARCHICAL]), ["xfrontend pad tia_out rx_frontend"])


def test_level_that_the_cells_define_is_not_included(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    corner = Corner("typ", 1.2, 1.2, 25, tmp_path / "header.spice", cells, tmp_path)
    assert any(path.name == "rx_frontend.spice" for path in Deck("t", corner).level_files())
    cells.write_text(CELLS + FLAT)
    names = [path.name for path in Deck("t", corner).level_files()]
    assert "rx_frontend.spice" not in names and "lane.spice" in names


# a signoff cell netlist: the schematic cells by .include, the extracted block inline
CASES = Path(__file__).parent / "cases"


def test_included_files_are_read():
    hierarchy = deck_hierarchy([CASES / "frontend_netlist.spice"], TOP)
    assert hierarchy.node("xfrontend.xtia.pg") == "xfrontend.xtia_pg"
    assert hierarchy.cap_inner_nodes("xfrontend.xtia_pg") == ["xfrontend.x12.1"]
    assert sorted(hierarchy.cap_inner_nodes("ref")) == ["xfrontend.x7.1", "xfrontend.x9.1"]
    assert hierarchy.cap_inner_nodes("xfrontend.xreplica_pg") == ["xfrontend.x8.1"]


def test_hierarchy_of_the_schematic_cells():
    hierarchy = deck_hierarchy([CASES / "frontend_hierarchy.spice"], TOP)
    assert hierarchy.node("xfrontend.xreplica.pg") == "xfrontend.xreplica.pg"
    assert hierarchy.cap_inner_nodes("xfrontend.xreplica.pg") == ["xfrontend.xreplica.xc1.1"]


def test_ground_inside_a_subcircuit_is_the_global_node():
    hierarchy = deck_hierarchy([CASES / "frontend_hierarchy.spice"], TOP)
    assert "xfrontend.xtia.pg" in hierarchy.nodes
    assert not any(node.endswith(".0") for node in hierarchy.nodes)


def test_missing_include_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text('.include "absent.spice"\n')
    with pytest.raises(NetlistError, match="no such netlist"):
        read_with_includes(netlist)


def test_level_that_an_included_file_defines_is_not_included(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(f'.include "{CASES / "frontend_netlist.spice"}"\n')
    corner = Corner("typ", 1.2, 1.2, 25, tmp_path / "header.spice", cells, tmp_path)
    assert "rx_frontend.spice" not in [path.name for path in Deck("t", corner).level_files()]


def test_cells_reached_through_includes(tmp_path):
    (tmp_path / "tia.spice").write_text(CELLS)
    (tmp_path / "frontend.spice").write_text(FLAT)
    cells = tmp_path / "cells.spice"
    cells.write_text('* cells\n.include "tia.spice"\n.include ' + str(tmp_path / "frontend.spice") + "\n")
    corner = Corner("typ", 1.2, 1.2, 25, tmp_path / "header.spice", cells, tmp_path)
    deck = Deck("t", corner)
    assert "rx_frontend.spice" not in [path.name for path in deck.level_files()]
    deck.add(*TOP)
    assert deck.hierarchy().node("xfrontend.xtia.pg") == "xfrontend.xtia_pg"
    cells.write_text('.include "missing.spice"\n')
    with pytest.raises(NetlistError):
        deck.level_files()
