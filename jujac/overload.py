# ==============================================================================
# overload.py    Recovery after overload, and its record
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

from jujac import measure

OVERLOAD_UA      = 3.5
PRESET_CYCLES    = 40          # zero input before the overload
SWING_FROM_CYCLE = 8           # first cycle of the normal swing, after cal is released
SWING_MARGIN     = 1.25
FINAL_CYCLES     = 64          # end of the record that also sets the normal swing
RECOVERY_WINDOW  = 16          # cycles of the recovery mean code
AIM_PCT          = 1.0
AIM_CYCLES       = 32          # recovery the record is judged against
GENERATOR        = "python3 -m jujac.overload record"
STATES           = ("v1", "v2")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_states(path):
    """v1 and v2 of each sample, 8 samples a cycle from time zero."""
    return [values for _, values in measure.read_columns(path, 2)]


def return_cycle(inputs, tolerance=1e-6):
    """First cycle at zero after the input was last driven beyond full scale."""
    driven = [index for index, level in enumerate(inputs) if abs(level) > OVERLOAD_UA - 0.1]
    if not driven or max(inputs) < OVERLOAD_UA - 0.1 or min(inputs) > -(OVERLOAD_UA - 0.1):
        raise measure.MeasurementError(f"the record is not driven to +{OVERLOAD_UA} and -{OVERLOAD_UA} uA")
    for index in range(driven[-1] + 1, len(inputs)):
        if abs(inputs[index]) <= tolerance:
            return index
    raise measure.MeasurementError("the input never returns to zero")


def window_error_pct(codes, start, length):
    return abs(measure.mean_code(codes, start, length) - measure.ideal_code(0.0)) / measure.CELLS * 100


def code_recovery(codes, start, length=RECOVERY_WINDOW):
    """Cycles after start until every later window of length cycles lies within the aim."""
    last = len(codes) - length
    if last < start:
        raise measure.MeasurementError("the record ends before one window after the overload")
    recovered = None
    for offset in range(last - start, -1, -1):
        if window_error_pct(codes, start + offset, length) > AIM_PCT:
            break
        recovered = offset
    if recovered is None:
        raise measure.MeasurementError("the mean code is not back within the aim when the record ends")
    return recovered


def state_recovery(states, start, cycles):
    """Normal swing of each state, its peak, and cycles after start until it stays inside the swing.

    The normal swing is the largest magnitude at zero input before the overload
    and over the last cycles of the record, with a margin, since one short stretch
    at zero input does not show the whole of the idle pattern's swing.
    """
    per_cycle = measure.SAMPLES_A_CYCLE
    quiet = (states[SWING_FROM_CYCLE * per_cycle:PRESET_CYCLES * per_cycle]
             + states[(cycles - FINAL_CYCLES) * per_cycle:cycles * per_cycle])
    normal = [SWING_MARGIN * max(abs(sample[k]) for sample in quiet) for k in range(len(STATES))]
    peak = [max(abs(sample[k]) for sample in states[PRESET_CYCLES * per_cycle:]) for k in range(len(STATES))]
    recovery = []
    for k in range(len(STATES)):
        outside = [index for index, sample in enumerate(states[:cycles * per_cycle]) if abs(sample[k]) > normal[k]]
        last = max(outside, default=-1) // per_cycle + 1
        recovery.append(max(last - start, 0))
    return normal, peak, recovery


def figures(codes, inputs, states, thermometer):
    start = return_cycle(inputs)
    if len(codes) - start < measure.WINDOW_CYCLES + AIM_CYCLES:
        raise measure.MeasurementError(f"the record holds {len(codes) - start} cycles after the overload, "
                                       f"{measure.WINDOW_CYCLES + AIM_CYCLES} needed")
    code_cycles = code_recovery(codes, start)
    normal, peak, state_cycles = state_recovery(states, start, len(codes))
    final = len(codes) - measure.WINDOW_CYCLES
    result = {"return_cycle": start, "code_recovery_cycles": code_cycles}
    for k, name in enumerate(STATES):
        result[f"{name}_normal_swing_mv"] = 1000 * normal[k]
        result[f"{name}_overload_peak_mv"] = 1000 * peak[k]
        result[f"{name}_recovery_cycles"] = state_cycles[k]
    result["recovery_cycles"] = max([code_cycles] + state_cycles)
    result["final_window_start_cycles"] = final - start
    result["final_window_error_pct"] = window_error_pct(codes, final, measure.WINDOW_CYCLES)
    result["bubble_cycles"] = measure.bubble_cycles(thermometer, [final])
    return result, final


