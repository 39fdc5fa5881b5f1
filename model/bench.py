#!/usr/bin/env python3
"""The model bench: the model fitted from block records at one corner, against the whole circuit.

gconv is printed as the converter's transresistance in ohm (V/A). Exits non-zero when a run, a
record or a fit fails, and writes nothing outside $SIGNOFF_DIR.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import fit as mf  # noqa: E402

OSDI = ROOT / "build/model/tutquad.osdi"
GRID_DECK = ROOT / "benches/grid.sp"
GRID_POINTS = 81
DONE = "model_block_done"
CPU_SECONDS: dict[str, float] = {}


class BenchError(RuntimeError):
    pass


def resolve_includes(text: str, folder: Path) -> list[str]:
    out = []
    for line in text.splitlines():
        m = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if m and not os.path.isabs(m.group(1)):
            line = f".include {(folder / m.group(1)).resolve()}"
        out.append(line)
    return out


def grid_walk() -> list[str]:
    """The walk's source lines of benches/grid.sp (typed out by benches/gen_walks.py)."""
    walk = [ln for ln in GRID_DECK.read_text().splitlines() if re.match(r"(vs|bxd|byd)\s", ln)]
    if len(walk) != 3:
        raise BenchError(f"{GRID_DECK}: {len(walk)} walk lines where vs, bxd and byd are written")
    return walk


def block_deck(template: Path, header: str, netlist: str) -> str:
    lines = resolve_includes(template.read_text(), template.parent)
    lines = [ln2 for ln in lines for ln2 in (grid_walk() if ln.strip() == "* walk" else [ln])]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def model_card(params: dict) -> str:
    keys = sorted(params)
    body = " ".join(f"{k}={params[k]:.10g}" for k in keys)
    return f".model tqmodel tutquad {body}"


def grid_deck(header: str, netlist: str, params: dict | None) -> str:
    """benches/grid.sp with this run's header, netlist and control, OUT into the chained load; the
    model in place of the circuit when params are given."""
    lines = resolve_includes(GRID_DECK.read_text(), GRID_DECK.parent)
    body, in_control = [], False
    for line in lines[1:]:
        low = line.strip().lower()
        if low.startswith(".control"):
            in_control = True
        if in_control:
            if low.startswith(".endc"):
                in_control = False
            continue
        if low == ".end":
            continue
        if re.match(r"xenv\s", low):
            # the chained load keeps the load's X pair inside its window (design note 54)
            line = re.sub(r"\btqb_env\s*$", "tqb_env_linked", line.rstrip())
            if not line.endswith("tqb_env_linked"):
                raise BenchError(f"{GRID_DECK}: the xenv line does not end in tqb_env")
        if params is not None and re.match(r"xdut\s", low):
            line = "ndut vdd 0 vref x1 x2 y1 y2 out vmid tqmodel\n" + model_card(params)
        body.append(line)
    if params is not None and not any(ln.startswith("ndut ") for ln in body):
        raise BenchError(f"{GRID_DECK}: no xdut line to put the model in")
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
               "tran 20u 1700u 0 2.5u", "linearize v(out) v(xd) v(yd)",
               "let w = v(out)", "let xdv = v(xd)", "let ydv = v(yd)",
               "wrdata grid.txt w xdv ydv", f"echo {DONE}", ".endc", ".end"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body + control) + "\n"


def run_deck(name: str, text: str, top: Path, osdi: bool = False) -> Path:
    """Runs one deck in top/name with the kit's .spiceinit; fails on a non-zero exit, a log
    without the deck's last line, or a log that reports an error."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    run = top / name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    init = (Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    init += "\nset num_threads=1\n"
    if osdi:
        init += f"osdi '{OSDI}'\n"
    (run / ".spiceinit").write_text(init)
    (run / "deck.sp").write_text(text)
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    proc = subprocess.Popen(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=run, env=env,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                            stderr=subprocess.DEVNULL)
    # the run's own CPU seconds, from the kernel's count for that process
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    log = (run / "run.log").read_text(errors="replace") if (run / "run.log").exists() else ""
    if proc.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {proc.returncode} (see {run}/run.log)")
    if DONE not in log:
        raise BenchError(f"{name}: the run stopped before its end (see {run}/run.log)")
    for bad in ("simulation(s) aborted", "doAnalyses: TRAN:  Timestep too small",
                "Error: no such vector", "could not find a valid modelname"):
        if bad.lower() in log.lower():
            raise BenchError(f"{name}: '{bad}' in {run}/run.log")
    return run


def walk_reads(t, count: int, where, first: int = 0) -> list[int]:
    """Indices of the walk's read times t = 20 us (k + 1), k = first .. first + count - 1."""
    ks = range(first, first + count)
    idx = [int(np.argmin(np.abs(t - 20e-6 * (k + 1)))) for k in ks]
    if max(abs(t[i] - 20e-6 * (k + 1)) for i, k in zip(idx, ks)) > 1e-9:
        raise mf.RecordError(f"{where}: the record does not hold the walk's read times")
    return idx


