# ============================================================================
# core.py   the core loop solved per temperature and range
# ============================================================================
"""The sensor's transfer from its fitted device laws.

With I the current of N2 and N3 (the mirror's input leg), N1 carries k_g I
and the VTD branch k_v I. At each temperature the model solves

    VD3  = Vt [F^-1(k_g I / Is) - F^-1(I / (8 Is))] + E(VD2 - VD1)
    I    = I_N3(VTD, VDS = VD3)
    k_v I = I_branch(VTD),   VTS = VTS_branch(VTD)
    VOUT = VTS + Vos

for I and VTD. The branch is the range's M1 units over its N4 units. D(VDS) is the gate drive that the drain adds to N1/N2. G and U are the N4 and M1 units that the range turns on. In
the strong-inversion limit with ideal mirrors and buffer this is the closed
form Vov = n_s f(a) VD3 with a = k_v beta_3 / (G beta_4).
"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq, root

from model import fit, law


class SolveError(Exception):
    """A point where the loop has no running solution."""


@dataclass
class Point:
    """Fitted parameters of one temperature in one range."""
    temp_c:  float
    n:       float
    i_spec:  float
    shift:   object
    offset_term: object
    n1:      law.Device
    n3:      law.Device
    n4:      law.Device
    branch:  object
    n5:      law.Device
    g_units: int
    u_units: int
    k_g:     float = 1.0
    k_v:     float = 1.0
    v_os:    float = 0.0
    pair_law: str = "ekv"
    m1:      object = None
    pair_offset: float = 0.0

    @property
    def vt(self):
        return float(law.thermal_voltage(self.temp_c))

    @property
    def sigma(self):
        """Drain term of N1/N2 at 0.45 V, for reports."""
        return fit.drain_term(self.shift, 0.45) if self.shift is not None else 0.0

    @property
    def a(self):
        """Effective size ratio of N3 to the enabled N4 units."""
        return self.k_v * self.n3.beta / (self.g_units * self.n4.beta)


# ----------------------------------------------------------------------------
# Branch voltages
# ----------------------------------------------------------------------------
def _solve_1d(func, low, high, what):
    f_low, f_high = func(low), func(high)
    if not (np.isfinite(f_low) and np.isfinite(f_high)) or f_low * f_high > 0:
        raise SolveError(f"{what}: no root between {low:.3f} and {high:.3f} V")
    return brentq(func, low, high, xtol=1e-9)


def _gate_range(device, low, high):
    swept = getattr(device, "vg", None)
    if swept is None:
        return low, high
    return max(low, swept[0] + device.dvt), min(high, swept[-1] + device.dvt)


def gate_of_diode(device, current):
    """VGS of a diode-connected device, source and bulk together."""
    low, high = _gate_range(device, device.vt0 - 0.6, device.vt0 + 2.5)
    return _solve_1d(lambda v: device.current(v, 0.0, v) - current, low, high, "diode")


def source_of_follower(device, current, vg, vd):
    """Source voltage of a follower with its bulk at 0."""
    low, high = -0.3, vg - 0.2
    if getattr(device, "seconds", None) is not None:
        # Every sweep must be read at a VGS inside its gate range.
        low = max(device.seconds[0] - 0.3, vg - (device.vg[-1] - device.seconds[-1]) + 0.01)
        high = min(high, device.seconds[-1] + 0.3, vg - (device.vg[0] - device.seconds[0]) - 0.01)
    return _solve_1d(lambda s: device.current(vg, s, vd) - current, low, high, "follower")


def vd3_of(p, current, vtd):
    """VD3, N1's gate and N2's drain for the N2 current and VTD."""
    vg12 = gate_of_diode(p.n1, p.k_g * current)
    n2d = source_of_follower(p.n5, current, vtd, vtd + 1.0)
    vd3 = fit.pair_vd3(p.k_g * current, current, p.i_spec, p.vt, n2d - vg12, p.offset_term, p.pair_law)
    return float(vd3) + p.pair_offset, vg12, n2d


def vts_of(p, current, vtd):
    """VTS, one M1 VGS below VTD."""
    if p.branch is not None:
        return float(p.branch.vts(vtd))
    return vtd - gate_of_diode(p.m1, p.k_v * current / p.u_units)


def branch_current(p, vtd, vts):
    """Current of the VTD branch."""
    if p.branch is not None:
        return float(p.branch.current(vtd))
    return p.g_units * float(p.n4.current(vtd, 0.0, vts))


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------
def closed_form_start(p):
    """Start of the solve from the closed form."""
    vd3 = p.vt * math.log(law.RATIO)
    vov = p.n4.n * float(law.f_of_a(max(p.a, 1.05))) * vd3
    vtd = p.n4.vt0 + vov
    current = float(p.n3.current(vtd, 0.0, vd3))
    if not current > 0:
        raise SolveError(f"{p.temp_c:g} C: closed form gives no current")
    return current, vtd


def solve(p, start=None):
    """Operating point of the loop: currents, nodes and VOUT."""
    current0, vtd0 = start if start else closed_form_start(p)

    def residual(x):
        current, vtd = math.exp(x[0]), x[1]
        try:
            vd3, _, _ = vd3_of(p, current, vtd)
            vts = vts_of(p, current, vtd)
            i3 = float(p.n3.current(vtd, 0.0, vd3))
            i4 = branch_current(p, vtd, vts)
        except (SolveError, ValueError):
            # A trial step outside the sweeps; the solver steps back.
            return [10.0, 10.0]
        return [math.log(max(i3, 1e-30) / current), math.log(max(i4, 1e-30) / (p.k_v * current))]

    # hybr from the neighbour's solution, then from the closed form, then lm
    tries = [(current0, vtd0, "hybr")]
    if start:
        tries.append((*closed_form_start(p), "hybr"))
    tries.append((current0, vtd0, "lm"))
    for current_try, vtd_try, method in tries:
        found = root(residual, [math.log(current_try), vtd_try], method=method, options={"xtol": 1e-12})
        if found.success and max(abs(r) for r in found.fun) <= 1e-9:
            break
    else:
        raise SolveError(f"{p.temp_c:g} C: loop not solved ({found.message.strip()})")
    current, vtd = math.exp(found.x[0]), float(found.x[1])
    vd3, vg12, n2d = vd3_of(p, current, vtd)
    vts = vts_of(p, current, vtd)
    return {
        "temp_c": p.temp_c, "i": current, "vg12": vg12, "vd3": vd3, "n2d": n2d,
        "vtd": vtd, "vts": vts, "vout": vts + p.v_os,
        "vov": vtd - p.n4.vt0, "m": vts - (vtd - p.n4.vt0),
    }


def transfer(points):
    """Solutions of a range, each started from its neighbour's."""
    out, start = [], None
    for p in points:
        solution = solve(p, start)
        start = (solution["i"], solution["vtd"])
        out.append(solution)
    return out


# ----------------------------------------------------------------------------
# Ideal parameters
# ----------------------------------------------------------------------------
def ideal(p):
    """The point with the closed form's assumptions.

    Weak inversion in N1/N2 with no drain term, the square law in N3 and N4
    with one n_s and VT0, ideal mirrors and buffer. N3, N4 and M1 must be
    law.Device; the bench's swept devices have no law to reduce.
    """
    n4 = replace(p.n4, law="square")
    n3 = replace(p.n3, law="square", n=n4.n, vt0=n4.vt0)
    return replace(p, n3=n3, n4=n4, branch=None, shift=None, offset_term=None, pair_law="weak", k_g=1.0, k_v=1.0, v_os=0.0)
