# ==============================================================================
# ramp.py    Figures of the ramp bench from its latch samples
# ==============================================================================

import os
import sys
from pathlib import Path

from jujac import measure


def figures(codes, inputs):
    starts = measure.ramp_windows(inputs)
    result = {}
    for number, start in enumerate(starts):
        result[f"window_{number}_error_pct"] = measure.window_error_pct(codes, inputs, start)
    result["error_pct"] = max(result.values())
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    rows = measure.read_columns(folder / "ramp_samples.txt", measure.CELLS + 1)
    codes, inputs = measure.cycle_samples(rows, vdd)
    for name, value in figures(codes, inputs).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, measure.MeasurementError) as error:
        print(f"ramp measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
