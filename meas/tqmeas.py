"""Measurements of tutquad's waveforms: tone amplitude, THD, rejection, product error, settling.

Product code, called by the benches' post scripts (benches/post/). Every function refuses input it
cannot measure honestly: a missing or empty file, an unparsed line, non-finite values, a waveform
that does not cover the whole number of periods asked for, or too few samples per period. Errors
are raised as MeasError with a plain message; a post script turns them into a non-zero exit.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np


class MeasError(ValueError):
    """A waveform or file that cannot be measured."""


def read_columns(path, ncols: int) -> np.ndarray:
    """Read an ngspice `wrdata` file of `ncols` vectors: pairs (x, y) on each line.

    Returns an array of shape (npoints, ncols + 1): column 0 is the sweep (time, frequency),
    columns 1.. the vectors. Every line must parse, with the same x in each pair.
    """
    p = Path(path)
    if not p.is_file():
        raise MeasError(f"{p}: no such file")
    rows = []
    for lineno, line in enumerate(p.read_text(errors="strict").splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2 * ncols:
            raise MeasError(f"{p}:{lineno}: expected {2 * ncols} numbers, got {len(parts)}")
        try:
            nums = [float(x) for x in parts]
        except ValueError as exc:
            raise MeasError(f"{p}:{lineno}: unparsed line: {line[:80]!r}") from exc
        xs = nums[0::2]
        if any(abs(x - xs[0]) > 1e-12 * max(1.0, abs(xs[0])) for x in xs):
            raise MeasError(f"{p}:{lineno}: the vectors' sweep values differ")
        rows.append([xs[0]] + nums[1::2])
    if len(rows) < 2:
        raise MeasError(f"{p}: no data")
    data = np.asarray(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{p}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasError(f"{p}: the sweep is not strictly increasing")
    return data


def _window(t, y, f0: float, t_start: float, periods: int, min_per_period: int = 64):
    """Resample y(t) on a uniform grid over exactly `periods` periods of f0 from t_start."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1:
        raise MeasError("time and signal differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasError("non-finite samples")
    if f0 <= 0 or periods < 1:
        raise MeasError("the frequency and the number of periods must be positive")
    if np.any(np.diff(t) <= 0):
        raise MeasError("time is not strictly increasing")
    span = periods / f0
    t_end = t_start + span
    tol = 1e-9 * span
    if t[0] > t_start + tol or t[-1] < t_end - tol:
        raise MeasError(f"the waveform covers {t[0]:.4g}..{t[-1]:.4g} s, "
                        f"not the {t_start:.4g}..{t_end:.4g} s asked for")
    inside = np.count_nonzero((t >= t_start - tol) & (t <= t_end + tol))
    if inside < min_per_period * periods:
        raise MeasError(f"{inside} samples in {periods} period(s): too few for a tone measurement")
    n = max(1024, 1 << int(math.ceil(math.log2(inside))))
    n -= n % periods
    grid = t_start + np.arange(n) * (span / n)
    return grid, np.interp(grid, t, y)


def tone(t, y, freq: float, t_start: float, periods: int, f0: float | None = None) -> complex:
    """Complex amplitude (peak, cosine phase) of the component of y at `freq`.

    The window holds exactly `periods` periods of f0 (default: freq) from t_start; freq must be a
    whole multiple of f0/periods so that the tone is coherent with it.
    """
    base = f0 if f0 is not None else freq
    grid, ys = _window(t, y, base, t_start, periods)
    span = periods / base
    bins = freq * span
    if abs(bins - round(bins)) > 1e-6 or round(bins) < 1:
        raise MeasError(f"{freq} Hz is not coherent with a {span:.4g} s window")
    k = int(round(bins))
    if k >= len(grid) // 2:
        raise MeasError(f"{freq} Hz is above half the resampled rate")
    spec = np.fft.rfft(ys - ys.mean())
    return 2.0 * spec[k] / len(grid)


def amplitude(t, y, freq: float, t_start: float, periods: int, f0: float | None = None) -> float:
    """Peak amplitude of the tone at freq (see tone())."""
    return abs(tone(t, y, freq, t_start, periods, f0))


def thd_db(t, y, f0: float, t_start: float, periods: int = 1, harmonics=range(2, 10)) -> float:
    """Total harmonic distortion in dB: harmonics 2..9 (default) against the fundamental."""
    a1 = amplitude(t, y, f0, t_start, periods)
    if a1 <= 0:
        raise MeasError("no fundamental")
    hs = [amplitude(t, y, k * f0, t_start, periods, f0) for k in harmonics]
    total = math.sqrt(sum(h * h for h in hs))
    if total == 0:
        raise MeasError("harmonics exactly zero: not a simulated waveform")
    return 20 * math.log10(total / a1)


def rejection_db(t, disturbance, response, freq: float, t_start: float, periods: int,
                 f0: float | None = None) -> float:
    """Rejection in dB of a disturbance tone at freq: 20 log10(|disturbance| / |response|)."""
    a_in = amplitude(t, disturbance, freq, t_start, periods, f0)
    a_out = amplitude(t, response, freq, t_start, periods, f0)
    if a_in <= 0:
        raise MeasError("no disturbance tone at that frequency")
    if a_out <= 0:
        raise MeasError("response tone exactly zero: not a simulated waveform")
    return 20 * math.log10(a_in / a_out)


def product_error_mv(x, y, w, k: float = 4.0, vmid: float = 1.5) -> float:
    """Worst abs(W - vmid - k*X*Y) in mV over matched samples of X, Y and W."""
    x, y, w = (np.asarray(a, dtype=float) for a in (x, y, w))
    if not (x.shape == y.shape == w.shape) or x.size == 0:
        raise MeasError("X, Y and W differ in length or are empty")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(np.isfinite(w))):
        raise MeasError("non-finite samples")
    return float(np.max(np.abs(w - vmid - k * x * y)) * 1e3)


def four_point_k(w_pp: float, w_pm: float, w_mp: float, w_mm: float, x: float = 0.5,
                 y: float = 0.5) -> float:
    """Scale factor from W at (X, Y) = (+x,+y), (+x,-y), (-x,+y), (-x,-y)."""
    vals = [w_pp, w_pm, w_mp, w_mm]
    if not all(math.isfinite(v) for v in vals):
        raise MeasError("non-finite output level")
    return (w_pp - w_pm - w_mp + w_mm) / (4 * x * y)


def settle_time(t, y, target: float, tol: float, t_from: float) -> float:
    """Time after t_from from which y stays within tol of target to the end of the record.

    Raises when the record ends outside the band (it never settled): never a pass by default.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.size < 2 or not np.all(np.isfinite(y)):
        raise MeasError("bad record")
    if tol <= 0:
        raise MeasError("tolerance must be positive")
    outside = np.abs(y - target) > tol
    if outside[-1]:
        raise MeasError(f"never settled: ends at {y[-1]:.6g}, target {target:.6g} ± {tol:.3g}")
    idx = np.nonzero(outside)[0]
    last_out = t[idx[-1]] if idx.size else t[0]
    # the first sample after the last excursion
    after = np.nonzero(t > last_out)[0]
    t_in = t[after[0]] if idx.size else t[0]
    return max(0.0, t_in - t_from)
