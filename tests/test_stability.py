# ============================================================================
# test_stability.py   operating-point check of the stability bench
# ============================================================================
import pytest

from montane import stability
from montane.stability import StabilityError


def test_point_text():
    assert stability.point(1).splitlines()[1:] == [".param rsel = 1"]
    text = stability.point(0, [".nodeset v(a)=1"])
    assert text.splitlines()[2:] == [".nodeset v(a)=1", ".control", stability.METHOD, ".endc"]


def test_nodesets_from_wrnodev(tmp_path):
    path = tmp_path / "nodes.ic"
    path.write_text("* Intermediate Transient Solution\n* Recorded at simulation time: 27\n"
                    ".ic v(vdd) = 3.29999\n.ic v(xdut.xcore.net_16_240_94) = 0.0270198\n")
    assert stability.nodesets(path) == [".nodeset v(vdd)=3.29999", ".nodeset v(xdut.xcore.net_16_240_94)=0.0270198"]


@pytest.mark.parametrize("text", [".ic v(a) = abc\n", ".ic a = 1\n", "v(a) 1\n", "* nothing\n"])
def test_nodesets_garbled_fails(tmp_path, text):
    path = tmp_path / "nodes.ic"
    path.write_text(text)
    with pytest.raises(StabilityError):
        stability.nodesets(path)


def test_nodesets_missing_fails(tmp_path):
    with pytest.raises(StabilityError, match="cannot read"):
        stability.nodesets(tmp_path / "none.ic")


def test_disagreement_known_answer():
    sweep = {"vout": 0.600, "xdut.vtd": 1.200}
    assert stability.disagreement(sweep, {"vout": 0.603, "xdut.vtd": 1.2005}) == pytest.approx(3e-3)
    assert stability.disagreement(sweep, {"vout": 0.6001, "xdut.vtd": 1.196}) == pytest.approx(4e-3)


def test_disagreement_both_orders():
    a, b = {"vout": 0.60, "xdut.vtd": 1.20}, {"vout": 0.55, "xdut.vtd": 1.21}
    assert stability.disagreement(a, b) == stability.disagreement(b, a) == pytest.approx(0.05)


def test_disagreement_missing_value_fails():
    with pytest.raises(StabilityError, match="xdut.vtd"):
        stability.disagreement({"vout": 0.6}, {"vout": 0.6, "xdut.vtd": 1.2})


def test_log_errors():
    text = "Note: Transient op started\nError: Transient op failed, timestep too small\ncore_ua = 1\n"
    assert stability.log_errors(text) == ["Error: Transient op failed, timestep too small"]
    assert stability.log_errors("Note: Simulation executed from .control section\n") == []


def test_deck_puts_header_and_netlist_after_title(tmp_path):
    body = tmp_path / "bench.sp"
    body.write_text("* title line\n.include x\n")
    lines = stability.deck("/h.spice", "/n.spice", body).splitlines()
    assert lines == ["* title line", ".include /h.spice", ".include /n.spice", ".include x"]


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stability.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
