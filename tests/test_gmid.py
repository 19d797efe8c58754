# ============================================================================
# test_gmid.py   gm/ID fits on synthetic devices, no ngspice
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from montane import gmid                          # noqa: E402
from montane.gmid import GmidError                # noqa: E402

VGS  = np.arange(0.0, 3.3 + 0.005, 0.01)
VDS  = np.arange(0.0, 0.2 + 0.005, 0.01)
VT   = 0.7
BETA = 15e-6


# ----------------------------------------------------------------------------
# Synthetic devices
# ----------------------------------------------------------------------------
def square_law(n_s, vt=VT, beta=BETA):
    """Triode grid and saturation current of a square-law device."""
    vov = np.clip(VGS - vt, 0.0, None)[:, None]
    vds = VDS[None, :]
    vdsat = vov / n_s
    triode = beta * (vov * vds - n_s * vds ** 2 / 2.0)
    grid = np.where(vds < vdsat, triode, beta * vov ** 2 / (2.0 * n_s))
    isat = beta * vov[:, 0] ** 2 / (2.0 * n_s)
    return grid, isat


def sekv(n, ispec, temp_c, vt0=VT):
    """Saturated sEKV device: ID = Ispec (q^2 + q), (VGS - VT0) / (n Vt) = 2q + ln q."""
    vt = gmid.thermal_voltage(temp_c)
    v = (VGS - vt0) / (n * vt)
    ln_q = np.where(v > 1.0, np.log(np.maximum(v, 1.0) / 2.0), v)
    for _ in range(100):
        q = np.exp(ln_q)
        ln_q -= (2.0 * q + ln_q - v) / (2.0 * q + 1.0)
    q = np.exp(ln_q)
    return ispec * (q * q + q), ispec * q / (n * vt)


def ns_fit(n_s):
    grid, isat = square_law(n_s)
    gds0 = gmid.fit_gds0(VDS, grid)
    vt = gmid.fit_vt_lin(VGS, gds0)
    return vt, gmid.fit_ns(VGS, gds0, isat, vt)


# ----------------------------------------------------------------------------
# n_s and beta
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("n_s", [1.3, 1.0])
def test_ns_square_law(n_s):
    vt, fit = ns_fit(n_s)
    assert vt == pytest.approx(VT, abs=1e-3)
    for vov in (0.3, 0.55, 1.3, 1.5):
        assert gmid.at_vov(fit, "n_s", vov) == pytest.approx(n_s, rel=0.01)
        assert gmid.at_vov(fit, "n_s_chord", vov) == pytest.approx(n_s, rel=0.01)
        assert gmid.at_vov(fit, "beta", vov) == pytest.approx(BETA, rel=0.01)


def test_ns_distinguishes_values():
    assert gmid.at_vov(ns_fit(1.3)[1], "n_s", 0.55) / \
        gmid.at_vov(ns_fit(1.0)[1], "n_s", 0.55) == pytest.approx(1.3, rel=0.01)


def test_gds0_is_the_zero_vds_slope():
    grid, _ = square_law(1.3)
    gds0 = gmid.fit_gds0(VDS, grid)
    pick = VGS >= VT + 0.3
    assert np.allclose(gds0[pick], BETA * (VGS[pick] - VT), rtol=1e-6)


def test_at_vov_outside_range_raises():
    with pytest.raises(GmidError):
        gmid.at_vov(ns_fit(1.3)[1], "n_s", 2.0)


# ----------------------------------------------------------------------------
# n, I_spec and VT
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("temp_c", [-40, 27, 125])
def test_n_exponential(temp_c):
    ids = 1e-7 * np.exp((VGS - VT) / (1.4 * gmid.thermal_voltage(temp_c)))
    assert gmid.fit_n(VGS, ids, temp_c) == pytest.approx(1.4, rel=1e-3)


def test_n_sekv():
    ids, _ = sekv(1.4, 200e-9, 27)
    assert gmid.fit_n(VGS, ids, 27) == pytest.approx(1.4, rel=0.01)


