import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests/cases"))
from model import bench  # noqa: E402
from model import fit as mf  # noqa: E402
import gen_model_cases as known  # noqa: E402

CASES = ROOT / "tests/cases/model_blocks"
GRID = ROOT / "tests/cases/model_grid.txt"


def fitted(folder=CASES):
    return bench.fit_blocks(folder, folder, folder, known.TEMP_C, known.VDD, folder)


# known answer

def test_fit_gives_back_the_known_parameters():
    p, fig = fitted()
    k = known.KNOWN
    for name in ("rx", "ry", "gconv", "ix", "iy", "kvmid"):
        assert p[name] == pytest.approx(k[name], rel=2e-3), name
    assert p["beta"] == pytest.approx(k["beta"], rel=1e-6)
    assert p["tx"] == pytest.approx(k["tx"], abs=1e-3)
    assert p["ty"] == pytest.approx(k["ty"], abs=1e-3)
    assert p["vos_x"] == pytest.approx(k["vos_x"], abs=5e-5)
    assert p["vos_y"] == pytest.approx(k["vos_y"], abs=5e-5)
    assert p["vout_off"] == pytest.approx(k["vout_off"], abs=5e-5)
    assert p["vmid_off"] == pytest.approx(k["vmid_off"], abs=1e-4)
    assert p["out_lo"] == pytest.approx(k["out_lo"], abs=1e-6)
    assert known.VDD - p["out_hi_drop"] == pytest.approx(k["out_hi"], abs=1e-6)
    assert fig["gconv"] > 0 and fig["ry_ohm"] > 0 and fig["rx_ohm"] > 0
    assert p["fp_w"] == pytest.approx(k["fp_w"], rel=0.01)
    assert p["fp_y"] == pytest.approx(k["fp_y"], rel=0.01)


def test_f3db_of_one_pole_and_none():
    f = 10 ** np.arange(3, 9.01, 0.05)
    assert mf.f3db(f, 5 / np.hypot(1, f / 2e6)) == pytest.approx(2e6, rel=0.005)
    assert mf.f3db(f, 5 / np.hypot(1, f / 4e6)) == pytest.approx(4e6, rel=0.005)
    with pytest.raises(mf.FitError):
        mf.f3db(f, np.full(len(f), 5.0))


def test_k_from_blocks_is_the_known_one():
    p, fig = fitted()
    k = dict(known.KNOWN, gq=(known.KNOWN["beta"] / (known.KNOWN["beta"] + 1)) ** 2)
    k["dq"] = known.KNOWN["dq"]
    expect = mf.four_point_k(dict(k, vref_nom=1.2), known.VT)
    assert fig["k_blocks_per_v"] == pytest.approx(expect, rel=2e-3)
    assert 3.5 < fig["k_blocks_per_v"] < 4.5
    assert fig["offset_mv"] == pytest.approx(1000 * (float(mf.model_dc(0, 0, p, known.VT)) - 1.5))


def test_model_dc_tracks_the_ideal_product():
    p, _ = fitted()
    for xv, yv in ((0.5, 0.5), (-0.5, 0.5), (0.25, -0.5)):
        w = float(mf.model_dc(xv, yv, p, known.VT))
        assert w - 1.5 == pytest.approx(4 * xv * yv, abs=0.05)


def test_collector_currents_swapped_do_not_fit(tmp_path):
    folder = tmp_path / "rec"
    shutil.copytree(CASES, folder)
    rec = (folder / "core.txt").read_text().splitlines()
    head = rec[0].split()
    i, j = head.index("iop"), head.index("ion")
    swapped = [rec[0]]
    for line in rec[1:]:
        v = line.split()
        v[i], v[j] = v[j], v[i]
        swapped.append(" ".join(v))
    (folder / "core.txt").write_text("\n".join(swapped) + "\n")
    with pytest.raises(mf.FitError):
        fitted(folder)


