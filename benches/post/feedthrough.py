"""OUT's tone at the X frequency against 1 V full scale, from benches/feedthrough.sp."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from meas.tqmeas import MeasError, amplitude, read_columns  # noqa: E402

try:
    d = read_columns(Path(os.environ["SIGNOFF_DIR"]) / "feedthrough.txt", 1)
    a = amplitude(d[:, 0], d[:, 1], 10e3, 10e-6, 1)
    if a <= 0:
        raise MeasError("no tone at all: not a simulated output")
    print(f"xft_mv = {a * 1e3:.4f}")
    print(f"xft_db = {20 * math.log10(a / 1.0):.3f}")
except (MeasError, KeyError) as exc:
    sys.exit(f"feedthrough: {exc}")
