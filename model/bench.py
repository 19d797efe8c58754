# ============================================================================
# bench.py   signoff command bench of the model
# ============================================================================
"""Usage: python3 -m model.bench (a signoff command bench)

Runs the block sweeps of the core's devices, fits the model, runs the mirror,
start-up and buffer around a stand-in core at three supplies, solves the
model at the corner's supply, then runs the whole circuit's transfer and its
output noise, all through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Prints
agreement_c, the largest difference between model and transistors in C over
both ranges, and the model's parameters at 27 C. model.pkl in the run folder
keeps the fitted points for the long records.
"""

import math
import os
import pickle
import subprocess
import sys

import numpy as np

from model import blocks, core, extract, fit
from montane import measure, stability

HIGH_GAIN     = (0.0, 70.0)
TRIM          = {"wide": (0.0, 100.0), "high": (10.0, 60.0)}
REPORT_C      = 27.0
SUPPLIES      = (3.0, 3.6)
NOISE_AGREE_V = 2e-3    # about 1 C of VOUT in the wide range


class BenchError(Exception):
    """A run or output that cannot give the figures."""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_deck(folder, name, text):
    """Writes name.sp into folder and runs ngspice on it."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w", encoding="ascii") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}.sp, see {name}.log")


def range_temps(wide):
    temps = blocks.temperatures()
    if wide:
        return temps
    return temps[(temps >= HIGH_GAIN[0] - 1e-9) & (temps <= HIGH_GAIN[1] + 1e-9)]


def bias_ratios(folder, header, temps, solutions, high, vdds, n5):
    """k_g, k_v and Vos against temperature at each supply, from pass 2."""
    current = np.array([sol["i"] for sol in solutions])
    columns = [np.array([sol[key] for sol in solutions]) for key in ("vg12", "vtd", "vts")]
    name = f"bias_{'high' if high else 'wide'}"
    text, fits = blocks.bias_deck(header, temps, current, *columns, high=high, vdds=vdds, n5=n5)
    run_deck(folder, name, text.replace("wrdata bias_", f"wrdata {name}_"))
    ref = np.polynomial.polynomial.polyval(temps, fits[0])
    out = []
    for k in range(len(vdds)):
        data = measure.read_wrdata(os.path.join(folder, f"{name}_{k}.txt"), 8)
        if data.shape[0] != temps.size or np.any(np.abs(data[:, 0] - temps) > 1e-6):
            raise BenchError(f"{name}_{k}.txt: temperatures differ from the model's")
        k_g, k_v = data[:, 1] / ref, data[:, 3] / ref
        if np.any(k_g <= 0) or np.any(k_v <= 0):
            raise BenchError(f"{name}_{k}.txt: a mirror output carries no current")
        out.append({float(t): (float(a), float(b), float(c)) for t, a, b, c
                    in zip(temps, k_g, k_v, data[:, 5] - data[:, 7])})
    return out


def whole_transfer(folder):
    """VOUT and the model's nodes of the whole circuit, by range."""
    out = {}
    for key in ("wide", "high"):
        data = measure.read_wrdata(os.path.join(folder, f"whole_{key}.txt"), 16)
        names = ("vout", "vg12", "vd3", "vtd", "vts", "i_g", "i", "i_v")
        out[key] = {"temp_c": data[:, 0], **{n: data[:, 2 * k + 1] for k, n in enumerate(names)}}
        for name in ("i_g", "i", "i_v"):
            out[key][name] = np.abs(out[key][name])
    return out


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def agreement(model_t, model_v, whole_t, whole_v, trim):
    """Largest |model - transistors| in C, through the transistors' trim slope."""
    model_t, model_v = np.asarray(model_t, float), np.asarray(model_v, float)
    whole_t, whole_v = np.asarray(whole_t, float), np.asarray(whole_v, float)
    if model_t.shape != whole_t.shape or np.any(np.abs(model_t - whole_t) > 1e-6):
        raise BenchError("model and transfer temperatures differ")
    slope, _ = measure.trim_line(whole_t, whole_v, *trim)
    if slope <= 0:
        raise BenchError("transfer slope is not positive")
    return float(np.max(np.abs(model_v - whole_v)) / slope), slope


def at_temp(points, solutions, temp_c):
    """Point and solution at temp_c."""
    for p, sol in zip(points, solutions):
        if abs(p.temp_c - temp_c) < 1e-9:
            return p, sol
    raise BenchError(f"no model point at {temp_c:g} C")


def _reports(points, solutions, wide):
    key = "wide" if wide else "high"
    rows = [(f"a_{key}_{{t}}c", [p.a for p in points]),
            (f"m_{key}_{{t}}c_mv", [1e3 * sol["m"] for sol in solutions])]
    if wide:
        rows = [("n_{t}c", [p.n for p in points]), ("n_s_{t}c", [p.n3.n for p in points])] + rows + [
            ("vov_wide_{t}c_v", [sol["vov"] for sol in solutions]),
            ("core_model_{t}c_ua", [1e6 * sol["i"] for sol in solutions])]
    return rows


def reported(model, temp_c):
    """The fitted parameters at temp_c, linear between the sweep's points."""
    rows = []
    for key, wide in (("wide", True), ("high", False)):
        temps = model[key]["temps"]
        if not temps[0] <= temp_c <= temps[-1]:
            raise BenchError(f"{temp_c:g} C is outside the {key} range's points")
        for label, values in _reports(model[key]["points"], model[key]["solutions"], wide):
            rows.append((label.format(t=f"{temp_c:g}"), float(np.interp(temp_c, temps, values))))
    return rows


