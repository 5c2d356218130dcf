# ==============================================================================
# ramp.py    Figures of the ramp bench from its latch record
# ==============================================================================

import sys

from jujac import measure

WINDOWS = 4


def window_starts(inputs, vdd):
    return measure.ramp_windows(inputs, WINDOWS)


def figures(codes, inputs, vdd, thermometer):
    starts = window_starts(inputs, vdd)
    result = {}
    for number, start in enumerate(starts):
        result[f"window_{number}_error_pct"] = measure.window_error_pct(codes, inputs, start)
    result["error_pct"] = max(result.values())
    result["bubble_cycles"] = measure.bubble_cycles(thermometer, starts)
    return result


# ------------------------------------------------------------------------------
# Summary of a run
# ------------------------------------------------------------------------------

def summary(log):
    """Error of each ramp window, as the post script of a run printed them."""
    names = [f"window_{number}_error_pct" for number in range(WINDOWS)]
    values = measure.read_figures(log, names + ["mid_cycle_changes", "bubble_cycles"])
    lines = [f"{'Ramp window':>11} {'Error, % FS':>12}"]
    lines += [f"{number:>11} {values[name]:>12.3f}" for number, name in enumerate(names)]
    lines.append(measure.change_counts(values))
    return "\n".join(lines)


def main(arguments):
    return measure.run_bench("ramp", arguments, figures, window_starts, summary)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
