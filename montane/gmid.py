# ============================================================================
# gmid.py   gm/ID tables and slope-factor fits, HV MOS
# ============================================================================
"""Usage: python3 -m montane.gmid [--quick] [--out DIR]

Sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice at each process corner and
temperature, writes gm/ID tables to build/gmid and prints the fits.
ID, gm and gds are the PSP device vectors [ids], [gm] and [gds], so ID is the
channel current without junction leakage. PMOS values are magnitudes.
n comes from the peak of d ln(ID) / dVGS, I_spec from the current at which
gm/ID is half its peak (sEKV, IC = 2) and VT from the tangent of sqrt(ID).
n_s and beta come from g_ds0, a cubic fit of the triode sweep up to 50 mV.
--quick runs tt at 27 C only.
"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
ROOT     = Path(__file__).resolve().parents[1]
OUT_DIR  = ROOT / "build" / "gmid"
PDK      = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MOS_LIB  = PDK / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
OSDI_DIR = PDK / "libs.tech" / "ngspice" / "osdi"
OSDI     = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
NGSPICE  = "ngspice"
WORKERS  = 2

DEVICES  = ("sg13_hv_nmos", "sg13_hv_pmos")
CORNERS  = ("tt", "ss", "ff")
TEMPS_C  = (-40, 27, 125)

# gm/ID sweep
SWEEP_W_UM   = 10.0
SWEEP_L_UM   = (0.5, 1.0, 2.0, 5.0, 10.0)
VGS_MAX      = 3.3
VGS_STEP     = 0.01
VDS_SWEEP    = 1.0

# n_s device, triode and saturation
NS_W_UM      = 2.0
NS_L_UM      = 10.0
VDS_TRIODE   = 0.2
VDS_STEP     = 0.01
VDS_SAT      = 1.5
GDS0_VDS     = 0.05    # g_ds0 window, clear of saturation down to Vov = 65 mV
GDS0_DEGREE  = 3
VT_LIN_FLOOR = 0.1     # fraction of the largest g_ds0
VOV_MIN      = 0.3
VOV_MAX      = 1.5
VOV_STEP     = 0.05
VOV_POINTS   = (0.55, 1.3)    # wide and high-gain operating points

# sEKV: gm n Vt / ID = 2 / (1 + sqrt(1 + 4 IC)) is one half at IC = 2
IC_HALF      = 2.0

K_B = 1.380649e-23
Q_E = 1.602176634e-19

TABLE_COLUMNS = ("l_um", "vgs", "id", "gm", "gds", "gm_id", "id_per_square")
NS_COLUMNS    = ("vov", "vgs", "gds0", "gds0_dev", "beta", "isat",
                 "n_s", "n_s_chord", "mucox")
FIT_COLUMNS   = ("dev", "corner", "temp_c", "w_um", "l_um", "vov_v",
                 "quantity", "value", "unit")


class GmidError(Exception):
    """A run, a table or a fit that gives no valid figure."""


def thermal_voltage(temp_c):
    return K_B * (temp_c + 273.15) / Q_E


def temp_label(temp_c):
    return f"m{-temp_c}" if temp_c < 0 else f"{temp_c}"


def table_path(out_dir, dev, corner, temp_c):
    return Path(out_dir) / f"{dev}_{corner}_{temp_label(temp_c)}.csv"


def ns_path(out_dir, corner, temp_c):
    return Path(out_dir) / f"ns_{corner}_{temp_label(temp_c)}.csv"


def _vec(dev, index, name):
    return f"@n.xm{index}.n{dev}[{name}]"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def _banner(name, text):
    rule = "* " + "=" * 76
    return [rule, f"* {name}   {text}", rule]


def _section(title):
    rule = "* " + "-" * 76
    return ["", rule, f"* {title}", rule]


def _spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {OSDI_DIR / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def sweep_deck(dev, corner, temp_c):
    """gm/ID sweep of all lengths at |VDS| = VDS_SWEEP."""
    sign = -1.0 if dev.endswith("pmos") else 1.0
    name = f"{dev}_{corner}_{temp_label(temp_c)}.sp"
    lines = _banner(name, f"gm/ID sweep, {dev}, {corner}, {temp_c} C")
    lines += [f".lib {MOS_LIB} mos_{corner}", f".temp {temp_c}"]
    lines += _section("Bias, source and bulk at 0" + (", mirrored" if sign < 0 else ""))
    lines += ["VG g 0 0", f"VD d 0 {sign * VDS_SWEEP:g}"]
    lines += _section("Devices under test")
    vectors = []
    for index, l_um in enumerate(SWEEP_L_UM, start=1):
        device = f"XM{index} d g 0 0 {dev} w={SWEEP_W_UM:g}u l={l_um:g}u ng=1"
        lines.append(f"{device:<52}$ table length, common W")
        vectors += [_vec(dev, index, key) for key in ("ids", "gm", "gds")]
    lines += _section("Analysis")
    lines += [
        ".control",
        "save " + " ".join(vectors),
        f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ns_deck(corner, temp_c):
    """NMOS n_s device in triode (VDS grid) and in saturation."""
    dev = "sg13_hv_nmos"
    name = f"ns_{corner}_{temp_label(temp_c)}.sp"
    lines = _banner(name, f"n_s sweeps, {dev}, {corner}, {temp_c} C")
    lines += [f".lib {MOS_LIB} mos_{corner}", f".temp {temp_c}"]
    lines += _section("Bias, source and bulk at 0")
    lines += ["VG g 0 0", "VD d 0 0"]
    lines += _section("Device under test")
    device = f"XM1 d g 0 0 {dev} w={NS_W_UM:g}u l={NS_L_UM:g}u ng=1"
    lines.append(f"{device:<52}$ N3/N4 unit, long for the square law")
    ids, gds = _vec(dev, 1, "ids"), _vec(dev, 1, "gds")
    lines += _section("Analysis")
    lines += [
        ".control",
        f"save v(g) {ids} {gds}",
        f"dc vd 0 {VDS_TRIODE:g} {VDS_STEP:g} vg 0 {VGS_MAX:g} {VGS_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata triode.txt v(g) {ids} {gds}",
        f"alter vd dc={VDS_SAT:g}",
        f"dc vg 0 {VGS_MAX:g} {VGS_STEP:g}",
        f"wrdata sat.txt {ids} {gds}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def _n_steps(stop, step):
    return int(round(stop / step)) + 1


class Job:
    """One deck in its own run folder."""

    def __init__(self, kind, corner, temp_c, dev="sg13_hv_nmos"):
        self.kind, self.corner, self.temp_c, self.dev = kind, corner, temp_c, dev
        tag = f"{corner}_{temp_label(temp_c)}"
        self.name = f"ns_{tag}" if kind == "ns" else f"{dev}_{tag}"

    def deck(self):
        if self.kind == "ns":
            return ns_deck(self.corner, self.temp_c)
        return sweep_deck(self.dev, self.corner, self.temp_c)

    def outputs(self):
        n_vgs = _n_steps(VGS_MAX, VGS_STEP)
        if self.kind == "ns":
            n_vds = _n_steps(VDS_TRIODE, VDS_STEP)
            return {"triode.txt": (n_vgs * n_vds, 4), "sat.txt": (n_vgs, 3)}
        return {"sweep.txt": (n_vgs, 1 + 3 * len(SWEEP_L_UM))}


_LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)


def run_job(job, run_root, ngspice=NGSPICE):
    """Run one deck, return {output name: array}. Raises GmidError."""
    folder = Path(run_root) / job.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(_spiceinit())
    (folder / "deck.sp").write_text(job.deck())
    log = folder / "ngspice.log"
    try:
        with open(log, "w") as handle:
            rc = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    except OSError as error:
        raise GmidError(f"{job.name}: cannot start {ngspice} ({error})") from None
    if rc != 0:
        raise GmidError(f"{job.name}: ngspice exit {rc}, see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if _LOG_ERROR.search(line):
            raise GmidError(f"{job.name}: {line.strip()} ({log})")
    return {name: read_wrdata(folder / name, rows, cols)
            for name, (rows, cols) in job.outputs().items()}


def run_jobs(jobs, run_root, ngspice=NGSPICE, workers=WORKERS):
    """Run all jobs, at most `workers` at once. Raises after the last one."""
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job, run_root, ngspice): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            try:
                results[job.name] = future.result()
            except GmidError as error:
                failures.append(str(error))
    if failures:
        raise GmidError("ngspice runs failed:\n  " + "\n  ".join(sorted(failures)))
    return results


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def read_wrdata(path, rows, cols):
    """Numeric block of an ngspice wrdata file with a names header."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise GmidError(f"{path}: cannot read ({error.strerror})") from None
    data = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != cols:
            raise GmidError(f"{path}:{number}: {len(fields)} fields, expected {cols}")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise GmidError(f"{path}:{number}: not numeric") from None
    array = np.array(data)
    if array.shape != (rows, cols) or not np.all(np.isfinite(array)):
        raise GmidError(f"{path}: {array.shape} values, expected ({rows}, {cols}) finite")
    return array


