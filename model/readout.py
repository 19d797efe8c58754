# ============================================================================
# readout.py   double-precision reference of the readout
# ============================================================================
"""The readout's arithmetic in double precision (datasheet, section 10).

The ADC converts 0.30 to 1.70 V to 12 bits, rounded to the nearest code.
Trim codes are 12.4 unsigned, k2 is signed 16-bit in 2^-24 per C and k3 in
2^-30 per C^2. A word is

    T_lin = T1 + (c - c1) (T2 - T1) / (c2 - c1)
    T     = T_lin + (T_lin - T1) (T_lin - T2) (k2 + k3 (T_lin - T1))

issued as round(128 T), or saturated to 0x8000 or 0x7FFF when T_lin lies
outside -50 to 135 C.
"""

import math
from dataclasses import dataclass

import numpy as np

V_LOW       = 0.30
V_SPAN      = 1.4
CODES       = 4096
LSB         = V_SPAN / CODES
TRIM_FRAC   = 16                  # 12.4 unsigned
K2_SCALE    = 2.0 ** -24          # per C
K3_SCALE    = 2.0 ** -30          # per C^2
WORD_SCALE  = 128                 # steps a C
CLAMP       = (-50.0, 135.0)
SATURATED   = {"low": 0x8000, "high": 0x7FFF}
TRIM_TEMPS  = {"wide": (0.0, 100.0), "high": (10.0, 60.0)}
SPAN_TEMPS  = {"wide": (-40.0, 125.0), "high": (0.0, 70.0)}
RANGES      = ("wide", "high")

CRC_POLY    = 0x1021
CRC_INIT    = 0xFFFF
TRIM_FIRST  = 2                   # registers 2 to 9 carry the CRC
TRIM_LAST   = 9


class ReadoutError(Exception):
    """A value that its register format cannot hold."""


# ----------------------------------------------------------------------------
# ADC
# ----------------------------------------------------------------------------
def code_value(vout):
    """Code of vout before rounding, unbounded."""
    return (np.asarray(vout, dtype=float) - V_LOW) / LSB


def adc_code(vout):
    """12-bit code of vout, nearest, held within 0 to 4095."""
    return np.clip(np.floor(code_value(vout) + 0.5), 0, CODES - 1).astype(np.int64)


def average(codes):
    """Exact mean of a conversion sum."""
    codes = np.asarray(codes, dtype=np.int64)
    if codes.size == 0:
        raise ReadoutError("no conversions to average")
    return float(np.sum(codes)) / codes.size


# ----------------------------------------------------------------------------
# Register formats
# ----------------------------------------------------------------------------
def signed16(value):
    value = int(value) & 0xFFFF
    return value - 0x10000 if value & 0x8000 else value


def unsigned16(value):
    return int(value) & 0xFFFF


def encode_trim(code):
    """12.4 register of an average code, rounded to nearest."""
    value = math.floor(float(code) * TRIM_FRAC + 0.5)
    if not 0 <= value <= 0xFFFF:
        raise ReadoutError(f"trim code {code:g} does not fit 12.4 unsigned")
    return value


def decode_trim(register):
    return unsigned16(register) / TRIM_FRAC


def _encode_signed(value, scale, name):
    steps = math.floor(float(value) / scale + 0.5)
    if not -0x8000 <= steps <= 0x7FFF:
        raise ReadoutError(f"{name} {value:g} does not fit signed 16 bits of {scale:g}")
    return steps


def encode_k2(k2):
    return _encode_signed(k2, K2_SCALE, "k2")


def encode_k3(k3):
    return _encode_signed(k3, K3_SCALE, "k3")


def decode_k2(register):
    return signed16(register) * K2_SCALE


def decode_k3(register):
    return signed16(register) * K3_SCALE


# ----------------------------------------------------------------------------
# Trim and correction
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class RangeTrim:
    """One range's trim and curvature, decoded."""
    t1: float
    t2: float
    c1: float
    c2: float
    k2: float = 0.0
    k3: float = 0.0

    @classmethod
    def from_registers(cls, key, lo, hi, k2, k3):
        t1, t2 = TRIM_TEMPS[key]
        return cls(t1, t2, decode_trim(lo), decode_trim(hi), decode_k2(k2), decode_k3(k3))

    @property
    def gain(self):
        """C a code."""
        if self.c2 == self.c1:
            raise ReadoutError("trim codes are equal")
        return (self.t2 - self.t1) / (self.c2 - self.c1)


