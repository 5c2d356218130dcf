# ==============================================================================
# measure.py    Mean codes and windows from sampled latch outputs
# ==============================================================================

import math
import os
import sys
from pathlib import Path

UNIT_CURRENT_UA = 0.42
CELLS           = 7
SAMPLES_A_CYCLE = 8
SETTLE_CYCLES   = 8
WINDOW_CYCLES   = 128
STEP_UA         = 1.0
RECOVERY_CYCLES = 16
RECOVERY_CODE   = 0.25


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_columns(path, count):
    """Value columns of an ngspice wrdata file holding count vectors."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * count:
                raise MeasurementError(f"{path}:{number}: {len(words)} columns, expected {2 * count}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number") from None
            if not all(map(math.isfinite, values)):
                raise MeasurementError(f"{path}:{number}: value not finite")
            rows.append((values[0], values[1::2]))
    if not rows:
        raise MeasurementError(f"{path}: no samples")
    return rows


def cycle_samples(rows, vdd):
    """Code and input of each clock cycle, read half a period after its rising edge.

    A cycle whose latch outputs are not all logic levels has the code None, which
    fails any window that holds it.
    """
    codes, inputs = [], []
    for index in range(SAMPLES_A_CYCLE // 2, len(rows), SAMPLES_A_CYCLE):
        bits, monitor = rows[index][1][:CELLS], rows[index][1][CELLS]
        decided = all(bit <= 0.1 * vdd or bit >= 0.9 * vdd for bit in bits)
        codes.append(sum(bit > vdd / 2 for bit in bits) if decided else None)
        inputs.append(monitor)
    return codes, inputs


def is_thermometer(levels):
    """True when the high latches are q0 up to some qk, as the rising thresholds give."""
    return all(first or not second for first, second in zip(levels, levels[1:]))


def thermometer_flags(rows, vdd):
    """For each cycle, whether its latch outputs form a thermometer code, or None if undecided."""
    flags = []
    for index in range(SAMPLES_A_CYCLE // 2, len(rows), SAMPLES_A_CYCLE):
        bits = rows[index][1][:CELLS]
        if all(bit <= 0.1 * vdd or bit >= 0.9 * vdd for bit in bits):
            flags.append(is_thermometer([bit > vdd / 2 for bit in bits]))
        else:
            flags.append(None)
    return flags


def bubble_cycles(flags, starts, length=WINDOW_CYCLES):
    """Cycles inside the windows whose code is not a thermometer code."""
    count = 0
    for start in starts:
        if start < 0 or start + length > len(flags):
            raise MeasurementError(f"window {start} to {start + length} lies outside {len(flags)} cycles")
        count += sum(flag is False for flag in flags[start:start + length])
    return count


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def ideal_code(input_ua):
    return (CELLS / 2) + input_ua / (2 * UNIT_CURRENT_UA)


def error_pct(mean, input_ua):
    return abs(mean - ideal_code(input_ua)) / CELLS * 100


def level_windows(inputs, tolerance=1e-6):
    """(start, input) of the last WINDOW_CYCLES of every level held long enough to settle."""
    windows, start = [], 0
    for index in range(1, len(inputs) + 1):
        if index == len(inputs) or abs(inputs[index] - inputs[start]) > tolerance:
            if index - start >= SETTLE_CYCLES + WINDOW_CYCLES:
                windows.append((index - WINDOW_CYCLES, inputs[start]))
            start = index
    return windows


def mean_code(codes, start, length=WINDOW_CYCLES):
    if start < 0 or start + length > len(codes):
        raise MeasurementError(f"window {start} to {start + length} lies outside {len(codes)} cycles")
    window = codes[start:start + length]
    if None in window:
        raise MeasurementError(f"cycle {start + window.index(None)} has a latch output that is not a logic level")
    return sum(window) / length


def recovery_cycles(codes, inputs):
    """Cycles after the first abrupt step until a 16-cycle mean is within 0.25 code of ideal."""
    steps = [index for index in range(1, len(inputs)) if abs(inputs[index] - inputs[index - 1]) > STEP_UA]
    if not steps:
        raise MeasurementError("no abrupt step in the record")
    step = steps[0]
    for offset in range(0, len(codes) - step - RECOVERY_CYCLES + 1):
        if abs(mean_code(codes, step + offset, RECOVERY_CYCLES) - ideal_code(inputs[step])) <= RECOVERY_CODE:
            return offset
    raise MeasurementError("the loop did not recover before the record ended")


def ramp_windows(inputs, count=4, tolerance=1e-6):
    """Starts of count consecutive windows that follow the last settled level before the ramp."""
    start = None
    for index in range(SETTLE_CYCLES, len(inputs)):
        held = inputs[index - SETTLE_CYCLES:index]
        if max(held) - min(held) <= tolerance and abs(inputs[index] - held[-1]) > tolerance:
            start = index
    if start is None:
        raise MeasurementError("no ramp after a settled level in the record")
    if start + count * WINDOW_CYCLES > len(inputs):
        raise MeasurementError(f"the ramp holds {len(inputs) - start} cycles, {count * WINDOW_CYCLES} needed")
    return [start + window * WINDOW_CYCLES for window in range(count)]


def window_error_pct(codes, inputs, start):
    """Mean code of a window against the mean of the ideal codes over it."""
    ideal = sum(ideal_code(level) for level in inputs[start:start + WINDOW_CYCLES]) / WINDOW_CYCLES
    return abs(mean_code(codes, start) - ideal) / CELLS * 100


def release_cycle(levels, vdd):
    """First cycle at which a control line sampled each cycle has fallen from high."""
    for index in range(1, len(levels)):
        if levels[index - 1] > vdd / 2 >= levels[index]:
            return index
    raise MeasurementError("the control line never falls")


# ------------------------------------------------------------------------------
# Post scripts
# ------------------------------------------------------------------------------

def run_post(samples_name, figures, bench):
    """Read a bench's samples from its run folder and print its figures, or fail."""
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        rows = read_columns(folder / samples_name, CELLS + 1)
        codes, inputs = cycle_samples(rows, vdd)
        flags = thermometer_flags(rows, vdd)
        for name, value in figures(codes, inputs, vdd, flags).items():
            print(f"{name} = {value:.6g}")
    except (OSError, ValueError, MeasurementError) as error:
        print(f"{bench} measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
