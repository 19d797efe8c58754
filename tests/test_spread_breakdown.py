# ============================================================================
# test_spread_breakdown.py   mismatch groups and sample statistics, no ngspice
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from montane import spread_breakdown as sb     # noqa: E402
from montane.skew import SkewError             # noqa: E402

CORE = """\
.subckt ptat_core g12 ref vtd vts sel_wide sel_high vdd vss
XN1    g12 g12 vss vss  sg13_hv_nmos  w=720u l=2u ng=72   $ centre unit
XN3a   d3  vtd n31 vss  sg13_hv_nmos  w=7.5u l=7.8u ng=15
XM1a   vtd vtd vts vts  sg13_hv_nmos  w=6u l=4.5u ng=6    $ unit
XTP    g1h sel_wide vtd vdd  sg13_hv_pmos  w=1u l=0.5u
Cx     vtd vss 1f
.ends ptat_core
"""


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------
def test_keep_group_switches_off_the_others():
    text, kept = sb.keep_group(CORE, "ptat_core", "m1")
    lines = {line.split()[0]: line for line in text.splitlines() if line.split()}
    assert kept == 1
    assert "mm_ok" not in lines["XM1a"]
    assert lines["XN1"].endswith("ng=72 mm_ok=0 $ centre unit")
    assert lines["XN3a"].endswith("ng=15 mm_ok=0")
    assert "mm_ok=0" in lines["XTP"]
    assert lines["Cx"] == "Cx     vtd vss 1f"


def test_keep_all_leaves_text():
    text, kept = sb.keep_group(CORE, "ptat_core", sb.ALL)
    assert text == CORE
    assert kept == 4


def test_group_of_known_answers():
    assert sb.group_of("ptat_core", "XN2h") == "n1_n2"
    assert sb.group_of("ptat_core", "XN4f6") == "n3_n4"
    assert sb.group_of("ptat_core", "XN5") == "n5"
    assert sb.group_of("ptat_core", "XSD") == "switches"
    assert sb.group_of("mirror_bank", "XPCv") == "mirror"


def test_device_in_no_group_fails():
    with pytest.raises(SkewError, match="0 groups"):
        sb.group_of("ptat_core", "XQ9")
    with pytest.raises(SkewError, match="0 groups"):
        sb.keep_group(CORE.replace("XTP ", "XQP "), "ptat_core", "m1")


def test_mm_ok_already_set_fails():
    with pytest.raises(SkewError, match="mm_ok"):
        sb.keep_group(CORE.replace("l=4.5u ng=6", "l=4.5u ng=6 mm_ok=1"), "ptat_core", "n1_n2")


# ----------------------------------------------------------------------------
# Samples and statistics
# ----------------------------------------------------------------------------
def _write_samples(folder, values):
    for k, value in enumerate(values, start=1):
        sample = folder / f"tt_sample_{k}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"vout_v = 0.64\nerror_c = {value}\ncore_ua = 0.98\n")


def test_sample_errors_in_seed_order(tmp_path):
    _write_samples(tmp_path, ["1.5", "-0.5", "2.0"])
    assert list(sb.sample_errors(tmp_path, 3)) == [1.5, -0.5, 2.0]


def test_sample_missing_or_garbled_fails(tmp_path):
    _write_samples(tmp_path, ["1.5", "abc"])
    with pytest.raises(SkewError, match="not a number"):
        sb.sample_errors(tmp_path, 2)
    (tmp_path / "tt_sample_2" / "run.log").write_text("error_c = 0.5\n")
    with pytest.raises(SkewError, match="cannot read"):
        sb.sample_errors(tmp_path, 3)
    (tmp_path / "tt_sample_2" / "run.log").write_text("Error: op failed\n")
    with pytest.raises(SkewError, match="0 lines"):
        sb.sample_errors(tmp_path, 2)


def test_statistics_known_answer():
    stats = sb.statistics(np.array([1.0, 3.0]))
    assert stats["mean"] == pytest.approx(2.0)
    assert stats["sigma"] == pytest.approx(np.sqrt(2.0))
    assert stats["high"] == pytest.approx(2.0 + 3 * np.sqrt(2.0))
    assert stats["low"] == pytest.approx(2.0 - 3 * np.sqrt(2.0))
    with pytest.raises(SkewError):
        sb.statistics(np.array([1.0]))


def test_table_shares_in_both_orders():
    results = {"mirror": {"mean": 0.0, "sigma": 1.2, "low": -3.6, "high": 3.6},
               "n1_n2":  {"mean": 0.1, "sigma": 0.6, "low": -1.7, "high": 1.9},
               "all":    {"mean": 0.0, "sigma": 2.0, "low": -6.0, "high": 6.0}}
    for order in (("mirror", "n1_n2", "all"), ("n1_n2", "mirror", "all")):
        table = sb.format_table({group: results[group] for group in order})
        rows = {line.split()[0]: line.split() for line in table.splitlines()[1:]}
        assert rows["mirror"][-1] == "36%"
        assert rows["n1_n2"][-1] == "9%"
        assert rows["all"][-1] == "100%"
        assert float(rows["rss"][1]) == pytest.approx(np.hypot(1.2, 0.6), abs=1e-3)


def test_table_without_all_fails():
    with pytest.raises(SkewError, match="all"):
        sb.format_table({"m1": {"mean": 0.0, "sigma": 1.0, "low": -3.0, "high": 3.0}})
