# ==============================================================================
# dc.py    Figures of the dc bench from its latch record
# ==============================================================================

import sys

from jujac import measure

LEVELS_UA  = (-2.0, -1.5, 0.0, 1.5, 2.0)
FULL_SCALE = 2.0


def level_name(input_ua):
    sign = "minus_" if input_ua < 0 else "plus_" if input_ua > 0 else ""
    return f"mean_code_{sign}{abs(input_ua):g}ua".replace(".", "p")


def checked_windows(inputs):
    windows = measure.level_windows(inputs)
    found = tuple(round(level, 6) for _, level in windows)
    if found != LEVELS_UA:
        raise measure.MeasurementError(f"levels {found} in the record, expected {LEVELS_UA}")
    return windows


def window_starts(inputs, vdd):
    return [start for start, _ in checked_windows(inputs)]


def figures(codes, inputs, vdd, thermometer):
    windows = checked_windows(inputs)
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


# ------------------------------------------------------------------------------
# Summary of a run
# ------------------------------------------------------------------------------

def summary(log):
    """Mean code and error of each level, as the post script of a run printed them."""
    names = [level_name(level) for level in LEVELS_UA]
    values = measure.read_figures(log, names + ["mid_cycle_changes", "bubble_cycles"])
    lines = [f"{'Level, uA':>10} {'Mean code':>10} {'Ideal':>8} {'Error, % FS':>12}"]
    for level, name in zip(LEVELS_UA, names):
        mean = values[name]
        lines.append(f"{level:>10.2f} {mean:>10.5f} {measure.ideal_code(level):>8.4f} "
                     f"{measure.error_pct(mean, level):>12.3f}")
    lines.append(measure.change_counts(values))
    return "\n".join(lines)


def main(arguments):
    return measure.run_bench("dc", arguments, figures, window_starts, summary)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
