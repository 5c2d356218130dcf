# ==============================================================================
# latch.py    Flash output changes in the latch bench's race case
# ==============================================================================

import os
import sys
from pathlib import Path

from jujac import measure

PERIOD_S       = 1953.125e-9
FIRST_EDGE_S   = 100e-9 + 2.5e-9
RACE_UP_S      = 100e-9 + 3 * PERIOD_S + 300e-9
RACE_DOWN_S    = 100e-9 + 6 * PERIOD_S + 300e-9
OUTPUTS        = 14
CHANGING       = (2, 3, 4, 5)
EARLY_FRACTION = 0.2


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(rows, column, level, after):
    """Times at which one column crosses level after a given time, interpolated."""
    times = []
    for (time_a, values_a), (time_b, values_b) in zip(rows, rows[1:]):
        if time_b <= after:
            continue
        first, second = values_a[column] - level, values_b[column] - level
        if (first < 0) != (second < 0):
            times.append(time_a + (time_b - time_a) * first / (first - second))
    return times


def phase(time):
    """Fraction of the period since the last rising clock edge."""
    return ((time - FIRST_EDGE_S) / PERIOD_S) % 1.0


def edge_index(time):
    return int((time - FIRST_EDGE_S) // PERIOD_S)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(rows, vdd):
    changes = [crossings(rows, column, vdd / 2, RACE_UP_S) for column in range(OUTPUTS)]
    late = sum(phase(time) >= EARLY_FRACTION for times in changes for time in times)
    latest = max((phase(time) for times in changes for time in times), default=0.0)

    # q and qb of each changing latch move once at each of the two following edges
    expected = {edge_index(RACE_UP_S) + 1, edge_index(RACE_DOWN_S) + 1}
    placed = True
    skew = 0.0
    for cell in range(OUTPUTS // 2):
        q_times, qb_times = changes[cell], changes[cell + OUTPUTS // 2]
        if cell in CHANGING:
            placed &= {edge_index(time) for time in q_times} == expected and len(q_times) == 2
            placed &= {edge_index(time) for time in qb_times} == expected and len(qb_times) == 2
            if len(q_times) == len(qb_times):
                skew = max([skew] + [abs(a - b) for a, b in zip(q_times, qb_times)])
        else:
            placed &= not q_times and not qb_times

    return {
        "race_changes":       sum(len(times) for times in changes),
        "race_late_changes":  late,
        "race_latest_phase":  latest,
        "race_q_qb_skew_ns":  skew * 1e9,
        "race_hold":          int(placed and late == 0),
    }


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        rows = measure.read_columns(folder / "race_samples.txt", OUTPUTS)
        for name, value in figures(rows, vdd).items():
            print(f"{name} = {value:.6g}")
    except (OSError, ValueError, measure.MeasurementError) as error:
        print(f"latch measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
