"""sim/bench_times.py: the CPU report read from the runs' logs."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bench_times", ROOT / "sim" / "bench_times.py")
bt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bt)


def make(tmp_path, runs, log="run.log"):
    for (bench, run), text in runs.items():
        d = tmp_path / "spec" / bench / run
        d.mkdir(parents=True)
        (d / log).write_text(text)
    return tmp_path


def test_known_totals_and_longest(tmp_path):
    root = make(tmp_path, {("psr", "tt"): "x = 1\ncpu_s = 92.5\n",
                           ("psr", "fast_hot"): "cpu_s = 120.0\n",
                           ("grid", "tt"): "Reference value : 1e-3\ncpu_s = 30.25\n"})
    lines = bt.report(bt.collect(root))
    assert "212 s" in lines[1] and "longest    120 s (fast_hot)" in lines[1]
    assert lines[-1].startswith("all") and "243 s" in lines[-1] and "psr/fast_hot" in lines[-1]


@pytest.mark.parametrize("order", [(10.0, 500.0), (500.0, 10.0)])
def test_longest_in_either_order(tmp_path, order):
    root = make(tmp_path, {("a", "r1"): f"cpu_s = {order[0]}\n", ("a", "r2"): f"cpu_s = {order[1]}\n"})
    assert "longest    500 s" in bt.report(bt.collect(root))[-1]


def test_run_without_figure_is_named(tmp_path):
    root = make(tmp_path, {("a", "r1"): "cpu_s = 5\n", ("a", "r2"): "Error: timestep too small\n"})
    lines = bt.report(bt.collect(root))
    assert lines[-1] == "no CPU figure in 1 run(s): a/r2"


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bt.collect(tmp_path / "nothing")


def test_command_bench_sums_its_processes(tmp_path):
    root = make(tmp_path, {("model", "tt"): "max_err_mv = 2\ncpu_s_xgm = 2.5\ncpu_s_circuit = 40\n"
                                            "cpu_s_core = 10\nngspice_cpu_s = 52.5\n"}, log="command.log")
    lines = bt.report(bt.collect(root))
    assert "    52 s" in lines[0] and "longest     40 s (tt)" in lines[0]


def test_command_bench_without_figures_is_named(tmp_path):
    root = make(tmp_path, {("model", "tt"): "Traceback: fit failed\n"}, log="command.log")
    assert bt.report(bt.collect(root))[-1] == "no CPU figure in 1 run(s): model/tt"


def test_fault_runs_are_counted_and_named(tmp_path):
    root = make(tmp_path, {("grid", "tt"): "cpu_s = 30\n"})
    d = tmp_path / "faults" / "slip" / "run" / "spec" / "grid" / "tt"
    d.mkdir(parents=True)
    (d / "run.log").write_text("cpu_s = 700\n")
    lines = bt.report(bt.collect(root))
    assert any(ln.startswith("slip:grid") and "700 s" in ln for ln in lines)
    assert "730 s" in lines[-1] and "longest    700 s (slip:grid/tt)" in lines[-1]


def test_all_configurations_sum_and_longest(tmp_path):
    a = make(tmp_path / "tutquad", {("psr", "tt"): "cpu_s = 90\n", ("grid", "fast_hot"): "cpu_s = 410\n"})
    b = make(tmp_path / "tq_core", {("core_fs", "tt"): "cpu_s = 7.5\n"})
    lines = bt.report_all({"tutquad": bt.collect(a), "tq_core": bt.collect(b)})
    assert lines[0] == "== tutquad ==" and "== tq_core ==" in lines
    assert lines[-1] == ("ngspice CPU seconds of all 2 configurations: 508 s; "
                         "longest single run 410 s (tutquad: grid/fast_hot)")


def test_all_configurations_longest_in_a_later_one(tmp_path):
    a = make(tmp_path / "one", {("psr", "tt"): "cpu_s = 20\n"})
    b = make(tmp_path / "two", {("model", "tt"): "cpu_s_core = 300\ncpu_s_xgm = 5\n"}, log="command.log")
    line = bt.report_all({"one": bt.collect(a), "two": bt.collect(b)})[-1]
    assert "325 s" in line and "longest single run 300 s (two: model/tt)" in line


def test_all_configurations_missing_folder_fails(tmp_path):
    make(tmp_path / "one", {("psr", "tt"): "cpu_s = 20\n"})
    with pytest.raises(FileNotFoundError):
        bt.report_all({"one": bt.collect(tmp_path / "one"), "two": bt.collect(tmp_path / "two")})
