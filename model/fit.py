# ============================================================================
# fit.py   fits of the device laws to block sweeps
# ============================================================================
"""Each fit takes one temperature's sweep and returns law parameters.

The slope factor n comes from the straight part of ln ID against VG. The
drain's gate drive comes from sweeps at several drain voltages. The specific
current of N1/N2 comes from VD3 of the pair against its current, and the
drain term of N2 from the pair's VD3 against N2's drain offset.
"""

import math

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import minimize_scalar

from model import law


PAIR_POINTS = 5


class FitError(Exception):
    """A sweep that cannot give the parameter."""


def _window(x, y, low, high, what, least=4):
    keep = (y >= low) & (y <= high) & np.isfinite(y)
    if np.count_nonzero(keep) < least:
        raise FitError(f"{what}: {np.count_nonzero(keep)} points between {low:.3g} and {high:.3g} A, need {least}")
    return x[keep], y[keep]


# ----------------------------------------------------------------------------
# Weak inversion
# ----------------------------------------------------------------------------
def subthreshold_slope(vg, current, vt, low=1e-9, high=1e-7):
    """n from d ln ID / d VG = 1/(n Vt) between low and high."""
    x, y = _window(np.asarray(vg, float), np.abs(np.asarray(current, float)), low, high, "subthreshold")
    slope, _ = np.polyfit(x, np.log(y), 1)
    if slope <= 0:
        raise FitError("subthreshold: current falls with gate voltage")
    return 1.0 / (slope * vt)


def drain_shift(vg, currents, drains, at_current):
    """Gate drive gained from the drain, against drain voltage, at at_current.

    currents holds one sweep against vg for each drain voltage. Returns a
    cubic spline in VDS whose value is the VG saved against the lowest
    drain; its slope is the drain term sigma.
    """
    drains = np.asarray(drains, float)
    if drains.size < 2 or np.any(np.diff(drains) <= 0):
        raise FitError("drain term: drain voltages not ascending")
    gates = []
    for current in currents:
        y = np.abs(np.asarray(current, float))
        if not (y.min() < at_current < y.max()) or np.any(np.diff(y) <= 0):
            raise FitError("drain term: sweep does not pass the current monotonically")
        gates.append(np.interp(np.log(at_current), np.log(y), np.asarray(vg, float)))
    gain = gates[0] - np.asarray(gates)
    return CubicSpline(drains, gain)


def drain_term(shift, vds):
    """sigma, the slope of the drain shift at vds."""
    return float(shift(vds, 1))


def pair_vd3(i_n1, i_n2, i_spec, vt, drain_offset=0.0, offset_term=None, law_name="ekv"):
    """VD3 of N1 (one unit) against N2 (eight units).

    drain_offset is N2's drain less N1's drain (N1's gate), and offset_term
    the VD3 that it adds (pair_offset_term), or None.
    """
    _, inverse = law.LAWS[law_name]
    base = vt * (inverse(i_n1 / i_spec) - inverse(i_n2 / (law.RATIO * i_spec)))
    if offset_term is None:
        return base
    return base + offset_term(drain_offset)


def pair_specific_current(current, vd3, vt, low, high):
    """Specific current of one N1/N2 unit from the pair's VD3 against current.

    The pair block runs N1 and N2 at equal current per eight units, with N2's
    drain on the common gate.
    """
    current = np.asarray(current, float)
    keep = (current >= low) & (current <= high)
    if np.count_nonzero(keep) < PAIR_POINTS:
        # A narrow window on a coarse sweep takes the nearest points instead.
        distance = np.abs(np.log(current / math.sqrt(low * high)))
        keep = np.zeros(current.size, dtype=bool)
        keep[np.argsort(distance)[:PAIR_POINTS]] = True
    i, v = current[keep], np.asarray(vd3, float)[keep]

    def error(log_is):
        return np.sum((pair_vd3(i, i, np.exp(log_is), vt) - v) ** 2)

    found = minimize_scalar(error, bounds=(np.log(1e-7), np.log(1.0)), method="bounded",
                            options={"xatol": 1e-6})
    if not found.success:
        raise FitError("pair: no specific current found")
    return float(np.exp(found.x))


def pair_offset_term(current, vd3_by_offset, gate_by_offset, offsets, at_current, least_vds=0.12):
    """VD3 added by N2's drain offset from the gate, at at_current.

    vd3_by_offset and gate_by_offset hold the pair's VD3 and gate against
    current for each offset, one of which is 0. Offsets that leave N2 less
    than least_vds are dropped, as N2 leaves saturation there. Returns a
    monotone cubic in the offset.
    """
    offsets = np.asarray(offsets, float)
    if offsets.size < 2 or np.any(np.diff(offsets) <= 0) or not np.any(offsets == 0.0):
        raise FitError("pair: offsets must ascend and hold 0")
    current = np.asarray(current, float)
    if not current[0] <= at_current <= current[-1]:
        raise FitError("pair: sweep does not pass the operating current")
    vd3 = np.array([np.interp(at_current, current, v) for v in vd3_by_offset])
    gate = np.array([np.interp(at_current, current, g) for g in gate_by_offset])
    keep = gate + offsets - vd3 >= least_vds
    zero = int(np.flatnonzero(offsets == 0.0)[0])
    if not keep[zero] or np.count_nonzero(keep) < 2:
        raise FitError("pair: N2 leaves saturation at the offsets about 0")
    return PchipInterpolator(offsets[keep], vd3[keep] - vd3[zero], extrapolate=True)
