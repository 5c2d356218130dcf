# ==============================================================================
# ramp.py    Figures of the ramp bench from its latch samples
# ==============================================================================

from jujac import measure


def figures(codes, inputs, vdd, thermometer):
    starts = measure.ramp_windows(inputs)
    result = {}
    for number, start in enumerate(starts):
        result[f"window_{number}_error_pct"] = measure.window_error_pct(codes, inputs, start)
    result["error_pct"] = max(result.values())
    result["bubble_cycles"] = measure.bubble_cycles(thermometer, starts)
    return result


if __name__ == "__main__":
    measure.run_post("ramp_samples.txt", figures, "ramp")
