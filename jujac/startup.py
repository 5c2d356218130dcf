# ==============================================================================
# startup.py    First window after calibration, from latch samples
# ==============================================================================

from jujac import measure

HANDOVER_CYCLES = 16


def figures(codes, cal_levels, vdd, thermometer):
    start = measure.release_cycle(cal_levels, vdd) + HANDOVER_CYCLES
    mean = measure.mean_code(codes, start)
    return {
        "first_window_code": mean,
        "error_pct":         measure.error_pct(mean, 0.0),
        "bubble_cycles":     measure.bubble_cycles(thermometer, [start]),
    }


if __name__ == "__main__":
    measure.run_post("startup_samples.txt", figures, "startup")
