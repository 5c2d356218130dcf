# ==============================================================================
# datasheet.py    Datasheet of the modulator from a sign-off run
# ==============================================================================

import argparse
import csv
import math
import os
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG    = Path("signoff/jujac.toml")
VALUES    = Path("build/signoff/jujac/spec/values.csv")
PENDING   = Path("signoff/pending")
PLOTS     = Path("build/doc")
OUTPUT    = Path("build/doc/datasheet.md")
GENERATOR = "jujac/datasheet.py"

BAND_HZ      = 2e3
SNDR_FIGURE  = "model.sndr_db"
POWER_FIGURE = "power.power_uw"
HEADER       = ["row", "where", "value", "unit", "netlist"]

# signoff writes layout for a drawn block, and configured when every block of
# a models-kind bench has its configured, extracted netlist
NETLISTS = {"schematic": "schematic", "layout": "extracted", "configured": "extracted", "extracted": "extracted"}

MODEL_BENCHES = {"model", "agree"}

GROUPS = (
    ("Power and bias",              {"power", "bias"},                "The power rows and the bias start-up are listed in the following table."),
    ("Main function on transistors", {"dc", "startup", "ramp", "integ"}, "The rows of the whole modulator on transistors are listed in the following table."),
    ("Calibration",                 {"cal", "copier"},                "The feedback units before and after calibration are listed in the following table."),
    ("Quantizer",                   {"latch"},                        "The threshold detector and latch rows are listed in the following table. "
                                                                      "Each step starts 200 nA on the other side of the detector's trip. From the far "
                                                                      "end of the flash range, with every detector on the other side, the detector is "
                                                                      "slower, and the latch fired 250 ns after the step decides wrong at some corners."),
    ("Noise",                       {"noise"},                        "The noise estimate is listed in the following table."),
    ("Model",                       {"model", "agree"},               "The rows of the real-number model are listed in the following table."),
    ("Logic",                       {"logic", "flow"},                "The rows of the trim search logic are listed in the following table."),
)
OTHER_GROUP = ("Other rows", "The rows of the remaining benches are listed in the following table.")

# Each plot of jujac/plots.py names its run and source in its title; the
# layout picture is drawn from the GDS and has no title
PLOT_FILES = (
    ("model_spectrum.png",    "The output spectrum of the model at the corner of the worst SNDR is shown below.", True),
    ("mean_code.png",         "The mean code of the modulator on transistors against its DC input is shown below.", True),
    ("unit_currents.png",     "The unit currents before and after trim are shown below.", True),
    ("unit_array_layout.png", "The drawn unit array, from its GDS, is shown below.", False),
)


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name:    str
    figure:  str
    minimum: float = None
    maximum: float = None
    unit:    str = ""
    about:   str = ""
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Value:
    where:   str
    value:   float
    netlist: str


@dataclass
class Config:
    corners: list = field(default_factory=list)
    rows:    list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load_toml(path, seen=()):
    """A configuration and the files it includes, included first."""
    if path in seen:
        raise DatasheetError(f"{path} includes itself")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = data.get("include", [])
    parts = []
    for name in [included] if isinstance(included, str) else included:
        parts += load_toml(Path(name), seen + (path,))
    return parts + [data]


def read_config(path):
    config = Config()
    for data in load_toml(Path(path)):
        config.corners += data.get("corner", [])
        for entry in data.get("spec", []):
            try:
                row = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                          entry.get("unit", ""), entry.get("about", ""), bool(entry.get("stretch", False)))
            except KeyError as error:
                raise DatasheetError(f"a [[spec]] entry of {path} has no {error.args[0]}") from None
            config.rows.append(row)
    names = [row.name for row in config.rows]
    if duplicates := sorted({name for name in names if names.count(name) > 1}):
        raise DatasheetError(f"rows named twice: {', '.join(duplicates)}")
    if not config.corners:
        raise DatasheetError(f"{path} and its includes name no corner")
    return config


def read_values(path, config):
    """Values of each row, or an error on a missing file or any line that does not parse."""
    units = {row.name: row.unit for row in config.rows}
    values = {}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line must be {','.join(HEADER)}")
    for number, line in enumerate(lines[1:], 2):
        place = f"{path}:{number}"
        if len(line) != len(HEADER):
            raise DatasheetError(f"{place}: {len(line)} fields, expected {len(HEADER)}")
        name, where, text, unit, netlist = line
        if name not in units:
            raise DatasheetError(f"{place}: row {name!r} is in no [[spec]] of the configuration")
        if unit != units[name]:
            raise DatasheetError(f"{place}: row {name} in {unit!r}, the configuration says {units[name]!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{place}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        if not where.strip():
            raise DatasheetError(f"{place}: no corner given")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{place}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: value {text!r} is not finite")
        values.setdefault(name, []).append(Value(where, value, NETLISTS[netlist]))
    return values


def missing_rows(config, values):
    """Rows of the specification, stretch rows too, that the run holds no value of."""
    return [row.name for row in config.rows if not values.get(row.name)]


def read_pending(path):
    """(key, reason) of each open item, the reason as written."""
    items = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}:{number}: key {parts[0]!r} has no reason")
        items.append((parts[0], parts[1].strip()))
    return items


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def margin(row, value):
    """Distance inside the nearer limit, negative outside it."""
    distances = []
    if row.minimum is not None:
        distances.append(value - row.minimum)
    if row.maximum is not None:
        distances.append(row.maximum - value)
    return min(distances)


