# ==============================================================================
# agree.py    Model against transistors at three DC levels
# ==============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jujac import measure, model_bench, spice
from jujac.spice import SimulationError

LEVELS_UA     = (-1.5, 0.0, 1.5)
RELEASE_S     = 8.7915e-6       # cal falls at the falling edge of cycle 4
FIRST_EDGE    = 5               # the model's first code is latched at this rising edge
PERIOD_S      = 1 / 512e3
RAMP_START_S  = 15.625e-6
LEVEL_S       = 31.25e-6
STOP_S        = 296.875e-6


def level_name(level):
    sign = "minus_" if level < 0 else "plus_" if level > 0 else ""
    return f"{sign}{abs(level):g}ua".replace(".", "p")


def input_points(level):
    current = level * 1e-6
    return ((0.0, 0.0), (RAMP_START_S, 0.0), (LEVEL_S, current), (STOP_S, current))


# ------------------------------------------------------------------------------
# Transistors and model
# ------------------------------------------------------------------------------

def transistors(folder, header, netlist, vdd, level):
    run_folder, figures = spice.run("benches/agree.sp", folder, header, netlist,
                                    parameters={"input_ua": level}, name=f"agree_{level_name(level)}")
    codes, inputs, _, _ = measure.read_record(run_folder, "agree", vdd)
    windows = measure.level_windows(inputs)
    found = tuple(round(held, 6) for _, held in windows)
    if found != (level,):
        raise SimulationError(f"levels {found} in the transistor record of {level:g} uA")
    return codes, windows[0][0], spice.number(figures, "cpu_seconds")


def model(folder, parameters_path, cycles, level):
    # The model counts time from the release, as the deck's input is counted from zero
    name = level_name(level)
    waveform = Path(folder, f"agree_input_{name}.txt")
    waveform.write_text("".join(f"{time - RELEASE_S:.9g} {current:.6g}\n"
                                for time, current in input_points(level) if time >= RELEASE_S))
    codes_path = Path(folder, f"agree_model_codes_{name}.txt")
    _, cpu = model_bench.run_model(parameters_path, codes_path,
                                   ["+search=0", f"+waveform={waveform}", f"+cycles={cycles}", "+seed=1"])
    codes = [int(line) for line in codes_path.read_text().split()]
    return codes, cpu


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    header, netlist, folder = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        # Three levels and the fit side by side, each ngspice run on one thread
        with ThreadPoolExecutor(len(LEVELS_UA) + 1) as pool:
            runs = [pool.submit(transistors, folder, header, netlist, vdd, level) for level in LEVELS_UA]
            fitted = pool.submit(model_bench.fit, folder, header, netlist, vdd)
        records = [run.result() for run in runs]
        parameters, _, cpu_fit = fitted.result()
        cpu = sum(record[2] for record in records)

        parameters_path = folder / "model_parameters.txt"
        model_bench.write_parameters(parameters, parameters_path,
                                     f"corner {os.environ.get('SIGNOFF_CORNER', '')}, nominal devices")
        differences, cpu_model = [], 0.0
        for level, (codes, start, _) in zip(LEVELS_UA, records):
            model_codes, used = model(folder, parameters_path, len(codes) - FIRST_EDGE, level)
            cpu_model += used
            transistor_mean = measure.mean_code(codes, start)
            model_mean = sum(model_codes[start - FIRST_EDGE:start - FIRST_EDGE + measure.WINDOW_CYCLES]) \
                / measure.WINDOW_CYCLES
            print(f"transistor_mean_code_{level_name(level)} = {transistor_mean:.5f}")
            print(f"model_mean_code_{level_name(level)} = {model_mean:.5f}")
            differences.append(abs(transistor_mean - model_mean) / measure.CELLS * 100)
    except (SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"agree bench: {error}")
        print("code_diff_pct = failed")
        return 1

    print("source = transistors against the model fitted to block simulations of this corner")
    print(f"code_diff_pct = {max(differences):.4f}")
    print(f"cpu_seconds = {cpu + cpu_fit + cpu_model:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
