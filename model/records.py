# ============================================================================
# records.py   trim in 1 C steps and model mismatch samples
# ============================================================================
"""Usage: python3 -m model.records RUN_DIR [--samples N]

Reads model.pkl of each corner under RUN_DIR/spec/model/, which the model
bench writes (make model-records runs it with 1 C steps). Prints and writes
to build/model/:

- trim.csv: the two-point trim residual of model and transistors over
  1 C steps, both ranges, each corner;
- mismatch.csv: at tt, N model samples (1,000 unless told) of the untrimmed
  error at 27 C and the trimmed residual of both ranges.
"""

import argparse
import csv
import math
import pickle
import sys
from pathlib import Path

import numpy as np

from model import blocks, mismatch
from montane import measure

TRIM     = {"wide": (0.0, 100.0), "high": (10.0, 60.0)}
SPAN     = {"wide": (-40.0, 125.0), "high": (0.0, 70.0)}
CORNERS  = ("tt", "ss_cold", "ff_hot", "ff_wcs_cold")
READ_C   = 27.0
OUT_DIR  = Path("build") / "model"
SAMPLES  = 1000


class RecordError(Exception):
    """A run that cannot give the records."""


def load(run_dir, corner):
    path = Path(run_dir) / "spec" / "model" / corner / "model.pkl"
    try:
        with open(path, "rb") as handle:
            data = pickle.load(handle)
    except (OSError, pickle.UnpicklingError, EOFError) as error:
        raise RecordError(f"{path}: cannot read ({error})") from None
    for key in ("wide", "high"):
        temps = data["model"][key]["temps"]
        if temps.size < 2 or np.max(np.diff(temps)) > 1.0 + 1e-9:
            raise RecordError(f"{path}: {key} points are not in 1 C steps; run make model-records")
    return data


def residual(temps, vout, key):
    """Largest reading error through the range's two trim points, 1 C steps."""
    return measure.trim_residual(temps, vout, *TRIM[key], *SPAN[key], step=1)


def trim_rows(data, corner):
    rows = []
    for key in ("wide", "high"):
        entry = data["model"][key]
        vout = np.array([sol["vout"] for sol in entry["solutions"]])
        whole = data["whole"][key]
        rows.append({"corner": corner, "range": key,
                     "model_c": residual(entry["temps"], vout, key),
                     "transistors_c": residual(whole["temp_c"], whole["vout"], key),
                     "agreement_c": entry["agreement_c"]})
    return rows


def _lines(path, names):
    return blocks.instances(Path(path).read_text(encoding="ascii"), names, path)


def design_draws(count):
    """Core devices of the schematic and count mismatch draws of the design."""
    devices = blocks.core_devices(Path(blocks.CORE_SCHEMATIC).read_text(encoding="ascii"))
    legs = {k: _lines(blocks.MIRROR_SCHEMATIC, (f"xpm{k[0]}", f"xpm{k[0]}2")) for k in ("ref", "g", "v")}
    pair = _lines("ip/buffer.spice", ("xm1", "xm2"))
    return devices, mismatch.draw(devices, legs, pair, count)


def mismatch_rows(data, count):
    """Untrimmed error at 27 C and trimmed residuals of count samples."""
    devices, draws = design_draws(count)

    out = {}
    for key, wide in (("wide", True), ("high", False)):
        entry = data["model"][key]
        temps = entry["temps"]
        nominal = np.array([sol["vout"] for sol in entry["solutions"]])
        sens = mismatch.sensitivities(entry["points"], entry["solutions"])
        values = mismatch.range_terms(draws, devices, wide, entry["points"], entry["mirror_gm_i"])
        vout = mismatch.samples(nominal, sens, values)
        slope, _ = measure.trim_line(temps, nominal, *TRIM[key])
        out[key] = {"residual_c": np.array([residual(temps, v, key) for v in vout])}
        if wide:
            at = int(np.argmin(np.abs(temps - READ_C)))
            if abs(temps[at] - READ_C) > 1e-9:
                raise RecordError(f"no point at {READ_C:g} C")
            out[key]["error_27c"] = (vout[:, at] - nominal[at]) / slope
            out[key]["share"] = {term: float(np.std(values[term][:, at] * sens[term][at]) / slope)
                                 for term in mismatch.TERMS}
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    try:
        trims = []
        for corner in CORNERS:
            trims += trim_rows(load(args.run_dir, corner), corner)
        spread = mismatch_rows(load(args.run_dir, "tt"), args.samples)
    except (RecordError, measure.MeasureError, mismatch.MismatchError, blocks.BlockError,
            OSError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 2

    OUT_DIR.mkdir(parents=True, exist_ok=True)
    with open(OUT_DIR / "trim.csv", "w", newline="", encoding="ascii") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(trims[0]))
        writer.writeheader()
        writer.writerows(trims)
    with open(OUT_DIR / "mismatch.csv", "w", newline="", encoding="ascii") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "error_27c_wide", "residual_wide_c", "residual_high_c"])
        for k in range(args.samples):
            writer.writerow([k + 1, spread["wide"]["error_27c"][k], spread["wide"]["residual_c"][k],
                             spread["high"]["residual_c"][k]])

    print("Two-point trim over 1 C steps, largest reading error (C)")
    print(f"{'corner':<13}{'range':<7}{'model':>8}{'transistors':>13}{'agreement':>11}")
    for row in trims:
        print(f"{row['corner']:<13}{row['range']:<7}{row['model_c']:8.3f}{row['transistors_c']:13.3f}"
              f"{row['agreement_c']:11.3f}")
    error = spread["wide"]["error_27c"]
    mean, sigma = float(np.mean(error)), float(np.std(error, ddof=1))
    print(f"\nModel mismatch, {args.samples} samples at tt, untrimmed error at 27 C, wide range")
    print(f"mean {mean:+.3f} C  sigma {sigma:.3f} C  band {mean - 3 * sigma:+.3f} .. {mean + 3 * sigma:+.3f} C")
    print("sigma of each term (C): " + "  ".join(f"{k} {v:.3f}" for k, v in spread["wide"]["share"].items()))
    for key in ("wide", "high"):
        r = spread[key]["residual_c"]
        print(f"trimmed residual {key}: median {np.median(r):.3f}  99th percentile {np.percentile(r, 99):.3f}"
              f"  largest {np.max(r):.3f} C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
