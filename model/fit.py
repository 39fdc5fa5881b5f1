"""Fit of the Verilog-A model from the block records of benches/model/.

A record that is missing, garbled, short or not finite raises RecordError; a fit that does not
converge, or leaves a residual above its bound, raises FitError.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
VREF_NOM = 1.2
VMID_NOM = 1.5
K_NOM = 4.0

# npn13G2 emission coefficient at 27 C and its temperature coefficient (1/K), the kit's nf and tnf
NF = 1.018
TNF = 1.5e-4

# worst rms residual a converged fit may leave (the records are noise-free simulations)
X_FIT_RMS_MV = 2.0
CORE_FIT_RMS_MV = 3.0
CONV_FIT_RMS_MV = 3.0

# largest tail compression a fit may return (1/V^2): the pair equation stays monotonic for drops
# across R of up to 0.8 V
TAIL_MAX = 0.5


class RecordError(ValueError):
    """A block record that cannot be read as written."""


class FitError(RuntimeError):
    """A fit that did not converge or does not describe its record."""


def thermal_voltage(temp_c: float) -> float:
    return K_BOLTZMANN * (temp_c + 273.15) / Q_ELECTRON


def pair_vt(temp_c: float) -> float:
    """n VT of the pairs' junctions: the emission coefficient at the temperature times kT/q."""
    return NF * (1 + TNF * (temp_c - 27.0)) * thermal_voltage(temp_c)


