# ============================================================================
# test_ratio_budget.py   slope-ratio budget helpers, no ngspice
# ============================================================================
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from montane import ratio_budget as rb            # noqa: E402
from montane.ratio_budget import BudgetError      # noqa: E402

LINE = ("transfer tt: startup_leak_na=8.3602e-07, slope_wide_mv_k=1.686, "
        "slope_high_mv_k=3.9015, ratio_error_pct=-0.82612, core_min_ua=0.83266")

CORE = """\
.subckt ptat_core g12 ref vtd vts sel_wide sel_high vdd vss
XN3   d3 vtd vss vss    sg13_hv_nmos w=3u l=12u ng=6     $ a = 4 wide
XN4a  vts vtd vss vss   sg13_hv_nmos w=1u l=100u         $ unit
XN4b  vts vtd vss vss   sg13_hv_nmos w=1u l=100u         $ unit
XN4c  vts vtd vss vss   sg13_hv_nmos w=1u l=100u         $ unit
XN4d  vts g4w vss vss   sg13_hv_nmos w=1u l=100u         $ unit, wide only
XN4e  vts g4w vss vss   sg13_hv_nmos w=1u l=100u         $ unit, wide only
XN4f  vts g4w vss vss   sg13_hv_nmos w=1u l=100u         $ unit, wide only
.ends ptat_core
"""


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------
def test_parser_known_answer():
    output = "row slope_ratio, met\n" + LINE + "\nNot a sign-off.\n"
    figures = rb.parse_figures(output)
    assert figures["ratio_error_pct"] == pytest.approx(-0.82612, abs=0)
    assert figures["slope_high_mv_k"] == pytest.approx(3.9015, abs=0)
    assert len(figures) == 5
    assert rb.figure(output) == pytest.approx(-0.82612, abs=0)


def test_parser_other_corner():
    output = LINE.replace("transfer tt:", "transfer ss_cold:")
    assert rb.figure(output, corner="ss_cold") == pytest.approx(-0.82612, abs=0)
    with pytest.raises(BudgetError, match="0 lines"):
        rb.figure(output, corner="tt")


def test_parser_missing_figure_raises():
    output = LINE.replace("ratio_error_pct=-0.82612, ", "")
    with pytest.raises(BudgetError, match="no ratio_error_pct"):
        rb.figure(output)


def test_parser_missing_line_raises():
    with pytest.raises(BudgetError, match="0 lines"):
        rb.figure("row slope_ratio, not measured\n")


@pytest.mark.parametrize("value", ["-0.8x", "", "nan", "inf"])
def test_parser_garbled_value_raises(value):
    output = LINE.replace("ratio_error_pct=-0.82612", f"ratio_error_pct={value}")
    with pytest.raises(BudgetError):
        rb.figure(output)


def test_parser_failed_run_raises():
    output = ("transfer tt: ngspice: Error: unknown subckt: xdut.xcore.xn3 w=3u, "
              "Simulation interrupted due to error! and 1 more; see run.log\n")
    with pytest.raises(BudgetError, match="not a figure"):
        rb.figure(output)


# ----------------------------------------------------------------------------
# Closed form
# ----------------------------------------------------------------------------
def test_f_triode_known_answer():
    assert rb.f_triode(4.0) == pytest.approx(4.0 + math.sqrt(12.0), abs=1e-12)
    assert rb.f_triode(1.0) == pytest.approx(1.0, abs=1e-12)


def test_triode_term_zero_for_equal_a():
    assert rb.triode_term_pct(4.76, 4.76) == pytest.approx(0.0, abs=1e-12)


def test_triode_term_positive_for_larger_a_high():
    assert rb.triode_term_pct(4.76, 11.1) > 0


def test_f_triode_below_one_raises():
    with pytest.raises(BudgetError):
        rb.f_triode(0.5)


# ----------------------------------------------------------------------------
# W/L reader
# ----------------------------------------------------------------------------
def test_spice_number():
    assert rb.spice_number("480u") == pytest.approx(480e-6, rel=1e-15)
    assert rb.spice_number("1.5u") == pytest.approx(1.5e-6, rel=1e-15)
    assert rb.spice_number("2meg") == pytest.approx(2e6, rel=1e-15)
    assert rb.spice_number("24") == 24.0
    with pytest.raises(BudgetError):
        rb.spice_number("3x")


def test_triode_ratios_known_answer(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE)
    a_wide, a_high = rb.triode_ratios(path.read_text())
    # N3 W/L = 0.25, unit W/L = 0.01
    assert a_wide == pytest.approx(0.25 / 0.06, rel=1e-12)
    assert a_high == pytest.approx(0.25 / 0.03, rel=1e-12)


