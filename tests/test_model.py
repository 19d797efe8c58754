# ============================================================================
# test_model.py   tests of the model of errors and noise
# ============================================================================
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import bench, blocks, core, extract, fit, law, mismatch, records
from montane import measure

ROOT = Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# Ideal point
# ----------------------------------------------------------------------------
def ideal_point(temp_c, a=4.67, n_s=1.25, g_units=6, u_units=3):
    vt = float(law.thermal_voltage(temp_c))
    beta4 = 2e-6
    n4 = law.Device(vt0=0.6, n=n_s, beta=beta4, vt=vt, law="square")
    n3 = law.Device(vt0=0.6, n=n_s, beta=a * g_units * beta4, vt=vt, law="square")
    m1 = law.Device(vt0=0.1, n=1.1, beta=5e-5, vt=vt, law="square")
    n1 = law.Device(vt0=0.5, n=1.35, beta=1.0, vt=vt)
    n5 = law.Device(vt0=0.5, n=1.3, beta=1e-4, vt=vt)
    return core.Point(temp_c=temp_c, n=1.35, i_spec=1e-3, shift=None, offset_term=None, n1=n1, n3=n3, n4=n4,
                      branch=None, n5=n5, g_units=g_units, u_units=u_units, pair_law="weak", m1=m1)


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 125.0])
@pytest.mark.parametrize("a", [4.67, 9.35])
def test_closed_form_is_reproduced_exactly(temp_c, a):
    p = ideal_point(temp_c, a=a)
    sol = core.solve(p)
    expected = float(law.closed_form_vov(1.25, a, temp_c))
    assert sol["vd3"] == pytest.approx(float(law.thermal_voltage(temp_c)) * math.log(8), rel=1e-12)
    assert sol["vov"] == pytest.approx(expected, rel=1e-9)
    assert sol["vout"] == pytest.approx(sol["vov"] + sol["m"], abs=1e-12)
    assert p.a == pytest.approx(a, rel=1e-12)


def test_closed_form_moves_with_n_s_and_not_with_n():
    base = core.solve(ideal_point(27.0))["vov"]
    assert core.solve(ideal_point(27.0, n_s=2.5))["vov"] == pytest.approx(2 * base, rel=1e-9)
    other_n = replace(ideal_point(27.0), n=2.7)
    assert core.solve(other_n)["vov"] == pytest.approx(base, rel=1e-9)


def test_ideal_drops_every_correction():
    p = replace(ideal_point(27.0), k_g=1.02, k_v=0.97, v_os=1e-3, pair_law="ekv")
    q = core.ideal(p)
    assert (q.k_g, q.k_v, q.v_os, q.pair_law, q.shift) == (1.0, 1.0, 0.0, "weak", None)


def test_paper_form_is_the_large_a_limit():
    # f(a) tends to 2a - 1/2, so n_s f(a) and 2 n a meet for n = n_s at large a
    ratio = law.closed_form_vov(1.3, 1e4, 27.0) / law.paper_form_vov(1.3, 1e4, 27.0)
    assert ratio == pytest.approx(1.0, abs=1e-4)
    with pytest.raises(ValueError):
        law.f_of_a(0.5)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("n", [1.35, 2.7])
def test_n_from_a_synthetic_subthreshold_sweep(n):
    vt = float(law.thermal_voltage(27.0))
    vg = np.arange(0.0, 0.8, 0.01)
    current = 1e-12 * np.exp(vg / (n * vt))
    assert fit.subthreshold_slope(vg, current, vt) == pytest.approx(n, rel=1e-9)


def test_n_sweep_that_falls_or_has_no_window_fails():
    vt = float(law.thermal_voltage(27.0))
    vg = np.arange(0.0, 0.8, 0.01)
    with pytest.raises(fit.FitError):
        fit.subthreshold_slope(vg, 1e-3 * np.exp(-vg / (1.3 * vt)), vt)
    with pytest.raises(fit.FitError):
        fit.subthreshold_slope(vg, np.full_like(vg, 1e-3), vt)


