# ============================================================================
# curvature.py   readout coefficients and commit windows from the model
# ============================================================================
"""Usage: python3 -m model.curvature RUN_DIR [--samples N]

Reads RUN_DIR/spec/model/tt/model.pkl, which the model bench writes with
1 C steps (MODEL_STEP_C=1). For each range it trims the model's transfer at
its two trim temperatures, fits k2 and k3 of the readout's cubic correction
by least squares over the range, and sets the commit windows around the
design codes. Writes

- rtl/readout_params.svh: reset values of registers 6 to 9 and the windows;
- tests/cases/logic/transfer_tt.csv: the model's transfer at tt;
- tests/cases/logic/mismatch_tt.csv: N model mismatch samples (20 unless
  told) at tt in 5 C steps, fixed seed.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from model import blocks, mismatch, readout, records

COMMAND          = "python3 -m model.curvature RUN_DIR"
MODEL_RUN        = "MODEL_STEP_C=1 signoff sim signoff/montane_therm.toml model --corner tt --out RUN_DIR"
PARAMS_PATH      = Path("rtl") / "readout_params.svh"
CASES_DIR        = Path("tests") / "cases" / "logic"
SAMPLES          = 20
SAMPLE_STEP_C    = 5.0

# c1 window: the specification's untrimmed 3-sigma spread plus the shift
# between corners, both at 27 C and taken as temperature.
UNTRIMMED_3SIGMA_C = 8.0
CORNER_SHIFT_C     = 4.0
SPAN_TOLERANCE     = 0.05
PREFIX             = {"wide": "WIDE", "high": "HG"}


class CurvatureError(Exception):
    """A model or coefficient that cannot give the readout's parameters."""


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def fit(t_lin, t_true, t1, t2):
    """k2, k3 that make T_lin plus the correction closest to t_true."""
    t_lin = np.asarray(t_lin, dtype=float)
    t_true = np.asarray(t_true, dtype=float)
    if t_lin.shape != t_true.shape or t_lin.size < 3:
        raise CurvatureError("the fit needs at least three points of T_lin and T")
    u = t_lin - t1
    bend = u * (t_lin - t2)
    basis = np.column_stack([bend, bend * u])
    solution, _, rank, _ = np.linalg.lstsq(basis, t_true - t_lin, rcond=None)
    if rank < 2:
        raise CurvatureError("the points do not set both k2 and k3")
    return float(solution[0]), float(solution[1])


def transfer(data, key):
    """Temperatures and VOUT of one range of the model."""
    try:
        entry = data["model"][key]
        temps = np.asarray(entry["temps"], dtype=float)
        vout = np.array([float(sol["vout"]) for sol in entry["solutions"]])
    except (KeyError, TypeError, ValueError) as error:
        raise CurvatureError(f"model.pkl: no transfer of the {key} range ({error})") from None
    if temps.shape != vout.shape or temps.size < 3 or not np.all(np.isfinite(vout)):
        raise CurvatureError(f"model.pkl: the {key} range's transfer is garbled")
    return temps, vout


def range_fit(temps, vout, key):
    """Trim, fit and windows of one range."""
    t1, t2 = readout.TRIM_TEMPS[key]
    t_from, t_to = readout.SPAN_TEMPS[key]
    codes = readout.code_value(vout)
    inside = (temps >= t_from - 1e-9) & (temps <= t_to + 1e-9)
    if abs(temps[inside][0] - t_from) > 1e-9 or abs(temps[inside][-1] - t_to) > 1e-9:
        raise CurvatureError(f"the {key} range's points do not reach {t_from:g} to {t_to:g} C")
    if np.any(codes[inside] < 0) or np.any(codes[inside] > readout.CODES - 1):
        raise CurvatureError(f"the {key} range's output leaves the ADC's window")

    c1, c2 = readout.two_point(temps, codes, t1, t2)
    plain = readout.RangeTrim(t1, t2, c1, c2)
    t_lin = readout.linear(codes[inside], plain)
    k2, k3 = fit(t_lin, temps[inside], t1, t2)
    k2_reg, k3_reg = readout.encode_k2(k2), readout.encode_k3(k3)
    trim = readout.RangeTrim(t1, t2, c1, c2, readout.decode_k2(k2_reg), readout.decode_k3(k3_reg))

    slope = (c2 - c1) / (t2 - t1)
    half = (UNTRIMMED_3SIGMA_C + CORNER_SHIFT_C) * slope
    span = c2 - c1
    frac = readout.TRIM_FRAC
    bounds = {"LO_MIN":   math.floor(frac * (c1 - half)),
              "LO_MAX":   math.ceil(frac * (c1 + half)),
              "SPAN_MIN": math.floor(frac * span * (1.0 - SPAN_TOLERANCE)),
              "SPAN_MAX": math.ceil(frac * span * (1.0 + SPAN_TOLERANCE))}
    for name, value in bounds.items():
        if not 0 <= value <= 0xFFFF:
            raise CurvatureError(f"{PREFIX[key]}_{name} = {value} does not fit 16 bits")
    return {"c1": c1, "c2": c2, "slope": slope, "k2": k2, "k3": k3, "k2_reg": k2_reg, "k3_reg": k3_reg,
            "trim_c": float(np.max(np.abs(t_lin - temps[inside]))),
            "corrected_c": float(np.max(np.abs(readout.corrected(t_lin, trim) - temps[inside]))),
            "bounds": bounds}


# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------
def sample_transfer(data, count):
    """VOUT of count mismatch samples at SAMPLE_STEP_C points, by range."""
    devices, draws = records.design_draws(count)

    out = {}
    for key, wide in (("wide", True), ("high", False)):
        entry = data["model"][key]
        temps = np.asarray(entry["temps"], dtype=float)
        keep = np.flatnonzero(np.abs(np.remainder(temps + 1e-9, SAMPLE_STEP_C)) < 1e-6)
        points = [entry["points"][k] for k in keep]
        solutions = [entry["solutions"][k] for k in keep]
        nominal = np.array([sol["vout"] for sol in solutions])
        sens = mismatch.sensitivities(points, solutions)
        values = mismatch.range_terms(draws, devices, wide, points, np.asarray(entry["mirror_gm_i"])[keep])
        out[key] = (temps[keep], mismatch.samples(nominal, sens, values))
    return out


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def params_text(fits):
    rule = "// " + "=" * 76
    lines = [rule,
             "// readout_params.svh   reset coefficients and commit windows",
             rule,
             "// Generated from the model at tt in 1 C steps by",
             f"//   {MODEL_RUN}",
             f"//   {COMMAND}",
             "// Do not edit; run the generator again.",
             "",
             "// Curvature reset values, k2 in 2^-24 per C, k3 in 2^-30 per C^2"]
    for key in readout.RANGES:
        for name in ("k2", "k3"):
            value = fits[key][f"{name}_reg"]
            literal = f"-16'sd{-value}" if value < 0 else f"16'sd{value}"
            label = f"CURV_{PREFIX[key]}_{name.upper()}_RESET"
            lines.append(f"localparam logic signed [15:0] {label:<18} = {literal};")
    lines += ["", "// Commit windows, 12.4 unsigned, inclusive"]
    for key in readout.RANGES:
        for name, value in fits[key]["bounds"].items():
            label = f"{PREFIX[key]}_{name}"
            lines.append(f"localparam logic [15:0] {label:<13} = 16'd{value};")
    return "\n".join(lines) + "\n"


def write_csv(path, header, rows):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(f"# generated by {COMMAND}; do not edit\n")
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(row) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    if args.samples < 1:
        print("curvature: --samples must be at least 1", file=sys.stderr)
        return 2
    try:
        data = records.load(args.run_dir, "tt")
        curves = {key: transfer(data, key) for key in readout.RANGES}
        fits = {key: range_fit(*curves[key], key) for key in readout.RANGES}
        samples = sample_transfer(data, args.samples)
    except (CurvatureError, readout.ReadoutError, records.RecordError, mismatch.MismatchError,
            blocks.BlockError, KeyError, TypeError, ValueError, OSError) as error:
        print(f"curvature: {error}", file=sys.stderr)
        return 2

    try:
        PARAMS_PATH.parent.mkdir(parents=True, exist_ok=True)
        PARAMS_PATH.write_text(params_text(fits), encoding="ascii")
        CASES_DIR.mkdir(parents=True, exist_ok=True)
        write_csv(CASES_DIR / "transfer_tt.csv", ("range", "temp_c", "vout_v"),
                  [(key, f"{t:g}", f"{v:.9f}") for key in readout.RANGES for t, v in zip(*curves[key])])
        write_csv(CASES_DIR / "mismatch_tt.csv", ("range", "sample", "temp_c", "vout_v"),
                  [(key, str(k + 1), f"{t:g}", f"{v:.9f}") for key in readout.RANGES
                   for k in range(args.samples) for t, v in zip(samples[key][0], samples[key][1][k])])
    except OSError as error:
        print(f"curvature: {error}", file=sys.stderr)
        return 2

    print("Curvature of the model at tt, trimmed at its two points, fitted over the range")
    print(f"{'range':<7}{'k2 (1/C)':>13}{'reg':>8}{'k3 (1/C2)':>13}{'reg':>8}{'trim (C)':>10}{'corrected (C)':>15}")
    for key in readout.RANGES:
        f = fits[key]
        print(f"{key:<7}{f['k2']:13.4e}{f['k2_reg']:8d}{f['k3']:13.4e}{f['k3_reg']:8d}"
              f"{f['trim_c']:10.3f}{f['corrected_c']:15.3f}")
    print(f"\n{'range':<7}{'c1':>10}{'c2':>10}{'codes/C':>9}  windows (12.4)")
    for key in readout.RANGES:
        f = fits[key]
        b = f["bounds"]
        print(f"{key:<7}{f['c1']:10.3f}{f['c2']:10.3f}{f['slope']:9.3f}  lo {b['LO_MIN']}..{b['LO_MAX']}"
              f"  span {b['SPAN_MIN']}..{b['SPAN_MAX']}")
    print(f"\nwrote {PARAMS_PATH}, {CASES_DIR}/transfer_tt.csv, {CASES_DIR}/mismatch_tt.csv "
          f"({args.samples} samples)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
