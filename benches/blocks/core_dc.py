#!/usr/bin/env python3
"""Runs benches/blocks/core_dc.sp (tq_xgm + tq_core + tq_tails) at the corners and prints its
figures: V(OP)-V(ON) on the 9 x 9 grid, the four-point scale, the X-path linearity and the
predistortion error, every npn13G2 group's worst VCE / VBC / reverse VBE, the tail headroom and
the cascode VDS.

usage: python3 benches/blocks/core_dc.py [--out build/h1/core_dc] [--no-run] [corner ...]
Runs at most two ngspice processes at a time (sim/run_ngspice.sh, one thread each).
"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches/blocks/core_dc.sp"
# name: (mos, hbt, res, cap, temp C, vdd V)
CORNERS = {
    "tt": ("mos_tt", "hbt_typ", "res_typ", "cap_typ", 27, 3.3),
    "slow_cold": ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs", -40, 3.3),
    "fast_hot": ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs", 105, 3.6),
    "cold_3v6": ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs", -40, 3.6),   # crossing
    "hot_3v3": ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs", 105, 3.3),    # crossing
}
# Converter network in Ru: RL = 3, RC = 13, RF = 39, as tq_conv is built. With the real
# (ideal-gain) converter OUT - VMID = RF/(RC+RL) * RL * (I(ON) - I(OP)); the bench's passive
# network (RC+RF to 1.5 V) gives V(OP) - V(ON) = RL||(RC+RF) * (I(ON) - I(OP)), so
# W - VMID = GW * (V(OP) - V(ON)).
RL, RC, RF, RX, RY = 3, 13, 39, 8, 4
RPAR = RL * (RC + RF) / (RL + RC + RF)
GW = RF / (RC + RL) * RL / RPAR
K_NOM, VMID = 4.0, 1.5
GRID = np.linspace(-0.5, 0.5, 9)


def deck_for(corner, vcxs=None):
    mos, hbt, res, cap, temp, vdd = CORNERS[corner]
    out = []
    for line in DECK.read_text().splitlines():
        if line.startswith(".lib cornerMOShv.lib"):
            line = f".lib cornerMOShv.lib {mos}"
        elif line.startswith(".lib cornerHBT.lib"):
            line = f".lib cornerHBT.lib {hbt}"
        elif line.startswith(".lib cornerRES.lib"):
            line = f".lib cornerRES.lib {res}"
        elif line.startswith(".lib cornerCAP.lib"):
            line = f".lib cornerCAP.lib {cap}"
        elif line.startswith(".temp"):
            line = f".temp {temp}"
        elif line.startswith(".param vdd="):
            line = line.replace("vdd=3.3", f"vdd={vdd}")
            if vcxs is not None:
                line = re.sub(r"vcxs=[0-9.]+", f"vcxs={vcxs}", line)
        elif line.startswith(".include ../../"):
            line = ".include " + str(ROOT / line.split("../../", 1)[1])
        out.append(line)
    return "\n".join(out) + "\n"


def run(corners, outdir, vcxs=None):
    """one ngspice run per corner, at most two at a time; returns {corner: exit code}"""
    def one(c):
        d = outdir / c
        d.mkdir(parents=True, exist_ok=True)
        for f in ("op.txt", "grid.txt", "xsweep.txt", "ysweep.txt", "run.log"):
            (d / f).unlink(missing_ok=True)          # no stale results from an earlier run
        (d / "deck.sp").write_text(deck_for(c, vcxs))
        return subprocess.run([str(ROOT / "sim/run_ngspice.sh"), str(d / "deck.sp"), str(d)],
                              stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT).returncode
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(corners, pool.map(one, corners)))


def load(path):
    """wrdata file with a header line of vector names; returns dict name -> array."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(v) for v in ln.split()] for ln in lines[1:] if ln.strip()])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: garbled ({data.shape} for {len(names)} names)")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def linfit_err(x, y):
    """max deviation of y from its least-squares straight line, in % of the line's value at the
    largest |x| (full scale)."""
    b, a = np.polyfit(x, y, 1)
    fs = abs(b) * np.max(np.abs(x))
    return 100 * np.max(np.abs(y - (a + b * x))) / fs, b


