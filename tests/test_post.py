"""The benches' post scripts: a known answer each, and a missing or garbled record must fail."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tests.rawfile import write_deck, write_raw

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "post"


def run(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST / script)], capture_output=True, text=True,
                          env=env, cwd=ROOT, timeout=60)


def figures(out):
    vals = {}
    for line in out.splitlines():
        name, _, num = line.partition(" = ")
        vals[name.strip()] = float(num)
    return vals


def write(path, t, *cols):
    with open(path, "w") as f:
        for i, x in enumerate(t):
            f.write(" ".join(f"{x:.12e} {c[i]:.12e}" for c in cols) + "\n")


def test_thd_known(tmp_path):
    t = np.linspace(0, 200e-6, 4001)
    w = 2 * np.pi * 10e3
    y = 1.5 + 1.0 * np.sin(w * t) + 0.003 * np.sin(3 * w * t)      # -50.46 dB
    write(tmp_path / "thd.txt", t, y)
    r = run("thd.py", tmp_path)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["thd_db"] == pytest.approx(20 * math.log10(0.003), abs=0.1)


def test_feedthrough_known(tmp_path):
    t = np.linspace(0, 110e-6, 2201)
    y = 1.5 + 0.01 * np.sin(2 * np.pi * 10e3 * (t - 30e-6))           # 10 mV: -40 dB of 1 V
    write(tmp_path / "feedthrough.txt", t, y)
    r = run("feedthrough.py", tmp_path)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["xft_db"] == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("script", ["thd.py", "feedthrough.py", "startup.py", "grid.py"])
def test_missing_record_fails(tmp_path, script):
    (tmp_path / "run.log").write_text("target 0.5 2.3 3.3\n")
    r = run(script, tmp_path)
    assert r.returncode != 0
    assert "no such file" in r.stderr or "no target" in r.stderr or "grid" in r.stderr


def test_garbled_record_fails(tmp_path):
    (tmp_path / "thd.txt").write_text(" 0.0 1.5\n 1e-7 1.5x\n")
    r = run("thd.py", tmp_path)
    assert r.returncode != 0 and "unparsed" in r.stderr


def test_startup_dead_operating_point_fails(tmp_path):
    (tmp_path / "run.log").write_text("target 1.5 2.3 3.3\n")       # OUT = VMID: IX or IY missing
    r = run("startup.py", tmp_path)
    assert r.returncode != 0 and "not the live state" in r.stderr


def grid_record(folder, name, n, bump_at=None, bump=0.0):
    """The test deck's DUT over n points (X pair VCE 0.95 V, quad VCE 1.55 V); bump raises XCB."""
    write_deck(folder)
    lv = {"v(xdut.xca)": 1.7, "v(xdut.xcb)": 1.7, "v(x1)": 1.5, "v(x2)": 1.5, "v(xdut.xe)": 0.75,
          "v(vdd)": 3.3, "v(out)": 2.5, "v(xdut.xcore.yca)": 0.95, "v(xdut.xcore.ycb)": 0.95}
    # the grid's staircase: 20 us a point, so 85 points end at 1700 us
    v = {"time": np.linspace(0, 20e-6 * n, n), **{k: np.full(n, x) for k, x in lv.items()}}
    if bump_at is not None:
        v["v(xdut.xcb)"][bump_at] += bump
    write_raw(folder / name, v)


