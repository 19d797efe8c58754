# ============================================================================
# test_readout.py   double-precision reference of the readout
# ============================================================================
import numpy as np
import pytest

from model import readout
from model.readout import ReadoutError

LSB = 1.4 / 4096


# ----------------------------------------------------------------------------
# ADC
# ----------------------------------------------------------------------------
def test_adc_ramp_ends_and_steps():
    k = np.arange(4096)
    assert np.array_equal(readout.adc_code(0.30 + k * LSB), k)
    assert readout.adc_code(0.30) == 0
    assert readout.adc_code(0.30 + LSB) == 1
    assert readout.adc_code(1.0) == 2048
    assert readout.adc_code(0.30 + 4095 * LSB) == 4095


def test_adc_rounds_to_nearest():
    k = np.arange(1, 4095)
    assert np.array_equal(readout.adc_code(0.30 + (k + 0.49) * LSB), k)
    assert np.array_equal(readout.adc_code(0.30 + (k - 0.49) * LSB), k)
    assert np.array_equal(readout.adc_code(0.30 + (k + 0.51) * LSB), k + 1)


def test_adc_clips_outside_its_window():
    assert list(readout.adc_code([0.0, 0.2, 0.30 - 0.6 * LSB])) == [0, 0, 0]
    assert list(readout.adc_code([1.70, 1.8, 3.3])) == [4095, 4095, 4095]


def test_average_is_exact():
    assert readout.average([1000, 1001, 1001, 1001]) == 1000.75
    with pytest.raises(ReadoutError):
        readout.average([])


# ----------------------------------------------------------------------------
# Register formats
# ----------------------------------------------------------------------------
def test_trim_code_is_12_4():
    assert readout.encode_trim(863.77) == 13820
    assert readout.decode_trim(13820) == 863.75
    assert readout.encode_trim(4095.9375) == 0xFFFF
    for bad in (-1.0, 4096.0):
        with pytest.raises(ReadoutError):
            readout.encode_trim(bad)


def test_coefficient_scales_and_limits():
    assert readout.encode_k2(2.0 ** -24) == 1
    assert readout.encode_k3(-3 * 2.0 ** -30) == -3
    assert readout.decode_k2(0xFFFF) == -(2.0 ** -24)
    assert readout.decode_k3(0x8000) == -32768 * 2.0 ** -30
    assert readout.decode_k2(0x7FFF) == 32767 * 2.0 ** -24
    assert readout.encode_k2(-32768 * 2.0 ** -24) == -32768
    with pytest.raises(ReadoutError):
        readout.encode_k2(32768 * 2.0 ** -24)
    with pytest.raises(ReadoutError):
        readout.encode_k3(-32769 * 2.0 ** -30)


# ----------------------------------------------------------------------------
# Trim and correction
# ----------------------------------------------------------------------------
def test_line_trims_to_zero_residual():
    temps = np.arange(-40.0, 126.0)
    codes = 650.0 + 5.3 * (temps + 40.0)
    c1, c2 = readout.two_point(temps, codes, 0.0, 100.0)
    trim = readout.RangeTrim(0.0, 100.0, c1, c2)
    assert np.max(np.abs(readout.linear(codes, trim) - temps)) < 1e-12


def test_known_bend_leaves_its_residual():
    temps = np.arange(-40.0, 126.0)
    bend = 1e-4
    codes = 650.0 + 5.3 * (temps + bend * temps * (temps - 100.0))
    trim = readout.RangeTrim(0.0, 100.0, *readout.two_point(temps, codes, 0.0, 100.0))
    error = readout.linear(codes, trim) - temps
    assert np.max(np.abs(error)) == pytest.approx(bend * 40.0 * 140.0, rel=1e-9)
    assert error[temps == 50.0][0] == pytest.approx(-bend * 2500.0, rel=1e-9)


def test_correction_vanishes_at_trim_points():
    trim = readout.RangeTrim(10.0, 60.0, 2900.0, 3423.0, k2=-5e-4, k3=1e-6)
    assert readout.correction([10.0, 60.0], trim) == pytest.approx([0.0, 0.0], abs=1e-15)
    # (35 - 10) (35 - 60) (k2 + 25 k3)
    assert float(readout.correction(35.0, trim)) == pytest.approx(-625.0 * (-5e-4 + 25e-6))


def test_reading_word_and_clamp():
    trim = readout.RangeTrim(0.0, 100.0, 1000.0, 1500.0)
    assert readout.reading(1125.0, trim).word == 25 * 128
    assert readout.reading(990.0, trim).word == 0xFF00         # -2 C
    low = 1000.0 + (-50.0005) * 5.0
    high = 1000.0 + 135.0005 * 5.0
    assert readout.reading(low, trim).saturated == "low" and readout.reading(low, trim).word == 0x8000
    assert readout.reading(high, trim).saturated == "high" and readout.reading(high, trim).word == 0x7FFF
    assert not readout.reading(1000.0 - 49.999 * 5.0, trim).saturated
    assert not readout.reading(1000.0 + 134.999 * 5.0, trim).saturated


# ----------------------------------------------------------------------------
# Trim store
# ----------------------------------------------------------------------------
def test_crc_check_value():
    assert readout.crc16(b"123456789") == 0x29B1


def test_trim_crc_is_high_byte_first():
    regs = [0x1234, 0xABCD, 0x0001, 0x8000, 0xFFFF, 0x0F0F, 0x7FFF, 0x00FF]
    high_first = bytes(b for r in regs for b in (r >> 8, r & 0xFF))
    low_first = bytes(b for r in regs for b in (r & 0xFF, r >> 8))
    assert readout.trim_crc(regs) == readout.crc16(high_first)
    assert readout.trim_crc(regs) != readout.crc16(low_first)
    with pytest.raises(ReadoutError):
        readout.trim_crc(regs[:7])


def test_commit_checks_crc_and_inclusive_windows():
    windows = {"wide": readout.Window(100, 200, 50, 60), "high": readout.Window(300, 400, 20, 30)}
    regs = [100, 160, 400, 420, 0, 0, 0, 0]
    crc = readout.trim_crc(regs)
    assert readout.commit_accepts(regs, crc, windows)
    assert not readout.commit_accepts(regs, crc ^ 1, windows)
    for index, value in ((0, 99), (1, 149), (1, 161), (2, 401), (3, 419), (3, 431), (1, 90)):
        bad = list(regs)
        bad[index] = value
        assert not readout.commit_accepts(bad, readout.trim_crc(bad), windows), (index, value)
