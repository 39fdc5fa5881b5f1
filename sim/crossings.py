"""Runs each block's shortest block bench once at the crossings that the corners leave out.

usage: python3 sim/crossings.py [--out build/crossings] [--jobs 2] [--corners C ...] [--benches B ...]
       python3 sim/crossings.py --table FIGURES.csv ... --corners C ...   (the doc's table)

The crossings: slow and cold at the high supply; fast and hot at the low supply; the passives
against the transistors at each end of the temperature range (the regular corners, for a side by
side, with --corners tt slow_cold fast_hot). Each deck is copied with its corner lines (.lib,
.temp, .param vdd) set and run by sim/run_ngspice.sh; tq_core's bench goes through
benches/blocks/core_dc.py with these corners added. Every figure printed as `name = value` is
collected in OUT/figures.csv. Exits non-zero when a run fails or prints no figure.
"""
import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import core_dc  # noqa: E402

# name: (mos, hbt, res, cap, temp C, vdd V), as core_dc.CORNERS
CORNERS = {
    "cold_3v6": ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs", -40, 3.6),
    "hot_3v3": ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs", 105, 3.3),
    "cold_passives": ("mos_ss", "hbt_wcs", "res_bcs", "cap_bcs", -40, 3.3),
    "hot_passives": ("mos_ff", "hbt_bcs", "res_wcs", "cap_wcs", 105, 3.6),
}
REGULAR = {
    "tt": ("mos_tt", "hbt_typ", "res_typ", "cap_typ", 27, 3.3),
    "slow_cold": ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs", -40, 3.3),
    "fast_hot": ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs", 105, 3.6),
}

# block: its shortest block bench
BENCHES = {
    "tq_opamp": "opamp_ac",
    "tq_amp": "bias_amp",
    "tq_bias": "bias_dc",
    "tq_vmid": "vmid_z",
    "tq_vd": "vd_dc",
    "tq_conv": "conv_loop",
    "tq_core": "core_dc",
    "V-I loop": "bias_loop",
    "VD loop": "vd_loop",
}

# figures in the table of doc/crossings.md, a block's row or budget beside each
TABLE = {
    "opamp_ac": [("a0_db", "dB", ""), ("ugf_mhz", "MHz", ""), ("pm_unity_deg", "deg", "open loop"),
                 ("psr_100k_db", "dB", ""), ("idd_ua", "uA", "")],
    "bias_amp": [("a0_cm1p2_db", "dB", ""), ("gbw_cm1p2_hz", "Hz", ""), ("vos_sys_mv", "mV", "")],
    "bias_dc": [("i_b_ua", "uA", "tracks VREF/R_B"), ("ix_over_ib", "", "8"), ("iy_over_ib", "", "20"),
                ("vcx_v", "V", ""), ("xc_v", "V", "1.70 V"), ("vsd_vcx_v", "V", ""),
                ("vds_follower_v", "V", "")],
    "vmid_z": [("vmid_v", "V", "1.5 V"), ("offset_mv", "mV", "systematic (mismatch budget σ <= 2 mV)"), ("zout_100k_ohm", "ohm", ""),
               ("pm_deg", "deg", ">= 55 deg, as the loops")],
    "vd_dc": [("vd_v", "V", ""), ("headroom_mv", "mV", ">= 100 mV (plan: VD below VDD)"), ("vce_q_v", "V", "<= 1.4 V")],
    "conv_loop": [("pm_min_deg", "deg", ">= 55 deg (pm_converter)"), ("pm_05_deg", "deg", ""),
                  ("pm_15_deg", "deg", ""), ("pm_25_deg", "deg", ""), ("fc_min_mhz", "MHz", ""),
                  ("f3db_min_mhz", "MHz", ">= 5 MHz (Y bandwidth)")],
    "core_dc": [("k_four_point", "/V", "3.8-4.2 (row on the whole circuit; here an ideal converter)"), ("grid_err_mv", "mV", "<= 80 mV (function_corners)"),
                ("vce_max_x_pair_v", "V", "<= 1.4 V"), ("vce_max_quad_v", "V", "<= 1.4 V"),
                ("vce_max_y_pair_v", "V", "<= 1.4 V"), ("vbc_max_y_pair_v", "V", "<= 0.3 V"),
                ("vbc_max_x_pair_v", "V", "<= 0.3 V"), ("tail_headroom_v", "V", ">= 0.35 V (core_dc flag)")],
    "bias_loop": [("pm_vi_deg", "deg", ">= 55 deg (pm_bias)"), ("fc_vi_hz", "Hz", "")],
    "vd_loop": [("pm_vd_deg", "deg", ">= 55 deg (pm_bias)"), ("pm_vd_light_deg", "deg", ">= 55 deg")],
}

FIGURE = re.compile(r"^([a-z_][a-z_0-9]*)\s+=\s+(\S+)")
LIBS = {"cornerMOShv.lib": 0, "cornerHBT.lib": 1, "cornerRES.lib": 2, "cornerCAP.lib": 3}


