import tomllib
from pathlib import Path

import gdstk
import pytest

from dovik.magic.extract import ExtractError, check_netlist, elements, extract, net_capacitance, total_capacitance

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELLS = tomllib.loads((ROOT / "signoff" / "dovik.toml").read_text())["library"]["cells"]


def matched_nets(ours, theirs, cell):
    """Our net names against signoff's, through the terminals of the same transistors.

    signoff leaves a fill cell's wells off its VPB and VNB ports, on nodes named vpb_ and vnb_ that a
    1e15 ohm resistor ties to ground, where our driver keeps the label's name.
    """
    our_devices, their_devices = ours[1], theirs[1]
    assert len(our_devices) == len(their_devices), cell
    floating = {first for first, second, ohms in theirs[3] if second == "0" and ohms >= 1e15}
    names = {port: port.lower() + "_" if port.lower() + "_" in floating else port for port in ours[0]}
    for mine, other in zip(our_devices, their_devices):
        for net, their_net in zip(mine[1:], other[1:]):
            assert names.setdefault(net, their_net) == their_net, f"{cell}: {net} meets {their_net} and {names[net]}"
    return names


@pytest.mark.parametrize("cell", CELLS)
def test_each_net_matches_signoff_extract(cell, tmp_path):
    netlist = extract(BUILD / "gds" / f"{cell}.gds", cell, tmp_path)
    reference = BUILD / "extracted" / f"{cell}.spice"
    assert reference.is_file(), f"{reference}: run signoff extract first"
    ours, theirs = elements(netlist, cell), elements(reference, cell)
    assert sorted(ours[0]) == sorted(theirs[0])
    names = matched_nets(ours, theirs, cell)
    assert len(set(names.values())) == len(names), f"{cell}: two of our nets meet one of signoff's"
    mine, other = net_capacitance(netlist, cell), net_capacitance(reference, cell)
    for net, farads in mine.items():
        assert farads == pytest.approx(other[names[net]], rel=0.01, abs=1e-21), f"{cell} {net}"
    assert {net for net, farads in other.items() if farads} <= {names[net] for net in mine}, cell
    assert total_capacitance(netlist, cell) == pytest.approx(total_capacitance(reference, cell), rel=0.01)


def test_missing_gds_names_the_cell(tmp_path):
    with pytest.raises(ExtractError, match="dovik__nokit_1: no GDS"):
        extract(tmp_path / "dovik__nokit_1.gds", "dovik__nokit_1", tmp_path / "run")


def test_magic_error_line_stops_the_run(tmp_path):
    library = gdstk.Library()
    library.add(gdstk.Cell("dovik__other_1"))
    gds = tmp_path / "other.gds"
    library.write_gds(gds)
    with pytest.raises(ExtractError, match=r"dovik__inv_1: Magic said .*holds no cell dovik__inv_1"):
        extract(gds, "dovik__inv_1", tmp_path / "run")
    assert not (tmp_path / "run" / "dovik__inv_1.spice").exists()


@pytest.mark.parametrize("text, message", [
    ("", "empty netlist"),
    ("* nothing\n", "no subcircuit dovik__inv_1"),
    (".subckt dovik__inv_1 A Y\n.ends\n", "subcircuit in .* is empty"),
    (".subckt dovik__nand2_1 A Y\nC0 A Y 1f\n.ends\n", "no subcircuit dovik__inv_1"),
], ids=["empty", "no subcircuit", "no element", "other cell"])
def test_empty_or_foreign_netlist_fails(tmp_path, text, message):
    path = tmp_path / "dovik__inv_1.spice"
    path.write_text(text)
    with pytest.raises(ExtractError, match=message):
        check_netlist(path, "dovik__inv_1")


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "dovik__inv_1.spice"
    path.write_text(".subckt dovik__inv_1 A Y\nC0 A Y 1.2.3f\n.ends\n")
    with pytest.raises(ExtractError, match="C0"):
        net_capacitance(path, "dovik__inv_1")


def test_capacitor_counts_on_both_nets(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Y Z\nC0 A Y 2f\nC1 Y Z 0.5f\nC2 A A 9f\n.ends\n")
    totals = net_capacitance(path, "cell")
    assert totals == pytest.approx({"A": 2e-15, "Y": 2.5e-15, "Z": 0.5e-15})
    assert total_capacitance(path, "cell") == pytest.approx(2.5e-15)