def test_a_factor_of_two_in_the_x_record_shows():
    rec = mf.read_record(CASES / "xgm.txt", ["x1", "x2", "ia", "ib"], 49)
    x = (rec["ia"] - rec["ib"]) / (rec["ia"] + rec["ib"])
    p, _ = mf.fit_x(rec["x1"] - rec["x2"], x, known.KNOWN["ix"], known.VT)
    p2, _ = mf.fit_x(2 * (rec["x1"] - rec["x2"]), x, known.KNOWN["ix"], known.VT)
    assert p["rx"] == pytest.approx(known.KNOWN["rx"], rel=2e-3)
    assert p2["rx"] > 1.8 * known.KNOWN["rx"]


def test_pair_vt_is_the_kits_emission_coefficient_times_kt_over_q():
    # nf = 1.018 at 27 C, tnf = 1.5e-4 /K: n = 1.00777 at -40 C and 1.02995 at 105 C
    assert mf.pair_vt(27.0) == pytest.approx(0.0263305, rel=2e-5)
    assert mf.pair_vt(-40.0) == pytest.approx(0.0202474, rel=2e-5)
    assert mf.pair_vt(105.0) == pytest.approx(0.0335611, rel=2e-5)


def test_pair_index_solves_its_equation():
    v = np.linspace(-0.6, 0.6, 13)
    u = mf.pair_index(v, 0.8, 0.01, known.VT, 1e-3)
    assert np.all(np.abs(u) < 1)
    assert mf.pair_input(u, 0.8, 0.01, known.VT, 1e-3) == pytest.approx(v, abs=1e-12)
    assert mf.pair_index(np.array([0.3]), 0.8, 0.0, known.VT, 0.0)[0] > 0


def test_pair_input_with_tail_compression_is_the_known_value():
    # U = 0.5 V, t = 0.01 /V^2: 0.5 (1 - 0.0025) + 2 VT atanh(0.5)
    expect = 0.49875 + 2 * known.VT * 0.5493061443
    assert mf.pair_input(0.5, 1.0, 0.01, known.VT, 0.0) == pytest.approx(expect, abs=1e-9)
    assert mf.pair_input(-0.5, 1.0, 0.01, known.VT, 0.0) == pytest.approx(-expect, abs=1e-9)


def test_tail_compression_is_fitted_with_its_size_and_sign():
    x = np.linspace(-0.7, 0.7, 49)
    ix = 4e-4
    for t in (0.0, 0.007, 0.014, -0.007):
        xv = mf.pair_input(x, 3900 * ix / 2, t, known.VT, 0.0)
        p, rms = mf.fit_x(xv, x, ix, known.VT)
        assert p["tx"] == pytest.approx(t, abs=2e-4)
        assert p["rx"] == pytest.approx(3900, rel=1e-4)
        assert rms < 0.01


def test_a_tail_compression_beyond_its_bound_fails():
    x = np.linspace(-0.7, 0.7, 49)
    xv = mf.pair_input(x, 0.78, 0.9, known.VT, 0.0)
    with pytest.raises(mf.FitError):
        mf.fit_x(xv, x, 4e-4, known.VT)


# the worst error

def test_max_error_picks_the_worst_in_either_order():
    model = [1.500, 2.510, 0.497, 1.4995]
    circuit = [1.500, 2.500, 0.500, 1.5]
    assert mf.max_err_mv(model, circuit) == pytest.approx(10.0)
    assert mf.max_err_mv(model[::-1], circuit[::-1]) == pytest.approx(10.0)
    assert mf.max_err_mv([1.0, 1.003, 2.0], [1.0, 1.0, 1.99]) == pytest.approx(10.0)
    assert mf.max_err_mv([2.0, 1.003, 1.0], [1.99, 1.0, 1.0]) == pytest.approx(10.0)


def test_max_error_refuses_unequal_or_nan():
    with pytest.raises(mf.RecordError):
        mf.max_err_mv([1.0, 2.0], [1.0])
    with pytest.raises(mf.RecordError):
        mf.max_err_mv([1.0, float("nan")], [1.0, 1.0])
    with pytest.raises(mf.RecordError):
        mf.max_err_mv([], [])