@pytest.mark.parametrize("temp_c", [-40, 27, 125])
def test_ispec_sekv(temp_c):
    ids, gm = sekv(1.35, 250e-9, temp_c)
    assert gmid.fit_ispec(ids, gm) == pytest.approx(250e-9, rel=0.01)


def test_ispec_needs_moderate_inversion():
    ids = 1e-9 * np.exp(VGS / 0.036)
    with pytest.raises(GmidError):
        gmid.fit_ispec(ids, ids / 0.036)


def test_vt_square_law():
    _, isat = square_law(1.3)
    assert gmid.fit_vt_sat(VGS, isat) == pytest.approx(VT, abs=1e-3)


def test_fit_rejects_bad_input():
    with pytest.raises(GmidError):
        gmid.fit_n(VGS, np.zeros_like(VGS), 27)
    with pytest.raises(GmidError):
        gmid.fit_n(VGS[:10], np.ones(9), 27)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def write_good_table(path):
    rows = [(1.0, v, 1e-6, 2e-5, 1e-7, 20.0, 1e-7) for v in (0.0, 0.01, 0.02)]
    gmid.write_table(path, gmid.TABLE_COLUMNS, rows)


def test_table_round_trip(tmp_path):
    path = tmp_path / "good.csv"
    write_good_table(path)
    table = gmid.read_table(path)
    assert np.allclose(table["vgs"], [0.0, 0.01, 0.02])


def test_missing_table_raises(tmp_path):
    with pytest.raises(GmidError):
        gmid.read_table(tmp_path / "absent.csv")


@pytest.mark.parametrize("damage", ["text", "short", "header", "empty", "nan"])
def test_garbled_table_raises(tmp_path, damage):
    path = tmp_path / "bad.csv"
    write_good_table(path)
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[2] = lines[2].replace("2.0000000e-05", "2.0e-0x5")
    elif damage == "short":
        lines[2] = lines[2].rsplit(",", 1)[0]
    elif damage == "header":
        lines[0] = lines[0].replace("gm_id", "gmid")
    elif damage == "empty":
        lines = lines[:1]
    else:
        lines[2] = lines[2].replace("2.0000000e-05", "nan")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(GmidError):
        gmid.read_table(path)


def test_wrdata_shape_checked(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  a  b\n 0 1 2\n 0.01 1 2\n")
    assert gmid.read_wrdata(path, 2, 3).shape == (2, 3)
    with pytest.raises(GmidError):
        gmid.read_wrdata(path, 3, 3)
    path.write_text(" v-sweep  a  b\n 0 1 2\n 0.01 1\n")
    with pytest.raises(GmidError):
        gmid.read_wrdata(path, 2, 3)


# ----------------------------------------------------------------------------
# Runs that cannot run
# ----------------------------------------------------------------------------
def fake_ngspice(tmp_path, body):
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


@pytest.mark.parametrize("body", ["exit 1", "exit 0", "echo 'Error: no such vector'"])
def test_failed_run_raises(tmp_path, body):
    job = gmid.Job("sweep", "tt", 27, "sg13_hv_nmos")
    with pytest.raises(GmidError):
        gmid.run_jobs([job], tmp_path / "run", fake_ngspice(tmp_path, body))


def test_missing_simulator_raises(tmp_path):
    job = gmid.Job("ns", "tt", 27)
    with pytest.raises(GmidError):
        gmid.run_jobs([job], tmp_path / "run", str(tmp_path / "absent"))


def test_cli_exits_nonzero_on_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid, "NGSPICE", fake_ngspice(tmp_path, "exit 0"))
    assert gmid.main(["--quick", "--out", str(tmp_path / "out")]) != 0


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def test_pmos_deck_is_mirrored():
    deck = gmid.sweep_deck("sg13_hv_pmos", "ss", -40)
    assert "VD d 0 -1" in deck
    assert "dc vg 0 -3.3 -0.01" in deck
    assert "mos_ss" in deck and ".temp -40" in deck
    assert "@n.xm5.nsg13_hv_pmos[gm]" in deck
    assert "xm6" not in deck
