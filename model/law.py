# ============================================================================
# law.py   device laws of the core and its closed form
# ============================================================================
"""Charge-based device law, swept devices and the closed-form PTAT law.

A device with a law carries

    I = Is [F((VP - VS)/Vt) - F((VP - VD)/Vt)]
    VP = (VG - VT0) / n,   Is = 2 n beta Vt^2,   Vov = VG - VT0

with F(x) = ln^2(1 + exp(x/2)) for the whole inversion range. Its limits are
F = exp(x) in weak inversion and F = (x/2)^2 in strong inversion, where the
law becomes beta (Vov VD - n VD^2 / 2) in triode and beta Vov^2 / (2 n) in
saturation. The closed form follows from the second limit:

    VD3 = Vt ln 8,   Vov = n_s f(a) VD3,   f(a) = a + sqrt(a^2 - a),
    VTS = Vov + m
"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import CubicSpline

K_B     = 1.380649e-23
Q_E     = 1.602176634e-19
T_ZERO  = 273.15
RATIO   = 8.0


def thermal_voltage(temp_c):
    """kT/q at temp_c in C."""
    return K_B * (np.asarray(temp_c, dtype=float) + T_ZERO) / Q_E


# ----------------------------------------------------------------------------
# Interpolation functions
# ----------------------------------------------------------------------------
def f_ekv(x):
    """ln^2(1 + e^(x/2)), weak to strong inversion."""
    x = np.asarray(x, dtype=float)
    return np.logaddexp(0.0, x / 2.0) ** 2


def f_ekv_inverse(i):
    """x with f_ekv(x) = i."""
    root = np.sqrt(np.asarray(i, dtype=float))
    return 2.0 * (root + np.log(-np.expm1(-root)))


def f_weak(x):
    """Weak-inversion limit, e^x."""
    return np.exp(np.asarray(x, dtype=float))


def f_weak_inverse(i):
    return np.log(np.asarray(i, dtype=float))


def f_square(x):
    """Strong-inversion limit, (x/2)^2 above zero."""
    x = np.asarray(x, dtype=float)
    return np.where(x > 0.0, x * x / 4.0, 0.0)


def f_square_inverse(i):
    return 2.0 * np.sqrt(np.asarray(i, dtype=float))


LAWS = {
    "ekv":    (f_ekv, f_ekv_inverse),
    "weak":   (f_weak, f_weak_inverse),
    "square": (f_square, f_square_inverse),
}


# ----------------------------------------------------------------------------
# Device with a law
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    """One device group at one temperature."""
    vt0:    float
    n:      float
    beta:   float
    vt:     float
    law:    str   = "ekv"

    @property
    def i_spec(self):
        return 2.0 * self.n * self.beta * self.vt ** 2

    def current(self, vg, vs, vd):
        """Drain current with the source at vs and the bulk at 0."""
        f, _ = LAWS[self.law]
        vp = (np.asarray(vg, dtype=float) - self.vt0) / self.n
        return self.i_spec * (f((vp - vs) / self.vt) - f((vp - vd) / self.vt))

    def with_shift(self, dvt=0.0, dbeta=0.0):
        """Same device with VT0 moved by dvt and beta scaled by 1 + dbeta."""
        return replace(self, vt0=self.vt0 + dvt, beta=self.beta * (1.0 + dbeta))


# ----------------------------------------------------------------------------
# Swept device
# ----------------------------------------------------------------------------
class Swept:
    """A device given by its block sweeps instead of a law.

    ln ID is a cubic spline in VG for each value of a second voltage (VD, or
    VS for a follower). Across that voltage ID is a Lagrange polynomial over
    the nearest four sweeps, which is exact for the square law's triode
    current in VD. Across VS it interpolates ln ID at equal VGS instead.
    vt0, n and beta are the local square-law parameters that extract.py sets
    for reports and for the solver's start.
    """

    def __init__(self, vg, seconds, currents, second, vt):
        vg = np.asarray(vg, dtype=float)
        currents = np.atleast_2d(np.asarray(currents, dtype=float))
        seconds = np.atleast_1d(np.asarray(seconds, dtype=float))
        if currents.shape != (seconds.size, vg.size):
            raise ValueError("sweep shape does not match its voltages")
        if np.any(currents <= 0) or not np.all(np.isfinite(currents)):
            raise ValueError("sweep has a current that is not positive")
        if second not in ("vd", "vs", None):
            raise ValueError(f"unknown second voltage {second!r}")
        self.vg, self.seconds, self.currents, self.second = vg, seconds, currents, second
        self.vt, self.dvt, self.dbeta = vt, 0.0, 0.0
        self.splines = [CubicSpline(vg, np.log(row)) for row in currents]
        self.vt0, self.n, self.beta = float("nan"), float("nan"), float("nan")

    def _log_row(self, k, vg):
        vg = np.asarray(vg, dtype=float) - self.dvt
        if np.any(vg < self.vg[0]) or np.any(vg > self.vg[-1]):
            raise ValueError(f"gate voltage outside the sweep {self.vg[0]:g} .. {self.vg[-1]:g} V")
        return self.splines[k](vg)

    def _nearest(self, x):
        """Indices of the up to four sweeps nearest to x."""
        if self.seconds.size <= 4:
            return list(range(self.seconds.size))
        order = np.argsort(np.abs(self.seconds - float(np.mean(x))))[:4]
        return sorted(int(k) for k in order)

    def current(self, vg, vs, vd):
        vs = np.asarray(vs, dtype=float)
        x = {"vd": np.asarray(vd, dtype=float) - vs, "vs": vs, None: np.zeros(1)}[self.second]
        nodes = self._nearest(x)
        if self.second == "vs":
            # Each sweep is read at the same VGS, so only the body effect is
            # left between them.
            rows = [self._log_row(k, np.asarray(vg, dtype=float) - vs + self.seconds[k]) for k in nodes]
        else:
            rows = [np.exp(self._log_row(k, vg)) for k in nodes]
        total = 0.0
        for k, row in zip(nodes, rows):
            weight = 1.0
            for m in nodes:
                if m != k:
                    weight = weight * (x - self.seconds[m]) / (self.seconds[k] - self.seconds[m])
            total = total + weight * row
        if self.second == "vs":
            total = np.exp(total)
        return total * (1.0 + self.dbeta)

    def with_shift(self, dvt=0.0, dbeta=0.0):
        """Same sweeps with VT moved by dvt and the current scaled by 1 + dbeta."""
        other = Swept.__new__(Swept)
        other.__dict__.update(self.__dict__)
        other.dvt = self.dvt + dvt
        other.dbeta = (1.0 + self.dbeta) * (1.0 + dbeta) - 1.0
        return other


class Branch:
    """The VTD branch, M1 over N4, given by its sweep against VTD.

    ln ID and VTS are cubic splines in VTD. A shift of N4's threshold moves
    the VTD axis, and a shift of M1's threshold moves VTS down.
    """

    def __init__(self, vtd, current, vts):
        vtd = np.asarray(vtd, dtype=float)
        current = np.asarray(current, dtype=float)
        if np.any(current <= 0) or not np.all(np.isfinite(current)):
            raise ValueError("branch sweep has a current that is not positive")
        self.vtd = vtd
        self.log_i = CubicSpline(vtd, np.log(current))
        self.source = CubicSpline(vtd, np.asarray(vts, dtype=float))
        self.dvt4, self.dvt1, self.dbeta = 0.0, 0.0, 0.0

    def _inside(self, vtd):
        x = np.asarray(vtd, dtype=float) - self.dvt4
        if np.any(x < self.vtd[0]) or np.any(x > self.vtd[-1]):
            raise ValueError(f"VTD outside the branch sweep {self.vtd[0]:g} .. {self.vtd[-1]:g} V")
        return x

    def current(self, vtd):
        return np.exp(self.log_i(self._inside(vtd))) * (1.0 + self.dbeta)

    def vts(self, vtd):
        return self.source(self._inside(vtd)) + self.dvt4 - self.dvt1

    def with_shift(self, dvt4=0.0, dvt1=0.0, dbeta=0.0):
        other = Branch.__new__(Branch)
        other.__dict__.update(self.__dict__)
        other.dvt4, other.dvt1 = self.dvt4 + dvt4, self.dvt1 + dvt1
        other.dbeta = (1.0 + self.dbeta) * (1.0 + dbeta) - 1.0
        return other


# ----------------------------------------------------------------------------
# Closed form
# ----------------------------------------------------------------------------
def f_of_a(a):
    """a + sqrt(a^2 - a), the triode-to-saturation factor."""
    a = np.asarray(a, dtype=float)
    if np.any(a < 1.0):
        raise ValueError("a below 1 has no saturated solution")
    return a + np.sqrt(a * a - a)


def closed_form_vov(n_s, a, temp_c, ratio=RATIO):
    """Vov = n_s f(a) Vt ln 8."""
    return n_s * f_of_a(a) * thermal_voltage(temp_c) * math.log(ratio)


def paper_form_vov(n, a, temp_c, ratio=RATIO):
    """The paper's first-order form, 2 n a Vt ln 8."""
    return 2.0 * n * a * thermal_voltage(temp_c) * math.log(ratio)
