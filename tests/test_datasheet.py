"""doc/mkdatasheet.py on small records in tests/cases/."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
spec = importlib.util.spec_from_file_location("mkdatasheet", ROOT / "doc/mkdatasheet.py")
ds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ds)

ROWS = [
    {"name": "scale_factor", "figure": "scale.k_per_v", "min": 3.8, "max": 4.2, "unit": "/V",
     "about": "scale factor K"},
    {"name": "offset", "figure": "offset.offset_mv", "max": 50, "unit": "mV", "samples": 30,
     "about": "output offset"},
    {"name": "y_bandwidth", "figure": "ybw.f3db_mhz", "min": 5, "unit": "MHz", "about": "Y bandwidth"},
    {"name": "npn_vce_cold_high", "figure": "headroom.vce_max_v", "max": 1.4, "unit": "V",
     "at": {"vdd": 3.6}, "corners": ["slow_cold"], "about": "worst VCE"},
    {"name": "npn_avalanche", "figure": "avalanche.vce_01pct_v", "min": 1.25, "unit": "V", "about": "avalanche"},
    {"name": "model_dc", "figure": "model.max_err_mv", "max": 20, "unit": "mV", "about": "model"},
]


def line_of(table, name):
    hits = [l for l in table.splitlines() if l.startswith(f"| {name} ")]
    assert len(hits) == 1, table
    return [c.strip() for c in hits[0].strip("|").split("|")]


def test_known_table():
    values = ds.read_values(CASES / "datasheet_values.csv")
    table = ds.electrical_table(ROWS, values, ["tq_xgm", "tq_core"])
    k = line_of(table, "scale_factor")
    assert k[2:6] == ["3.859", "4.001", "4.137", "≥ 3.8 ≤ 4.2"]
    assert k[7] == "3.859 (fast_hot)"
    assert k[8] == "extracted tq_xgm, tq_core; schematic rest"
    off = line_of(table, "offset")
    assert off[2:5] == ["1.5", "12.5 (median of 3)", "30.25"]
    assert off[7] == "30.25 (tt sample 2)"
    bw = line_of(table, "y_bandwidth")
    assert bw[2:5] == ["21.98", "26.16", "32.37"] and bw[7] == "21.98 (fast_hot)"
    vce = line_of(table, "npn_vce_cold_high")
    assert vce[3] == "—" and vce[7] == "1.349 (slow_cold vdd=3.6)"
    assert "slow_cold; vdd = 3.6" in vce[1]
    assert line_of(table, "npn_avalanche")[8] == "one kit device"
    model = line_of(table, "model_dc")
    assert model[7] == "not measured in this run"
    assert model[8] == "model against extracted tq_xgm, tq_core; schematic rest"


def test_missed_row_is_marked():
    row = {"name": "thd", "figure": "thd.thd_db", "max": -40, "unit": "dB", "about": "THD"}
    values = {"thd": [("tt", -53.0, "dB", "schematic"), ("fast_hot", -38.5, "dB", "schematic")]}
    assert line_of(ds.electrical_table([row], values, []), "thd")[7] == "-38.5 (fast_hot) **missed**"


@pytest.mark.parametrize("row, worst_value, where", [
    ({"name": "r", "figure": "b.f", "max": 10.0}, 7.0, "b"),
    ({"name": "r", "figure": "b.f", "min": 1.0}, 3.0, "a"),
    ({"name": "r", "figure": "b.f", "min": 1.0, "max": 7.5}, 7.0, "b"),
])
def test_worst_in_both_orders(row, worst_value, where):
    recs = [("a", 3.0, "", "schematic"), ("b", 7.0, "", "schematic")]
    for order in (recs, recs[::-1]):
        value, at, _ = ds.worst(row, order)
        assert (value, at) == (worst_value, where)


def test_two_sided_worst_low_side():
    row = {"name": "r", "figure": "b.f", "min": 3.8, "max": 4.2}
    recs = [("hot", 3.85, "", "s"), ("cold", 4.12, "", "s")]
    for order in (recs, recs[::-1]):
        assert ds.worst(row, order)[:2] == (3.85, "hot")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match="no such file"):
        ds.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("case, words", [("datasheet_values_garbled.csv", "not a number"),
                                         ("datasheet_values_short.csv", "number of fields")])
def test_garbled_values_fail(case, words):
    with pytest.raises(ds.DatasheetError, match=words):
        ds.read_values(CASES / case)


def test_empty_values_fail(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ds.DatasheetError, match="no records"):
        ds.read_values(p)


def test_whole_run_missing_fails(tmp_path, capsys):
    assert ds.main([str(tmp_path), "--commit", "abc1234", "--out", str(tmp_path / "d.md"),
                    "--img", str(tmp_path / "img")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "d.md").exists()


def test_groups():
    groups = ds.read_groups(CASES / "datasheet_grid_post.log")
    assert set(groups) == {"xcore_op_da_yca", "xgm_xca_x1_xea"}
    assert groups["xgm_xca_x1_xea"]["vce_max"] == 1.249
    assert groups["xcore_op_da_yca"]["vbc_max"] == 0.049
    words = ds.group_words("xcore_op_da_yca", {"xcore": "tq_core"})
    assert words == "tq_core Q1 (C OP, B DA, E YCA)"
    assert ds.group_words("xcore_yca_yca_db", {"xcore": "tq_core"}) == "tq_core clamp (C YCA, B YCA, E DB)"


def test_garbled_groups_fail(tmp_path):
    with pytest.raises(ds.DatasheetError, match="without its vce_max and vbc_max"):
        ds.read_groups(CASES / "datasheet_grid_post_garbled.log")
    empty = tmp_path / "post.log"
    empty.write_text("npn_count = 3\n")
    with pytest.raises(ds.DatasheetError, match="no npn13G2 group lines"):
        ds.read_groups(empty)


def test_window():
    commit, table = ds.window_table(CASES / "datasheet_window.md")
    assert commit == "abc1234"
    assert "| X | tt (27 °C, 3.3 V) | 1.350 … 1.695 V | 1.365 … 1.679 V (314 mV) | VCE, VBC |" in table


def test_garbled_window_fails(tmp_path):
    p = tmp_path / "window.md"
    p.write_text("# windows\non commit abc;\n| X | tt | 1.3 V |\n")
    with pytest.raises(ds.DatasheetError, match="garbled row"):
        ds.window_table(p)


def write_ac_raw(path, plots):
    """A binary raw file of complex plots, each {name: complex array}, frequency first."""
    blob = b""
    for plot in plots:
        names = list(plot)
        n = len(plot[names[0]])
        head = ["Title: test", "Plotname: AC Analysis", "Flags: complex",
                f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
        head += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
        data = np.empty((n, len(names), 2))
        for i, name in enumerate(names):
            data[:, i, 0] = np.real(plot[name])
            data[:, i, 1] = np.imag(plot[name])
        blob += ("\n".join(head) + "\nBinary:\n").encode() + data.astype("<f8").tobytes()
    path.write_bytes(blob)


def test_ac_raw_two_plots(tmp_path):
    f = np.array([1e5, 1e6])
    p = tmp_path / "psr.raw"
    write_ac_raw(p, [{"frequency": f + 0j, "v(out)": np.array([0.01, 0.02j])},
                     {"frequency": f + 0j, "v(out)": np.array([0.003, -0.004])}])
    plots = ds.read_raw_plots(p)
    assert len(plots) == 2
    assert np.allclose(-20 * np.log10(np.abs(plots[0]["v(out)"])), [40.0, 33.979], atol=1e-3)
    assert np.allclose(plots[1]["v(out)"], [0.003, -0.004])
    assert np.allclose(plots[1]["frequency"].real, f)


def test_truncated_raw_fails(tmp_path):
    p = tmp_path / "ybw.raw"
    write_ac_raw(p, [{"frequency": np.array([1e3, 1e4]) + 0j, "v(out)": np.array([2.0, 1.9])}])
    p.write_bytes(p.read_bytes()[:-8])
    with pytest.raises(ds.DatasheetError, match="truncated"):
        ds.read_raw_plots(p)


def test_wrdata(tmp_path):
    p = tmp_path / "startup_ramp1.txt"
    p.write_text("0 0 0 1.5 0 1e-3\n1e-6 3.3 1e-6 0.5 1e-6 2e-3\n")
    d = ds.read_wrdata(p, 3)
    assert d.shape == (2, 4) and d[1, 1] == 3.3 and d[1, 2] == 0.5
    with pytest.raises(ds.DatasheetError, match="columns"):
        ds.read_wrdata(p, 2)


def test_model_missing_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match="--without-model"):
        ds.read_model(tmp_path, tmp_path / "model")


def test_vector_written_with_its_plot(tmp_path):
    p = tmp_path / "psr.raw"
    write_ac_raw(p, [{"frequency": np.array([1e5]) + 0j, "v(ac1.v(out))": np.array([0.01 + 0j])}])
    plot = ds.read_raw_plots(p)[0]
    assert ds.vector(plot, "v(out)", p)[0] == 0.01
    with pytest.raises(ds.DatasheetError, match="no single vector"):
        ds.vector(plot, "v(vmid)", p)


def test_crossing_of_one_pole():
    f = np.logspace(3, 9, 241)
    g = -10 * np.log10(1 + (f / 2e7) ** 2)
    assert ds.crossing(f, g, -3.0) == pytest.approx(2e7 * np.sqrt(10 ** 0.3 - 1), rel=1e-3)


def test_pipe_in_conditions_is_escaped():
    row = {"name": "xgm_index", "figure": "xgm_fs.m_fs", "min": 0.55, "max": 0.61, "about": "index at |X| = 0.5 V"}
    line = ds.electrical_table([row], {"xgm_index": [("tt", 0.58, "", "layout")]}, [], block=True).splitlines()[-1]
    assert "\\|X\\|" in line and line.count(" | ") == 8


def model_case(tmp_path, first_line='"# model error map, corner C, commit abc1234: X (V), Y (V), err (mV)"'):
    log = tmp_path / "run/tutquad/spec/model/tt/command.log"
    log.parent.mkdir(parents=True)
    log.write_text("fitting\nk_per_v = 4.012\nvmid_v = 1.5\nmax_err_mv = 3.1\n")
    model = tmp_path / "model"
    model.mkdir()
    worst = {"tt": 6.0, "slow_cold": -37.5, "fast_hot": 34.0}
    for c, w in worst.items():
        rows = [f"{x},{y},{w * 4 * x * y:.4f}" for x in (-0.5, 0, 0.5) for y in (-0.5, 0, 0.5)]
        (model / f"model_map_{c}.csv").write_text(first_line + "\n" + "\n".join(rows) + "\n")
    rows = ['"# model alone, commit abc1234: corner, kind, x (V or Hz), value (dB)"']
    for c, thd, bw in (("tt", -52.0, 26.2e6), ("slow_cold", -53.0, 31.8e6), ("fast_hot", -50.7, 21.5e6)):
        rows += [f"{c},thd_vs_amplitude_10khz,0.1,-80", f"{c},thd_vs_amplitude_10khz,0.5,{thd}",
                 f"{c},y_bandwidth_hz_at_x_0.5v,,{bw}"]
    (model / "model_thd_feedthrough.csv").write_text("\n".join(rows) + "\n")
    return tmp_path / "run", model


def test_model_records(tmp_path):
    run, model = model_case(tmp_path)
    m = ds.read_model(run, model)
    assert m["params"]["tt"] == {"k_per_v": 4.012, "vmid_v": 1.5, "max_err_mv": 3.1}
    assert m["map_worst_mv"] == {"tt": 6.0, "slow_cold": 37.5, "fast_hot": 34.0}
    assert m["commits"] == ["abc1234"]
    table = ds.model_summary(m)
    assert table[2] == "| worst error against 1.5 V + 4XY over 41 by 41 points (mV) | 6 | 37.5 | 34 |"
    assert table[3].endswith("| -52 | -53 | -50.7 |")
    assert table[4].endswith("| 26.2 | 31.8 | 21.5 |")


def test_model_map_without_commit_fails(tmp_path):
    run, model = model_case(tmp_path, first_line="x,y,err")
    with pytest.raises(ds.DatasheetError, match="names no commit"):
        ds.read_model(run, model)


def test_model_map_garbled_fails(tmp_path):
    run, model = model_case(tmp_path)
    p = model / "model_map_slow_cold.csv"
    p.write_text(p.read_text().replace("0.5,0.5,", "0.5,0.5,x", 1))
    with pytest.raises(ds.DatasheetError, match="garbled"):
        ds.read_model(run, model)


def test_model_without_thd_rows_fails(tmp_path):
    run, model = model_case(tmp_path)
    p = model / "model_thd_feedthrough.csv"
    p.write_text("\n".join(ln for ln in p.read_text().splitlines() if "fast_hot,thd" not in ln) + "\n")
    with pytest.raises(ds.DatasheetError, match="no thd_vs_amplitude_10khz rows for fast_hot"):
        ds.read_model(run, model)


def test_grid_points_read_at_the_end_of_each_hold():
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import gen_walks
    pts = gen_walks.walk(gen_walks.WALKS["grid.sp"])
    hold = gen_walks.HOLD_US * 1e-6
    t = np.arange(0, hold * (len(pts) + 1) + 1e-12, hold / 4)
    k = np.clip(np.floor(t / hold + 1e-9).astype(int) - 1, 0, len(pts) - 1)
    x = np.array([p[0] for p in pts])[k]
    y = np.array([p[1] for p in pts])[k]
    raw = {"time": t, "v(xd)": x, "v(yd)": y, "v(out)": 1.5 + 4 * x * y}
    gx, gy, out = ds.grid_points(raw)
    assert len(gx) == 85
    assert np.allclose(gx, [p[0] for p in pts]) and np.allclose(gy, [p[1] for p in pts])
    assert np.allclose(out, 1.5 + 4 * gx * gy)
    with pytest.raises(ds.DatasheetError, match="before the walk's last point"):
        ds.grid_points({n: v[: len(t) // 2] for n, v in raw.items()})
