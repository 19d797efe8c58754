# ============================================================================
# test_skew.py   finger-width skew of the netlists, no ngspice
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from montane import skew                       # noqa: E402
from montane.skew import SkewError             # noqa: E402

M1_LINE = "XM1a   vtd   vtd   vts   vts  sg13_hv_nmos  w=4.8u l=2.2u ng=16   $ unit, 0.30 um fingers\n"

CONFIG = """\
include = "signoff/montane_therm.limits.toml"

[library]
cells     = ["ptat_core", "mirror_bank"]
schematic = "ip/{cell}.spice"
layout    = "build/gds/{cell}.gds"

[[bench]]
name = "transfer"
deck = "benches/transfer.sp"
"""


# ----------------------------------------------------------------------------
# Width edits
# ----------------------------------------------------------------------------
def test_fingered_line_narrow_and_wide():
    narrow, finger = skew.skew_line(M1_LINE, -20e-9)
    assert " w=4.48u " in narrow
    assert finger == pytest.approx(0.28e-6)
    wide, finger = skew.skew_line(M1_LINE, +20e-9)
    assert " w=5.12u " in wide
    assert finger == pytest.approx(0.32e-6)
    assert narrow.endswith("$ unit, 0.30 um fingers\n")
    assert " l=2.2u ng=16 " in narrow


def test_single_finger_line():
    line = "XPMr  xr  ref  pr1  vdd  sg13_hv_pmos  w=19u l=9.5u\n"
    out, finger = skew.skew_line(line, -20e-9)
    assert " w=18.98u " in out
    assert finger == pytest.approx(18.98e-6)


def test_lines_left_alone():
    for line in ("Cw_ref  ref vss 30f   $ estimated wire load, gate line\n",
                 "XCS   smp  vss   cap_cmim w=36.5u l=36.5u\n",
                 "XN5   ref vtd n2d vss sg13_hv_nmos l=4u\n",
                 "* XN1 g12 g12 vss vss sg13_hv_nmos w=480u l=1u ng=48\n",
                 ".subckt ptat_core g12 ref vtd vts sel_wide sel_high vdd vss\n"):
        out, finger = skew.skew_line(line, -20e-9)
        assert out == line
        assert finger is None


@pytest.mark.parametrize("width", ["4.8q", "abc", "{wm}", "-1u", "0"])
def test_garbled_width_fails(width):
    line = M1_LINE.replace("w=4.8u", f"w={width}")
    with pytest.raises(SkewError):
        skew.skew_line(line, -20e-9)


def test_garbled_fingers_fail():
    with pytest.raises(SkewError):
        skew.skew_line(M1_LINE.replace("ng=16", "ng=1.5"), -20e-9)
    with pytest.raises(SkewError):
        skew.skew_line(M1_LINE.replace("ng=16", "ng=x"), -20e-9)


def test_width_used_up_fails():
    with pytest.raises(SkewError, match="leaves no width"):
        skew.skew_line(M1_LINE.replace("w=4.8u", "w=0.3u"), -20e-9)


def test_netlist_narrowest_finger():
    text = M1_LINE + "XN3a d3 vtd n31 vss sg13_hv_nmos w=6u l=8u ng=12\n" + "R1 a b 1k\n"
    out, narrowest = skew.skew_netlist(text, -20e-9)
    assert narrowest == pytest.approx(0.28e-6)
    assert " w=5.76u " in out
    assert out.endswith("R1 a b 1k\n")


def test_continued_line_fails():
    with pytest.raises(SkewError, match="continued"):
        skew.skew_netlist(M1_LINE + "+ as=0\n", -20e-9)


# ----------------------------------------------------------------------------
# Configuration and figures
# ----------------------------------------------------------------------------
def test_derived_config():
    text = skew.derived_config(CONFIG, "skew-narrow", "build/skew/narrow/{cell}.spice")
    assert 'schematic = "build/skew/narrow/{cell}.spice"' in text
    assert 'name    = "skew-narrow"' in text
    assert 'layout    = "build/gds/{cell}.gds"' in text
    assert text.index("name") > text.index("include")


def test_derived_config_refuses_garbled():
    with pytest.raises(SkewError, match="schematic"):
        skew.derived_config(CONFIG.replace("schematic", "netlist"), "x", "y")
    with pytest.raises(SkewError, match="name"):
        skew.derived_config('name = "a"\n' + CONFIG, "x", "y")


def test_parse_and_table():
    output = ("row trim_wide, met\n"
              "transfer tt: slope_wide_mv_k=1.8, ratio_error_pct=-1.5, residual_wide_c=1.4, "
              "residual_high_gain_c=0.3, vout_min_v=0.53, vout_max_v=1.51, core_min_ua=0.66\n")
    figures = skew.parse_figures(output, "transfer", "tt")
    assert figures["ratio_error_pct"] == -1.5
    table = skew.format_table({"narrow": {"tt": figures}}, ("tt",))
    assert "narrow" in table and "-1.5" in table
    with pytest.raises(SkewError, match="0 lines"):
        skew.parse_figures(output, "transfer", "ff_hot")
    with pytest.raises(SkewError, match="not a number"):
        skew.parse_figures(output.replace("=1.8", "=abc"), "transfer", "tt")
    with pytest.raises(SkewError, match="no core_min_ua"):
        del figures["core_min_ua"]
        skew.format_table({"narrow": {"tt": figures}}, ("tt",))


def test_run_each_keeps_order_of_keys():
    assert list(skew.run_each(lambda key: key * 2, [3, 1, 2], 2).items()) == [(3, 6), (1, 2), (2, 4)]


def test_run_each_raises_every_failure():
    def one(key):
        if key != "good":
            raise skew.SkewError(f"{key} failed")
        return 1
    with pytest.raises(skew.SkewError, match="a failed\n  b failed"):
        skew.run_each(one, ["b", "good", "a"], 3)
