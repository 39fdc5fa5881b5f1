"""Supply rejection at 100 kHz from benches/psr_tran.sp: OUT's over each of the two periods after
5 us and over both, OUT's mean drift between them (an unsettled OUT leaks into the tone), and each
recorded node's response in dB against VDD, to set beside the .ac figures of the same run."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from meas.tqmeas import MeasError, amplitude, read_columns, rejection_db  # noqa: E402

NODES = ("out", "vd", "vmid", "op", "on", "nb", "pg", "nin")

try:
    d = read_columns(Path(os.environ["SIGNOFF_DIR"]) / "psr_tran.txt", 1 + len(NODES))
    t, vdd = d[:, 0], d[:, 1]
    node = {name: d[:, 2 + i] for i, name in enumerate(NODES)}
    out = node["out"]
    for n, start in ((1, 5e-6), (2, 15e-6)):
        print(f"psr_tran_p{n}_db = {rejection_db(t, vdd, out, 100e3, start, 1):.2f}")
    print(f"psr_tran_db = {rejection_db(t, vdd, out, 100e3, 5e-6, 2):.2f}")
    print(f"out_ripple_uv = {1e6 * amplitude(t, out, 100e3, 5e-6, 2):.3f}")
    print(f"out_h2_uv = {1e6 * amplitude(t, out, 200e3, 5e-6, 2, f0=100e3):.3f}")
    means = [np.mean(np.interp(np.linspace(a, a + 10e-6, 1000, endpoint=False), t, out))
             for a in (5e-6, 15e-6)]
    print(f"out_drift_uv = {1e6 * (means[1] - means[0]):.3f}")
    for name in NODES[1:]:
        print(f"{name}_tran_db = {-rejection_db(t, vdd, node[name], 100e3, 5e-6, 2):.2f}")
    print(f"dif_tran_db = {-rejection_db(t, vdd, node['op'] - node['on'], 100e3, 5e-6, 2):.2f}")
except (MeasError, KeyError) as exc:
    sys.exit(f"psr_tran: {exc}")
