# ==============================================================================
# dc.py    Figures of the dc bench from its latch samples
# ==============================================================================

from jujac import measure

LEVELS_UA  = (-2.0, -1.5, 0.0, 1.5, 2.0)
FULL_SCALE = 2.0


def level_name(input_ua):
    sign = "minus_" if input_ua < 0 else "plus_" if input_ua > 0 else ""
    return f"mean_code_{sign}{abs(input_ua):g}ua".replace(".", "p")


def figures(codes, inputs, vdd, thermometer):
    windows = measure.level_windows(inputs)
    found = tuple(round(level, 6) for _, level in windows)
    if found != LEVELS_UA:
        raise measure.MeasurementError(f"levels {found} in the record, expected {LEVELS_UA}")
    result, inner, outer, seen = {}, [], [], []
    for start, level in windows:
        mean = measure.mean_code(codes, start)
        result[level_name(level)] = mean
        error = measure.error_pct(mean, level)
        (outer if abs(level) == FULL_SCALE else inner).append(error)
        if abs(level) == FULL_SCALE:
            seen.append(len(set(codes[start:start + measure.WINDOW_CYCLES])))
    result["code_error_pct"]        = max(inner)
    result["full_scale_error_pct"]  = max(outer)
    result["full_scale_codes_seen"] = min(seen)
    result["recovery_cycles"]       = measure.recovery_cycles(codes, inputs)
    result["bubble_cycles"]         = measure.bubble_cycles(thermometer, [start for start, _ in windows])
    return result


if __name__ == "__main__":
    measure.run_post("dc_samples.txt", figures, "dc")
