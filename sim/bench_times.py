#!/usr/bin/env python3
"""Prints each bench's ngspice CPU seconds from signoff run folders (default build/signoff/tutquad).

Every deck ends by printing `cpu_s = N`, the CPU seconds of its own ngspice process as the kernel
counts them (sim/cpu_seconds.sh), so a loaded machine does not inflate the figure. For each bench:
its runs, their sum and the longest; then the total and the longest single run. A command bench (the
model) runs several ngspice processes and prints each as `cpu_s_NAME = N` in its command.log; its
run counts their sum, and its longest process stands as the run's longest. A run whose log holds no
such line is counted apart and named. Given several run folders (one per configuration), it prints
each one's report and then the sum over all of them with the longest single run among them. A
report, not a check: it judges nothing.

    python3 sim/bench_times.py [RUN ...]
"""
import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s = ([0-9.]+)\s*$", re.M)
PART = re.compile(r"^cpu_s_\w+ = ([0-9.]+)\s*$", re.M)


def collect(root: Path) -> dict:
    """{bench: [(run, seconds or None, longest process or None)]} for every run under root/spec/BENCH/,
    then under each planted fault's copy (root/faults/FAULT/run/spec/BENCH/, named FAULT:BENCH)."""
    spec = root / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"no run folder {spec}")
    out = collect_spec(spec)
    faults = root / "faults"
    for fault in sorted(p for p in faults.iterdir() if p.is_dir()) if faults.is_dir() else []:
        if (fault / "run/spec").is_dir():
            out.update({f"{fault.name}:{b}": r for b, r in collect_spec(fault / "run/spec").items()})
    return out


def collect_spec(spec: Path) -> dict:
    out = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = []
        for run in sorted(r for r in bench.iterdir() if r.is_dir()):
            if (run / "run.log").is_file():
                found = CPU.findall((run / "run.log").read_text(errors="replace"))
                runs.append((run.name, float(found[-1]) if found else None, None))
            elif (run / "command.log").is_file():
                parts = [float(x) for x in PART.findall((run / "command.log").read_text(errors="replace"))]
                runs.append((run.name, sum(parts), max(parts)) if parts else (run.name, None, None))
        out[bench.name] = runs
    return out


def totals(benches: dict) -> tuple:
    """(CPU seconds in all, (longest single run, "bench/run")) of one configuration's benches."""
    total, longest = 0.0, (0.0, "")
    for bench, runs in benches.items():
        total += sum(s for _, s, _ in runs if s is not None)
        for r, s, part in runs:
            if s is not None and (s if part is None else part) > longest[0]:
                longest = (s if part is None else part, f"{bench}/{r}")
    return total, longest


def report(benches: dict) -> list:
    lines, missing = [], []
    for bench, runs in benches.items():
        cpu = sum(s for _, s, _ in runs if s is not None)
        missing += [f"{bench}/{r}" for r, s, _ in runs if s is None]
        top = max(((s if part is None else part, r) for r, s, part in runs if s is not None), default=(0.0, "-"))
        lines.append(f"{bench:12s} {len(runs):3d} runs {cpu:8.0f} s   longest {top[0]:6.0f} s ({top[1]})")
    total, longest = totals(benches)
    lines.append(f"{'all':12s}          {total:8.0f} s   longest {longest[0]:6.0f} s ({longest[1]})")
    if missing:
        lines.append(f"no CPU figure in {len(missing)} run(s): {', '.join(missing)}")
    return lines


def report_all(runs: dict) -> list:
    """runs: {configuration name: its benches}. Each configuration's report, then the sum over all
    of them and the longest single run among them."""
    lines, total, longest = [], 0.0, (0.0, "")
    for name, benches in runs.items():
        lines.append(f"== {name} ==")
        lines += report(benches)
        cpu, top = totals(benches)
        total += cpu
        if top[0] > longest[0]:
            longest = (top[0], f"{name}: {top[1]}")
    lines.append(f"ngspice CPU seconds of all {len(runs)} configurations: {total:.0f} s; "
                 f"longest single run {longest[0]:.0f} s ({longest[1] or '-'})")
    return lines


if __name__ == "__main__":
    folders = [Path(a) for a in sys.argv[1:]] or [Path("build/signoff/tutquad")]
    try:
        if len(folders) == 1:
            print("\n".join(report(collect(folders[0]))))
        else:
            print("\n".join(report_all({f.name: collect(f) for f in folders})))
    except FileNotFoundError as exc:
        sys.exit(f"bench_times: {exc}")
