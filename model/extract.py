# ============================================================================
# extract.py   model parameters from the block sweeps
# ============================================================================
"""Fits each temperature's devices and builds the points of a range.

N1/N2 take the charge-based law with n, Is and N2's drain term fitted. N3,
N5 and the VTD branch (M1 over N4) enter as their own sweeps. The square
law's local parameters of N3 and N4 (VT, n_s, beta) are read at the
operating point that the previous solution found, so each pass reports them
where the devices run in the core.
"""

import math
from dataclasses import dataclass

import numpy as np

from model import blocks, core, fit, law

FLOOR    = 1e-16
BROAD    = (0.15e-6, 6.0e-6)
PAIR     = 1.1
PASSES   = 2
START_I  = 1.0e-6


@dataclass
class Sweeps:
    """Block sweeps of pass 1, each shaped (temperatures, points)."""
    temps:   np.ndarray
    n1_vg:   np.ndarray
    n1:      np.ndarray
    pair_i:  np.ndarray
    pair_g:  np.ndarray
    pair_s:  np.ndarray
    n3_vg:   np.ndarray
    n3:      np.ndarray
    n4_vg:   np.ndarray
    n4:      np.ndarray
    branch:  dict
    mirror:  tuple
    n5_vg:   np.ndarray
    n5:      np.ndarray


def read_sweeps(folder):
    """Pass 1 output in folder; n3, n4 and n5 are shaped (T, second, points)."""
    temps = blocks.temperatures()
    count = temps.size

    def one(name, vectors=1):
        return blocks.read_sweep(f"{folder}/{name}.txt", vectors, count)

    def stack(name, number):
        rows = [one(f"{name}_{k}") for k in range(number)]
        return rows[0][0], np.maximum(np.stack([np.abs(r[1][0]) for r in rows], axis=1), FLOOR)

    n1_vg, n1 = stack("n1", len(blocks.N1_VD))
    pairs = [one(f"pair_{k}", 2) for k in range(len(blocks.PAIR_OFFSET))]
    pair_i = pairs[0][0]
    pair_g = np.stack([p[1][0] for p in pairs], axis=1)
    pair_s = np.stack([p[1][1] for p in pairs], axis=1)
    n3_vg, n3 = stack("n3", len(blocks.N3_VD))
    n4_vg, n4 = stack("n4", len(blocks.N4_VD))
    branch = {}
    for tag, wide in (("bw", True), ("bh", False)):
        vtd, (current, vts) = one(f"branch_{tag}", 2)
        branch[wide] = (vtd, np.maximum(np.abs(current), FLOOR), vts)
    n5_vg, n5 = stack("n5", len(blocks.N5_VS))
    mirror_vg, (mirror,) = one("mirror")
    return Sweeps(temps, n1_vg, n1, pair_i, pair_g, pair_s, n3_vg, n3, n4_vg, n4,
                  branch, (mirror_vg, np.maximum(np.abs(mirror), FLOOR)), n5_vg, n5)


# ----------------------------------------------------------------------------
# Local square law
# ----------------------------------------------------------------------------
def square_law(n3, n4, i3, i4, vd3):
    """VT, n_s, beta_3 and beta_4 of the square law where N3 and N4 run.

    sqrt(I) of N4 against VG over +-25 % of i4 gives VT and beta_4/(2 n_s).
    N3's current is quadratic in VD3, beta_3 (Vov VD - n_s VD^2 / 2), which
    gives beta_3 and n_s at N3's own gate voltage.
    """
    vg = n4.vg
    vd = float(np.mean(n4.seconds))
    root_i = np.sqrt(n4.current(vg, 0.0, vd))
    keep = (root_i ** 2 > i4 / 1.25) & (root_i ** 2 < i4 * 1.25)
    if np.count_nonzero(keep) < 3:
        raise fit.FitError("square law: N4 sweep does not pass its operating current")
    slope, intercept = np.polyfit(vg[keep], root_i[keep], 1)
    vt = -intercept / slope
    k4 = slope ** 2

    vg3 = float(np.interp(math.log(i3), np.log(n3.current(n3.vg, 0.0, vd3)), n3.vg))
    step = 0.25 * vd3
    i_lo, i_mid, i_hi = (float(n3.current(vg3, 0.0, vd3 + d)) for d in (-step, 0.0, step))
    linear = (i_hi - i_lo) / (2.0 * step)
    curve = (i_hi - 2.0 * i_mid + i_lo) / (2.0 * step ** 2)
    # I = A VD + C VD^2 about VD3, so A = slope - 2 C VD3.
    a_term = linear - 2.0 * curve * vd3
    beta3 = a_term / (vg3 - vt)
    n_s = -2.0 * curve / beta3
    return vt, n_s, beta3, 2.0 * n_s * k4


