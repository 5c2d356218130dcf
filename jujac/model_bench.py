# ==============================================================================
# model_bench.py    Model parameters from block simulations, then the model
# ==============================================================================

import math
import subprocess
import sys
import time
from pathlib import Path

import numpy

from jujac import spice
from jujac.spice import SimulationError

ROOT        = spice.ROOT
MODEL       = ROOT / "build" / "model" / "jujac_model"
CELLS       = 7
CODES       = 32
MID_CODE    = 16
CLOCK_HZ    = 512e3
HOLD        = 5e-6           # staircase hold a level
EDGE        = 0.2e-6         # staircase edge
LEVELS_1    = numpy.round(numpy.arange(-0.30, 0.30001, 0.025), 4)
LEVELS_2    = numpy.round(numpy.arange(-0.50, 0.50001, 0.04), 4)
LIMIT_DRIFT = 0.5            # of Iu, holding current that marks an integrator's limit
UNIT        = 420e-9
LEAK_POLE_HZ = (0.0, 1600.0)  # range of the integrator rows, as the model's check_parameters


# ------------------------------------------------------------------------------
# Loop blocks
# ------------------------------------------------------------------------------

def staircase(levels, start, total):
    """PWL text that holds 0 until start, steps through levels and returns."""
    points = [(0.0, 0.0), (start, 0.0)]
    time_now = start
    for level in levels:
        points.append((time_now + EDGE, level))
        time_now += HOLD
        points.append((time_now, level))
    points.append((time_now + EDGE, 0.0))
    points.append((total, 0.0))
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def reading_times(levels, start):
    return [start + (index + 1) * HOLD - 0.1e-6 for index in range(len(levels))]


def crossing(x, y):
    """x where the piecewise-linear y(x) first changes sign."""
    for index in range(len(x) - 1):
        if y[index] == 0:
            return x[index]
        if y[index] * y[index + 1] < 0:
            return x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index])
    raise SimulationError("a detector does not trip inside the staircase")


def admittances(figures):
    """Each integrator's capacitance and leak from its admittance at 100 Hz."""
    omega = 2 * math.pi * 100
    parameters = {
        "integ1_capacitance_f": spice.number(figures, "admittance1_imag") / omega,
        "integ1_conductance_s": spice.number(figures, "admittance1_real"),
        "integ2_capacitance_f": spice.number(figures, "admittance2_imag") / omega,
        "integ2_conductance_s": spice.number(figures, "admittance2_real"),
    }
    for name in ("integ1_capacitance_f", "integ2_capacitance_f"):
        if parameters[name] <= 0:
            raise SimulationError(f"{name} is not positive")
    return parameters


def leak_pole_hz(parameters, integrator):
    return parameters[f"{integrator}_conductance_s"] / (2 * math.pi * parameters[f"{integrator}_capacitance_f"])


def check_leak_poles(parameters):
    """Refuse a fitted leak pole outside the integrator rows' range, as the model does."""
    low, high = LEAK_POLE_HZ
    for integrator in ("integ1", "integ2"):
        pole = leak_pole_hz(parameters, integrator)
        if not low <= pole <= high:
            raise SimulationError(f"{integrator}'s fitted leak pole of {pole:.1f} Hz lies outside "
                                  f"{low:.0f} to {high:.0f} Hz")