def linear(code, trim):
    """T_lin of an average code through the two-point trim."""
    return trim.t1 + (np.asarray(code, dtype=float) - trim.c1) * trim.gain


def correction(t_lin, trim):
    """Cubic correction added to T_lin, zero at both trim temperatures."""
    t_lin = np.asarray(t_lin, dtype=float)
    return (t_lin - trim.t1) * (t_lin - trim.t2) * (trim.k2 + trim.k3 * (t_lin - trim.t1))


def corrected(t_lin, trim):
    return np.asarray(t_lin, dtype=float) + correction(t_lin, trim)


@dataclass(frozen=True)
class Reading:
    """One word of the reference: temperatures, the word and its saturation."""
    t_lin: float
    temp: float
    word: int
    saturated: str = ""


def reading(code, trim):
    """Word of one average code; saturated outside the clamp on T_lin."""
    t_lin = float(linear(code, trim))
    if t_lin < CLAMP[0]:
        return Reading(t_lin, math.nan, SATURATED["low"], "low")
    if t_lin > CLAMP[1]:
        return Reading(t_lin, math.nan, SATURATED["high"], "high")
    temp = float(corrected(t_lin, trim))
    steps = math.floor(temp * WORD_SCALE + 0.5)
    if not -0x8000 <= steps <= 0x7FFF:
        raise ReadoutError(f"T = {temp:g} C does not fit the signed 16-bit word")
    return Reading(t_lin, temp, unsigned16(steps))


def two_point(temps, codes, t1, t2):
    """Codes at the trim temperatures, linear between points."""
    temps = np.asarray(temps, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if temps.shape != codes.shape or temps.size < 2 or np.any(np.diff(temps) <= 0):
        raise ReadoutError("trim needs rising temperatures with one code each")
    if not temps[0] <= t1 < t2 <= temps[-1]:
        raise ReadoutError(f"trim temperatures {t1:g}, {t2:g} C lie outside the points")
    c1, c2 = np.interp([t1, t2], temps, codes)
    return float(c1), float(c2)


# ----------------------------------------------------------------------------
# Trim store
# ----------------------------------------------------------------------------
def crc16(data, crc=CRC_INIT):
    """CRC-16/CCITT-FALSE: polynomial 0x1021, no reflection, no final inversion."""
    for byte in bytes(data):
        crc ^= byte << 8
        for _ in range(8):
            crc = ((crc << 1) ^ CRC_POLY) if crc & 0x8000 else (crc << 1)
            crc &= 0xFFFF
    return crc


def trim_crc(registers):
    """CRC of registers 2 to 9 in address order, high byte first."""
    values = list(registers)
    if len(values) != TRIM_LAST - TRIM_FIRST + 1:
        raise ReadoutError(f"the trim set holds {TRIM_LAST - TRIM_FIRST + 1} registers, not {len(values)}")
    data = bytearray()
    for value in values:
        value = unsigned16(value)
        data += bytes((value >> 8, value & 0xFF))
    return crc16(data)


@dataclass(frozen=True)
class Window:
    """Inclusive commit bounds of one range, in 12.4 units."""
    lo_min: int
    lo_max: int
    span_min: int
    span_max: int

    def accepts(self, lo, hi):
        span = unsigned16(hi) - unsigned16(lo)
        return self.lo_min <= unsigned16(lo) <= self.lo_max and self.span_min <= span <= self.span_max


def commit_accepts(registers, written_crc, windows):
    """Whether a commit of registers 2 to 9 with written_crc passes every check.

    windows maps wide and high to their Window.
    """
    values = [unsigned16(v) for v in registers]
    if trim_crc(values) != unsigned16(written_crc):
        return False
    lo_wide, hi_wide, lo_high, hi_high = values[0:4]
    return windows["wide"].accepts(lo_wide, hi_wide) and windows["high"].accepts(lo_high, hi_high)


def range_trims(registers):
    """Both ranges' trims of registers 2 to 9."""
    lo_w, hi_w, lo_h, hi_h, k2_w, k3_w, k2_h, k3_h = registers
    return {"wide": RangeTrim.from_registers("wide", lo_w, hi_w, k2_w, k3_w),
            "high": RangeTrim.from_registers("high", lo_h, hi_h, k2_h, k3_h)}
