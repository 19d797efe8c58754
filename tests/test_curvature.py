# ============================================================================
# test_curvature.py   fit of the readout's curvature coefficients
# ============================================================================
import math
import pickle
import re

import numpy as np
import pytest

from model import curvature, readout
from model.curvature import CurvatureError
from montane import logic

LSB = 1.4 / 4096


def test_known_cubic_fits_back():
    t_lin = np.arange(-40.0, 126.0)
    k2, k3 = -2.7e-4, -1.3e-6
    t_true = t_lin + t_lin * (t_lin - 100.0) * (k2 + k3 * t_lin)
    got = curvature.fit(t_lin, t_true, 0.0, 100.0)
    assert got == pytest.approx((k2, k3), rel=1e-9)
    trim = readout.RangeTrim(0.0, 100.0, 0.0, 1.0, *got)
    assert np.max(np.abs(readout.corrected(t_lin, trim) - t_true)) < 1e-9


def test_fit_needs_points():
    with pytest.raises(CurvatureError):
        curvature.fit([1.0, 2.0], [1.0, 2.0], 0.0, 100.0)


def _transfer(bend, t1=0.0, t2=100.0, span=(-40.0, 125.0)):
    temps = np.arange(span[0], span[1] + 1.0)
    codes = 860.0 + 5.32 * (temps + bend * (temps - t1) * (temps - t2))
    return temps, 0.30 + codes * LSB


def test_line_fits_to_zero_and_sets_windows():
    temps, vout = _transfer(0.0)
    f = curvature.range_fit(temps, vout, "wide")
    assert (f["k2_reg"], f["k3_reg"]) == (0, 0)
    assert f["trim_c"] < 1e-9 and f["corrected_c"] < 1e-9
    assert f["c1"] == pytest.approx(860.0) and f["slope"] == pytest.approx(5.32)
    half = 12.0 * 5.32
    assert f["bounds"] == {"LO_MIN": math.floor(16 * (860.0 - half)), "LO_MAX": math.ceil(16 * (860.0 + half)),
                           "SPAN_MIN": math.floor(16 * 532.0 * 0.95), "SPAN_MAX": math.ceil(16 * 532.0 * 1.05)}


def test_bend_is_removed():
    temps, vout = _transfer(-1e-4)
    f = curvature.range_fit(temps, vout, "wide")
    assert f["trim_c"] == pytest.approx(0.56, rel=1e-3)
    assert f["corrected_c"] < 0.05 * f["trim_c"]
    assert f["k2_reg"] > 0


def test_coefficient_outside_16_bits_fails():
    temps, vout = _transfer(-3e-3)
    with pytest.raises(readout.ReadoutError, match="k2"):
        curvature.range_fit(temps, vout, "wide")


def test_params_text_names_and_form():
    fits = {}
    for key in readout.RANGES:
        t1, t2 = readout.TRIM_TEMPS[key]
        temps, vout = _transfer(-1e-4 if key == "wide" else 2e-4, t1, t2, readout.SPAN_TEMPS[key])
        fits[key] = curvature.range_fit(temps, vout, key)
    text = curvature.params_text(fits)
    assert "Do not edit" in "\n".join(text.splitlines()[:8])
    assert re.search(r"localparam logic signed \[15:0\] CURV_HG_K2_RESET\s+= -16'sd\d+;", text)
    assert re.search(r"localparam logic signed \[15:0\] CURV_WIDE_K2_RESET\s+= 16'sd\d+;", text)
    for name in ("LO_MIN", "LO_MAX", "SPAN_MIN", "SPAN_MAX"):
        assert re.search(rf"localparam logic \[15:0\] HG_{name}\s+= 16'd\d+;", text)


def test_params_read_back_by_the_bench(tmp_path):
    fits = {}
    for key in readout.RANGES:
        t1, t2 = readout.TRIM_TEMPS[key]
        temps, vout = _transfer(-1e-4 if key == "wide" else 2e-4, t1, t2, readout.SPAN_TEMPS[key])
        fits[key] = curvature.range_fit(temps, vout, key)
    path = tmp_path / "readout_params.svh"
    path.write_text(curvature.params_text(fits))
    params = logic.read_params(path)
    assert readout.signed16(params["CURV_HG_K2_RESET"]) == fits["high"]["k2_reg"]
    assert params["WIDE_SPAN_MAX"] == fits["wide"]["bounds"]["SPAN_MAX"]


def test_missing_run_fails(tmp_path, capsys):
    assert curvature.main([str(tmp_path / "none")]) == 2
    assert "curvature:" in capsys.readouterr().err


def test_garbled_model_fails(tmp_path, capsys):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.pkl").write_bytes(b"not a pickle")
    assert curvature.main([str(tmp_path)]) == 2
    (folder / "model.pkl").write_bytes(pickle.dumps({"model": {}}))
    assert curvature.main([str(tmp_path)]) == 2
    assert capsys.readouterr().err.count("curvature:") == 2