def loop_blocks(folder, header, netlist):
    start_2 = (len(LEVELS_1) + 1) * HOLD
    end     = start_2 + (len(LEVELS_2) + 1) * HOLD
    fields = {
        "staircase1":    staircase(LEVELS_1, 0.5e-6, end),
        "staircase2":    staircase(LEVELS_2, start_2, end),
        "staircase_end": f"{end:.9g}",
    }
    run_folder, figures = spice.run("benches/model/loop.sp", folder, header, netlist)
    stair_folder, stair_figures = spice.run("benches/model/staircase.sp", folder, header,
                                            netlist, fields=fields)
    cpu = spice.number(figures, "cpu_seconds") + spice.number(stair_figures, "cpu_seconds")

    for name in ("integ1_op_mv", "integ2_op_mv"):
        if abs(spice.number(figures, name)) > 5:
            raise SimulationError(f"{name} above 5 mV: the operating point is railed")

    parameters = admittances(figures)

    # Staircase readings: time, then pairs of columns
    rows  = numpy.array(spice.columns(stair_folder / "staircase.txt"))
    times = rows[:, 0]

    def read(column, at):
        return numpy.interp(at, times, rows[:, 2 * column + 1])

    at_1 = reading_times(LEVELS_1, 0.5e-6)
    at_2 = reading_times(LEVELS_2, start_2)

    # The model's states rise with the input: v1 = v(inn) - v(inp), forced as -vforce1
    state_1  = -LEVELS_1
    order_1  = numpy.argsort(state_1)
    hold_1   = -read(0, at_1)
    coupling = read(1, at_1)

    # integ2's sign is the one that makes its input rise with v1
    slope = numpy.polyfit(state_1[numpy.abs(state_1) <= 0.05], coupling[numpy.abs(state_1) <= 0.05], 1)[0]
    sign_2 = 1.0 if slope > 0 else -1.0
    state_2 = sign_2 * LEVELS_2
    order_2 = numpy.argsort(state_2)
    hold_2  = sign_2 * read(1, at_2)

    parameters["coupling_v"] = state_1[order_1]
    parameters["coupling_a"] = sign_2 * coupling[order_1]

    # The net follower current of each detector changes sign at its trip point
    thresholds_1, thresholds_2 = [], []
    for k in range(CELLS):
        net_1 = read(2 + 2 * k, at_1) - read(3 + 2 * k, at_1)
        net_2 = read(2 + 2 * k, at_2) - read(3 + 2 * k, at_2)
        thresholds_1.append(crossing(state_1[order_1], net_1[order_1]))
        thresholds_2.append(crossing(state_2[order_2], net_2[order_2]))
    thresholds_1 = numpy.array(thresholds_1)
    thresholds_2 = numpy.array(thresholds_2)

    # y = v1 + r v2, so r is the ratio of the outer thresholds in the two sweeps
    outer = [0, 1, 2, 4, 5, 6]
    ratio = numpy.sum(thresholds_1[outer] * thresholds_2[outer]) / numpy.sum(thresholds_2[outer] ** 2)
    parameters["state_ratio"] = ratio

    # The model counts cells from the lowest threshold up, and each detector
    # drives its own cell, so the cells follow their detectors' order
    order = numpy.argsort(thresholds_1)
    parameters["threshold_v"] = thresholds_1[order]

    # An integrator ends where holding its state takes more than half a unit current
    def limit(states, holding, fallback):
        centre = holding[numpy.argmin(numpy.abs(states))]
        inside = numpy.abs(holding - centre) <= LIMIT_DRIFT * UNIT
        bounds = [abs(s) for s, ok in zip(states, inside) if not ok]
        return min(bounds) if bounds else fallback

    parameters["integ1_limit_v"] = limit(state_1, hold_1, max(abs(state_1)))
    parameters["integ2_limit_v"] = limit(state_2, hold_2, max(abs(state_2)))

    # Noise: S(f) = white + flicker / f, fitted from 1 Hz to 2 kHz
    spectrum = numpy.array(spice.columns(run_folder / "noise_spectrum.txt"))
    frequency, density = spectrum[:, 0], spectrum[:, 1] ** 2
    band = (frequency >= 1) & (frequency <= 2e3)
    design = numpy.vstack([numpy.ones(band.sum()), 1 / frequency[band]]).T
    weights = 1 / density[band]
    fit, *_ = numpy.linalg.lstsq(design * weights[:, None], density[band] * weights, rcond=None)
    white, flicker = max(fit[0], 0.0), max(fit[1], 0.0)

    # Scale the fitted shape so its power over the band is the spectrum's own
    measured = numpy.sum(numpy.diff(frequency[band]) * (density[band][1:] + density[band][:-1]) / 2)
    shape = white * (2e3 - 1) + flicker * math.log(2e3)
    if shape <= 0:
        raise SimulationError("the input noise spectrum fits no white or flicker part")
    parameters["noise_white_a2hz"] = white * measured / shape
    parameters["noise_flicker_a2"] = flicker * measured / shape

    report = {
        "noise_total_pa":  spice.number(figures, "noise_total_pa"),
        "input_level_v":   spice.number(figures, "input_level_v"),
        "thresholds_2":    thresholds_2,
        "cell_order":      order,
    }
    return parameters, report, cpu


# ------------------------------------------------------------------------------
# Copier, array and delay
# ------------------------------------------------------------------------------

def copier(folder, header, netlist, reference, half_supply):
    fields = {"reference": f"{reference:.6e}", "reference_up": f"{1.01 * reference:.6e}",
              "half_supply": f"{half_supply:.4f}"}
    _, figures = spice.run("benches/model/copier.sp", folder, header, netlist, fields=fields)

    # A decision's noise is the stored gate's sampled noise through the copier's
    # transconductance and the copier's own current noise over the sense cycles
    stored = spice.number(figures, "held_noise_v") * spice.number(figures, "held_transconductance_s")
    sensed = spice.number(figures, "sense_noise_a")
    parameters = {
        "copier_offset_a": spice.number(figures, "copier_offset_a"),
        "copier_noise_a":  math.hypot(stored, sensed),
    }
    report = {"bus_level_v": spice.number(figures, "bus_level_v"),
              "copier_store_noise_a": stored, "copier_sense_noise_a": sensed}
    return parameters, report, spice.number(figures, "cpu_seconds")


