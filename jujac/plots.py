# ==============================================================================
# plots.py    Datasheet plots from a sign-off run folder
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy

from jujac import datasheet, dc, measure, spectrum

RUN_FOLDER   = Path("build/signoff/jujac")
OUTPUT       = Path("build/doc")
MODEL_CODES  = "model_codes.txt"
SNDR_FIGURE  = "model.sndr_db"
RESIDUAL_MAX = 0.3

WIDTH_INCHES  = 6
HEIGHT_INCHES = 4
DOTS_AN_INCH  = 100

LEVEL    = re.compile(r"^(mean_code_\w+) = (\S+)$")
CURRENT  = re.compile(r"^unit_current_(before|after)_(\d+) = (\S+)$")
FREQUENCY = re.compile(r"^signal_frequency_hz = (\S+)$")


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def point_folder(where):
    """Run folder name of a values.csv place: 'ss_cold sample 2' is ss_cold_sample_2."""
    return re.sub(r"[ =]", "_", where.strip())


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def read_levels(path):
    """(input in uA, mean code) of each DC level a dc run printed."""
    names = {dc.level_name(level): level for level in dc.LEVELS_UA}
    levels = {}
    for line in read_text(path).splitlines():
        if match := LEVEL.match(line.strip()):
            name, text = match.groups()
            if name not in names:
                raise PlotError(f"{path}: {name} is no level of the dc bench")
            try:
                levels[names[name]] = float(text)
            except ValueError:
                raise PlotError(f"{path}: {name} = {text} is not a number") from None
    if sorted(levels) != sorted(dc.LEVELS_UA):
        raise PlotError(f"{path}: levels {sorted(levels)}, expected {list(dc.LEVELS_UA)}")
    return sorted(levels.items())


def read_unit_currents(path):
    """Unit currents in nA before and after trim, cell by cell."""
    found = {"before": {}, "after": {}}
    for line in read_text(path).splitlines():
        if match := CURRENT.match(line.strip()):
            phase, cell, text = match.groups()
            try:
                found[phase][int(cell)] = float(text)
            except ValueError:
                raise PlotError(f"{path}: unit current {phase} trim of cell {cell} reads {text!r}") from None
    cells = list(range(measure.CELLS))
    for phase, currents in found.items():
        if sorted(currents) != cells:
            raise PlotError(f"{path}: unit currents {phase} trim for cells {sorted(currents)}, expected 0 to {cells[-1]}")
    return [found["before"][cell] for cell in cells], [found["after"][cell] for cell in cells]


def error_from_mean_pct(currents):
    mean = sum(currents) / len(currents)
    return [100 * (current - mean) / mean for current in currents]


def run_values(folder, config):
    return datasheet.read_values(Path(folder) / "spec" / "values.csv", config)


def rows_of(config, bench):
    return [row for row in config.rows if row.bench == bench]


def netlist_at(values, rows, where):
    """What produced a bench's figures at one place of the run."""
    for row in rows:
        for value in values.get(row.name, []):
            if value.where == where:
                return value.netlist
    raise PlotError(f"values.csv holds no figure of {rows[0].bench if rows else 'the bench'} at {where}")


def signal_frequency(log):
    for line in read_text(log).splitlines():
        if match := FREQUENCY.match(line.strip()):
            return float(match.group(1))
    raise PlotError(f"{log} prints no signal_frequency_hz, and none was given")


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def new_figure(panels=1):
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(panels, 1, figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DOTS_AN_INCH,
                                   sharex=True, squeeze=True, height_ratios=[2] + [1] * (panels - 1))
    return pyplot, figure, axes