def worst(row, values):
    """The value nearest to or furthest beyond a limit, the first of equals, or None for a reported row."""
    if row.minimum is None and row.maximum is None:
        return None
    found = values[0]
    for candidate in values[1:]:
        if margin(row, candidate.value) < margin(row, found.value):
            found = candidate
    return found


def extremes(values):
    low, high = values[0], values[0]
    for candidate in values[1:]:
        if candidate.value < low.value:
            low = candidate
        if candidate.value > high.value:
            high = candidate
    return low, high


def tag(row, netlist=None):
    if row.bench == "model":
        return "model"
    if row.bench == "agree":
        return f"model and {netlist}" if netlist else "model and transistors"
    return netlist or ""


def number(value):
    return f"{value:.5g}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        text = f"{number(row.minimum)} to {number(row.maximum)}"
    elif row.minimum is not None:
        text = f"at least {number(row.minimum)}"
    elif row.maximum is not None:
        text = f"at most {number(row.maximum)}"
    else:
        text = "reported"
    return text + ", stretch" * row.stretch


def corner_of(where):
    return where.split()[0]


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

def cell(text):
    return str(text).replace("|", r"\|")


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell(item) for item in line) + " |" for line in lines]
    return out


def description():
    return [
        "## 1. Description",
        "",
        "JUJAC is a current-input, second-order continuous-time delta-sigma modulator on SKY130 for a wrist-worn "
        "optical heart-rate chip. It digitises a differential photocurrent of up to 2 uA at a 512 kHz clock over a "
        "2 kHz band, within 120 uW. Seven threshold detectors each switch one unit current through their latch, and "
        "those currents sum directly as the feedback DAC. The output is a code of 0 to 7 each clock cycle. The ideal "
        "mean code is 3.5 + (Ip - In) / (2 Iu), where Ip and In are the photocurrents drawn from inp and inn and Iu is "
        "the 420 nA unit current, so full scale is 7 codes. At power-up a successive-approximation search trims each "
        "unit current against a reference cell.",
        "",
    ]


def operating_conditions(config):
    supplies = [corner["vdd"] for corner in config.corners]
    temperatures = [corner["temp"] for corner in config.corners]
    lines = [
        "## 2. Operating conditions",
        "",
        f"The design covers {number(min(supplies))} to {number(max(supplies))} V and "
        f"{number(min(temperatures))} to {number(max(temperatures))} C. "
        "The corners of the specification are listed in the following table.",
        "",
    ]
    lines += table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"],
                   [[corner["name"], corner.get("process", ""), number(corner["vdd"]), number(corner["temp"]),
                     corner.get("res", "typical"), corner.get("cap", "typical")] for corner in config.corners])
    return lines + [""]


def row_line(row, values):
    found = values.get(row.name)
    if not found:
        return [row.about or row.name, limit_text(row), "not run", row.unit, "", tag(row)]
    picked = worst(row, found)
    if picked is None:
        low, high = extremes(found)
        shown = number(low.value) if low.value == high.value else f"{number(low.value)} to {number(high.value)}"
        netlists = sorted({value.netlist for value in found})
        return [row.about or row.name, limit_text(row), shown, row.unit,
                f"{len(found)} runs", tag(row, " and ".join(netlists))]
    return [row.about or row.name, limit_text(row), number(picked.value), row.unit, picked.where,
            tag(row, picked.netlist)]


def characteristics(config, values):
    lines = [
        "## 3. Characteristics",
        "",
        "Each row gives the worst value over the corners and mismatch samples of the run, the value nearest to its "
        "limit or furthest beyond it, where it was found, and what produced it. Model means the real-number model. "
        "Schematic means a bench in which at least one block is simulated from its SPICE netlist with no layout "
        "extracted. Extracted means a bench in which every block comes from its extracted layout. A reported row "
        "has no limit and gives the range of its values. A stretch row gates nothing. Whether each row is met is "
        "judged by the sign-off run itself.",
        "",
    ]
    header = ["Row", "Limit", "Worst", "Unit", "Where", "From"]
    placed = set()
    for number_in_section, (title, benches, sentence) in enumerate(GROUPS, 1):
        rows = [row for row in config.rows if row.bench in benches]
        if not rows:
            continue
        placed.update(row.name for row in rows)
        lines += [f"### 3.{number_in_section} {title}", "", sentence, ""]
        lines += table(header, [row_line(row, values) for row in rows]) + [""]
    rest = [row for row in config.rows if row.name not in placed]
    if rest:
        lines += [f"### 3.{len(GROUPS) + 1} {OTHER_GROUP[0]}", "", OTHER_GROUP[1], ""]
        lines += table(header, [row_line(row, values) for row in rest]) + [""]
    return lines