def supply_shift_c(s, devices, wide, temps, ratio_sets, slope, top):
    """Model's VOUT change from 3.0 to 3.6 V at the range's top, in C."""
    values = []
    for ratios in ratio_sets:
        points, sols = extract.fit_range(s, devices, wide, temps, ratios)
        values.append(at_temp(points, sols, top)[1]["vout"])
    return (values[1] - values[0]) / slope


def main():
    try:
        folder, netlist, header = measure.signoff_env()
    except measure.MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        print("model: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        with open(blocks.CORE_SCHEMATIC, encoding="ascii") as handle:
            devices = blocks.core_devices(handle.read())
        with open(blocks.MIRROR_SCHEMATIC, encoding="ascii") as handle:
            mirror = blocks.mirror_leg(handle.read())
        for name, text in blocks.device_decks(header, devices, mirror).items():
            run_deck(folder, f"dev_{name}", text)
        sweeps = extract.read_sweeps(folder)

        # Pass 1 with ideal mirror and buffer, pass 2 around its solution
        model, figures = {}, []
        for key, wide in (("wide", True), ("high", False)):
            temps = range_temps(wide)
            _, first = extract.fit_range(sweeps, devices, wide, temps)
            ratios = bias_ratios(folder, header, temps, first, not wide, (vdd,) + SUPPLIES,
                                 devices.lines["n5"][0])
            points, sols = extract.fit_range(sweeps, devices, wide, temps, ratios[0])
            index = {round(float(t), 6): j for j, t in enumerate(sweeps.temps)}
            gm_i = [extract.mirror_gm_over_i(sweeps, index[round(float(t), 6)], sol["i"])
                    for t, sol in zip(temps, sols)]
            model[key] = {"temps": temps, "points": points, "solutions": sols, "ratios": ratios,
                          "mirror_gm_i": np.array(gm_i)}

        slopes = {key: measure.trim_line(model[key]["temps"], [sol["vout"] for sol in model[key]["solutions"]],
                                         *TRIM[key])[0] for key in ("wide", "high")}
        figures += [("slope_wide_mv_k", 1e3 * slopes["wide"]),
                    ("slope_high_mv_k", 1e3 * slopes["high"]),
                    ("ratio_error_pct", 100.0 * (slopes["high"] / slopes["wide"] / measure.SLOPE_RATIO - 1.0))]

        run_deck(folder, "whole", blocks.transfer_deck(header, netlist, HIGH_GAIN))
        whole = whole_transfer(folder)
        worst = 0.0
        for key, wide in (("wide", True), ("high", False)):
            entry = model[key]
            vout = [sol["vout"] for sol in entry["solutions"]]
            error_c, slope = agreement(entry["temps"], vout, whole[key]["temp_c"], whole[key]["vout"], TRIM[key])
            entry["slope"], entry["agreement_c"] = slope, error_c
            worst = max(worst, error_c)
            top = entry["temps"][-1]
            entry["supply_c"] = supply_shift_c(sweeps, devices, wide, entry["temps"], entry["ratios"][1:],
                                               slope, top)
            vd3_err = np.max(np.abs([sol["vd3"] for sol in entry["solutions"]] - whole[key]["vd3"]))
            figures += [(f"agreement_{key}_c", error_c),
                         (f"vd3_error_{key}_mv", 1e3 * vd3_err),
                         (f"model_supply_{key}_c", entry["supply_c"])]

        temp_c = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not math.isfinite(temp_c):
            raise BenchError("SIGNOFF_TEMP is not set")
        run_deck(folder, "noise_point", blocks.noise_sweep_deck(header, netlist, temp_c))
        nodesets = stability.nodesets(os.path.join(folder, "noise_nodes.ic"))
        run_deck(folder, "noise", blocks.noise_deck(header, netlist, nodesets))
        params = measure.read_params(os.path.join(folder, "noise.params"))
        for name in ("noise_total_v", "noise_core_ua", "noise_vout_v"):
            if name not in params:
                raise BenchError(f"noise.params: no value for {name}")
        if not params["noise_total_v"] > 0:
            raise BenchError("noise.params: noise_total_v is not positive")
        expected = float(np.interp(temp_c, whole["wide"]["temp_c"], whole["wide"]["vout"]))
        if abs(params["noise_vout_v"] - expected) > NOISE_AGREE_V:
            raise BenchError(f"noise operating point gives VOUT {params['noise_vout_v']:.4f} V, "
                             f"the transfer {expected:.4f} V")

        report = reported(model, REPORT_C)
        with open(os.path.join(folder, "model.pkl"), "wb") as handle:
            pickle.dump({"model": model, "whole": whole, "vdd": vdd}, handle)
    except (BenchError, blocks.BlockError, fit.FitError, core.SolveError, measure.MeasureError,
            stability.StabilityError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    rows = [
        ("agreement_c",        worst),
        *figures,
        *report,
        ("noise_c_rms",        params["noise_total_v"] / model["wide"]["slope"]),
        ("noise_uv_rms",       1e6 * params["noise_total_v"]),
        ("noise_core_ua",      params["noise_core_ua"]),
    ]
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