def test_grid_known_vce_and_vbc(tmp_path):
    grid_record(tmp_path, "grid.raw", 85, bump_at=40, bump=-0.3)    # X pair B VCE 0.95 -> 0.65 V
    r = run("grid.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["vce_max_xcore_op_da_yca_v"] == pytest.approx(1.55, abs=1e-3)   # OUT 2.5 - 0.95
    assert f["vce_min_xgm_xcb_x2_xe_v"] == pytest.approx(0.65, abs=1e-3)
    assert f["vce_max_v"] == pytest.approx(1.55, abs=1e-3)
    assert f["vbc_max_xgm_xcb_x2_xe_v"] == pytest.approx(0.1, abs=1e-3)      # X2 1.5 - XCB 1.4
    assert f["vbc_max_v"] == pytest.approx(0.1, abs=1e-3)
    assert f["vbe_rev_max_v"] == pytest.approx(-0.45, abs=1e-3)   # quad Q2: YCA 0.95 - XCB 1.4
    assert f["vce_max_quad_v"] == pytest.approx(1.55, abs=1e-3)
    assert f["npn_count"] == 9


@pytest.mark.parametrize("first", [True, False])
def test_grid_worst_in_either_order(tmp_path, first):
    # the highest VCE stands first or last in the record: both give the same worst
    grid_record(tmp_path, "headroom.raw", 37, bump_at=0 if first else 36, bump=0.9)
    r = subprocess.run([sys.executable, str(POST / "grid.py"), "headroom.raw", "37"],
                       capture_output=True, text=True, cwd=ROOT, timeout=60,
                       env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["vce_max_v"] == pytest.approx(1.85, abs=1e-3)


def test_grid_short_record_fails(tmp_path):
    grid_record(tmp_path, "grid.raw", 60)
    r = run("grid.py", tmp_path)
    assert r.returncode != 0 and "the transient ends at 0.0012" in r.stderr


def test_grid_transient_walk_must_reach_its_end(tmp_path):
    write_deck(tmp_path)
    t = np.linspace(0, 730e-6, 50)
    v = {"time": t, "v(xdut.xca)": np.full(50, 1.7), "v(xdut.xcb)": np.full(50, 1.7),
         "v(x1)": np.full(50, 1.5), "v(x2)": np.full(50, 1.5), "v(xdut.xe)": np.full(50, 0.75),
         "v(out)": np.full(50, 2.5), "v(xdut.xcore.yca)": np.full(50, 0.95),
         "v(xdut.xcore.ycb)": np.full(50, 0.95)}
    write_raw(tmp_path / "headroom.raw", v)
    args = [sys.executable, str(POST / "grid.py"), "headroom.raw", "--until", "730e-6"]
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run(args, capture_output=True, text=True, cwd=ROOT, timeout=60, env=env)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["vce_max_quad_v"] == pytest.approx(1.55, abs=1e-3)
    write_raw(tmp_path / "headroom.raw", {k: x[:40] for k, x in v.items()})
    r = subprocess.run(args, capture_output=True, text=True, cwd=ROOT, timeout=60, env=env)
    assert r.returncode != 0 and "the transient ends at" in r.stderr


def test_grid_without_the_quad_fails(tmp_path):
    grid_record(tmp_path, "grid.raw", 85)
    text = (tmp_path / "cells.spice").read_text().replace("xq4 ON DA ycb", "xq4 ON DB yca")
    (tmp_path / "cells.spice").write_text(text)
    r = run("grid.py", tmp_path)
    assert r.returncode != 0 and "3 quad groups" in r.stderr


def test_grid_without_deck_fails(tmp_path):
    grid_record(tmp_path, "grid.raw", 85)
    (tmp_path / "run.sp").unlink()
    r = run("grid.py", tmp_path)
    assert r.returncode != 0 and "no such file" in r.stderr


def startup_records(folder, tau=0.5e-6, vce_bump=0.0, vbe_rev_bump=0.0, dip_tau=None,
                    dip_vce_bump=0.0, zero_end=100e-6):
    """Three starts whose OUT settles exponentially to 0.5 V with time constant tau after VDD
    reaches its level, and in the forced-zero start's record a supply dip from 40 to 52 us after
    which OUT settles with dip_tau (tau if None); I(VDD) steps to 2.3 mA. The test deck's DUT at
    fixed levels in the raw files; vce_bump raises the quad's collector (OUT) in the 100 us ramp and
    dip_vce_bump during the dip, vbe_rev_bump lifts the X pair's emitter above X1 in the 1 us
    ramp, each at one sample."""
    (folder / "run.log").write_text("target 0.5 2.3 3.3\n")
    write_deck(folder)
    lv = {"v(xdut.xca)": 1.7, "v(xdut.xcb)": 1.7, "v(x1)": 1.5, "v(x2)": 1.5, "v(xdut.xe)": 0.75,
          "v(vdd)": 3.3, "v(xdut.xcore.yca)": 0.95, "v(xdut.xcore.ycb)": 0.95}
    for name, t_level, t_end in (("ramp1", 6e-6, 106e-6), ("ramp100", 105e-6, 205e-6),
                                 ("zero", 10e-9, zero_end)):
        t = np.arange(0, t_end + 1e-12, 10e-9)
        after = t >= t_level
        out = np.where(after, 0.5 + 0.1 * np.exp(-(t - t_level) / tau), 1.2)
        ivdd = np.where(after, -2.3e-3, -1.0e-3)
        vdd = np.where(after, 3.3, 3.3 * t / t_level)
        if name == "zero":
            in_dip = (t >= 40e-6) & (t < 52e-6)
            vdd = np.where(in_dip, 2.8, vdd)
            out = np.where(in_dip, 0.7, out)
            back = t >= 52e-6
            tc = tau if dip_tau is None else dip_tau
            out = np.where(back, 0.5 + 0.1 * np.exp(-(t - 52e-6) / tc), out)
        write(folder / f"startup_{name}.txt", t, vdd, out, ivdd)
        v = {"time": t, "v(out)": np.full(t.size, 2.0), **{k: np.full(t.size, x) for k, x in lv.items()}}
        if name == "ramp100":
            v["v(out)"][t.size // 2] += vce_bump
        if name == "ramp1":
            v["v(xdut.xe)"][t.size // 3] = 1.5 + vbe_rev_bump
        if name == "zero":
            v["v(out)"][np.searchsorted(t, 45e-6)] += dip_vce_bump
        write_raw(folder / f"startup_{name}.raw", v)


def test_startup_known(tmp_path):
    startup_records(tmp_path, vce_bump=0.35, vbe_rev_bump=0.6)
    r = run("startup.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    # 0.1 exp(-t/tau) < 1 % of 0.5 V after tau ln 20 = 1.498 us
    assert f["settle_us"] == pytest.approx(0.5 * math.log(20), abs=0.02)
    assert f["vce_max_xcore_op_da_yca_v"] == pytest.approx(1.4, abs=1e-3)   # 2.0 + 0.35 - 0.95
    assert f["vce_max_v"] == pytest.approx(1.4, abs=1e-3)
    assert f["vbe_rev_xgm_xca_x1_xe_v"] == pytest.approx(0.6, abs=1e-3)
    assert f["vbe_rev_max_v"] == pytest.approx(0.6, abs=1e-3)
    assert f["npn_count"] == 9


def test_startup_slower_start_is_worse(tmp_path):
    startup_records(tmp_path, tau=1.0e-6)
    r = run("startup.py", tmp_path)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["settle_us"] == pytest.approx(math.log(20), abs=0.02)


def test_startup_slow_recovery_from_the_dip_is_worse(tmp_path):
    startup_records(tmp_path, dip_tau=2.0e-6)
    r = run("startup.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["settle_dip_us"] == pytest.approx(2.0 * math.log(20), abs=0.02)
    assert f["settle_zero_us"] == pytest.approx(0.5 * math.log(20), abs=0.02)
    assert f["settle_us"] == pytest.approx(2.0 * math.log(20), abs=0.02)


def test_startup_dip_vce_is_read(tmp_path):
    startup_records(tmp_path, vce_bump=0.1, dip_vce_bump=0.5)
    r = run("startup.py", tmp_path)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["vce_max_v"] == pytest.approx(1.55, abs=1e-3)   # 2.0 + 0.5 - 0.95


def test_startup_record_that_ends_in_the_dip_fails(tmp_path):
    startup_records(tmp_path, zero_end=50e-6)
    r = run("startup.py", tmp_path)
    assert r.returncode != 0 and "before the dip" in r.stderr


def test_startup_without_the_zero_start_raw_fails(tmp_path):
    startup_records(tmp_path)
    (tmp_path / "startup_zero.raw").unlink()
    assert run("startup.py", tmp_path).returncode != 0


def test_startup_never_settled_fails(tmp_path):
    startup_records(tmp_path, tau=1.0e-3)                             # still 10 % off at the end
    r = run("startup.py", tmp_path)
    assert r.returncode != 0 and "never settled" in r.stderr


# supply rejection by transient (benches/post/psr_tran.py)

def psr_tran_record(path, out_gain, drift=0.0, columns=9):
    t = np.linspace(0, 25e-6, 2501)
    ripple = 0.01 * np.sin(2 * np.pi * 100e3 * t)
    vdd = 3.6 + ripple
    out = 2.46 + out_gain * ripple + drift * t
    others = [1.8 + 0.5 * ripple, 1.5 + 0.001 * ripple, 2.4 + 0.944 * ripple, 2.1 + 0.943 * ripple,
              0.9 + 3e-4 * ripple, 2.6 + 0.011 * ripple, 2.0 + 0.01 * ripple]
    write(path, t, *([vdd, out] + others)[:columns])


def test_psr_tran_known(tmp_path):
    psr_tran_record(tmp_path / "psr_tran.txt", 10 ** (-57.0 / 20))
    r = run("psr_tran.py", tmp_path)
    assert r.returncode == 0, r.stderr
    v = figures(r.stdout)
    for name in ("psr_tran_p1_db", "psr_tran_p2_db", "psr_tran_db"):
        assert v[name] == pytest.approx(57.0, abs=0.05)
    assert v["out_ripple_uv"] == pytest.approx(1e4 * 10 ** (-57.0 / 20), rel=1e-3)
    assert v["vd_tran_db"] == pytest.approx(20 * math.log10(0.5), abs=0.05)
    assert v["dif_tran_db"] == pytest.approx(-60.0, abs=0.1)
    assert abs(v["out_drift_uv"]) < 0.01


def test_psr_tran_drift_is_shown(tmp_path):
    # 1 mV/ms on OUT: 10 uV between the two periods' means
    psr_tran_record(tmp_path / "psr_tran.txt", 10 ** (-57.0 / 20), drift=1.0)
    r = run("psr_tran.py", tmp_path)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["out_drift_uv"] == pytest.approx(10.0, rel=1e-2)


@pytest.mark.parametrize("columns", [0, 8])
def test_psr_tran_missing_or_short_record_fails(tmp_path, columns):
    if columns:
        psr_tran_record(tmp_path / "psr_tran.txt", 0.001, columns=columns)
    r = run("psr_tran.py", tmp_path)
    assert r.returncode != 0 and "psr_tran:" in r.stderr
