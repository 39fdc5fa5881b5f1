"""THD of OUT over the second 10 kHz period, harmonics 2 to 9, from benches/thd.sp."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from meas.tqmeas import MeasError, read_columns, thd_db  # noqa: E402

try:
    d = read_columns(Path(os.environ["SIGNOFF_DIR"]) / "thd.txt", 1)
    print(f"thd_db = {thd_db(d[:, 0], d[:, 1], 10e3, 100e-6, 1):.3f}")
except (MeasError, KeyError) as exc:
    sys.exit(f"thd: {exc}")
