"""meas.netlist: every npn13G2 under the DUT from the deck that ran, and the raw-file reader."""
import numpy as np
import pytest

from meas import netlist as nl
from meas.tqmeas import MeasError
from tests.rawfile import write_deck, write_raw


def levels(n=4):
    v = {"v(xdut.xca)": 1.7, "v(xdut.xcb)": 1.7, "v(x1)": 1.5, "v(x2)": 1.5, "v(xdut.xe)": 0.75,
         "v(vdd)": 3.3, "v(out)": 2.5, "v(xdut.xcore.yca)": 0.95, "v(xdut.xcore.ycb)": 0.95}
    return {"time": np.arange(n, dtype=float), **{k: np.full(n, x) for k, x in v.items()}}


def test_devices_found_from_the_deck(tmp_path):
    write_deck(tmp_path)
    devs = nl.npn_devices(*nl.read_deck(tmp_path / "run.sp"))
    assert len(devs) == 9                                   # the environment's npn is not read
    q1 = [d for d in devs if d.path == "xdut.xcore.xq1"][0]
    assert (q1.c, q1.b, q1.e) == ("out", "xdut.xca", "xdut.xcore.yca")
    assert q1.group == "xcore_op_da_yca"
    assert {d.group for d in devs} == {"xgm_xca_x1_xe", "xgm_xcb_x2_xe", "xcore_da_da_yca",
                                       "xcore_op_da_yca", "xcore_on_db_yca", "xcore_op_db_ycb",
                                       "xcore_on_da_ycb"}


def test_extremes_known(tmp_path):
    write_deck(tmp_path)
    v = levels()
    v["v(xdut.xcore.yca)"][2] = 0.7                        # quad VCE 2.5 - 0.7 = 1.8 V
    v["v(x2)"][3] = 2.0                                    # X pair B side: VBC 2.0 - 1.7
    write_raw(tmp_path / "a.raw", v)
    devs, g = nl.npn_report(tmp_path, ["a.raw"])
    assert g["xcore_op_da_yca"][0] == pytest.approx(1.8)
    assert g["xcore_op_da_yca"][1] == pytest.approx(1.55)
    assert g["xgm_xcb_x2_xe"][2] == pytest.approx(0.3)
    assert g["xgm_xca_x1_xe"] == pytest.approx((0.95, 0.95, -0.2, -0.75))
    assert g["xcore_da_da_yca"][3] == pytest.approx(-0.75)   # reverse VBE negative: forward


@pytest.mark.parametrize("where", [0, -1])
def test_worst_in_either_order_and_file(tmp_path, where):
    write_deck(tmp_path)
    hi = levels()
    hi["v(xdut.xcb)"][where] = 2.2
    write_raw(tmp_path / "a.raw", levels())
    write_raw(tmp_path / "b.raw", hi)
    for order in (["a.raw", "b.raw"], ["b.raw", "a.raw"]):
        assert nl.npn_report(tmp_path, order)[1]["xgm_xcb_x2_xe"][0] == pytest.approx(1.45)


def test_missing_net_fails(tmp_path):
    write_deck(tmp_path)
    v = levels()
    del v["v(xdut.xcore.yca)"]
    write_raw(tmp_path / "a.raw", v)
    with pytest.raises(MeasError, match="yca"):
        nl.npn_report(tmp_path, ["a.raw"])


def test_truncated_or_garbled_raw_fails(tmp_path):
    write_raw(tmp_path / "a.raw", levels())
    blob = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(blob[:-8])
    with pytest.raises(MeasError, match="values where"):
        nl.read_raw(tmp_path / "b.raw")
    (tmp_path / "c.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(MeasError, match="not a binary raw"):
        nl.read_raw(tmp_path / "c.raw")
    with pytest.raises(MeasError, match="no such file"):
        nl.read_raw(tmp_path / "d.raw")


def test_non_finite_raw_fails(tmp_path):
    v = levels()
    v["v(out)"][1] = np.nan
    write_raw(tmp_path / "a.raw", v)
    with pytest.raises(MeasError, match="non-finite"):
        nl.read_raw(tmp_path / "a.raw")


def test_deck_faults_fail(tmp_path):
    write_deck(tmp_path, cells="* cells\n.subckt blk_pair X1 X2 XCA XCB XE VSS\n")
    with pytest.raises(MeasError, match="no .ends"):
        nl.read_deck(tmp_path / "run.sp")
    write_deck(tmp_path, deck="* d\nxdut a b c blk_top\n.end\n")
    with pytest.raises(MeasError, match="no npn13g2"):
        nl.npn_devices(*nl.read_deck(tmp_path / "run.sp"))
    write_deck(tmp_path, deck="* d\nxdut a b blk_pair\n.include cells.spice\n")
    with pytest.raises(MeasError, match="2 nodes"):
        nl.npn_devices(*nl.read_deck(tmp_path / "run.sp"))
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasError, match="missing"):
        nl.read_deck(tmp_path / "run.sp")
