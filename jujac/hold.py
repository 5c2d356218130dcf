# ==============================================================================
# hold.py    Held levels of the hold bench and their record
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

from jujac import measure

LEVELS_UA       = (0.0, 1.5, 0.0, -1.5, 0.7, -0.9, 0.0)
WINDOWS         = 3
RAMP_CYCLES     = 8
AIM_PCT         = 0.5
CORNERS         = ("tt", "ss_cold", "ff_hot")
PERIOD_US       = measure.PERIOD_S * 1e6
GENERATOR       = "python3 -m jujac.hold record"


def level_name(level):
    sign = "minus_" if level < 0 else "plus_" if level > 0 else ""
    return f"{sign}{abs(level):g}ua".replace(".", "p")


def window_name(previous, level, window):
    return f"level_{level_name(level)}_from_{level_name(previous)}_window_{window}"


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def level_points(levels=LEVELS_UA, windows=WINDOWS):
    """(time in us, input in uA) corners of the input: each level ramped 8 cycles, then held."""
    held = RAMP_CYCLES + measure.SETTLE_CYCLES + windows * measure.WINDOW_CYCLES
    time, points = RAMP_CYCLES * PERIOD_US, [(0.0, levels[0])]
    for previous, level in zip(levels, levels[1:]):
        points += [(time, previous), (time + RAMP_CYCLES * PERIOD_US, level)]
        time += held * PERIOD_US
    points.append((time, levels[-1]))
    return points


def stop_us(levels=LEVELS_UA, windows=WINDOWS):
    return level_points(levels, windows)[-1][0]


def pwl_lines(name, node, points, scale, unit):
    words = [f"{time:.10g}u {scale(level):.10g}{unit}" for time, level in points]
    lines = [f"{name:<10} {node:<8} {'0':<6} pwl({' '.join(words[:2])}"]
    for start in range(2, len(words), 4):
        lines.append("+ " + " ".join(words[start:start + 4]))
    lines[-1] += ")"
    return lines


def source_lines(levels=LEVELS_UA, windows=WINDOWS):
    """Photodiode and monitor sources of the deck, the monitor at 1 V a uA."""
    points = level_points(levels, windows)
    return (pwl_lines("ipd_p", "inp", points, lambda level: 1 + level / 2, "u")
            + pwl_lines("ipd_n", "inn", points, lambda level: 1 - level / 2, "u")
            + pwl_lines("vmonitor", "monitor", points, lambda level: level, ""))


def shortened_deck(text, levels, windows):
    """The hold deck with other levels and windows, for a short check of the bench."""
    groups, name = {}, None
    for line in source_lines(levels, windows):
        name = name if line.startswith("+") else line.split()[0]
        groups.setdefault(name, []).append(line)
    out, skipping = [], False
    for line in text.splitlines():
        word = line.split()[0] if line.split() else ""
        if word in groups:
            skipping = True
            out += groups.pop(word)
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        out.append(line)
    if groups:
        raise measure.MeasurementError(f"the hold deck has no {', '.join(groups)} source")
    text = "\n".join(out) + "\n"
    text, count = re.subn(r"^tran 244.140625n \S+ 0 50n$", f"tran 244.140625n {stop_us(levels, windows):g}u 0 50n",
                          text, flags=re.M)
    if count != 1:
        raise measure.MeasurementError("the hold deck has no single tran line bounded at 50 ns")
    return text


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def held_windows(inputs, levels=LEVELS_UA, windows=WINDOWS, tolerance=1e-6):
    """(previous level, level, window starts) of every level held long enough, checked against levels."""
    runs, start = [], 0
    for index in range(1, len(inputs) + 1):
        if index == len(inputs) or abs(inputs[index] - inputs[start]) > tolerance:
            if index - start >= measure.SETTLE_CYCLES:
                runs.append((start, index, inputs[start]))
            start = index
    found, result = [round(level, 6) for _, _, level in runs], []
    if found != list(levels):
        raise measure.MeasurementError(f"levels {found} in the record, expected {list(levels)}")
    length = windows * measure.WINDOW_CYCLES
    for (_, _, previous), (start, stop, level) in zip(runs, runs[1:]):
        if stop - start < measure.SETTLE_CYCLES + length:
            raise measure.MeasurementError(f"level {level:g} uA held {stop - start} cycles, "
                                           f"{measure.SETTLE_CYCLES + length} needed")
        result.append((round(previous, 6), round(level, 6),
                       [stop - length + window * measure.WINDOW_CYCLES for window in range(windows)]))
    return result


