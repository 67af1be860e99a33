from pathlib import Path

import pytest

from tramline.netlist import Netlist, NodeError, spice_number

CASES = Path(__file__).parent / "cases"
HIERARCHY = CASES / "frontend_hierarchy.spice"
FLAT = CASES / "frontend_flat.spice"

# schematic path, name in the hierarchy, name in the flat extraction
NODES = [("xtia.pg", "xtia.pg", "xtia_pg"),
         ("xtia.xc1.1", "xtia.xc1.1", "x12.1"),
         ("xreplica.pg", "xreplica.pg", "xreplica_pg"),
         ("xreplica.xc1.1", "xreplica.xc1.1", "x8.1"),
         ("xreplica.xc2.1", "xreplica.xc2.1", "x9.1"),
         ("xdecouple.1", "xdecouple.1", "x7.1"),
         ("tia_out", "tia_out", "tia_out")]


@pytest.mark.parametrize("path, hierarchical, flat", NODES)
def test_node_in_the_hierarchy(path, hierarchical, flat):
    assert Netlist.from_files([HIERARCHY]).node("rx_frontend", path) == hierarchical


@pytest.mark.parametrize("path, hierarchical, flat", NODES)
def test_node_in_the_flat_extraction(path, hierarchical, flat):
    schematic = Netlist.from_files([HIERARCHY])
    assert Netlist.from_files([FLAT]).node("rx_frontend", path, schematic) == flat


def test_flat_netlist_through_an_include():
    netlist = Netlist.from_files([CASES / "frontend_netlist.spice"])
    assert netlist.defines("rx_frontend") and netlist.defines("pad_esd")
    assert netlist.node("RX_FRONTEND", "XTIA.PG") == "xtia_pg"


@pytest.mark.parametrize("path", ["xtia.pgx", "xtia.xc9.1", "xtia.xc1.2", "xmissing.pg", "nothing"])
def test_missing_node_in_the_hierarchy_fails(path):
    with pytest.raises(NodeError):
        Netlist.from_files([HIERARCHY]).node("rx_frontend", path)


@pytest.mark.parametrize("path", ["xtia.pgx", "xtia.xc9.1", "xtia.xm1.1", "xmissing.pg"])
def test_missing_node_in_the_flat_extraction_fails(path):
    schematic = Netlist.from_files([HIERARCHY])
    with pytest.raises(NodeError):
        Netlist.from_files([FLAT]).node("rx_frontend", path, schematic)


def test_inner_node_without_the_schematic_fails():
    with pytest.raises(NodeError):
        Netlist.from_files([FLAT]).node("rx_frontend", "xtia.xc1.1")


def test_two_matching_devices_fail():
    text = FLAT.read_text().replace("X9 ref vss cap_cmim l=36u w=36u", "X9 ref vss cap_cmim l=20u w=20u")
    with pytest.raises(NodeError, match="2 devices"):
        Netlist([text]).node("rx_frontend", "xdecouple.1", Netlist.from_files([HIERARCHY]))


def test_a_plate_of_another_size_is_not_taken():
    text = FLAT.read_text().replace("X12 xtia_pg in cap_cmim l=30u w=0.12m", "X12 xtia_pg in cap_cmim l=30u w=0.06m")
    with pytest.raises(NodeError, match="0 devices"):
        Netlist([text]).node("rx_frontend", "xtia.xc1.1", Netlist.from_files([HIERARCHY]))


def test_missing_cell_and_file_fail(tmp_path):
    with pytest.raises(NodeError):
        Netlist.from_files([HIERARCHY]).node("rx_backend", "xtia.pg")
    with pytest.raises(NodeError):
        Netlist.from_files([tmp_path / "none.spice"])


def test_subcircuit_defined_twice_fails():
    with pytest.raises(NodeError, match="twice"):
        Netlist.from_files([HIERARCHY, FLAT])


@pytest.mark.parametrize("text, value", [("0.12m", 1.2e-4), ("30u", 3e-5), ("120e-6", 1.2e-4),
                                         ("2meg", 2e6), ("4.8175e-16", 4.8175e-16)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        spice_number("w30u")


def deck_includes(tmp_path, cells_text):
    from tramline.spice import Corner, Deck
    cells = tmp_path / "cells.spice"
    cells.write_text(cells_text)
    corner = Corner("typ", 1.2, 1.2, 25.0, tmp_path / "header.spice", cells, tmp_path)
    return [line for line in Deck("levels", corner).text(".op", [], "out.txt").splitlines()
            if line.startswith(".include") and "/spice/" in line]


def test_deck_on_an_extracted_front_end_leaves_its_level_out(tmp_path):
    included = deck_includes(tmp_path, FLAT.read_text())
    assert not any(line.endswith("rx_frontend.spice") for line in included)
    assert any(line.endswith("rx_bit.spice") for line in included)


def test_deck_on_the_leaf_cells_includes_the_front_end(tmp_path):
    included = deck_includes(tmp_path, ".subckt tia in out vdd vss\n.ends\n")
    assert any(line.endswith("/spice/rx_frontend.spice") for line in included)
