# ==============================================================================
# startup.py    First window after calibration, from latch samples
# ==============================================================================

import os
import sys
from pathlib import Path

from jujac import measure

HANDOVER_CYCLES = 16


def figures(codes, cal_levels, vdd):
    start = measure.release_cycle(cal_levels, vdd) + HANDOVER_CYCLES
    mean = measure.mean_code(codes, start)
    return {"first_window_code": mean, "error_pct": measure.error_pct(mean, 0.0)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    rows = measure.read_columns(folder / "startup_samples.txt", measure.CELLS + 1)
    codes, cal_levels = measure.cycle_samples(rows, vdd)
    for name, value in figures(codes, cal_levels, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, measure.MeasurementError) as error:
        print(f"startup measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
