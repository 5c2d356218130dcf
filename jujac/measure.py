# ==============================================================================
# measure.py    Mean codes and windows from latch output records
# ==============================================================================

import bisect
import math
import os
import re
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
PERIOD_S        = 1953.125e-9
READ_LEAD_S     = 2e-9          # before the clock source starts to rise
EDGE_FRACTION   = 0.2
LATCH_NAMES     = tuple(f"v(q{cell})" for cell in range(CELLS))
FIGURE          = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def parse_line(path, number, words, count):
    """Finite numbers of one data line, which must hold count of them."""
    if len(words) != count:
        raise MeasurementError(f"{path}:{number}: {len(words)} columns, expected {count}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasurementError(f"{path}:{number}: not a number") from None
    if not all(map(math.isfinite, values)):
        raise MeasurementError(f"{path}:{number}: value not finite")
    return values


def read_columns(path, count):
    """Value columns of an ngspice wrdata file holding count vectors."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            values = parse_line(path, number, words, 2 * count)
            rows.append((values[0], values[1::2]))
    if not rows:
        raise MeasurementError(f"{path}: no samples")
    return rows


def read_latch(path):
    """Times and q0 to q6 of a wrdata file written with wr_singlescale and wr_vecnames."""
    times, levels = [], []
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(header) != ("time",) + LATCH_NAMES:
            raise MeasurementError(f"{path}: header {' '.join(header) or 'missing'}, expected time and q0 to q6")
        for number, line in enumerate(handle, 2):
            words = line.split()
            if not words:
                continue
            values = parse_line(path, number, words, 1 + CELLS)
            if times and values[0] < times[-1]:
                raise MeasurementError(f"{path}:{number}: time runs backwards")
            times.append(values[0])
            levels.append(values[1:])
    if len(times) < 2:
        raise MeasurementError(f"{path}: fewer than two timepoints")
    return times, levels


def level_at(times, levels, time):
    """Latch outputs at one time, interpolated between the timepoints either side."""
    if not times[0] <= time <= times[-1]:
        raise MeasurementError(f"no latch output at {time * 1e6:.4f} us, the record holds "
                               f"{times[0] * 1e6:.4f} to {times[-1] * 1e6:.4f} us")
    after = min(max(bisect.bisect_left(times, time), 1), len(times) - 1)
    before = after - 1
    span = times[after] - times[before]
    weight = (time - times[before]) / span if span > 0 else 1.0
    return [low + weight * (high - low) for low, high in zip(levels[before], levels[after])]


def cycle_inputs(rows):
    """Monitor or control line of each clock cycle, read half a period after its rising edge."""
    return [rows[index][1][0] for index in range(SAMPLES_A_CYCLE // 2, len(rows), SAMPLES_A_CYCLE)]


def cycle_codes(times, levels, cycles, vdd):
    """Code of each cycle and whether it is a thermometer code, read at the end of the cycle.

    Each cycle is read just before the next rising edge, as a register clocked by
    that edge reads it, so cycle k holds the code latched at its own rising edge.
    A cycle whose latch outputs are not all logic levels has the code None, which
    fails any window that holds it, and the flag None.
    """
    codes, flags = [], []
    for cycle in range(cycles):
        bits = level_at(times, levels, (cycle + 1) * PERIOD_S - READ_LEAD_S)
        if all(bit <= 0.1 * vdd or bit >= 0.9 * vdd for bit in bits):
            high = [bit > vdd / 2 for bit in bits]
            codes.append(sum(high))
            flags.append(is_thermometer(high))
        else:
            codes.append(None)
            flags.append(None)
    return codes, flags


def latch_changes(times, levels, vdd):
    """Time of every crossing of half the supply by any latch output, interpolated."""
    half, changes = vdd / 2, []
    for cell in range(CELLS):
        previous = levels[0][cell]
        for index in range(1, len(times)):
            present = levels[index][cell]
            if (previous > half) != (present > half):
                weight = (half - previous) / (present - previous)
                changes.append(times[index - 1] + weight * (times[index] - times[index - 1]))
            previous = present
    return sorted(changes)


def change_phases(changes, starts, length=WINDOW_CYCLES):
    """Phase in the period of each latch output change inside the windows."""
    phases = []
    for start in starts:
        if start < 0:
            raise MeasurementError(f"window {start} to {start + length} starts before the record")
        low, high = start * PERIOD_S, (start + length) * PERIOD_S
        for time in changes[bisect.bisect_left(changes, low):bisect.bisect_left(changes, high)]:
            phases.append(time / PERIOD_S - math.floor(time / PERIOD_S))
    return phases


def change_figures(changes, starts, cycles, length=WINDOW_CYCLES):
    """Changes in the windows that fall outside the first fifth of a period after an edge."""
    for start in starts:
        if start < 0 or start + length > cycles:
            raise MeasurementError(f"window {start} to {start + length} lies outside {cycles} cycles")
    phases = change_phases(changes, starts, length)
    return {
        "mid_cycle_changes":    sum(phase > EDGE_FRACTION for phase in phases),
        "window_changes":       len(phases),
        "largest_change_phase": max(phases, default=0.0),
    }


def is_thermometer(levels):
    """True when the high latches are q0 up to some qk, as the rising thresholds give."""
    return all(first or not second for first, second in zip(levels, levels[1:]))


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

def read_record(folder, bench, vdd):
    """Codes, thermometer flags and latch changes of a run, with the line sampled each cycle."""
    rows = read_columns(Path(folder) / f"{bench}_samples.txt", 1)
    times, levels = read_latch(Path(folder) / f"{bench}_latch.txt")

    # Drop a last cycle cut short by the end of the run, which no edge closes
    inputs = cycle_inputs(rows)[:int((times[-1] + READ_LEAD_S) / PERIOD_S + 1e-6)]
    codes, flags = cycle_codes(times, levels, len(inputs), vdd)
    return codes, inputs, flags, latch_changes(times, levels, vdd)


def read_figures(path, names):
    """Named figures that a post script printed, each a number, or fail."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if match := FIGURE.match(line):
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise MeasurementError(f"{path}: no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise MeasurementError(f"{path}: {name} = {found[name]} is not a number") from None
    return values


def run_post(bench, figures, windows):
    """Read a bench's records from its run folder and print its figures, or fail."""
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        codes, inputs, flags, changes = read_record(folder, bench, vdd)
        result = figures(codes, inputs, vdd, flags)
        result.update(change_figures(changes, windows(inputs, vdd), len(codes)))
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
    except (OSError, ValueError, MeasurementError) as error:
        print(f"{bench} measurement failed: {error}", file=sys.stderr)
        sys.exit(1)


def run_bench(bench, arguments, figures, window_starts, summary):
    """Post script of a bench, or with summary POST_LOG the table of a run it printed."""
    if arguments[:1] == ["summary"] and len(arguments) == 2:
        try:
            print(summary(arguments[1]))
        except (OSError, MeasurementError) as error:
            print(f"{bench} summary failed: {error}", file=sys.stderr)
            return 1
        return 0
    if arguments:
        print(f"usage: python3 -m jujac.{bench} [summary POST_LOG]", file=sys.stderr)
        return 2
    run_post(bench, figures, window_starts)
    return 0


def change_counts(values):
    return f"mid_cycle_changes = {values['mid_cycle_changes']:g}, bubble_cycles = {values['bubble_cycles']:g}"