def deck_for(deck, corner):
    """The deck's text with the corner's models, temperature and supply."""
    setting = {**REGULAR, **CORNERS}[corner]
    temp, vdd = setting[4], setting[5]
    lines = deck.read_text().splitlines()
    out, has_temp, has_vdd = [], False, False
    for line in lines:
        words = line.split()
        if line.startswith(".lib") and len(words) == 3 and words[1] in LIBS:
            line = f".lib {words[1]} {setting[LIBS[words[1]]]}"
        elif line.startswith(".temp"):
            line, has_temp = f".temp {temp}", True
        elif re.match(r"\.param\s+vdd\s*=", line):
            line, has_vdd = re.sub(r"vdd\s*=\s*[0-9.]+", f"vdd={vdd}", line, count=1), True
        elif line.startswith(".include ../../"):
            line = ".include " + str(ROOT / line.split("../../", 1)[1])
        out.append(line)
    # decks written for signoff take the supply and temperature from it: set them after the title
    head = ([f".param vdd={vdd}"] if not has_vdd else []) + ([f".temp {temp}"] if not has_temp else [])
    return "\n".join(out[:1] + head + out[1:]) + "\n"


def figures(log):
    found = {}
    for line in log.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return found


def run_deck(bench, corner, outdir):
    d = outdir / corner / bench
    d.mkdir(parents=True, exist_ok=True)
    (d / "run.log").unlink(missing_ok=True)
    (d / "deck.sp").write_text(deck_for(ROOT / "benches" / "blocks" / f"{bench}.sp", corner))
    code = subprocess.run([str(ROOT / "sim" / "run_ngspice.sh"), str(d / "deck.sp"), str(d)],
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT).returncode
    log = (d / "run.log").read_text(errors="replace") if (d / "run.log").exists() else ""
    problems = [ln.strip() for ln in log.splitlines()
                if re.search(r"error|failed|timestep too small|singular", ln, re.I)]
    return code, figures(log), problems


def run_core(corner, outdir):
    """tq_core through core_dc.py, in OUT/core_dc/CORNER; figures read from its report."""
    d = outdir / "core_dc" / corner
    code = core_dc.run([corner], d.parent)[corner]
    report = d / "report.txt"
    try:
        with report.open("w") as f, redirect_stdout(f):
            k = core_dc.report(corner, d)
        problems = []
    except (OSError, ValueError, KeyError) as error:
        k, problems = None, [f"results not read: {error}"]
    text = report.read_text() if report.exists() else ""
    found = {"k_four_point": k} if k else {}
    for name in ("X pair", "diodes", "quad", "Y pair"):
        m = re.search(rf"^\s+{name}\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
        if m:
            key = name.lower().replace(" ", "_")
            found[f"vce_max_{key}_v"], found[f"vbc_max_{key}_v"] = float(m.group(1)), float(m.group(3))
    m = re.search(r"max \|err\| = (\S+) mV", text)
    if m:
        found["grid_err_mv"] = float(m.group(1))
    m = re.search(r"tail headroom \(min VDS of the sinks\) = (\S+) V", text)
    if m:
        found["tail_headroom_v"] = float(m.group(1))
    m = re.search(r"^flags: (.*)$", text, re.M)
    if m and m.group(1) != "none":
        problems.append(m.group(1))
    return code, found, problems


def table(paths, corners):
    """Markdown table of the TABLE figures from figures.csv files, one column a corner."""
    value = {}
    for path in paths:
        with open(path, newline="") as f:
            for row in csv.DictReader(f):
                value[(row["bench"], row["corner"], row["figure"])] = float(row["value"])
    block = {bench: name for name, bench in BENCHES.items()}
    lines = ["| block (bench) | figure | " + " | ".join(corners) + " | row or budget |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for bench, items in TABLE.items():
        for name, unit, limit in items:
            cells = [f"{value[(bench, c, name)]:.4g}" if (bench, c, name) in value else "—"
                     for c in corners]
            label = f"{name} ({unit})" if unit else name
            lines.append(f"| {block[bench]} ({bench}) | {label} | " + " | ".join(cells) + f" | {limit} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--table", nargs="+", metavar="CSV",
                        help="print the table of doc/crossings.md from these figures.csv files")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--benches", nargs="+", default=list(BENCHES.values()))
    args = parser.parse_args(argv)
    if args.table:
        print(table(args.table, args.corners))
        return 0
    outdir = Path(args.out)
    core_dc.CORNERS.update(CORNERS)
    jobs = [(b, c) for c in args.corners for b in args.benches]

    def one(job):
        bench, corner = job
        return run_core(corner, outdir) if bench == "core_dc" else run_deck(bench, corner, outdir)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))

    failed = 0
    outdir.mkdir(parents=True, exist_ok=True)
    with (outdir / "figures.csv").open("w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["bench", "corner", "figure", "value"])
        for (bench, corner), (code, found, problems) in results.items():
            for name, value in found.items():
                writer.writerow([bench, corner, name, f"{value:.6g}"])
            bad = code != 0 or not found
            failed += bad
            status = "FAILED" if bad else "ran"
            print(f"{bench} {corner}: {status} (exit {code}, {len(found)} figures)"
                  + (f"; {'; '.join(problems[:3])}" if problems else ""))
    print(f"crossings: {len(jobs) - failed} of {len(jobs)} runs gave figures; {outdir / 'figures.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
