# ==============================================================================
# crossings.py    Table of the block benches at the crossing corners
# ==============================================================================

import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/jujac_crossings.toml")
TITLE  = "JUJAC crossing corners"

CELLS          = 7
BOUND_LIMIT    = 0.05

FIGURE = re.compile(r"^(\w+)=(\S+)$")
MORE   = re.compile(r"^(.*) and (\d+) more$")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ROW    = re.compile(r"^row (\w+), ([^:]+):\s*(.*)$")
ORIGIN = re.compile(r"^Not a sign-off\. (\w+) of ")
EXIT   = re.compile(r"^signoff exit status (\d+)$")


class CrossingsError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def number(text):
    try:
        return float(text)
    except ValueError:
        raise CrossingsError(f"{text!r} is not a number") from None


def parse_value(text):
    """A printed figure, one number or a range low..high, as (low, high)."""
    parts = text.split("..")
    if len(parts) > 2:
        raise CrossingsError(f"{text!r} is neither a number nor a range")
    values = [number(part) for part in parts]
    return (min(values), max(values))


def parse_summary(payload):
    """Figures of a summary line and how many it left out, or None for a failed run."""
    more = 0
    if cut := MORE.match(payload):
        payload, more = cut.group(1), int(cut.group(2))
    items = payload.split(", ")
    pairs = [FIGURE.match(item) for item in items]
    if not any(pairs):
        return None
    if not all(pairs):
        raise CrossingsError(f"summary mixes figures and text: {payload!r}")
    return {pair.group(1): parse_value(pair.group(2)) for pair in pairs}, more


def printed_figures(folder):
    """Every figure that the run logs under one signoff sim folder printed, by name."""
    logs = sorted(Path(folder).glob("*/run.log")) + sorted(Path(folder).glob("*/post.log"))
    if len(list(Path(folder).glob("*/run.log"))) != 1:
        raise CrossingsError(f"{folder}: expected the log of one run")
    figures = {}
    for log in logs:
        for line in log.read_text().splitlines():
            if (match := PRINTED.match(line)) and match.group(1) not in figures:
                try:
                    figures[match.group(1)] = parse_value(match.group(2))
                except CrossingsError:
                    continue
    return figures


def complete(run, folder):
    """Fill the figures that a cut summary line left out from the run's own logs."""
    if not run["figures"] or not run["more"]:
        return run
    found = {name: value for name, value in printed_figures(folder).items() if name not in run["figures"]}
    run["figures"].update(found)
    run["more"] = max(run["more"] - len(found), 0)
    return run


def row_value(run, name, figure):
    """A row's figure from the run's figures, else the number that opens signoff's row line."""
    if run["figures"] and figure in run["figures"]:
        return shown(run["figures"][figure])
    if name in run["rows"]:
        first = run["rows"][name][1].split(" ", 1)[0]
        try:
            return shown(parse_value(first))
        except CrossingsError:
            pass
    if run["figures"]:
        raise CrossingsError(f"row {name} has no figure {figure} in its run")
    return ""


def parse_log(text, bench, corner):
    """One signoff sim log of the Makefile: figures, rows, netlist and exit status."""
    run = {"figures": None, "failure": None, "rows": {}, "netlist": None, "status": None,
           "conditions": "", "more": 0}
    head = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}((?: [\w.]+=\S+)*): (.*)$")
    for line in text.splitlines():
        if match := head.match(line):
            if run["figures"] is not None or run["failure"] is not None:
                raise CrossingsError(f"{bench} at {corner}: two summary lines")
            run["conditions"] = match.group(1).strip()
            payload = match.group(2).strip()
            summary = parse_summary(payload)
            if summary is None:
                run["failure"] = payload
            else:
                run["figures"], run["more"] = summary
        elif match := ROW.match(line):
            run["rows"][match.group(1)] = (match.group(2), match.group(3))
        elif match := ORIGIN.match(line):
            run["netlist"] = match.group(1).lower()
        elif match := EXIT.match(line):
            run["status"] = int(match.group(1))
    if run["status"] is None:
        raise CrossingsError(f"{bench} at {corner}: no exit status, the run did not finish")
    if run["figures"] is None and run["failure"] is None:
        raise CrossingsError(f"{bench} at {corner}: no summary line")
    if run["netlist"] is None:
        raise CrossingsError(f"{bench} at {corner}: the netlist is not named")
    return run


def read_config(path):
    """Corners and rows of a configuration and every file it includes."""
    corners, rows, seen = {}, {}, set()

    def visit(name):
        if name in seen:
            raise CrossingsError(f"{name} is included twice")
        seen.add(name)
        with open(name, "rb") as handle:
            data = tomllib.load(handle)
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            visit(included)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for row in data.get("spec", []):
            rows[row["name"]] = row

    visit(str(path))
    return corners, rows


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def shown(value):
    low, high = value
    return f"{low:.5g}" if low == high else f"{low:.5g} to {high:.5g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) or "reported"
    return f"{text} {row['unit']}" if "unit" in row else text


def scope_note(row, corner):
    """Where the row itself holds, when a crossing lies outside it."""
    notes = []
    if "corners" in row and corner not in row["corners"]:
        notes.append(f"row held at {', '.join(row['corners'])} alone")
    if "at" in row:
        where = ", ".join(f"{key} {value}" for key, value in row["at"].items())
        notes.append(f"row held at {where}, this run at the corner's own")
    return ", and ".join(notes)