def mirror_gm_over_i(s, j, current):
    """gm/ID of a mirror leg's main device at current, 1/V."""
    vg, i = s.mirror
    log_i = np.log(i[j])
    slope = np.gradient(log_i, vg)
    if not (i[j].min() < current < i[j].max()):
        raise fit.FitError("mirror sweep does not pass the operating current")
    return float(np.interp(math.log(current), log_i, slope))


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
def fit_point(s, j, devices, wide, centre=None, k_g=1.0, k_v=1.0, v_os=0.0):
    """Point j of one range; centre is (N2 current, VD3) found before, or None."""
    temp = float(s.temps[j])
    vt = float(law.thermal_voltage(temp))
    g_units, u_units = devices.n4_units(wide), devices.m1_units(wide)
    i_mid, vd3_mid = centre if centre else (START_I, vt * math.log(law.RATIO))

    n = fit.subthreshold_slope(s.n1_vg, s.n1[j][0], vt)
    shift = fit.drain_shift(s.n1_vg, s.n1[j], blocks.N1_VD, k_g * i_mid)
    low, high = (i_mid / PAIR, i_mid * PAIR) if centre else BROAD
    zero = blocks.PAIR_OFFSET.index(0.0)
    i_spec = fit.pair_specific_current(s.pair_i, s.pair_s[j][zero], vt, low, high)
    offset_term = fit.pair_offset_term(s.pair_i, s.pair_s[j], s.pair_g[j], blocks.PAIR_OFFSET, i_mid)

    n1 = law.Swept(s.n1_vg, blocks.N1_VD, s.n1[j], "vd", vt)
    n1.vt0, n1.n = float(np.interp(math.log(k_g * i_mid), np.log(s.n1[j][0]), s.n1_vg)), n
    n3 = law.Swept(s.n3_vg, blocks.N3_VD, s.n3[j], "vd", vt)
    n4 = law.Swept(s.n4_vg, blocks.N4_VD, s.n4[j], "vd", vt)
    vtd, current, vts = s.branch[wide]
    branch = law.Branch(vtd, current[j], vts[j])
    n5 = law.Swept(s.n5_vg, blocks.N5_VS, s.n5[j], "vs", vt)

    vt4, n_s, beta3, beta4 = square_law(n3, n4, i_mid, k_v * i_mid / g_units, vd3_mid)
    for device in (n3, n4, n5):
        device.vt0, device.n = vt4, n_s
    n3.beta, n4.beta = beta3, beta4

    return core.Point(temp_c=temp, n=n, i_spec=i_spec, shift=shift, offset_term=offset_term, n1=n1, n3=n3, n4=n4, branch=branch, n5=n5,
                      g_units=g_units, u_units=u_units, k_g=k_g, k_v=k_v, v_os=v_os)


def fit_range(s, devices, wide, temps, ratios=None):
    """Points and solutions of one range over temps.

    ratios maps a temperature to (k_g, k_v, Vos) from pass 2; without it the
    mirror and buffer are ideal.
    """
    index = {round(float(t), 6): j for j, t in enumerate(s.temps)}
    missing = [t for t in temps if round(float(t), 6) not in index]
    if missing:
        raise fit.FitError(f"no sweep at {missing[0]:g} C")
    centres = {t: None for t in temps}
    for _ in range(PASSES):
        points = []
        for t in temps:
            k_g, k_v, v_os = ratios[t] if ratios else (1.0, 1.0, 0.0)
            points.append(fit_point(s, index[round(float(t), 6)], devices, wide, centres[t], k_g, k_v, v_os))
        solutions = core.transfer(points)
        centres = {t: (sol["i"], sol["vd3"]) for t, sol in zip(temps, solutions)}
    return points, solutions