def read_grid(run: Path):
    rec = mf.read_record(run / "grid.txt", ["w", "xdv", "ydv"], 86)
    # the grid is the walk from s = 4 on; point k is read at the end of its hold
    idx = walk_reads(rec["scale"], GRID_POINTS, run / "grid.txt", first=4)
    w, x, y = rec["w"][idx], rec["xdv"][idx], rec["ydv"][idx]
    grid = np.linspace(-0.5, 0.5, 9)
    if sorted(set(np.round(x, 6))) != list(np.round(grid, 6)) or \
            sorted(set(np.round(y, 6))) != list(np.round(grid, 6)):
        raise mf.RecordError(f"{run}/grid.txt: the read points are not the 9 by 9 grid")
    return x, y, w


def fit_blocks(xgm_run: Path, core_run: Path, conv_run: Path, temp_c: float, vdd: float,
               ypath_run: Path):
    """All parameters of the model from the block records; returns (params, figures)."""
    vt = mf.pair_vt(temp_c)
    bias = mf.read_record(xgm_run / "bias.txt", ["ix", "iy", "vmid", "vrefv", "ibase"], 1)
    ix, iy = float(bias["ix"][0]), float(bias["iy"][0])
    ibase = float(bias["ibase"][0])
    if not (ix > 0 and iy > 0 and ibase > 0):
        raise mf.FitError(f"bias record: IX {ix:.4g} A, IY {iy:.4g} A, base current {ibase:.4g} A")
    beta = ix / 2 / ibase
    gq = (beta / (beta + 1)) ** 2
    vmid_at = float(bias["vmid"][0])

    x_record = mf.read_record(xgm_run / "xgm.txt", ["x1", "x2", "ia", "ib"], 49)
    x_index = (x_record["ia"] - x_record["ib"]) / (x_record["ia"] + x_record["ib"])
    x_fit, rms_x = mf.fit_x(x_record["x1"] - x_record["x2"], x_index, ix, vt)

    vmid_record = mf.read_record(xgm_run / "vmid.txt", ["vrefv", "vmid", "iyv"], 5)
    vmid_fit, rms_vmid = mf.fit_vmid(vmid_record["vrefv"], vmid_record["vmid"])

    conv_record = mf.read_record(conv_run / "conv.txt", ["out", "vmid", "op", "on"], 61)
    conv_fit, rms_conv = mf.fit_conv(2 * conv_record["scale"], conv_record["out"],
                                     conv_record["vmid"], vdd)

    core_names = ["x1", "x2", "y1", "y2", "iop", "ion", "ida", "idb", "iya", "iyb"]
    core_record = mf.read_record(core_run / "core.txt", core_names, 86)
    # the walk's settled points: the end of each hold, t = 20 us (k + 1)
    reads = walk_reads(core_record["scale"], 85, core_run / "core.txt")
    core_record = {k: v[reads] for k, v in core_record.items()}
    # the sources on OP and ON take the RL current less the quad's; equal RL legs at one level
    didiff = -(core_record["iop"] - core_record["ion"])
    x_diode = (core_record["ida"] - core_record["idb"]) / (core_record["ida"] + core_record["idb"])
    iy_core = float(np.mean(core_record["iya"] + core_record["iyb"]))
    core_fit, rms_core = mf.fit_core(x_diode, core_record["y1"] - core_record["y2"], didiff,
                                     iy_core, gq, vt, conv_fit["gconv"])

    # the poles: the converter's from OUT per ampere, the Y path's from the collector voltages
    # per volt of Y (each taken as one pole at its -3 dB frequency)
    conv_ac = mf.read_record(conv_run / "conv_ac.txt", ["gw"], 41)
    ypath_ac = mf.read_record(ypath_run / "ypath_ac.txt", ["gy"], 41)
    fp_w = mf.f3db(conv_ac["scale"], conv_ac["gw"])
    fp_y = mf.f3db(ypath_ac["scale"], ypath_ac["gy"])

    params = {"vref_nom": mf.VREF_NOM, "ix": ix, "iy": iy_core, "beta": beta,
              "fp_w": fp_w, "fp_y": fp_y}
    params.update(x_fit)
    params.update(core_fit)
    params.update(conv_fit)
    params.update(vmid_fit)
    figures = {
        "vmid_v": vmid_at,
        "ix_ua": 1e6 * ix,
        "iy_ua": 1e6 * iy_core,
        "iy_bias_ua": 1e6 * iy,
        "rx_ohm": x_fit["rx"],
        "ry_ohm": core_fit["ry"],
        "tx": x_fit["tx"],
        "ty": core_fit["ty"],
        "beta": beta,
        "gq": gq,
        "dq": core_fit["dq"],
        "gconv": conv_fit["gconv"],
        "vout_off_mv": 1000 * conv_fit["vout_off"],
        "out_lo_v": conv_fit["out_lo"],
        "out_hi_v": vdd - conv_fit["out_hi_drop"],
        "kvmid": vmid_fit["kvmid"],
        "fp_y_mhz": 1e-6 * fp_y,
        "fp_w_mhz": 1e-6 * fp_w,
        "k_blocks_per_v": mf.four_point_k(params, vt),
        "offset_mv": 1000 * (float(mf.model_dc(0.0, 0.0, params, vt)) - mf.VMID_NOM),
        "fit_rms_x_mv": rms_x,
        "fit_rms_core_mv": rms_core,
        "fit_rms_conv_mv": rms_conv,
        "fit_rms_vmid_mv": rms_vmid,
    }
    return params, figures


