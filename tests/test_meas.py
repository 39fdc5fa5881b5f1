"""Known-answer cases for meas/tqmeas.py (tone amplitude, THD, rejection, product error)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import tqmeas as m  # noqa: E402

CASES = ROOT / "tests" / "cases"
F0 = 10e3


def wave(amps, f0=F0, periods=2, n_per=2000, offset=1.5, jitter=False, phases=None):
    """Non-uniform time grid (as a transient gives), sum of harmonics k*f0 with peak amps[k-1]."""
    n = periods * n_per
    t = np.linspace(0, periods / f0, n + 1)
    if jitter:
        rng = np.random.default_rng(1)
        t[1:-1] += (rng.random(n - 1) - 0.5) * 0.3 * (t[1] - t[0])
    y = np.full_like(t, offset)
    for k, a in enumerate(amps, 1):
        ph = 0 if phases is None else phases[k - 1]
        y += a * np.sin(2 * np.pi * k * f0 * t + ph)
    return t, y


def test_amplitude_known():
    t, y = wave([0.5, 0.01], jitter=True)
    assert m.amplitude(t, y, F0, 0, 2) == pytest.approx(0.5, rel=1e-4)
    assert m.amplitude(t, y, 2 * F0, 0, 2, F0) == pytest.approx(0.01, rel=1e-3)


def test_thd_known_and_doubled_harmonic():
    t, y = wave([1.0, 0.003, 0.004], jitter=True)      # THD = 0.005 -> -46.02 dB
    thd = m.thd_db(t, y, F0, 0, 2)
    assert thd == pytest.approx(20 * math.log10(0.005), abs=0.05)
    t2, y2 = wave([1.0, 0.006, 0.004], jitter=True)    # doubled second harmonic
    thd2 = m.thd_db(t2, y2, F0, 0, 2)
    assert thd2 - thd > 2.0                             # 0.0072 vs 0.005: +3.2 dB
    t3, y3 = wave([1.0, 0.003, 0.008], jitter=True)    # doubled third harmonic
    assert m.thd_db(t3, y3, F0, 0, 2) - thd > 3.0


def test_thd_ninth_harmonic_counted_tenth_not():
    amps = [1.0] + [0.0] * 7 + [0.01]                    # a 9th harmonic alone
    t, y = wave(amps + [0.0])
    assert m.thd_db(t, y, F0, 0, 2) == pytest.approx(-40.0, abs=0.05)
    amps10 = [1.0] + [0.0] * 8 + [0.01] + [1e-6]         # a 10th: outside harmonics 2..9
    t, y = wave(amps10)
    assert m.thd_db(t, y, F0, 0, 2) < -100


def test_tone_sign_swapped():
    t, y = wave([0.2])
    t2, y2 = wave([-0.2])
    a, b = m.tone(t, y, F0, 0, 2), m.tone(t2, y2, F0, 0, 2)
    assert abs(a + b) < 1e-4 * abs(a)                   # opposite phasors
    assert abs(a - b) > 0.39


def test_rejection_known():
    t = np.linspace(0, 20e-6, 20001)
    vdd = 3.3 + 0.01 * np.sin(2 * np.pi * 100e3 * t) + 0.01 * np.sin(2 * np.pi * 1e6 * t)
    out = 1.5 + 1e-4 * np.sin(2 * np.pi * 100e3 * t + 0.3) + 3e-4 * np.sin(2 * np.pi * 1e6 * t)
    r100 = m.rejection_db(t, vdd, out, 100e3, 10e-6, 1)
    r1m = m.rejection_db(t, vdd, out, 1e6, 10e-6, 1, f0=100e3)
    assert r100 == pytest.approx(40.0, abs=0.05)
    assert r1m == pytest.approx(20 * math.log10(0.01 / 3e-4), abs=0.05)
    # a response twice as large loses 6 dB
    assert m.rejection_db(t, vdd, 2 * (out - 1.5), 100e3, 10e-6, 1) == pytest.approx(
        r100 - 6.02, abs=0.05)


def test_product_error_and_swapped_sign():
    x = np.linspace(-0.5, 0.5, 9)
    xx, yy = np.meshgrid(x, x)
    w = 1.5 + 4 * xx * yy + 0.012 * xx                  # a 12 mV/V error along X
    assert m.product_error_mv(xx, yy, w) == pytest.approx(6.0, abs=1e-9)
    assert m.product_error_mv(xx, yy, 1.5 - 4 * xx * yy) == pytest.approx(2000.0, abs=1e-9)


def test_four_point_k_known_and_sign():
    k = m.four_point_k(1.5 + 1.0, 1.5 - 1.0, 1.5 - 1.0, 1.5 + 1.0)
    assert k == pytest.approx(4.0)
    assert m.four_point_k(0.5, 2.5, 2.5, 0.5) == pytest.approx(-4.0)
    assert m.four_point_k(1.5 + 1.05, 1.5 - 1.0, 1.5 - 1.0, 1.5 + 1.0) == pytest.approx(4.05)


def test_settle_time_known_and_never():
    t = np.linspace(0, 100e-6, 1001)
    y = 2.5 * (1 - np.exp(-t / 5e-6))
    ts = m.settle_time(t, y, 2.5, 0.025, 0.0)           # 1 % of 2.5 V: 5 us * ln(100) = 23 us
    assert ts == pytest.approx(5e-6 * math.log(100), abs=0.2e-6)
    with pytest.raises(m.MeasError, match="never settled"):
        m.settle_time(t, np.zeros_like(t), 2.5, 0.025, 0.0)


def test_window_must_cover_periods():
    t, y = wave([0.5], periods=1)
    with pytest.raises(m.MeasError, match="covers"):
        m.amplitude(t, y, F0, 0, 2)
    with pytest.raises(m.MeasError, match="too few"):
        m.amplitude(t[::100], y[::100], F0, 0, 1)


def test_nonfinite_rejected():
    t, y = wave([0.5])
    y[10] = np.nan
    with pytest.raises(m.MeasError):
        m.thd_db(t, y, F0, 0, 2)


def test_read_columns_good():
    data = m.read_columns(CASES / "wrdata_good.txt", 2)
    assert data.shape == (4, 3)
    assert data[2, 1] == pytest.approx(1.52)
    assert data[3, 2] == pytest.approx(3.3)


@pytest.mark.parametrize("name, match", [
    ("wrdata_garbled.txt", "unparsed"),
    ("wrdata_truncated.txt", "expected 4 numbers"),
    ("wrdata_empty.txt", "no data"),
    ("no_such_file.txt", "no such file"),
])
def test_read_columns_bad(name, match):
    with pytest.raises(m.MeasError, match=match):
        m.read_columns(CASES / name, 2)
