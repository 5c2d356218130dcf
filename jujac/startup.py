# ==============================================================================
# startup.py    First window after calibration, from the latch record
# ==============================================================================

from jujac import measure

HANDOVER_CYCLES = 16


def window_starts(cal_levels, vdd):
    return [measure.release_cycle(cal_levels, vdd) + HANDOVER_CYCLES]


def figures(codes, cal_levels, vdd, thermometer):
    start, = window_starts(cal_levels, vdd)
    mean = measure.mean_code(codes, start)
    return {
        "first_window_code": mean,
        "error_pct":         measure.error_pct(mean, 0.0),
        "bubble_cycles":     measure.bubble_cycles(thermometer, [start]),
    }


if __name__ == "__main__":
    measure.run_post("startup", figures, window_starts)