def save(pyplot, figure, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    part = output.with_name(output.name + ".part")
    figure.tight_layout()
    figure.savefig(part, dpi=DOTS_AN_INCH, format="png")
    pyplot.close(figure)
    part.replace(output)
    return output


def spectrum_plot(record, frequency, title, output, clock=spectrum.CLOCK_HZ, band=spectrum.BAND_HZ):
    reading = spectrum.read_spectrum(record, clock, band, frequency=frequency)
    found = spectrum.spectrum(record, clock)
    level = found.dbfs()
    pyplot, figure, axes = new_figure()
    axes.semilogx(found.frequencies[1:], level[1:], linewidth=0.5, color="tab:blue")
    axes.axvline(band, color="tab:red", linewidth=0.8, linestyle="--", label=f"band edge {band / 1e3:g} kHz")
    axes.set_xlim(found.frequencies[1], clock / 2)
    axes.set_ylim(max(-200, numpy.floor(numpy.min(level[1:]) / 20) * 20), 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power in each bin (dBFS)")
    axes.set_title(title, fontsize=9)
    signal_dbfs = 10 * numpy.log10(reading.signal_power / spectrum.FULL_SCALE_POWER)
    axes.text(0.02, 0.80, f"signal {signal_dbfs:.1f} dBFS over its 13 bins\n"
              f"SNDR {reading.sndr_db:.1f} dB, SFDR {reading.sfdr_db:.1f} dB\n"
              f"{found.length} cycles, 7-term Blackman-Harris", transform=axes.transAxes, fontsize=8,
              verticalalignment="top")
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(True, which="major", linewidth=0.3)
    return save(pyplot, figure, output)


def mean_code_plot(series, title, output):
    """series: (label, [(input uA, mean code)]), with the error from ideal below."""
    pyplot, figure, (codes, errors) = new_figure(panels=2)
    inputs = numpy.linspace(min(dc.LEVELS_UA), max(dc.LEVELS_UA), 2)
    codes.plot(inputs, [measure.ideal_code(level) for level in inputs], color="gray", linewidth=0.8, label="ideal")
    for label, levels in series:
        shown = codes.plot([level for level, _ in levels], [code for _, code in levels], marker="o", markersize=4,
                           linestyle="none", label=label)
        errors.plot([level for level, _ in levels], [100 * (code - measure.ideal_code(level)) / measure.CELLS
                                                     for level, code in levels],
                    marker="o", markersize=4, linestyle="-", linewidth=0.5, color=shown[0].get_color())
    codes.set_ylabel("128-cycle mean code")
    codes.set_ylim(0, measure.CELLS)
    codes.set_title(title, fontsize=9)
    codes.legend(loc="upper left", fontsize=8)
    errors.axhline(0, color="gray", linewidth=0.8)
    errors.set_xlabel("DC input (uA)")
    errors.set_ylabel("Error (% FS)")
    for axes in (codes, errors):
        axes.grid(True, linewidth=0.3)
    return save(pyplot, figure, output)


def unit_current_plot(runs, title, output):
    """runs: (label, before, after) with the seven unit currents in nA."""
    pyplot, figure, axes = new_figure()
    cells = numpy.arange(measure.CELLS)
    offsets = numpy.linspace(-0.25, 0.25, len(runs)) if len(runs) > 1 else [0.0]
    for offset, (label, before, after) in zip(offsets, runs):
        axes.plot(cells + offset, error_from_mean_pct(before), marker="o", markersize=3, linestyle="none",
                  markerfacecolor="none", color="gray")
        axes.plot(cells + offset, error_from_mean_pct(after), marker="o", markersize=3, linestyle="none",
                  color="tab:blue")
    axes.plot([], [], marker="o", linestyle="none", markerfacecolor="none", color="gray", label="before trim")
    axes.plot([], [], marker="o", linestyle="none", color="tab:blue", label="after trim")
    for limit in (-RESIDUAL_MAX, RESIDUAL_MAX):
        axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axes.plot([], [], color="tab:red", linewidth=0.8, linestyle="--", label="limit after trim")
    axes.set_xticks(cells)
    axes.set_xlabel("Unit cell")
    axes.set_ylabel("Error from the cells' mean (%)")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(True, linewidth=0.3)
    return save(pyplot, figure, output)


# ------------------------------------------------------------------------------
# Plots of a run folder
# ------------------------------------------------------------------------------

def model_spectrum(folder, config, run, output, frequency=None):
    values = run_values(folder, config)
    rows = [row for row in config.rows if row.figure == SNDR_FIGURE and not row.stretch]
    found = [value for row in rows for value in values.get(row.name, [])]
    if not found:
        raise PlotError(f"the run in {folder} has no SNDR figure of the model")
    worst = datasheet.extremes(found)[0]
    point = Path(folder) / "spec" / "model" / point_folder(worst.where)
    if frequency is None:
        frequency = signal_frequency(point / "command.log")
    try:
        record = spectrum.read_codes(point / MODEL_CODES)
    except OSError as error:
        raise PlotError(f"cannot read {point / MODEL_CODES}: {error.strerror}") from None
    title = f"Model output spectrum at {worst.where}, the worst SNDR, model\n{run}"
    return spectrum_plot(record, frequency, title, Path(output) / "model_spectrum.png")


def mean_code(folder, config, run, output):
    values = run_values(folder, config)
    rows = rows_of(config, "dc")
    by_folder = {point_folder(value.where): value.where for row in rows for value in values.get(row.name, [])}
    logs = sorted((Path(folder) / "spec" / "dc").glob("*/post.log"))
    if not logs:
        raise PlotError(f"the run in {folder} has no dc post.log")
    series, netlists = [], set()
    for log in logs:
        where = by_folder.get(log.parent.name)
        if where is None:
            raise PlotError(f"{log} has no figure in values.csv")
        netlists.add(netlist_at(values, rows, where))
        series.append((where, read_levels(log)))
    title = f"Mean code against DC input, transistors, {' and '.join(sorted(netlists))}\n{run}"
    return mean_code_plot(series, title, Path(output) / "mean_code.png")


def unit_currents(folder, config, run, output):
    values = run_values(folder, config)
    rows = rows_of(config, "cal")
    by_folder = {point_folder(value.where): value.where for row in rows for value in values.get(row.name, [])}
    logs = sorted((Path(folder) / "spec" / "cal").glob("*/run.log"))
    if not logs:
        raise PlotError(f"the run in {folder} has no cal run.log")
    runs, netlists, corners = [], set(), []
    for log in logs:
        where = by_folder.get(log.parent.name)
        if where is None:
            raise PlotError(f"{log} has no figure in values.csv")
        netlists.add(netlist_at(values, rows, where))
        corners += [datasheet.corner_of(where)] * (datasheet.corner_of(where) not in corners)
        runs.append((where, *read_unit_currents(log)))
    title = (f"Unit currents before and after trim, {len(runs)} runs at {', '.join(corners)}, "
             f"{' and '.join(sorted(netlists))}\n{run}")
    return unit_current_plot(runs, title, Path(output) / "unit_currents.png")


PLOTS = {"spectrum": model_spectrum, "mean-code": mean_code, "unit-currents": unit_currents}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m jujac.plots", description="Datasheet plots from a run folder")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("folder", nargs="?", default=str(RUN_FOLDER), help="the run's folder, holding spec/")
    parser.add_argument("--run", required=True, help="the run, as a phrase for the title")
    parser.add_argument("--config", default=str(datasheet.CONFIG))
    parser.add_argument("--output", default=str(OUTPUT), help="folder of the plots")
    parser.add_argument("--frequency", type=float, help="the model's signal frequency in Hz")
    options = parser.parse_args(arguments)
    try:
        config = datasheet.read_config(options.config)
        extra = {"frequency": options.frequency} if options.plot == "spectrum" else {}
        written = PLOTS[options.plot](options.folder, config, options.run, options.output, **extra)
    except (PlotError, datasheet.DatasheetError, spectrum.SpectrumError, OSError) as error:
        print(f"{options.plot} plot failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