def test_grid_record_gives_the_81_points_and_the_worst(tmp_path):
    run = tmp_path / "circuit"
    run.mkdir()
    shutil.copy(GRID, run / "grid.txt")
    x, y, w = bench.read_grid(run)
    assert len(w) == 81
    assert sorted(set(np.round(x, 3))) == sorted(set(np.round(np.linspace(-0.5, 0.5, 9), 3)))
    assert w[np.argmax(x * y)] == pytest.approx(2.5, abs=0.05)


# missing and garbled records

def test_missing_record_fails(tmp_path):
    with pytest.raises(mf.RecordError):
        mf.read_record(tmp_path / "none.txt", ["a"], 1)
    folder = tmp_path / "rec"
    shutil.copytree(CASES, folder)
    (folder / "conv.txt").unlink()
    with pytest.raises(mf.RecordError):
        fitted(folder)


def test_garbled_record_fails(tmp_path):
    with pytest.raises(mf.RecordError):
        mf.read_record(ROOT / "tests/cases/model_garbled.txt", ["x1", "x2", "ia", "ib"], 3)


def test_short_record_fails(tmp_path):
    folder = tmp_path / "rec"
    shutil.copytree(CASES, folder)
    lines = (folder / "xgm.txt").read_text().splitlines()
    (folder / "xgm.txt").write_text("\n".join(lines[:20]) + "\n")
    with pytest.raises(mf.RecordError):
        fitted(folder)


def test_wrong_columns_or_nan_fail(tmp_path):
    p = tmp_path / "r.txt"
    p.write_text(" v-sweep  out  vmid\n 0 1 2\n 1 nan 2\n")
    with pytest.raises(mf.RecordError):
        mf.read_record(p, ["out", "vmid"], 2)
    with pytest.raises(mf.RecordError):
        mf.read_record(p, ["vmid", "out"], 1)


def test_grid_record_short_of_the_walk_fails(tmp_path):
    run = tmp_path / "circuit"
    run.mkdir()
    lines = GRID.read_text().splitlines()
    (run / "grid.txt").write_text("\n".join(lines[:60]) + "\n")
    with pytest.raises(mf.RecordError):
        bench.read_grid(run)


def test_a_flat_converter_record_fails(tmp_path):
    idiff = np.linspace(-6e-4, 6e-4, 61)
    with pytest.raises(mf.FitError):
        mf.fit_conv(idiff, np.full(61, 1.5), np.full(61, 1.5), 3.3)


# the bench's decks

def test_model_deck_puts_the_model_in_place_of_the_circuit():
    p, _ = fitted()
    text = bench.grid_deck("/h.spice", "/n.spice", p)
    assert "\nndut vdd 0 vref x1 x2 y1 y2 out vmid tqmodel\n" in text
    assert ".model tqmodel tutquad " in text and f"rx={p['rx']:.10g}" in text
    assert not any(ln.lower().startswith("xdut ") for ln in text.splitlines())
    circuit = bench.grid_deck("/h.spice", "/n.spice", None)
    assert any(ln.startswith("xdut ") for ln in circuit.splitlines())
    for deck in (text, circuit):
        lines = deck.splitlines()
        assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
        assert "tran 20u 1700u 0 2.5u" in lines and lines[-1] == ".end"
        env = [ln for ln in lines if ln.startswith("xenv ")]
        assert len(env) == 1 and env[0].endswith(" tqb_env_linked")


def test_core_deck_takes_the_walk_of_the_grid_bench():
    text = bench.block_deck(ROOT / "benches/model/core.sp", "/h.spice", "/n.spice")
    walk = [ln for ln in text.splitlines() if ln.startswith(("vs ", "bxd ", "byd "))]
    assert len(walk) == 3
    assert "* walk" not in text.splitlines()
    assert all(ln.split()[1].startswith("/") for ln in text.splitlines() if ln.startswith(".include"))