def test_pair_vd3_weak_limit_and_mirror_ratio():
    vt = float(law.thermal_voltage(27.0))
    assert fit.pair_vd3(1e-6, 1e-6, 1e-3, vt, law_name="weak") == pytest.approx(vt * math.log(8))
    assert fit.pair_vd3(1.02e-6, 1e-6, 1e-3, vt, law_name="weak") == pytest.approx(vt * math.log(8 * 1.02))


def test_pair_offset_term_is_zero_at_zero_and_follows_the_drain():
    current = np.linspace(0.2e-6, 4e-6, 40)
    offsets = (-0.2, 0.0, 0.4, 0.8)
    # 1 mV of VD3 per volt of N2's drain, at every current
    sweeps = [0.05 + 1e-3 * o + 0.0 * current for o in offsets]
    gates = [np.full_like(current, 0.45)] * len(offsets)
    term = fit.pair_offset_term(current, sweeps, gates, offsets, 1e-6)
    assert float(term(0.0)) == pytest.approx(0.0, abs=1e-15)
    assert float(term(0.6)) == pytest.approx(0.6e-3, rel=1e-9)
    assert fit.pair_vd3(1e-6, 1e-6, 1e-3, 0.02585, 0.6, term) == \
        pytest.approx(fit.pair_vd3(1e-6, 1e-6, 1e-3, 0.02585) + 0.6e-3)
    with pytest.raises(fit.FitError):
        fit.pair_offset_term(current, sweeps, gates, (-0.2, 0.1, 0.4, 0.8), 1e-6)
    with pytest.raises(fit.FitError):
        fit.pair_offset_term(current, sweeps, gates, offsets, 9e-6)
    low_gates = [np.full_like(current, 0.1)] * len(offsets)
    with pytest.raises(fit.FitError):
        fit.pair_offset_term(current, sweeps, low_gates, offsets, 1e-6)