def test_triode_ratios_missing_device_raises(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE.replace("XN4e", "* XN4e"))
    with pytest.raises(BudgetError, match="XN4e"):
        rb.triode_ratios(path.read_text())


def test_triode_ratios_missing_n3_raises(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("\n".join(line for line in CORE.splitlines() if not line.startswith("XN3")))
    with pytest.raises(BudgetError, match="XN3"):
        rb.triode_ratios(path.read_text())


def test_width_without_length_raises():
    with pytest.raises(BudgetError, match="no l="):
        rb.triode_ratios(CORE.replace("w=3u l=12u", "w=3u"))


# ----------------------------------------------------------------------------
# Variant editor
# ----------------------------------------------------------------------------
def test_delete_absent_line_raises():
    with pytest.raises(BudgetError, match="XM1a"):
        rb.delete_devices(CORE, ("XN4d", "XM1a"))


def test_scale_absent_line_raises():
    with pytest.raises(BudgetError, match="XN1"):
        rb.scale_params(CORE, ("XN1",), ("w", "ng"), 4)


def test_variant_on_core_without_m1_raises():
    with pytest.raises(BudgetError):
        rb.apply_variant("m1_fixed", CORE)


def test_insert_without_ends_raises():
    with pytest.raises(BudgetError, match=".ends"):
        rb.insert_before_end(CORE.replace(".ends ptat_core", ""), "Rx a b 1m")


def test_scale_keeps_suffix_and_comment():
    text = rb.scale_params(CORE, ("XN3",), ("w", "ng"), 4)
    line = next(item for item in text.splitlines() if item.startswith("XN3"))
    assert "w=12u l=12u ng=24" in line
    assert line.endswith("$ a = 4 wide")


def test_variants_on_project_core():
    text = (ROOT / "ip" / "ptat_core.spice").read_text()
    fixed = rb.apply_variant("m1_fixed", text)
    bypassed = rb.apply_variant("m1_bypassed", text)
    units, high = rb.m1_units(text)
    assert 0 < len(high) < len(units)
    for name in high + rb.M1_SWITCH:
        assert not any(line.split()[:1] == [name] for line in fixed.splitlines())
    assert not any(line.split()[:1] and line.split()[0].startswith("XM1")
                   for line in bypassed.splitlines())
    assert "Rbypass vtd vts 1m" in bypassed
    assert rb.apply_variant("baseline", text) == text


def test_m1_units_split_by_gate():
    text = ("XM1a vtd vtd vts vts sg13_hv_nmos w=1u l=1u\n"
            "XM1b vtd g1h vts vts sg13_hv_nmos w=1u l=1u\n"
            "XM1c vtd g1h vts vts sg13_hv_nmos w=1u l=1u\n")
    assert rb.m1_units(text) == (("XM1a", "XM1b", "XM1c"), ("XM1b", "XM1c"))


def test_m1_units_missing_raises():
    with pytest.raises(rb.BudgetError):
        rb.m1_units("XN3 d3 vtd vss vss sg13_hv_nmos w=1u l=1u\n")


def test_triode_ratios_of_stacks():
    text = """\
XN3a  d3  vtd n31 vss  sg13_hv_nmos w=6u l=7.5u ng=12
XN3b  n31 vtd vss vss  sg13_hv_nmos w=6u l=7.5u ng=12
""" + "".join(f"XN4{u}{k} n{k} {'vtd' if u in 'abc' else 'g4w'} m{k} vss sg13_hv_nmos w=0.5u l=10u\n"
              for u in "abcdef" for k in (1, 2))
    a_wide, a_high = rb.triode_ratios(text)
    # N3 W/L = 0.4, unit W/L = 0.025
    assert a_wide == pytest.approx(0.4 / 0.15, rel=1e-12)
    assert a_high == pytest.approx(0.4 / 0.075, rel=1e-12)
    with pytest.raises(BudgetError, match="unequal"):
        rb.triode_ratios(text.replace("XN3b  n31 vtd vss vss  sg13_hv_nmos w=6u", "XN3b  n31 vtd vss vss  sg13_hv_nmos w=5u"))


def test_drain_variant_on_project_core():
    text = (ROOT / "ip" / "ptat_core.spice").read_text()
    held = rb.apply_variant("n2_drain_at_n1", text)
    n2 = [line.split() for line in held.splitlines() if line.split()[:1] and line.split()[0].startswith("XN2")]
    assert len(n2) == 8 and all(tokens[1] == "n2x" for tokens in n2)
    assert "Edrain n2d n2x n2d g12 1" in held
    with pytest.raises(BudgetError, match="drain"):
        rb.apply_variant("n2_drain_at_n1", text.replace("XN2c   n2d", "XN2c   ref"))