def main() -> int:
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    top = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not OSDI.is_file():
        raise BenchError(f"{OSDI}: no compiled model (make model)")
    blocks = {n: block_deck(ROOT / f"benches/model/{n}.sp", header, netlist)
              for n in ("xgm", "core", "conv", "ypath")}

    def blocks_in_turn():
        return {n: run_deck(n, t, top) for n, t in blocks.items()}

    with ThreadPoolExecutor(max_workers=2) as pool:
        circuit = pool.submit(run_deck, "circuit", grid_deck(header, netlist, None), top)
        runs = pool.submit(blocks_in_turn).result()
        params, figures = fit_blocks(runs["xgm"], runs["core"], runs["conv"], temp_c, vdd,
                                     runs["ypath"])
        model_run = run_deck("model", grid_deck(header, netlist, params), top, osdi=True)
        circuit_run = circuit.result()

    xm_, ym_, w_model = read_grid(model_run)
    xc_, yc_, w_circ = read_grid(circuit_run)
    if not (np.allclose(xm_, xc_) and np.allclose(ym_, yc_)):
        raise mf.RecordError("the model's and the circuit's walks differ")
    err = np.abs(w_model - w_circ)
    worst = int(np.argmax(err))
    print(f"max_err_mv = {mf.max_err_mv(w_model, w_circ):.3f}")
    print(f"max_err_x_v = {xc_[worst]:.3f}")
    print(f"max_err_y_v = {yc_[worst]:.3f}")
    ideal = 1.5 + 4 * xc_ * yc_
    print(f"circuit_err_mv = {1000 * np.max(np.abs(w_circ - ideal)):.3f}")
    print(f"model_err_mv = {1000 * np.max(np.abs(w_model - ideal)):.3f}")
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    for k, v in CPU_SECONDS.items():
        print(f"cpu_s_{k} = {v:.1f}")
    print(f"ngspice_cpu_s = {sum(CPU_SECONDS.values()):.1f}")
    (top / "model_card.spice").write_text(model_card(params) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, mf.RecordError, mf.FitError, KeyError, OSError, ValueError) as exc:
        sys.exit(f"model bench: {exc}")