def sweep_table(dev, sweep):
    """Rows of the gm/ID table from the wrdata block."""
    vgs = np.abs(sweep[:, 0])
    rows = []
    for index, l_um in enumerate(SWEEP_L_UM):
        ids, gm, gds = (np.abs(sweep[:, 1 + 3 * index + k]) for k in range(3))
        if np.any(ids <= 0.0):
            raise GmidError(f"{dev} L = {l_um:g} um: zero drain current in sweep")
        squares = SWEEP_W_UM / l_um
        for k in range(len(vgs)):
            rows.append((l_um, vgs[k], ids[k], gm[k], gds[k],
                         gm[k] / ids[k], ids[k] / squares))
    return rows


def write_table(path, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow(f"{value:.7e}" if isinstance(value, float) else value
                            for value in row)


def read_table(path, columns=TABLE_COLUMNS):
    """Numeric CSV table as {column: array}. Raises GmidError."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise GmidError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or tuple(lines[0]) != tuple(columns):
        raise GmidError(f"{path}: header is not {','.join(columns)}")
    data = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise GmidError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise GmidError(f"{path}:{number}: not numeric") from None
    array = np.array(data)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise GmidError(f"{path}: empty or not finite")
    return {name: array[:, k] for k, name in enumerate(columns)}


def split_by_length(table):
    """{l_um: (vgs, id, gm)} from a gm/ID table."""
    curves = {}
    for l_um in np.unique(table["l_um"]):
        pick = table["l_um"] == l_um
        curves[float(l_um)] = (table["vgs"][pick], table["id"][pick], table["gm"][pick])
    return curves


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def _check(name, *arrays, minimum=5):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    size = arrays[0].shape[0]
    for array in arrays:
        if array.shape[0] != size or not np.all(np.isfinite(array)):
            raise GmidError(f"{name}: arrays of unequal length or not finite")
    if size < minimum:
        raise GmidError(f"{name}: {size} points, at least {minimum} needed")
    return arrays


def fit_n(vgs, ids, temp_c):
    """Weak-inversion slope factor from the steepest d ln(ID) / dVGS."""
    vgs, ids = _check("fit_n", vgs, ids)
    if np.any(ids <= 0.0):
        raise GmidError("fit_n: non-positive drain current")
    slope = np.gradient(np.log(ids), vgs)
    return 1.0 / (thermal_voltage(temp_c) * slope.max())


def fit_ispec(ids, gm):
    """I_spec from the current where gm/ID is half its weak-inversion peak."""
    ids, gm = _check("fit_ispec", ids, gm)
    if np.any(ids <= 0.0):
        raise GmidError("fit_ispec: non-positive drain current")
    ratio = gm / ids
    peak = int(np.argmax(ratio))
    half = ratio[peak] / 2.0
    below = np.nonzero(ratio[peak:] <= half)[0]
    if below.size == 0:
        raise GmidError("fit_ispec: gm/ID never falls to half its peak")
    k = peak + int(below[0])
    frac = (ratio[k - 1] - half) / (ratio[k - 1] - ratio[k])
    ln_id = math.log(ids[k - 1]) + frac * (math.log(ids[k]) - math.log(ids[k - 1]))
    return math.exp(ln_id) / IC_HALF


def fit_vt_sat(vgs, ids):
    """VT from the tangent of sqrt(ID) at its steepest point (saturation)."""
    vgs, ids = _check("fit_vt_sat", vgs, ids)
    root = np.sqrt(np.abs(ids))
    slope = np.gradient(root, vgs)
    k = int(np.argmax(slope))
    return vgs[k] - root[k] / slope[k]


def fit_gds0(vds, ids_grid):
    """dID/dVDS at VDS = 0 per gate step, cubic in VDS up to GDS0_VDS."""
    vds = np.asarray(vds, dtype=float)
    ids_grid = np.atleast_2d(np.asarray(ids_grid, dtype=float))
    if ids_grid.shape[1] != vds.size:
        raise GmidError("fit_gds0: grid does not match the VDS points")
    if not np.all(np.isfinite(ids_grid)) or abs(vds[0]) > 1e-12:
        raise GmidError("fit_gds0: sweep must start at VDS = 0 and be finite")
    pick = vds <= GDS0_VDS + 1e-9
    if pick.sum() < GDS0_DEGREE + 2:
        raise GmidError(f"fit_gds0: fewer than {GDS0_DEGREE + 2} points below {GDS0_VDS} V")
    coeff = np.polynomial.polynomial.polyfit(vds[pick], ids_grid[:, pick].T, GDS0_DEGREE)
    return coeff[1]


def fit_vt_lin(vgs, gds0):
    """VT from the tangent of g_ds0 = beta Vov at its steepest point."""
    vgs, gds0 = _check("fit_vt_lin", vgs, gds0)
    slope = np.gradient(gds0, vgs)
    # Search strong inversion only. Near VT the cubic window reaches
    # saturation and its slope is no measure of beta.
    slope[gds0 < VT_LIN_FLOOR * gds0.max()] = -np.inf
    k = int(np.argmax(slope))
    return vgs[k] - gds0[k] / slope[k]


def fit_ns(vgs, gds0, isat, vt):
    """n_s = g_ds0^2 / (2 beta I_sat), beta = d g_ds0 / dVGS.

    Also returns the chord form g_ds0 Vov / (2 I_sat). It takes
    beta = g_ds0 / Vov, so the fall of mobility with Vov does not enter.
    """
    vgs, gds0, isat = _check("fit_ns", vgs, gds0, isat)
    vov = vgs - vt
    beta = np.gradient(gds0, vgs)
    keep = (vov >= VOV_MIN - 2 * VGS_STEP) & (vov <= VOV_MAX + 2 * VGS_STEP)
    if keep.sum() < 5 or np.any(isat[keep] <= 0.0) or np.any(beta[keep] <= 0.0):
        raise GmidError("fit_ns: no valid points over the Vov range")
    vov, gds0, beta, isat = vov[keep], gds0[keep], beta[keep], isat[keep]
    return {
        "vov":       vov,
        "vgs":       vgs[keep],
        "gds0":      gds0,
        "beta":      beta,
        "isat":      isat,
        "n_s":       gds0 ** 2 / (2.0 * beta * isat),
        "n_s_chord": gds0 * vov / (2.0 * isat),
    }


def at_vov(ns_fit, key, vov):
    if not ns_fit["vov"][0] <= vov <= ns_fit["vov"][-1]:
        raise GmidError(f"Vov = {vov} V outside the fitted range")
    return float(np.interp(vov, ns_fit["vov"], ns_fit[key]))


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def make_jobs(corners, temps):
    jobs = []
    for corner in corners:
        for temp_c in temps:
            jobs += [Job("sweep", corner, temp_c, dev) for dev in DEVICES]
            jobs.append(Job("ns", corner, temp_c))
    return jobs


def write_outputs(jobs, results, out_dir):
    """gm/ID tables and the n_s grid data per corner and temperature."""
    ns_raw = {}
    for job in jobs:
        data = results[job.name]
        if job.kind == "sweep":
            rows = sweep_table(job.dev, data["sweep.txt"])
            write_table(table_path(out_dir, job.dev, job.corner, job.temp_c),
                        TABLE_COLUMNS, rows)
        else:
            ns_raw[(job.corner, job.temp_c)] = data
    return ns_raw


def ns_analysis(raw):
    """n_s fit of the n_s device from one ns run."""
    n_vds = _n_steps(VDS_TRIODE, VDS_STEP)
    triode, sat = raw["triode.txt"], raw["sat.txt"]
    vds = triode[:n_vds, 0]
    vgs = triode[::n_vds, 1]
    ids_grid = triode[:, 2].reshape(-1, n_vds)
    gds_dev = triode[::n_vds, 3]
    if not np.allclose(vgs, sat[:, 0]):
        raise GmidError("ns: triode and saturation gate grids differ")
    gds0 = fit_gds0(vds, ids_grid)
    vt = fit_vt_lin(vgs, gds0)
    fit = fit_ns(vgs, gds0, sat[:, 1], vt)
    fit["gds0_dev"] = np.interp(fit["vgs"], vgs, gds_dev)
    fit["mucox"] = fit["beta"] * NS_L_UM / NS_W_UM
    fit["vt"] = vt
    return fit


def fit_all(corners, temps, out_dir, ns_raw):
    """Fit rows (FIT_COLUMNS) from the tables on disk and the ns runs."""
    rows = []
    for dev in DEVICES:
        for corner in corners:
            for temp_c in temps:
                table = read_table(table_path(out_dir, dev, corner, temp_c))
                for l_um, (vgs, ids, gm) in split_by_length(table).items():
                    squares = SWEEP_W_UM / l_um
                    key = (dev, corner, temp_c, SWEEP_W_UM, l_um, "")
                    rows.append(key + ("n", fit_n(vgs, ids, temp_c), ""))
                    rows.append(key + ("ispec_sq", fit_ispec(ids, gm) / squares, "A"))
                    rows.append(key + ("vt", fit_vt_sat(vgs, ids), "V"))
    for corner in corners:
        for temp_c in temps:
            fit = ns_analysis(ns_raw[(corner, temp_c)])
            grid = np.arange(VOV_MIN, VOV_MAX + VOV_STEP / 2, VOV_STEP)
            ns_rows = [tuple([float(v)] + [at_vov(fit, name, v) for name in NS_COLUMNS[1:]])
                       for v in grid]
            write_table(ns_path(out_dir, corner, temp_c), NS_COLUMNS, ns_rows)
            key = ("sg13_hv_nmos", corner, temp_c, NS_W_UM, NS_L_UM)
            rows.append(key + ("", "vt_lin", fit["vt"], "V"))
            for vov in VOV_POINTS:
                for name, unit in (("n_s", ""), ("n_s_chord", ""), ("mucox", "A/V2")):
                    rows.append(key + (vov, name, at_vov(fit, name, vov), unit))
    return rows


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def _lookup(rows):
    return {(r[0], r[1], r[2], r[4], r[5], r[6]): r[7] for r in rows}


def print_report(rows, corners, temps, stream=sys.stdout):
    value = _lookup(rows)
    out = stream.write
    out(f"gm/ID fits, W = {SWEEP_W_UM:g} um, |VDS| = {VDS_SWEEP:g} V. "
        "n from peak gm/ID, I_spec at gm/ID = peak / 2 (IC = 2), VT from sqrt(ID).\n")
    out(f"{'device':<14}{'corner':>7}{'T/C':>6}{'L/um':>7}{'n':>8}"
        f"{'Ispec/sq nA':>13}{'VT/V':>8}\n")
    for dev in DEVICES:
        for corner in corners:
            for temp_c in temps:
                for l_um in SWEEP_L_UM:
                    key = (dev, corner, temp_c, l_um, "")
                    out(f"{dev:<14}{corner:>7}{temp_c:>6}{l_um:>7g}"
                        f"{value[key + ('n',)]:>8.3f}"
                        f"{value[key + ('ispec_sq',)] * 1e9:>13.1f}"
                        f"{value[key + ('vt',)]:>8.3f}\n")
    out(f"\nn_s fits, sg13_hv_nmos W = {NS_W_UM:g} um, L = {NS_L_UM:g} um. "
        "VT from the g_ds0 tangent, n_s with beta = d g_ds0 / dVGS, "
        "chord with beta = g_ds0 / Vov, uCox in uA/V2.\n")
    head = "".join(f"{label + '@' + format(v, 'g'):>12}"
                   for label in ("n_s", "chord", "uCox") for v in VOV_POINTS)
    out(f"{'corner':<7}{'T/C':>6}{'VT/V':>8}{head}\n")
    for corner in corners:
        for temp_c in temps:
            key = ("sg13_hv_nmos", corner, temp_c, NS_L_UM)
            line = f"{corner:<7}{temp_c:>6}{value[key + ('', 'vt_lin')]:>8.3f}"
            for name, scale, fmt in (("n_s", 1, ".3f"), ("n_s_chord", 1, ".3f"),
                                     ("mucox", 1e6, ".1f")):
                for vov in VOV_POINTS:
                    line += f"{value[key + (vov, name)] * scale:>12{fmt}}"
            out(line + "\n")


def write_fits(path, rows):
    write_table(path, FIT_COLUMNS,
                [tuple(f"{v:g}" if isinstance(v, float) and k in (3, 4, 5) else v
                       for k, v in enumerate(row)) for row in rows])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m montane.gmid",
                                     description="gm/ID tables and slope-factor fits")
    parser.add_argument("--quick", action="store_true", help="tt at 27 C only")
    parser.add_argument("--out", type=Path, default=OUT_DIR, help="output folder")
    args = parser.parse_args(argv)
    corners, temps = (("tt",), (27,)) if args.quick else (CORNERS, TEMPS_C)
    try:
        if shutil.which(NGSPICE) is None:
            raise GmidError(f"{NGSPICE} not found on PATH")
        jobs = make_jobs(corners, temps)
        results = run_jobs(jobs, args.out / "run", NGSPICE)
        ns_raw = write_outputs(jobs, results, args.out)
        rows = fit_all(corners, temps, args.out, ns_raw)
        write_fits(args.out / "fits.csv", rows)
        print_report(rows, corners, temps)
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print(f"\nTables and fits.csv in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