def report(corner, d):
    mos, hbt, res, cap, temp, vdd = CORNERS[corner]
    op = load(d / "op.txt")
    g = load(d / "grid.txt")
    xs = load(d / "xsweep.txt")
    ys = load(d / "ysweep.txt")
    if len(g["v(op)"]) != 81:
        raise ValueError(f"{corner}: grid has {len(g['v(op)'])} points, not 81")
    ib = op["ib"][0]
    ru = 25e-3 / ib
    print(f"\n=== {corner}: {mos} {hbt} {res} {cap}, {temp} C, VDD = {vdd} V  (run {d})")
    print(f"I_B = {ib*1e6:.2f} uA, Ru = {ru:.1f} ohm, IX = I(XCA)+I(XCB) = "
          f"{(op['i(via)'][0]+op['i(vib)'][0])*1e3:.4f} mA, I(VD) = {op['ivd'][0]*1e3:.4f} mA, "
          f"bench I(VDD) = {op['ivdd'][0]*1e3:.3f} mA")
    print(f"X=Y=0: VD = {op['v(vd)'][0]:.3f}  DA = {op['v(da)'][0]:.3f}  YCA = "
          f"{op['v(yca)'][0]:.3f}  YEA = {op['v(yea)'][0]:.3f}  XCA = {op['v(xca)'][0]:.3f}"
          f"  XEA = {op['v(xea)'][0]:.3f}  OP = {op['v(op)'][0]:.3f}  NBX = {op['v(nbx)'][0]:.3f}"
          f"  VCX = {op['v(vcx)'][0]:.3f}  VBE(10 uA) = {op['v(vbr)'][0]:.4f} V")
    dv = (g["v(op)"] - g["v(on)"]).reshape(9, 9)      # [iy, ix]
    print("V(OP)-V(ON) / mV   (rows Y = +0.5 .. -0.5, columns X = -0.5 .. +0.5)")
    for iy in range(8, -1, -1):
        print(f"  Y={GRID[iy]:+.3f} " + " ".join(f"{1e3*v:8.2f}" for v in dv[iy]))
    w = VMID + GW * dv
    ideal = VMID + K_NOM * np.outer(GRID, GRID)
    err = (w - ideal) * 1e3
    k4 = GW * (dv[8, 8] - dv[0, 8] - dv[8, 0] + dv[0, 0]) / (4 * 0.25)
    di = -dv / (RPAR * ru)                             # I(OP) - I(ON)
    di4 = (di[8, 8] - di[0, 8] - di[8, 0] + di[0, 0])
    print(f"I(OP)-I(ON) at (X,Y) = (+.5,+.5) {di[8,8]*1e6:.2f} uA, (+.5,-.5) {di[0,8]*1e6:.2f}"
          f" uA, (-.5,+.5) {di[8,0]*1e6:.2f} uA, (-.5,-.5) {di[0,0]*1e6:.2f} uA;"
          f" four-point sum {di4*1e6:.2f} uA")
    print(f"scale (four-point, W = 1.5 + {GW:.4f}*(V(OP)-V(ON)), ideal converter): "
          f"K = {k4:.4f} /V ({100*(k4/K_NOM-1):+.2f}% of 4.0)")
    ix0 = op["i(via)"][0] + op["i(vib)"][0]
    k0 = 4 * RL * RF / ((RC + RL) * ix0 * RX * RY * ru)
    print(f"  resistor-ratio K0 = 4 RL RF/((RC+RL) IX RX RY) = {k0:.4f} /V with measured IX;"
          f" K/K0 = {k4/k0:.4f}")
    print(f"grid error of W vs 1.5 + 4XY: max |err| = {np.max(np.abs(err)):.1f} mV; "
          f"after removing the scale error: "
          f"{1e3*np.max(np.abs(w - VMID - k4*np.outer(GRID, GRID))):.1f} mV; "
          f"W(0,0) - 1.5 = {err[4,4]:.2f} mV")
    # X path at Y = +0.5: fine sweep
    xv = np.linspace(-0.5, 0.5, len(xs["v(op)"]))
    dvx = xs["v(op)"] - xs["v(on)"]
    ia, ibx = xs["i(via)"], xs["i(vib)"]
    xfrac = (ia - ibx) / (ia + ibx)
    e_path, _ = linfit_err(xv, dvx)
    e_pre, _ = linfit_err(xfrac, dvx)
    e_xgm, _ = linfit_err(xv, ia - ibx)
    gx = (ia[-1] - ibx[-1] - ia[0] + ibx[0]) * RX * ru / 2.0
    print(f"X path at Y = +0.5 (41 points): linearity error {e_path:.3f}% FS; predistortion "
          f"error (quad output vs X-pair current ratio x) {e_pre:.3f}% FS; X pair dI vs X "
          f"{e_xgm:.3f}% FS; X-pair gain dI*RX/2X = {gx:.4f}; x(+0.5) = {xfrac[-1]:.4f}")
    yv = np.linspace(-0.5, 0.5, len(ys["v(op)"]))
    e_y, _ = linfit_err(yv, ys["v(op)"] - ys["v(on)"])
    print(f"Y path at X = +0.5 (41 points): linearity error {e_y:.3f}% FS")
    # headroom over the grid; all units of a group share their terminal nets
    v = {k: g[k] for k in g}
    grp = {
        "X pair": [(v["v(xca)"], v["v(x1)"], v["v(xea)"]), (v["v(xcb)"], v["v(x2)"], v["v(xeb)"])],
        "diodes": [(v["v(vd)"], v["v(vd)"], v["v(da)"]), (v["v(vd)"], v["v(vd)"], v["v(db)"])],
        "quad": [(v["v(op)"], v["v(da)"], v["v(yca)"]), (v["v(on)"], v["v(db)"], v["v(yca)"]),
                 (v["v(op)"], v["v(db)"], v["v(ycb)"]), (v["v(on)"], v["v(da)"], v["v(ycb)"])],
        "Y pair": [(v["v(yca)"], v["v(y1)"], v["v(yea)"]),
                   (v["v(ycb)"], v["v(y2)"], v["v(yeb)"])],
    }
    print("npn13G2 over the 9x9 grid:   VCE max   VCE min   VBC max   VBE min  (limits VCE <= 1.4,"
          " VBC <= +0.3, VBE >= -1.0)")
    flags = []
    for name, devs in grp.items():
        vce = np.concatenate([c - e for c, b, e in devs])
        vbc = np.concatenate([b - c for c, b, e in devs])
        vbe = np.concatenate([b - e for c, b, e in devs])
        print(f"  {name:8s}                  {vce.max():7.3f}   {vce.min():7.3f}   "
              f"{vbc.max():+7.3f}   {vbe.min():7.3f}")
        if vce.max() > 1.4:
            flags.append(f"{name} VCE {vce.max():.3f} V > 1.4 V")
        if vbc.max() > 0.3:
            flags.append(f"{name} VBC {vbc.max():+.3f} V > 0.3 V")
        if vce.min() < 0.4:
            flags.append(f"{name} VCE {vce.min():.3f} V < 0.4 V (model range)")
    tail = np.concatenate([v["v(xea)"], v["v(xeb)"], v["v(yea)"], v["v(yeb)"]])
    casc = np.concatenate([v["v(da)"] - v["v(xca)"], v["v(db)"] - v["v(xcb)"]])
    print(f"tail headroom (min VDS of the sinks) = {tail.min():.3f} V  (X tails "
          f"{min(v['v(xea)'].min(), v['v(xeb)'].min()):.3f}, Y tails "
          f"{min(v['v(yea)'].min(), v['v(yeb)'].min()):.3f}); cascode VDS min = {casc.min():.3f} V")
    print(f"OP/ON range {min(v['v(op)'].min(), v['v(on)'].min()):.3f} .. "
          f"{max(v['v(op)'].max(), v['v(on)'].max()):.3f} V; DA/DB range "
          f"{min(v['v(da)'].min(), v['v(db)'].min()):.3f} .. {max(v['v(da)'].max(), v['v(db)'].max()):.3f} V")
    if tail.min() < 0.35:
        flags.append(f"tail headroom {tail.min():.3f} V < 0.35 V")
    print("flags: " + ("; ".join(flags) if flags else "none"))
    return k4


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corners", nargs="*", default=list(CORNERS))
    ap.add_argument("--out", default=str(ROOT / "build/h1/core_dc"))
    ap.add_argument("--no-run", action="store_true")
    ap.add_argument("--vcxs", type=float, help="cascode replica source level (default 1.70 V)")
    a = ap.parse_args()
    out = Path(a.out)
    if not a.no_run:
        run(a.corners, out, a.vcxs)
    ks = {}
    for c in a.corners:
        try:
            ks[c] = report(c, out / c)
        except (OSError, ValueError, KeyError) as e:
            print(f"\n=== {c}: FAILED to read results: {e}")
            ks[c] = None
    print("\nK four-point: " + ", ".join(f"{c} {k:.4f}" if k else f"{c} failed"
                                          for c, k in ks.items()))
    return 0 if all(ks.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