def figures(codes, inputs, vdd, thermometer, levels=LEVELS_UA, windows=WINDOWS):
    result, errors, starts = {}, [], []
    for previous, level, level_starts in held_windows(inputs, levels, windows):
        for window, start in enumerate(level_starts):
            mean = measure.mean_code(codes, start)
            name = window_name(previous, level, window)
            result[f"{name}_mean_code"] = mean
            result[f"{name}_error_pct"] = measure.error_pct(mean, level)
            errors.append(result[f"{name}_error_pct"])
        starts += level_starts
    result["error_pct"] = max(errors)
    result["bubble_cycles"] = measure.bubble_cycles(thermometer, starts)
    return result


def window_starts(inputs, vdd, levels=LEVELS_UA, windows=WINDOWS):
    return [start for _, _, starts in held_windows(inputs, levels, windows) for start in starts]


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

CONDITIONS = re.compile(r"^\* run at (.+)$")
CELL_NOTE  = re.compile(r"^\* ([a-z_0-9]+)(?:, (.+))?$")


def run_facts(point, levels=LEVELS_UA, windows=WINDOWS):
    """Figures, conditions, netlist source and CPU of one run folder, or the reason it has none."""
    names = [f"{window_name(previous, level, window)}_{kind}"
             for previous, level in zip(levels, levels[1:]) for window in range(windows)
             for kind in ("mean_code", "error_pct")]
    names += ["error_pct", "mid_cycle_changes", "largest_change_phase", "bubble_cycles"]
    facts = {"folder": point}
    try:
        facts["figures"] = measure.read_figures(point / "post.log", names)
        facts["cpu"] = measure.read_figures(point / "run.log", ["cpu_seconds"])["cpu_seconds"]
        conditions = [match.group(1) for line in (point / "run.sp").read_text().splitlines()[:3]
                      if (match := CONDITIONS.match(line))]
        if not conditions:
            raise measure.MeasurementError(f"{point / 'run.sp'} names no corner")
        facts["conditions"] = conditions[0]
        facts["netlist"] = netlist_source(point / "cells.spice")
    except OSError as error:
        facts["failure"] = f"cannot read {error.filename}: {error.strerror}"
    except measure.MeasurementError as error:
        facts["failure"] = str(error)
    return facts


def netlist_source(path):
    """What each block of a run was simulated from, as signoff noted it in the run's cells."""
    lines = Path(path).read_text().splitlines()
    notes = {}
    for line, following in zip(lines, lines[1:]):
        if following.startswith(".subckt") and (match := CELL_NOTE.match(line)):
            notes[match.group(1)] = match.group(2) or "schematic"
    if not notes:
        raise measure.MeasurementError(f"{path} names no cells")
    drawn = [f"{cell} {how}" for cell, how in notes.items() if how != "schematic"]
    schematic = [cell for cell, how in notes.items() if how == "schematic"]
    return f"schematic blocks ({', '.join(schematic)}) with {' and '.join(drawn) or 'no drawn block'}"


