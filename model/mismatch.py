# ============================================================================
# mismatch.py   Pelgrom terms of the kit and model samples
# ============================================================================
"""Mismatch of the sensor from the kit's coefficients and the device areas.

Each instance draws delta VT = A_VT / sqrt(W L) and delta beta / beta =
A_beta / sqrt(W L), with the kit's A_VT of 7 mV um (HV NMOS) and 4.5 mV um
(HV PMOS) and its A_beta of 0.5 % um and 0.4 % um. Series segments and
parallel units take the mean of their draws. The draws enter the model as

    VD3       + (dVT_N1 - dVT_N2) / n + Vt (dbeta_N2 - dbeta_N1)
    N3        VT and beta
    branch    VT and beta of the enabled N4 units, VT of the enabled M1 units
    k_g, k_v  (1 - gm/I dVT + dbeta) of each leg over that of the input leg
    Vos       dVT of the buffer's input pair

The buffer's load mirror and the cascodes are left out. VOUT moves linearly
with each term for draws of this size, so a sample is the sum of the terms
times their sensitivities, which are found by solving the model with each
term moved by one sigma.
"""

import math
import re
from dataclasses import replace

import numpy as np

from model import core

KIT = {"sg13_hv_nmos": (7e-3, 0.5e-2), "sg13_hv_pmos": (4.5e-3, 0.4e-2)}
TERMS = ("vd3", "vt3", "beta3", "vt4", "beta4", "vt_m1", "k_g", "k_v", "vos")
SEED = 1


class MismatchError(Exception):
    """An instance or model that cannot give a mismatch term."""


def _micro(token):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(u?)", token.lower())
    if not match:
        raise MismatchError(f"not a size in um: {token!r}")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def sigmas(words):
    """sigma of delta VT (V) and of delta beta / beta of one instance line."""
    model = next((w.lower() for w in words if w.lower() in KIT), None)
    if model is None:
        raise MismatchError(f"{words[0]}: not a kit HV MOS")
    sizes = dict(w.lower().split("=", 1) for w in words if "=" in w)
    try:
        area = _micro(sizes["w"]) * _micro(sizes["l"])
    except KeyError:
        raise MismatchError(f"{words[0]}: no w or l") from None
    a_vt, a_beta = KIT[model]
    return a_vt / math.sqrt(area), a_beta / math.sqrt(area)


def _mean_draw(rng, instances, count):
    """Mean of independent draws over instances, count samples each."""
    vt = np.zeros(count)
    beta = np.zeros(count)
    for words in instances:
        s_vt, s_beta = sigmas(words)
        vt += rng.normal(0.0, s_vt, count)
        beta += rng.normal(0.0, s_beta, count)
    return vt / len(instances), beta / len(instances)


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------
def draw(devices, mirror_legs, buffer_pair, count, seed=SEED):
    """Independent draws of each group, count samples, fixed seed.

    mirror_legs maps ref, g and v to each leg's main-device lines;
    buffer_pair holds the two input devices' lines.
    """
    rng = np.random.default_rng(seed)
    g = devices.lines
    out = {"n1": _mean_draw(rng, g["n1"], count), "n2": _mean_draw(rng, g["n2"], count),
           "n3": _mean_draw(rng, g["n3"], count)}
    out["n4_units"] = {u: _mean_draw(rng, g["n4"][u], count) for u in sorted(g["n4"])}
    out["m1_units"] = {w[0].lower(): _mean_draw(rng, [w], count) for w in g["m1"]}
    out["legs"] = {k: _mean_draw(rng, lines, count) for k, lines in mirror_legs.items()}
    out["pair"] = [_mean_draw(rng, [w], count)[0] for w in buffer_pair]
    return out


def terms(d, devices, wide, n, vt, gm_i):
    """The model's terms of each sample for one range at one temperature."""
    n4 = devices.n4_always + (devices.n4_wide if wide else [])
    m1 = devices.m1_always + ([] if wide else devices.m1_high)
    ref = d["legs"]["ref"]

    def leg(k):
        vt_k, beta_k = d["legs"][k]
        return (1.0 - gm_i * vt_k + beta_k) / (1.0 - gm_i * ref[0] + ref[1]) - 1.0

    return {
        "vd3":   (d["n1"][0] - d["n2"][0]) / n + vt * (d["n2"][1] - d["n1"][1]),
        "vt3":   d["n3"][0],
        "beta3": d["n3"][1],
        "vt4":   np.mean([d["n4_units"][u][0] for u in n4], axis=0),
        "beta4": np.mean([d["n4_units"][u][1] for u in n4], axis=0),
        "vt_m1": np.mean([d["m1_units"][k][0] for k in m1], axis=0),
        "k_g":   leg("g"),
        "k_v":   leg("v"),
        "vos":   d["pair"][0] - d["pair"][1],
    }


# ----------------------------------------------------------------------------
# Sensitivities
# ----------------------------------------------------------------------------
def moved(p, term, value):
    """Point p with one term moved by value."""
    if term == "vd3":
        return replace(p, pair_offset=p.pair_offset + value)
    if term == "vt3":
        return replace(p, n3=p.n3.with_shift(dvt=value))
    if term == "beta3":
        return replace(p, n3=p.n3.with_shift(dbeta=value))
    if term == "vt4":
        return replace(p, branch=p.branch.with_shift(dvt4=value))
    if term == "beta4":
        return replace(p, branch=p.branch.with_shift(dbeta=value))
    if term == "vt_m1":
        return replace(p, branch=p.branch.with_shift(dvt1=value))
    if term == "k_g":
        return replace(p, k_g=p.k_g * (1.0 + value))
    if term == "k_v":
        return replace(p, k_v=p.k_v * (1.0 + value))
    if term == "vos":
        return replace(p, v_os=p.v_os + value)
    raise MismatchError(f"unknown term {term!r}")


STEP = {"vd3": 1e-4, "vt3": 1e-3, "beta3": 1e-3, "vt4": 1e-3, "beta4": 1e-3,
        "vt_m1": 1e-3, "k_g": 1e-3, "k_v": 1e-3, "vos": 1e-3}


def sensitivities(points, solutions):
    """dVOUT/dterm of each point, central differences, as {term: array}."""
    out = {term: np.zeros(len(points)) for term in TERMS}
    for k, (p, sol) in enumerate(zip(points, solutions)):
        start = (sol["i"], sol["vtd"])
        for term in TERMS:
            step = STEP[term]
            up = core.solve(moved(p, term, step), start)["vout"]
            down = core.solve(moved(p, term, -step), start)["vout"]
            out[term][k] = (up - down) / (2.0 * step)
    return out


def range_terms(d, devices, wide, points, gm_i):
    """Terms of each sample at each point of a range, each shaped (samples, points)."""
    per_point = [terms(d, devices, wide, p.n, p.vt, g) for p, g in zip(points, gm_i)]
    return {term: np.stack([t[term] for t in per_point], axis=1) for term in TERMS}


def samples(nominal, sens, term_values):
    """VOUT of each sample at each point, shaped (samples, points)."""
    out = np.array(nominal, dtype=float)[None, :] + 0.0 * term_values[TERMS[0]]
    for term in TERMS:
        out = out + term_values[term] * sens[term][None, :]
    return out