def array(folder, header, netlist, input_level, bus_level):
    _, figures = spice.run("benches/model/array.sp", folder, header, netlist,
                           parameters={"input_level": f"{input_level:.5f}",
                                       "bus_level": f"{bus_level:.5f}"})
    tables, worst, offsets, ratios = [], 0.0, [], []
    for k in range(CELLS):
        readings = [spice.number(figures, f"cell_{k}", index) for index in range(7)]
        base, bits, top = readings[0], [reading - readings[0] for reading in readings[1:6]], readings[6]
        table = [base + sum(bits[j] for j in range(5) if code >> j & 1) for code in range(CODES)]
        worst = max(worst, abs(table[CODES - 1] - top) / top)

        # A cell that shares unequally between its two sides adds a constant
        # offset; the model takes the symmetric part as its unit current
        offset = (table[MID_CODE] - spice.number(figures, f"cell_outn_{k}")) / 2
        offsets.append(offset)
        tables.append([value - offset for value in table])
        ratios.append(tables[-1][MID_CODE] / spice.number(figures, f"bus_{k}"))

    # Superposition holds because an idle bit dumps its current to vdd
    if worst > 5e-5:
        raise SimulationError(f"code 31 differs from the bits' sum by {100 * worst:.4f}% of the cell")

    # The search compares bus currents, so the reference is taken into the
    # model's current at the cells' mean ratio of the two
    reference = spice.number(figures, "bus_7") * sum(ratios) / CELLS
    report = {"superposition_error_pct": 100 * worst,
              "share_offset_pct": 100 * max(abs(offset) for offset in offsets) / UNIT,
              "bus_ratio_spread_pct": 100 * (max(ratios) - min(ratios))}
    return tables, reference, report, spice.number(figures, "cpu_seconds")


def delay(folder, header, netlist, input_level, half_supply):
    _, figures = spice.run("benches/model/delay.sp", folder, header, netlist,
                           parameters={"input_level": f"{input_level:.5f}"},
                           fields={"half_supply": f"{half_supply:.4f}"})
    value = spice.number(figures, "delay_s")
    if not 0 < value < 0.5 / CLOCK_HZ:
        raise SimulationError(f"loop delay {value} s outside half a period")
    return value, spice.number(figures, "cpu_seconds")


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def fit(folder, header, netlist, supply):
    """Every model parameter of one corner and sample, and the CPU it took."""
    half_supply = supply / 2
    loop, loop_report, cpu_loop = loop_blocks(folder, header, netlist)

    # The input and the DAC are differences of two sinks, so a unit of them
    # moves v1 half as far as the test source across inp and inn does, and the
    # noise referred to that source doubles
    loop["integ1_capacitance_f"] *= 2
    loop["integ1_conductance_s"] *= 2
    loop["noise_white_a2hz"]     *= 4
    loop["noise_flicker_a2"]     *= 4

    # The copier stores a unit current here, and its bus level is where the
    # array's reference cell is read
    copier_parameters, copier_report, cpu_copier = copier(folder, header, netlist, UNIT, half_supply)
    tables, reference, array_report, cpu_array = array(folder, header, netlist,
                                                       loop_report["input_level_v"],
                                                       copier_report["bus_level_v"])
    loop_delay, cpu_delay = delay(folder, header, netlist, loop_report["input_level_v"], half_supply)

    parameters = {"clock_hz": CLOCK_HZ}
    parameters.update(loop)
    parameters["delay_s"] = loop_delay
    parameters["reference_a"] = reference
    parameters.update(copier_parameters)
    for model_cell, cell in enumerate(loop_report["cell_order"]):
        parameters[f"cell_{model_cell}_a"] = tables[cell]

    report = {}
    report.update(loop_report)
    report.update(copier_report)
    report.update(array_report)
    return parameters, report, cpu_loop + cpu_copier + cpu_array + cpu_delay


def write_parameters(parameters, path, source):
    lines = ["# " + "=" * 78,
             f"# {Path(path).name}    Model parameters, generated by jujac/model_bench.py",
             "# " + "=" * 78,
             f"# {source}", ""]
    for name, value in parameters.items():
        values = value if isinstance(value, (list, tuple, numpy.ndarray)) else [value]
        lines.append(f"{name:<22} " + " ".join(f"{float(v):.9g}" for v in values))
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def run_model(parameters_path, codes_path, arguments):
    """Runs the model binary; returns its printed lines and its CPU seconds."""
    if not MODEL.exists():
        raise SimulationError(f"{MODEL} is not built: run make model-build")
    command = [str(MODEL), f"+parameters={parameters_path}", f"+codes={codes_path}"] + arguments
    before = time.process_time(), _children_cpu()
    result = subprocess.run(command, capture_output=True, text=True)
    cpu = _children_cpu() - before[1]
    if result.returncode != 0:
        raise SimulationError(f"model failed: {result.stdout[-2000:]} {result.stderr[-500:]}")
    lines = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ", 1)
            lines[key.strip()] = value.strip()
    return lines, cpu