def settings(corner, config=CONFIG):
    """signoff sim options that hold a row's own supply and temperature at the corner's."""
    corners, _ = read_config(config)
    if corner not in corners:
        raise CrossingsError(f"corner {corner} is not in the configuration")
    return f"--at vdd={corners[corner]['vdd']:g} --at temp={corners[corner]['temp']:g}"


def step_bound_check(results):
    """Largest mean-code difference, in % of full scale, of the half-bound dc run from the dc run at tt."""
    found = {bench: parsed for bench, corner, parsed in results if corner == "tt"}
    bounded, halved = found.get("dc"), found.get("dc_half_step")
    if bounded is None or halved is None or not bounded["figures"] or not halved["figures"]:
        return None
    names = sorted(name for name in bounded["figures"] if name.startswith("mean_code_"))
    if not names or any(name not in halved["figures"] for name in names):
        raise CrossingsError("the dc runs at tt do not print the same mean codes")
    differences = {name: abs(bounded["figures"][name][0] - halved["figures"][name][0]) / CELLS * 100
                   for name in names}
    return differences


def corner_table(corners, names):
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |",
             "|---|---|---|---|---|---|"]
    for name in names:
        corner = corners.get(name)
        if corner is None:
            raise CrossingsError(f"corner {name} is not in the configuration")
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} "
                     f"| {corner.get('res', 'nominal')} | {corner.get('cap', 'nominal')} |")
    return lines


def report(directory, runs, config=CONFIG):
    corners, rows = read_config(config)
    results = []
    for run in runs:
        corner, bench = run.split("/")
        log = Path(directory) / corner / f"{bench}.log"
        parsed = parse_log(log.read_text(), bench, corner) if log.exists() else None
        if parsed is not None:
            complete(parsed, Path(directory) / corner / bench / "spec" / bench)
        results.append((bench, corner, parsed))

    names = list(dict.fromkeys(corner for _, corner, _ in results))
    lines = [f"<!-- Generated by make crossings with jujac/crossings.py from the logs in build/crossings. Do not edit. -->",
             f"# {TITLE}", "",
             "## 1. Corners", "",
             "Each block's shortest bench runs once, outside CI, at the crossings of the specification's "
             "ranges in the following table. Slow and cold is the CI corner ss_cold itself, and "
             "the dc bench with its step bound halved runs at tt.", ""]
    lines += corner_table(corners, names)

    lines += ["", "## 2. Rows", "",
              "Each row that reads a figure of these benches is shown in the following table with "
              "signoff's verdict at the crossing corner. The Netlist column repeats signoff's own word "
              "for the run, which speaks of the blocks that are not drawn.", "",
              "| Row | Bench | Corner | Netlist | Figure | Limit | Status | Note |",
              "|---|---|---|---|---|---|---|---|"]
    for bench, corner, parsed in results:
        for name, row in rows.items():
            figure_bench, _, figure = row["figure"].partition(".")
            if figure_bench != bench:
                continue
            if parsed is None:
                value, status, netlist = "", "not run", ""
            else:
                netlist = parsed["netlist"]
                value = row_value(parsed, name, figure)
                status = parsed["rows"][name][0] if name in parsed["rows"] else "not judged"
            lines.append(f"| {name} | {bench} | {corner} | {netlist} | {value} | {limit_text(row)} "
                         f"| {status} | {scope_note(row, corner)} |")

    differences = step_bound_check(results)
    lines += ["", "## 3. Step bound", ""]
    if differences is None:
        lines += ["The dc bench at tt and its copy with the step bound halved have not both run, so the "
                  "step bound is not checked here."]
    else:
        worst = max(differences, key=differences.get)
        verdict = "within" if differences[worst] <= BOUND_LIMIT else "outside"
        lines += [f"The dc bench at tt was run with its step bound and with half of it. Each mean code "
                  f"of the second run differs from the first as in the following table, and the largest "
                  f"difference ({differences[worst]:.3f}% of full scale, {worst}) is {verdict} "
                  f"{BOUND_LIMIT}% of full scale.", "",
                  "| Mean code | Difference (% of full scale) |", "|---|---|"]
        lines += [f"| {name} | {value:.3f} |" for name, value in differences.items()]

    lines += ["", "## 4. Runs", "",
              "Each run of signoff sim and every figure that it printed are listed in the following table.", "",
              "| Bench | Corner | Netlist | Outcome | Figures |",
              "|---|---|---|---|---|"]
    for bench, corner, parsed in results:
        if parsed is None:
            lines.append(f"| {bench} | {corner} | | not run | |")
            continue
        if parsed["failure"] is not None:
            outcome = f"failed ({parsed['failure']})".replace("|", "/")
            figures = ""
        else:
            outcome = "ran" if parsed["status"] == 0 else f"ran, exit status {parsed['status']}"
            figures = ", ".join(f"{name} {shown(value)}" for name, value in parsed["figures"].items())
            if parsed["more"]:
                figures += f", and {parsed['more']} that signoff derived, in its log"
        where = f"{corner} ({parsed['conditions']})" if parsed["conditions"] else corner
        lines.append(f"| {bench} | {where} | {parsed['netlist']} | {outcome} | {figures} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: python3 -m jujac.crossings DIRECTORY CORNER/BENCH ... | --at CORNER")
    try:
        if sys.argv[1] == "--at":
            print(settings(sys.argv[2]))
        else:
            sys.stdout.write(report(sys.argv[1], sys.argv[2:]))
    except (CrossingsError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings: {error}")