def figure_of_merit(config, values):
    lines = ["## 4. Figure of merit", ""]
    sndr_rows = [row for row in config.rows if row.figure == SNDR_FIGURE and not row.stretch]
    power_rows = [row for row in config.rows if row.figure == POWER_FIGURE and not row.stretch]
    sndr = [value for row in sndr_rows for value in values.get(row.name, [])]
    power = [value for row in power_rows for value in values.get(row.name, [])]
    if not sndr or not power:
        missing = " and ".join(word for word, found in (("SNDR", sndr), ("power", power)) if not found)
        return lines + [f"The figure of merit is not computed, because the {missing} row was not run.", ""]

    low = extremes(sndr)[0]
    corner = corner_of(low.where)
    same = [value for value in power if corner_of(value.where) == corner]
    if same:
        drawn = extremes(same)[1]
        source = f"the power of the same corner ({drawn.where})"
    else:
        drawn = extremes(power)[1]
        source = f"the worst power of the run ({drawn.where}), as the run has no power at {corner}"
    merit = low.value + 10 * math.log10(BAND_HZ / (drawn.value * 1e-6))
    lines += [
        "The figure of merit is SNDR + 10 log10(B / P), with the 2 kHz band B and the power P in watts. "
        f"It takes the worst SNDR of the run ({low.where}) and {source}. "
        "Its terms are listed in the following table.",
        "",
    ]
    lines += table(["Term", "Value", "Unit", "Where", "From"], [
        ["Peak SNDR, worst", number(low.value), "dB", low.where, tag(sndr_rows[0], low.netlist)],
        ["Power", number(drawn.value), "uW", drawn.where, drawn.netlist],
        ["Figure of merit", f"{merit:.1f}", "dB", "", "model and " + drawn.netlist],
    ])
    return lines + [""]


def plots(folder, output):
    lines = ["## 5. Plots", ""]
    missing = []
    for name, sentence, titled in PLOT_FILES:
        path = Path(folder) / name
        if not path.is_file():
            missing.append(name)
            continue
        link = os.path.relpath(path, Path(output).parent)
        sentence += " Its title names the run that made it and what produced it." * titled
        lines += [sentence, "",
                  f"![{name[:-4].replace('_', ' ')}]({link})", ""]
    if missing:
        lines += [f"These plots are not made yet: {', '.join(missing)}.", ""]
    return lines


def open_items(items):
    lines = ["## 6. Open items", ""]
    if not items:
        return lines + ["No item is open.", ""]
    lines += ["The items still open in the sign-off are listed in the following table, as written there.", ""]
    return lines + table(["Key", "Reason"], items) + [""]


def datasheet(config, values, pending, run, plot_folder=PLOTS, output=OUTPUT):
    if not run.strip():
        raise DatasheetError("the run is not named")
    lines = [
        "# JUJAC modulator datasheet",
        "",
        f"Generated by {GENERATOR} from the {run}. Do not edit it by hand.",
        "",
    ]
    lines += description()
    lines += operating_conditions(config)
    lines += [f"Every figure in the following sections comes from the {run}.", ""]
    lines += characteristics(config, values)
    lines += figure_of_merit(config, values)
    lines += plots(plot_folder, output)
    lines += open_items(pending)
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m jujac.datasheet", description="Datasheet from a sign-off run")
    parser.add_argument("values", nargs="*", default=[str(VALUES)], help="spec/values.csv of the run, or of each part of it")
    parser.add_argument("--run", required=True, help="the run, as a phrase (CI run of .ci/run, signoff run ...)")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--plots", default=str(PLOTS), help="folder of the plots")
    parser.add_argument("--output", default=str(OUTPUT))
    options = parser.parse_args(arguments)
    try:
        config = read_config(options.config)
        make_run = f"`make signoff` (signoff run {options.config})"
        values = {}
        for path in options.values:
            if not Path(path).is_file():
                raise DatasheetError(f"{path} does not exist. Make a run with {make_run}")
            for name, found in read_values(path, config).items():
                values.setdefault(name, []).extend(found)

        # Refuse a part of a run, which would list its other rows as not run
        if missing := missing_rows(config, values):
            raise DatasheetError(f"the run lacks {len(missing)} of the {len(config.rows)} rows of the specification "
                                 f"({', '.join(missing)}). Make a whole run with {make_run}")
        text = datasheet(config, values, read_pending(options.pending),
                         options.run, options.plots, options.output)
        part = Path(options.output + ".part")
        part.parent.mkdir(parents=True, exist_ok=True)
        part.write_text(text)
        part.replace(options.output)
    except (DatasheetError, OSError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