def post():
    """Figures of one run of the overload bench, printed for signoff."""
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        codes, inputs, flags, changes = measure.read_record(folder, "overload", vdd)
        states = read_states(folder / "overload_states.txt")
        result, window = figures(codes, inputs, states, flags)
        result.update(measure.change_figures(changes, [window], len(codes)))
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
    except (OSError, ValueError, measure.MeasurementError) as error:
        print(f"overload measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

CONDITIONS = re.compile(r"^\* run at (.+)$")
SEED       = re.compile(r"^\.option seed=(\d+)", re.M)
NAMES      = ["return_cycle", "code_recovery_cycles", "v1_normal_swing_mv", "v1_overload_peak_mv",
              "v1_recovery_cycles", "v2_normal_swing_mv", "v2_overload_peak_mv", "v2_recovery_cycles",
              "recovery_cycles", "final_window_start_cycles", "final_window_error_pct", "bubble_cycles",
              "mid_cycle_changes"]


def run_facts(point):
    facts = {"folder": point}
    try:
        facts["figures"] = measure.read_figures(point / "post.log", NAMES)
        facts["cpu"] = measure.read_figures(point / "run.log", ["cpu_seconds"])["cpu_seconds"]
        deck = (point / "run.sp").read_text()
        conditions = [match.group(1) for line in deck.splitlines()[:3] if (match := CONDITIONS.match(line))]
        facts["conditions"] = conditions[0] if conditions else "not named"
        seed = SEED.search(deck)
        facts["seed"] = seed.group(1) if seed else "none"
    except OSError as error:
        facts["failure"] = f"cannot read {error.filename}: {error.strerror}"
    except measure.MeasurementError as error:
        facts["failure"] = str(error)
    return facts


def record(folder, corner, sample, why):
    """Text of doc/overload.md from the run of make overload, and whether it met its aims."""
    folder = Path(os.path.relpath(folder)) if Path(folder).resolve().is_relative_to(Path.cwd()) else Path(folder)
    point = folder / "spec" / "overload" / f"{corner}_sample_{sample}"
    facts = run_facts(point)
    text = ["# JUJAC overload recovery", "",
            f"This file is generated by `make overload` ({GENERATOR}) from the run in {point}. "
            "Rerun `make overload` to change it.", "",
            "## 1. Run", "",
            f"The whole modulator at mid-scale trim is held at zero input for {PRESET_CYCLES} cycles, driven at "
            f"+{OVERLOAD_UA} uA and then -{OVERLOAD_UA} uA for 100 us each, and returned to zero. The run is "
            f"mismatch sample {sample} at {corner}, {why}. The deck places the blocks in the order of the integ "
            "bench, so a seed draws the same mismatch for bias_gen and both integrators in both decks. The run is "
            "listed in the following table.", "",
            "| Corner | Sample | Seed | Conditions | CPU |", "|---|---|---|---|---|"]
    failures = []
    if "failure" in facts:
        text.append(f"| {corner} | {sample} | | no record | |")
        failures.append(f"The run gave no record: {facts['failure']}")
    else:
        text.append(f"| {corner} | {sample} | {facts['seed']} | {facts['conditions']} | {facts['cpu']:.0f} s |")
        values = facts["figures"]
        text += ["", "## 2. Recovery", "",
                 f"Recovery is counted from the first cycle at zero input (cycle {values['return_cycle']:g}). The "
                 f"code has recovered when every later {RECOVERY_WINDOW}-cycle mean code lies within {AIM_PCT:g}% of "
                 f"full scale of ideal, and each integrator state when it stays inside its normal swing, "
                 f"{SWING_MARGIN:g} times its largest magnitude at zero input over cycles {SWING_FROM_CYCLE} to "
                 f"{PRESET_CYCLES} and over the last {FINAL_CYCLES} cycles of the record. The last "
                 f"{measure.WINDOW_CYCLES} cycles of the record, which start "
                 f"{values['final_window_start_cycles']:g} cycles after the return, give the 128-cycle mean code. "
                 "The figures are listed in the following table.", "",
                 "| Figure | Value |", "|---|---|",
                 f"| Code recovery | {values['code_recovery_cycles']:g} cycles |",
                 f"| v1 (integ1) normal swing, peak in overload | {values['v1_normal_swing_mv']:.1f} mV, "
                 f"{values['v1_overload_peak_mv']:.1f} mV |",
                 f"| v1 recovery | {values['v1_recovery_cycles']:g} cycles |",
                 f"| v2 (integ2) normal swing, peak in overload | {values['v2_normal_swing_mv']:.1f} mV, "
                 f"{values['v2_overload_peak_mv']:.1f} mV |",
                 f"| v2 recovery | {values['v2_recovery_cycles']:g} cycles |",
                 f"| Recovery, the later of the three | {values['recovery_cycles']:g} cycles |",
                 f"| Last 128-cycle mean code, error | {values['final_window_error_pct']:.3f} % FS |",
                 f"| Non-thermometer cycles, mid-cycle latch changes in that window | "
                 f"{values['bubble_cycles']:g}, {values['mid_cycle_changes']:g} |"]
        if values["final_window_error_pct"] > AIM_PCT:
            failures.append(f"The last 128-cycle mean code is {values['final_window_error_pct']:.3f}% of full "
                            f"scale off, above {AIM_PCT:g}%")
        if values["recovery_cycles"] > AIM_CYCLES:
            failures.append(f"Recovery took {values['recovery_cycles']:g} cycles, more than {AIM_CYCLES}")
        if values["bubble_cycles"] > 0:
            failures.append(f"{values['bubble_cycles']:g} cycles after recovery hold codes that are not "
                            "thermometer codes")
    text += ["", "## 3. Failures", ""]
    text += [f"- {failure}" for failure in failures] or [f"The modulator recovered within {AIM_CYCLES} cycles."]
    return "\n".join(text) + "\n", not failures


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m jujac.overload")
    parser.add_argument("action", nargs="?", choices=("post", "record"), default="post")
    parser.add_argument("folder", nargs="?", help="record: the --out folder of the overload runs")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--sample", type=int, default=1)
    parser.add_argument("--why", default="the sample of the worst leak pole")
    parser.add_argument("--output", help="record: the file to write")
    options = parser.parse_args(arguments)

    if options.action == "post":
        return post()
    if not options.folder or not options.output:
        parser.error("record needs the run folder and --output")
    text, met = record(options.folder, options.corner, options.sample, options.why)
    Path(options.output).write_text(text)
    print(f"{options.output} written, {'every aim met' if met else 'with failures, listed in its section 3'}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