def record(folder, levels=LEVELS_UA, windows=WINDOWS, corners=CORNERS):
    """Text of doc/hold.md from the runs of make hold, and whether every run met its aims."""
    folder = Path(os.path.relpath(folder)) if Path(folder).resolve().is_relative_to(Path.cwd()) else Path(folder)
    runs = {corner: run_facts(folder / "spec" / "hold" / corner, levels, windows) for corner in corners}
    failures = []
    text = ["# JUJAC held levels", "",
            f"This file is generated by `make hold` ({GENERATOR}) from the runs in {folder}. "
            "Rerun `make hold` to change it.", "",
            "## 1. Runs", "",
            "The runs of the hold bench, the whole modulator at mid-scale trim, are listed in the following table.", "",
            "| Corner | Conditions | Folder | Netlist | CPU |", "|---|---|---|---|---|"]
    for corner, facts in runs.items():
        if "failure" in facts:
            text.append(f"| {corner} | no record | {facts['folder']} | | |")
            failures.append(f"The {corner} run gave no record: {facts['failure']}")
        else:
            text.append(f"| {corner} | {facts['conditions']} | {facts['folder']} | {facts['netlist']} | "
                        f"{facts['cpu']:.0f} s |")

    text += ["", "## 2. Windows", "",
             f"Each level is reached by an 8-cycle ramp, settled {measure.SETTLE_CYCLES} cycles and held for "
             f"{windows} successive windows of {measure.WINDOW_CYCLES} cycles, each code read at the end of its "
             "cycle. "
             f"The error of each window's mean code from ideal, in % of full scale against the aim of "
             f"{AIM_PCT}%, is listed in the following table.", "",
             "| Level, uA | From, uA | Window | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    for previous, level in zip(levels, levels[1:]):
        for window in range(windows):
            name = f"{window_name(previous, level, window)}_error_pct"
            cells = []
            for corner, facts in runs.items():
                if "failure" in facts:
                    cells.append("not run")
                    continue
                error = facts["figures"][name]
                cells.append(f"{error:.3f}" + ("" if error <= AIM_PCT else " (missed)"))
                if error > AIM_PCT:
                    failures.append(f"At {corner}, window {window} of {level:g} uA from {previous:g} uA "
                                    f"is {error:.3f}% of full scale off, above the aim of {AIM_PCT}%")
            text.append(f"| {level:g} | {previous:g} | {window} | " + " | ".join(cells) + " |")

    text += ["", "## 3. Latch changes", "",
             "The latch output changes inside the windows that fall outside the first fifth of a period after "
             "a rising clock edge, the largest phase of any change inside the windows, and the cycles whose "
             "code is not a thermometer code are listed in the following table.", "",
             "| Corner | Worst error, % FS | Mid-cycle changes | Largest phase | Non-thermometer cycles |",
             "|---|---|---|---|---|"]
    for corner, facts in runs.items():
        if "failure" in facts:
            text.append(f"| {corner} | not run | not run | not run | not run |")
            continue
        values = facts["figures"]
        text.append(f"| {corner} | {values['error_pct']:.3f} | {values['mid_cycle_changes']:g} | "
                    f"{values['largest_change_phase']:.3f} | {values['bubble_cycles']:g} |")
        if values["mid_cycle_changes"] > 0:
            changes = values["mid_cycle_changes"]
            failures.append(f"At {corner}, {changes:g} latch output {'change falls' if changes == 1 else 'changes fall'} between "
                            f"clock edges, the latest at {values['largest_change_phase']:.3f} of the period")
        if values["bubble_cycles"] > 0:
            cycles = values["bubble_cycles"]
            failures.append(f"At {corner}, {cycles:g} {'cycle holds a code' if cycles == 1 else 'cycles hold codes'} "
                            f"that {'is' if cycles == 1 else 'are'} not {'a thermometer code' if cycles == 1 else 'thermometer codes'}")

    text += ["", "## 4. Failures", ""]
    text += [f"- {failure}" for failure in failures] or ["Every window met the aim at every corner, with no "
                                                         "latch change between clock edges."]
    return "\n".join(text) + "\n", not failures


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def level_list(text):
    return tuple(float(word) for word in text.split(","))


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m jujac.hold")
    parser.add_argument("action", nargs="?", choices=("post", "deck", "record"), default="post")
    parser.add_argument("folder", nargs="?", help="record: the --out folder of the hold runs")
    parser.add_argument("--levels", type=level_list, default=LEVELS_UA, help="first level, then each held level")
    parser.add_argument("--windows", type=int, default=WINDOWS)
    parser.add_argument("--output", help="record: the file to write")
    options = parser.parse_args(arguments)

    if options.action == "post":
        measure.run_post("hold",
                         lambda codes, inputs, vdd, flags: figures(codes, inputs, vdd, flags, options.levels,
                                                                   options.windows),
                         lambda inputs, vdd: window_starts(inputs, vdd, options.levels, options.windows))
        return 0
    if options.action == "deck":
        sys.stdout.write(shortened_deck(sys.stdin.read(), options.levels, options.windows))
        return 0
    if not options.folder or not options.output:
        parser.error("record needs the run folder and --output")
    text, met = record(options.folder, options.levels, options.windows)
    Path(options.output).write_text(text)
    print(f"{options.output} written, {'every aim met' if met else 'with failures, listed in its section 4'}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
