# ==============================================================================
# agree.py    Model against transistors at three DC levels
# ==============================================================================

import os
import sys
from pathlib import Path

from jujac import measure, model_bench, spice
from jujac.spice import SimulationError

LEVELS_UA     = (-1.5, 0.0, 1.5)
RELEASE_S     = 8.7915e-6       # cal falls at the falling edge of cycle 4
FIRST_EDGE    = 5               # the model's first code is latched at this rising edge
PERIOD_S      = 1 / 512e3
INPUT_POINTS  = ((0.0, 0.0), (15.625e-6, 0.0), (31.25e-6, -1.5e-6), (296.875e-6, -1.5e-6),
                 (312.5e-6, 0.0), (578.125e-6, 0.0), (593.75e-6, 1.5e-6), (859.375e-6, 1.5e-6))


def transistors(folder, header, netlist, vdd):
    run_folder, figures = spice.run("benches/agree.sp", folder, header, netlist)
    codes, inputs, _, _ = measure.read_record(run_folder, "agree", vdd)
    windows = measure.level_windows(inputs)
    found = tuple(round(level, 6) for _, level in windows)
    if found != LEVELS_UA:
        raise SimulationError(f"levels {found} in the transistor record, expected {LEVELS_UA}")
    return codes, windows, spice.number(figures, "cpu_seconds")


def model(folder, parameters_path, cycles):
    # The model counts time from the release, as the deck's input is counted from zero
    waveform = Path(folder, "agree_input.txt")
    waveform.write_text("".join(f"{time - RELEASE_S:.9g} {current:.6g}\n"
                                for time, current in INPUT_POINTS if time >= RELEASE_S))
    codes_path = Path(folder, "agree_model_codes.txt")
    _, cpu = model_bench.run_model(parameters_path, codes_path,
                                   ["+search=0", f"+waveform={waveform}", f"+cycles={cycles}", "+seed=1"])
    codes = [int(line) for line in codes_path.read_text().split()]
    return codes, cpu


def main():
    header, netlist, folder = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        codes, windows, cpu = transistors(folder, header, netlist, vdd)
        parameters, _, cpu_fit = model_bench.fit(folder, header, netlist, vdd)
        parameters_path = folder / "model_parameters.txt"
        model_bench.write_parameters(parameters, parameters_path,
                                     f"corner {os.environ.get('SIGNOFF_CORNER', '')}, nominal devices")
        model_codes, cpu_model = model(folder, parameters_path, len(codes) - FIRST_EDGE)
        differences = []
        for start, level in windows:
            transistor_mean = measure.mean_code(codes, start)
            model_mean = sum(model_codes[start - FIRST_EDGE:start - FIRST_EDGE + measure.WINDOW_CYCLES]) \
                / measure.WINDOW_CYCLES
            name = f"{'minus_' if level < 0 else 'plus_' if level > 0 else ''}{abs(level):g}ua".replace(".", "p")
            print(f"transistor_mean_code_{name} = {transistor_mean:.5f}")
            print(f"model_mean_code_{name} = {model_mean:.5f}")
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
