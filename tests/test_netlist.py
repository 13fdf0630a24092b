"""Tests of tools/netlist.py (make netlist): the extracted top in one file. The schematic blocks
stand in for the extractions here; a port order that differs from the schematic's, a missing
cell or an instance with the wrong node count must fail."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import netlist  # noqa: E402


@pytest.fixture()
def root(tmp_path):
    shutil.copytree(ROOT / "blocks", tmp_path / "blocks")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    for cell in netlist.DRAWN:
        text = (ROOT / "blocks" / f"{cell}.sp").read_text()
        (tmp_path / "build" / "extracted" / f"{cell}.spice").write_text(text)
    return tmp_path


def test_one_self_contained_file(root):
    text = netlist.build("abc1234", str(root))
    assert "commit abc1234" in text
    lines = [ln.split() for ln in text.splitlines() if ln.strip() and not ln.startswith("*")]
    assert not [ln for ln in lines if ln[0].lower() in (".include", ".inc", ".lib")]
    names = [ln[1] for ln in lines if ln[0].lower() == ".subckt"]
    assert sorted(names) == sorted(["blolad", *netlist.OFF_CORE, *netlist.DRAWN])
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" in text


def test_ports_out_of_order_fail(root):
    path = root / "build" / "extracted" / "couple.spice"
    text = path.read_text()
    assert ".subckt couple lad g1 " in text
    path.write_text(text.replace(".subckt couple lad g1 ", ".subckt couple g1 lad "))
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.build("x", str(root))


def test_missing_cell_fails(root):
    (root / "build" / "extracted" / "bias.spice").unlink()
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.build("x", str(root))


def test_instance_node_count_fails(root):
    path = root / "blocks" / "blolad.sp"
    text = path.read_text()
    old = next(ln for ln in text.splitlines() if ln.startswith("Xs2 "))
    path.write_text(text.replace(old, old.replace(" stage2", " extra stage2")))
    with pytest.raises(netlist.NetlistError, match="Xs2 has 6 nodes"):
        netlist.build("x", str(root))