def _children_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Spectrum runs
# ------------------------------------------------------------------------------

AMPLITUDES  = (2.0e-6, 1.78e-6, 1.41e-6, 1.0e-6, 0.5e-6)
RECORD      = 2 ** 16
TARGET_HZ   = 300.0


def sweep(parameters_path, folder, mode, seed):
    """Peak SNDR over the amplitudes, with the SFDR and codes of that point."""
    from jujac import spectrum

    frequency = spectrum.coherent_frequency(TARGET_HZ, RECORD)
    points, lines, cpu = [], None, 0.0
    for amplitude in AMPLITUDES:
        codes = Path(folder, f"codes_{mode[0].lstrip('+').split('=')[0]}_{amplitude:.3g}.txt")
        printed, used = run_model(parameters_path, codes,
                                  mode + [f"+amplitude_a={amplitude:.6g}",
                                          f"+frequency_hz={frequency:.10g}",
                                          f"+cycles={RECORD}", f"+seed={seed}"])
        cpu += used
        record = spectrum.read_codes(codes)
        points.append((amplitude, spectrum.sndr_db(record, frequency=frequency, coherence=False),
                       spectrum.sfdr_db(record, frequency=frequency, coherence=False), codes))
        lines = lines or printed
    best = max(points, key=lambda point: point[1])
    return best, points, lines, frequency, cpu


def main():
    header, netlist, folder = spice.environment()
    import os
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed   = int(os.environ.get("SIGNOFF_SEED") or 1)
    supply = float(os.environ["SIGNOFF_VDD"])

    try:
        parameters, report, cpu = fit(folder, header, netlist, supply)
        # Poles of this mismatch sample, printed before the check that refuses
        # one outside the integrator rows' range
        for integrator in ("integ1", "integ2"):
            print(f"{integrator}_leak_pole_hz = {leak_pole_hz(parameters, integrator):.1f}")
        check_leak_poles(parameters)
        parameters_path = folder / "model_parameters.txt"
        write_parameters(parameters, parameters_path,
                         f"corner {corner}, mismatch seed {os.environ.get('SIGNOFF_SEED') or 'none'}")

        # Calibrated modulator: the trim search of trim_sar.sv against the cells
        best, points, lines, frequency, cpu_model = sweep(parameters_path, folder, ["+search=1"], seed)
        cpu += cpu_model

        # Worst aligned pattern at the largest residual this search leaves
        residuals = [abs(float(value)) for value in lines["residual_pct"].split()]
        largest = max(residuals) / 100
        worst, worst_points, _, _, cpu_pattern = sweep(parameters_path, folder,
                                                       [f"+residual={largest:.6g}"], seed)
        cpu += cpu_pattern
    except (SimulationError, KeyError, ValueError) as error:
        print(f"model bench: {error}")
        for name in ("sndr_db", "sfdr_db", "worst_pattern_sndr_db"):
            print(f"{name} = failed")
        return 1

    # Codes of the calibrated peak, for the datasheet's spectrum plot
    Path(folder, "model_codes.txt").write_text(Path(best[3]).read_text())

    print("model = real-number model fitted to block simulations; its noise is an estimate from .noise")
    print(f"signal_frequency_hz = {frequency:.10g}")
    for amplitude, sndr, sfdr, _ in points:
        print(f"sweep_{amplitude * 1e6:.2f}ua_sndr_db = {sndr:.2f}")
    print(f"trim_code = {lines['trim_code']}")
    print(f"residual_pct = {lines['residual_pct']}")
    print(f"largest_residual_pct = {100 * largest:.4f}")
    print(f"copier_offset_pct = {100 * parameters['copier_offset_a'] / UNIT:.4f}")
    print(f"copier_noise_pct = {100 * parameters['copier_noise_a'] / UNIT:.4f}")
    print(f"share_offset_pct = {report['share_offset_pct']:.4f}")
    print(f"bus_ratio_spread_pct = {report['bus_ratio_spread_pct']:.4f}")
    print(f"input_noise_pa = {1e12 * math.sqrt(parameters['noise_white_a2hz'] * (2e3 - 1) + parameters['noise_flicker_a2'] * math.log(2e3)):.1f}")
    print(f"delay_ns = {1e9 * parameters['delay_s']:.2f}")
    print(f"sndr_db = {best[1]:.2f}")
    print(f"sfdr_db = {best[2]:.2f}")
    print(f"worst_pattern_sndr_db = {worst[1]:.2f}")
    print(f"cpu_seconds = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
