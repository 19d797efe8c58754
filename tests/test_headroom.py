# ============================================================================
# test_headroom.py   choice of the core's saturated devices
# ============================================================================
from pathlib import Path

import pytest

from montane import headroom
from montane.headroom import HeadroomError

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "headroom"


def test_schematic_core():
    picked = headroom.saturated_core_devices(headroom.subcircuit(ROOT / "ip" / "ptat_core.spice", "ptat_core"))
    assert "xn5" in picked["both"]
    assert all(name.startswith(("xn4", "xm1", "xn5")) for names in picked.values() for name in names)
    # Only the drain-side segment of each N4 stack is listed
    assert not any(name.startswith("xn4") and not name.endswith("1") for names in picked.values() for name in names)
    assert len([name for name in picked["wide"] if name.startswith("xn4")]) == 3
    assert [name for name in picked["high"] if not name.startswith("xm1")] == []


def test_extracted_fingers_by_terminal():
    picked = headroom.saturated_core_devices(headroom.subcircuit(CASES / "extracted.spice", "ptat_core"))
    assert picked == {"both": ["x14", "x266", "x827"], "wide": ["x92"], "high": ["x0"]}


def test_device_lists_text():
    text = headroom.device_lists({"both": ["x1", "x2"], "wide": ["x3"], "high": ["x4"]})
    assert "set core_both = ( xcore.x1 xcore.x2 )" in text
    assert "set core_wide = ( xcore.x3 )" in text
    assert text.splitlines()[1] == ".control" and text.splitlines()[-1] == ".endc"


def test_range_without_device_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt ptat_core ref vtd vts n2d vss\nX1 ref vtd n2d vss sg13_hv_nmos w=4u l=4u\n.ends\n")
    with pytest.raises(HeadroomError, match="wide"):
        headroom.saturated_core_devices(headroom.subcircuit(path, "ptat_core"))


def test_missing_netlist_or_subcircuit_fails(tmp_path):
    with pytest.raises(HeadroomError, match="cannot read"):
        headroom.subcircuit(tmp_path / "none.spice", "ptat_core")
    path = tmp_path / "other.spice"
    path.write_text(".subckt buffer a b\n.ends\n")
    with pytest.raises(HeadroomError, match="no subcircuit"):
        headroom.subcircuit(path, "ptat_core")


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert headroom.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