def test_drain_shift_recovers_a_known_sigma():
    vt = float(law.thermal_voltage(27.0))
    vg = np.arange(0.0, 0.8, 0.005)
    drains = (0.2, 0.5, 0.9, 1.4)
    sweeps = [1e-12 * np.exp((vg + 0.004 * vd) / (1.3 * vt)) for vd in drains]
    shift = fit.drain_shift(vg, sweeps, drains, 1e-8)
    assert fit.drain_term(shift, 0.45) == pytest.approx(0.004, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.drain_shift(vg, sweeps, drains[::-1], 1e-8)


def test_pair_specific_current_is_recovered():
    vt = float(law.thermal_voltage(27.0))
    current = np.linspace(0.2e-6, 4e-6, 40)
    vd3 = fit.pair_vd3(current, current, 2e-4, vt)
    found = fit.pair_specific_current(current, vd3, vt, 0.5e-6, 2e-6)
    assert found == pytest.approx(2e-4, rel=1e-3)


def test_swept_triode_is_exact_for_the_square_law():
    vt = float(law.thermal_voltage(27.0))
    dev = law.Device(vt0=0.6, n=1.3, beta=3e-5, vt=vt, law="square")
    vg = np.arange(0.8, 2.0, 0.005)
    drains = np.array([0.035, 0.055, 0.08])
    swept = law.Swept(vg, drains, np.array([dev.current(vg, 0.0, d) for d in drains]), "vd", vt)
    for vd in (0.042, 0.07):
        assert swept.current(1.3, 0.0, vd) == pytest.approx(float(dev.current(1.3, 0.0, vd)), rel=1e-6)
    shifted = swept.with_shift(dvt=0.01, dbeta=0.02)
    assert shifted.current(1.3, 0.0, 0.05) == pytest.approx(1.02 * float(dev.current(1.29, 0.0, 0.05)), rel=1e-6)
    with pytest.raises(ValueError):
        swept.current(2.5, 0.0, 0.05)


# ----------------------------------------------------------------------------
# Figures and worst picks
# ----------------------------------------------------------------------------
def test_agreement_takes_the_larger_difference_in_either_order():
    temps = np.arange(-40.0, 126.0, 5.0)
    whole = 0.6 + 2e-3 * temps
    model = whole.copy()
    model[3] += 1e-3
    model[20] -= 0.5e-3
    for a, b in ((model, whole), (whole, model)):
        error, slope = bench.agreement(temps, a, temps, b, (0.0, 100.0))
        assert error == pytest.approx(1e-3 / slope, rel=1e-6)
    swapped = whole.copy()
    swapped[3] -= 0.5e-3
    swapped[20] += 1e-3
    error, slope = bench.agreement(temps, swapped, temps, whole, (0.0, 100.0))
    assert error == pytest.approx(1e-3 / slope, rel=1e-6)


def test_agreement_of_mismatched_temperatures_fails():
    temps = np.arange(0.0, 71.0, 5.0)
    with pytest.raises(bench.BenchError):
        bench.agreement(temps, temps, temps + 1.0, temps, (10.0, 60.0))


def test_trim_of_a_known_quadratic():
    temps = np.arange(-40.0, 126.0, 1.0)
    c = 2e-6
    vout = 0.6 + 1.8e-3 * temps + c * temps * (temps - 100.0)
    slope = 1.8e-3
    # Through the points at 0 and 100 C the line is 0.6 + 1.8e-3 T, and the
    # reading error peaks at -40 C with c (-40)(-140).
    assert records.residual(temps, vout, "wide") == pytest.approx(c * 5600.0 / slope, rel=1e-9)


def test_reported_parameters_interpolate_at_27c():
    temps = np.array([25.0, 30.0])
    points = [ideal_point(t) for t in temps]
    sols = [core.solve(p) for p in points]
    model = {"wide": {"temps": temps, "points": points, "solutions": sols},
             "high": {"temps": temps, "points": points, "solutions": sols}}
    rows = dict(bench.reported(model, 27.0))
    expected = 0.6 * sols[0]["vov"] + 0.4 * sols[1]["vov"]
    assert rows["vov_wide_27c_v"] == pytest.approx(expected, rel=1e-12)
    with pytest.raises(bench.BenchError):
        bench.reported(model, 40.0)


# ----------------------------------------------------------------------------
# Missing or garbled output
# ----------------------------------------------------------------------------
def _sweep_file(path, temps, points):
    rows = []
    for _ in temps:
        for x in points:
            rows.append(f" {x:.6e}  {1e-6 * (1 + x):.6e}")
    path.write_text("\n".join(rows) + "\n")


def test_read_sweep_shapes_and_checks(tmp_path):
    temps = blocks.temperatures()
    _sweep_file(tmp_path / "a.txt", temps, [0.1, 0.2, 0.3])
    scale, (values,) = blocks.read_sweep(tmp_path / "a.txt", 1, temps.size)
    assert values.shape == (temps.size, 3)
    assert scale.tolist() == [0.1, 0.2, 0.3]
    with pytest.raises(blocks.BlockError):
        blocks.read_sweep(tmp_path / "a.txt", 1, temps.size + 1)


def test_missing_and_garbled_sweeps_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        blocks.read_sweep(tmp_path / "none.txt", 1, 34)
    (tmp_path / "bad.txt").write_text(" 1.0 nan\n 2.0 oops\n")
    with pytest.raises(measure.MeasureError):
        blocks.read_sweep(tmp_path / "bad.txt", 1, 1)
    with pytest.raises(measure.MeasureError):
        extract.read_sweeps(tmp_path)


def test_whole_transfer_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.whole_transfer(str(tmp_path))


def test_bench_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 2


def test_records_of_a_missing_run_fail(tmp_path, capsys):
    assert records.main([str(tmp_path), "--samples", "10"]) == 2
    assert "cannot read" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Netlists and mismatch
# ----------------------------------------------------------------------------
def test_core_devices_of_the_schematic():
    devices = blocks.core_devices((ROOT / blocks.CORE_SCHEMATIC).read_text())
    assert (devices.n4_units(True), devices.n4_units(False)) == (6, 3)
    assert (devices.m1_units(True), devices.m1_units(False)) == (3, 8)
    assert len(devices.lines["n3"]) == 4


def test_core_without_n4_fails():
    text = (ROOT / blocks.CORE_SCHEMATIC).read_text()
    kept = "\n".join(line for line in text.splitlines() if not line.lower().startswith("xn4"))
    with pytest.raises(blocks.BlockError):
        blocks.core_devices(kept)


def test_pelgrom_sigmas_of_known_instances():
    s_vt, s_beta = mismatch.sigmas("XN1 a b c d sg13_hv_nmos w=720u l=2u ng=72".split())
    assert s_vt == pytest.approx(7e-3 / math.sqrt(1440.0))
    assert s_beta == pytest.approx(0.5e-2 / math.sqrt(1440.0))
    s_vt, _ = mismatch.sigmas("XP a b c d sg13_hv_pmos w=19u l=9.5u".split())
    assert s_vt == pytest.approx(4.5e-3 / math.sqrt(180.5))
    with pytest.raises(mismatch.MismatchError):
        mismatch.sigmas("XR a b rhigh w=1u l=70u".split())


def test_samples_add_terms_times_sensitivities():
    nominal = np.array([1.0, 2.0])
    sens = {t: np.zeros(2) for t in mismatch.TERMS}
    sens["vos"] = np.array([1.0, 1.0])
    sens["vd3"] = np.array([10.0, 12.0])
    values = {t: np.zeros((3, 2)) for t in mismatch.TERMS}
    values["vos"][:] = [[1e-3], [0.0], [-1e-3]]
    values["vd3"][1] = [1e-4, 2e-4]
    out = mismatch.samples(nominal, sens, values)
    np.testing.assert_allclose(out, [[1.001, 2.001], [1.001, 2.0024], [0.999, 1.999]], rtol=1e-12)


def test_mismatch_terms_of_known_draws():
    devices = blocks.core_devices((ROOT / blocks.CORE_SCHEMATIC).read_text())
    one = np.array([1.0])
    zero = np.array([0.0])
    draws = {"n1": (2e-3 * one, 0.01 * one), "n2": (1e-3 * one, zero), "n3": (3e-3 * one, zero),
             "n4_units": {u: (zero, zero) for u in devices.lines["n4"]},
             "m1_units": {w[0].lower(): (zero, zero) for w in devices.lines["m1"]},
             "legs": {"ref": (zero, zero), "g": (zero, zero), "v": (1e-3 * one, zero)},
             "pair": [0.5e-3 * one, zero]}
    draws["n4_units"]["a"] = (6e-3 * one, zero)
    draws["m1_units"]["xm1h"] = (8e-3 * one, zero)
    wide = mismatch.terms(draws, devices, True, n=1.4, vt=0.025, gm_i=10.0)
    high = mismatch.terms(draws, devices, False, n=1.4, vt=0.025, gm_i=10.0)
    assert wide["vd3"][0] == pytest.approx(1e-3 / 1.4 - 0.025 * 0.01)
    assert (wide["vt4"][0], high["vt4"][0]) == pytest.approx((1e-3, 2e-3))
    assert (wide["vt_m1"][0], high["vt_m1"][0]) == pytest.approx((0.0, 1e-3))
    assert wide["k_v"][0] == pytest.approx(-0.01)
    assert wide["k_g"][0] == pytest.approx(0.0)
    assert wide["vos"][0] == pytest.approx(0.5e-3)