def read_record(path, names: list[str], min_rows: int) -> dict[str, np.ndarray]:
    """Read a wrdata record: its first line the scale and `names`, then at least `min_rows` rows.

    Returns the columns by name, the scale as "scale".
    """
    p = Path(path)
    if not p.is_file():
        raise RecordError(f"{p}: no such record")
    lines = [ln for ln in p.read_text(errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise RecordError(f"{p}: empty record")
    head = lines[0].split()
    if len(head) != len(names) + 1 or [h.lower() for h in head[1:]] != [n.lower() for n in names]:
        raise RecordError(f"{p}: columns {head[1:]} where {names} were written")
    rows = []
    for lineno, line in enumerate(lines[1:], 2):
        parts = line.split()
        if len(parts) != len(head):
            raise RecordError(f"{p}:{lineno}: {len(parts)} numbers where {len(head)} were written")
        try:
            rows.append([float(v) for v in parts])
        except ValueError as exc:
            raise RecordError(f"{p}:{lineno}: unparsed line {line[:60]!r}") from exc
    if len(rows) < min_rows:
        raise RecordError(f"{p}: {len(rows)} points where the run writes {min_rows}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{p}: a value that is not finite")
    out = {"scale": data[:, 0]}
    for i, n in enumerate(names, 1):
        out[n.lower()] = data[:, i]
    return out


def _check(res, what: str, rms_bound_mv: float, scale_v: float):
    if not res.success or not np.all(np.isfinite(res.x)):
        raise FitError(f"{what}: the fit did not converge ({res.message})")
    rms_mv = 1000 * scale_v * math.sqrt(np.mean(res.fun ** 2))
    if not math.isfinite(rms_mv) or rms_mv > rms_bound_mv:
        raise FitError(f"{what}: rms residual {rms_mv:.3g} mV over the bound {rms_bound_mv} mV")
    return rms_mv


def pair_input(u, r_half_i, t, vt, vos):
    """The degenerated pair's input voltage for an index u: U (1 - t U^2) + 2 n VT atanh(u) + vos,
    where U = (R I/2) u is the drop across R with ideal tails, t (1/V^2) is the tails' compression
    (each split tail's output conductance grows as its VDS falls toward the knee) and vt is n VT."""
    drop = r_half_i * u
    return drop * (1 - t * drop * drop) + 2 * vt * np.arctanh(u) + vos


def pair_index(v, r_half_i, t, vt, vos):
    """Solve pair_input(u) = v for u (Newton from the linear guess, then bisection's safety)."""
    v = np.asarray(v, dtype=float)
    lo = np.full_like(v, -1 + 1e-12)
    hi = np.full_like(v, 1 - 1e-12)
    u = np.clip((v - vos) / (r_half_i + 2 * vt), -0.99, 0.99)
    for _ in range(200):
        f = pair_input(u, r_half_i, t, vt, vos) - v
        lo = np.where(f < 0, u, lo)
        hi = np.where(f > 0, u, hi)
        d = r_half_i * (1 - 3 * t * (r_half_i * u) ** 2) + 2 * vt / (1 - u * u)
        un = u - f / d
        bad = (un <= lo) | (un >= hi) | ~np.isfinite(un)
        un = np.where(bad, 0.5 * (lo + hi), un)
        if np.max(np.abs(un - u)) < 1e-14:
            u = un
            break
        u = un
    return u


def fit_x(xv, x, ix, vt):
    """X record: x against the pin voltage X. Returns rx (ohm), tx (1/V^2), vos_x (V) and the rms
    (mV)."""
    xv, x = np.asarray(xv), np.asarray(x)
    if np.max(np.abs(x)) >= 1:
        raise FitError("x record: |x| reaches 1")

    def resid(p):
        rx, tx, vos = p
        return pair_input(x, rx * ix / 2, tx, vt, vos) - xv

    r0 = (np.ptp(xv) / np.ptp(x) - 2 * vt) * 2 / ix
    res = least_squares(resid, [r0, 0.0, 0.0], x_scale=[r0, 0.01, 1e-3], method="lm")
    rms = _check(res, "x record", X_FIT_RMS_MV, 1.0)
    rx, tx, vos = res.x
    if abs(tx) > TAIL_MAX:
        raise FitError(f"x record: tail compression {tx:.3g} /V^2 beyond {TAIL_MAX}")
    return {"rx": rx, "tx": tx, "vos_x": vos}, rms


def core_current(xm, yv, p, iy, vt):
    """I(OP) - I(ON) of the diodes and quad for a diode index xm and a Y pin voltage yv."""
    y = pair_index(yv, p["ry"] * iy / 2, p["ty"], vt, p["vos_y"])
    xq = np.tanh(np.arctanh(xm) + p["dq"] * xm)
    return -p["gq"] * iy * xq * y - p["fx"] * xm - p["fy"] * y - p["i0"]


CORE_FREE = ("ry", "ty", "vos_y", "dq", "fx", "fy", "i0")


def fit_core(xm, yv, didiff, iy, gq, vt, rt_ohm):
    """Core record: I(OP) - I(ON) against the diode index xm and the Y pin voltage.

    gq (the quad's gain, alpha squared from the pairs' current gain) is held; rt_ohm (the
    converter's transresistance) turns the residual into output volts. Returns the parameters
    and the rms (mV at the output).
    """
    xm, yv, didiff = map(np.asarray, (xm, yv, didiff))

    def params(p):
        return dict(zip(CORE_FREE, p), gq=gq)

    def resid(p):
        return (core_current(xm, yv, params(p), iy, vt) - didiff) * rt_ohm

    # first guess from the slope of the product: I(OP) - I(ON) ~ -gq IY xm Y / (ry IY/2 + 2 VT)
    u = xm * yv
    c = -np.dot(u, didiff) / max(np.dot(u, u), 1e-30)
    ry0 = 2 * (gq * iy / c - 2 * vt) / iy if c > 0 else 0.0
    if not (100.0 < ry0 < 1e5):
        raise FitError(f"core record: the product's slope {c:.4g} A/V gives no first RY guess")
    p0 = [ry0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    scale = [ry0, 0.01, 1e-3, 0.01, 1e-6, 1e-6, 1e-6]
    res = least_squares(resid, p0, x_scale=scale, method="trf",
                        bounds=([10, -TAIL_MAX, -0.1, -1, -1e-3, -1e-3, -1e-3],
                                [1e6, TAIL_MAX, 0.1, 1, 1e-3, 1e-3, 1e-3]))
    rms = _check(res, "core record", CORE_FIT_RMS_MV, 1.0)
    return params(res.x), rms


def fit_conv(idiff, out, vmid, vdd, span_v=1.05):
    """Converter record: OUT against I(OP) - I(ON). The straight part (|OUT - VMID| <= span_v)
    gives gconv (V/A) and vout_off (V); the sweep's ends give the swing limits."""
    idiff, out, vmid = map(np.asarray, (idiff, out, vmid))
    dv = out - vmid
    keep = np.abs(dv) <= span_v
    if keep.sum() < 5:
        raise FitError("converter record: fewer than 5 points within the output span")

    def resid(p):
        g, off = p
        return off - g * idiff[keep] - dv[keep]

    res = least_squares(resid, [3000.0, 0.0], x_scale=[1000.0, 1e-3], method="lm")
    rms = _check(res, "converter record", CONV_FIT_RMS_MV, 1.0)
    g, off = res.x
    if g <= 0:
        raise FitError(f"converter record: transresistance {g:.4g} ohm is not positive")
    lo, hi = float(np.min(out)), float(np.max(out))
    if hi - lo < 2 * span_v:
        raise FitError(f"converter record: the sweep spans {lo:.3f} to {hi:.3f} V, short of the swing")
    return {"gconv": g, "vout_off": off, "out_lo": lo, "out_hi_drop": vdd - hi}, rms


def fit_vmid(vref, vmid):
    """VMID against VREF: kvmid (V/V) and vmid_off (V) by a straight line."""
    vref, vmid = np.asarray(vref), np.asarray(vmid)
    if len(vref) < 3 or np.ptp(vref) <= 0:
        raise FitError("VMID record: fewer than 3 distinct VREF points")
    a, b = np.polyfit(vref, vmid, 1)
    rms = 1000 * math.sqrt(np.mean((a * vref + b - vmid) ** 2))
    if not math.isfinite(rms) or rms > 1.0:
        raise FitError(f"VMID record: not a straight line (rms {rms:.3g} mV)")
    return {"kvmid": a, "vmid_off": b}, rms


def f3db(freq, mag) -> float:
    """The -3 dB frequency of a low-pass magnitude record (log interpolation between points)."""
    freq, mag = np.asarray(freq, dtype=float), np.asarray(mag, dtype=float)
    if len(freq) < 3 or np.any(freq <= 0) or np.any(mag <= 0):
        raise FitError("AC record: fewer than 3 points or a magnitude that is not positive")
    edge = mag[0] / math.sqrt(2)
    below = np.nonzero(mag < edge)[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError(f"AC record: no -3 dB point within {freq[0]:.3g} .. {freq[-1]:.3g} Hz")
    i = int(below[0])
    a = (math.log(mag[i - 1]) - math.log(edge)) / (math.log(mag[i - 1]) - math.log(mag[i]))
    return float(math.exp(math.log(freq[i - 1]) + a * (math.log(freq[i]) - math.log(freq[i - 1]))))


def model_dc(xv, yv, p, vt, vref=VREF_NOM, vmid=None):
    """The model's DC output on the pin voltages X and Y (model/tutquad.va without the load)."""
    ix = p["ix"] * vref / VREF_NOM
    iy = p["iy"] * vref / VREF_NOM
    x = pair_index(xv, p["rx"] * ix / 2, p["tx"], vt, p["vos_x"])
    y = pair_index(yv, p["ry"] * iy / 2, p["ty"], vt, p["vos_y"])
    xq = np.tanh(np.arctanh(x) + p["dq"] * x)
    didiff = -p["gq"] * iy * xq * y - p["fx"] * x - p["fy"] * y - p["i0"]
    if vmid is None:
        vmid = p["kvmid"] * vref + p["vmid_off"]
    return vmid + p["vout_off"] - p["gconv"] * didiff


def four_point_k(p, vt):
    w = {(sx, sy): float(model_dc(0.5 * sx, 0.5 * sy, p, vt)) for sx in (1, -1) for sy in (1, -1)}
    return (w[1, 1] - w[1, -1] - w[-1, 1] + w[-1, -1]) / (4 * 0.5 * 0.5)


def max_err_mv(w_model, w_circuit) -> float:
    """Worst abs(W_model - W_circuit) in mV over paired points; refuses unequal or empty input."""
    a = np.asarray(w_model, dtype=float)
    b = np.asarray(w_circuit, dtype=float)
    if a.shape != b.shape or a.size == 0:
        raise RecordError(f"model and circuit records of {a.shape} and {b.shape} points")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise RecordError("a model or circuit value that is not finite")
    return 1000 * float(np.max(np.abs(a - b)))
