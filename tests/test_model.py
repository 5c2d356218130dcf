# ==============================================================================
# test_model.py    Known answers and bad input for the modulator model
# ==============================================================================

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT           = Path(__file__).resolve().parents[1]
MODEL          = ROOT / "build" / "model" / "jujac_model"
EXAMPLE        = ROOT / "tests" / "cases" / "model_parameters_example.txt"
UNIT_A         = 420e-9
CLOCK_HZ       = 512e3
BAND_HZ        = 2e3
CELLS          = 7
SETTLE_CYCLES  = 64
WINDOW_CYCLES  = 128
CODE_TOLERANCE = 0.001 * 7
QUIET          = {"noise_white_a2hz": "0", "noise_flicker_a2": "0"}


class Run:
    def __init__(self, lines, codes):
        self.lines = lines
        self.codes = codes

    def values(self, key):
        return [float(word) for word in self.lines[key].split()]


@pytest.fixture(scope="module")
def model():
    build = subprocess.run(["make", "--no-print-directory", "model-build"], cwd=ROOT,
                           capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail(f"make model-build failed:\n{build.stdout}\n{build.stderr}")
    return MODEL


def parameter_file(path, changes=None, drop=()):
    """Copy of the example with keys replaced, added or dropped."""
    changes = dict(changes or {})
    lines = []
    for line in EXAMPLE.read_text().splitlines():
        key = line.split("#")[0].split()[:1]
        if key and key[0] in drop:
            continue
        if key and key[0] in changes:
            line = f"{key[0]} {changes.pop(key[0])}"
        lines.append(line)
    lines += [f"{key} {value}" for key, value in changes.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_model(model, folder, parameters, *plusargs):
    codes = folder / "codes.txt"
    result = subprocess.run([str(model), f"+parameters={parameters}", f"+codes={codes}", *plusargs],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)
    return Run(lines, [int(word) for word in codes.read_text().split()])


def cell_tables():
    tables = {}
    for line in EXAMPLE.read_text().splitlines():
        words = line.split("#")[0].split()
        if words and words[0].startswith("cell_"):
            tables[int(words[0].split("_")[1])] = [float(word) for word in words[1:]]
    return [tables[k] for k in range(CELLS)]


def example_value(key):
    for line in EXAMPLE.read_text().splitlines():
        words = line.split("#")[0].split()
        if words and words[0] == key:
            return float(words[1])
    raise KeyError(key)


# ------------------------------------------------------------------------------
# Mean code
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("current_ua", [-1.5, 0.0, 1.5])
def test_dc_mean_code_is_ideal(model, tmp_path, current_ua):
    waveform = tmp_path / "dc.txt"
    waveform.write_text(f"0 {current_ua * 1e-6}\n")
    parameters = parameter_file(tmp_path / "quiet.txt", QUIET)
    run = run_model(model, tmp_path, parameters, "+search=0", f"+waveform={waveform}",
                    f"+cycles={SETTLE_CYCLES + WINDOW_CYCLES}")
    mean = sum(run.codes[SETTLE_CYCLES:]) / WINDOW_CYCLES
    assert mean == pytest.approx(3.5 + current_ua * 1e-6 / (2 * UNIT_A), abs=CODE_TOLERANCE)


def test_codes_count_one_line_a_cycle(model, tmp_path):
    run = run_model(model, tmp_path, EXAMPLE, "+search=0", "+cycles=300")
    assert len(run.codes) == 300
    assert set(run.codes) <= set(range(8))
    assert run.values("trim_code") == [16] * CELLS


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def expected_code(table, reference):
    return max(code for code, current in enumerate(table) if current <= reference)


def test_search_without_copier_noise_finds_each_code(model, tmp_path):
    parameters = parameter_file(tmp_path / "exact.txt", {"copier_noise_a": "0"})
    run = run_model(model, tmp_path, parameters, "+cycles=16")
    reference = example_value("reference_a")
    assert run.values("trim_code") == [expected_code(table, reference) for table in cell_tables()]
    assert 350 <= run.values("done_cycle")[0] <= 400


def test_search_lands_within_a_step_and_the_noise(model, tmp_path):
    reference = example_value("reference_a")
    sigma     = example_value("copier_noise_a")
    for seed in (1, 2, 3):
        run = run_model(model, tmp_path, EXAMPLE, "+cycles=16", f"+seed={seed}")
        for table, code, current in zip(cell_tables(), run.values("trim_code"), run.values("unit_current_a")):
            step = table[int(code) + 1] - table[int(code)] if code < 31 else table[31] - table[30]
            assert current == table[int(code)]
            assert abs(current - reference) <= step + 4 * sigma


def test_residual_sets_the_worst_aligned_pattern(model, tmp_path):
    run = run_model(model, tmp_path, EXAMPLE, "+residual=0.0013", "+cycles=16")
    assert run.values("residual_pct") == pytest.approx([0.13, 0.13, 0.13, 0, -0.13, -0.13, -0.13], abs=1e-4)
    mean = sum(table[16] for table in cell_tables()) / CELLS
    assert run.values("unit_current_a")[0] == pytest.approx(mean * 1.0013, rel=1e-5)
    assert "worst aligned" in run.lines["residual_pattern"]


# ------------------------------------------------------------------------------
# Seeds and noise
# ------------------------------------------------------------------------------

def test_noise_transfer_follows_the_design(model, tmp_path):
    """Quantization noise density against (1 - 1/z)^2 / (1 - 0.3/z)^2, 16 blocks of 1024 cycles."""
    run = run_model(model, tmp_path, parameter_file(tmp_path / "quiet.txt", QUIET), "+search=0",
                    "+amplitude_a=1.2e-6", "+frequency_hz=1234.5", "+cycles=17408")
    current = (2 * np.asarray(run.codes[1024:], dtype=float) - 7) * UNIT_A
    length, window = 1024, np.hanning(1024)
    blocks = [current[start:start + length] for start in range(0, len(current) - length + 1, length // 2)]
    density = np.mean([2 * np.abs(np.fft.rfft((block - block.mean()) * window)) ** 2
                       / (CLOCK_HZ * np.sum(window ** 2)) for block in blocks], axis=0)
    frequency = np.fft.rfftfreq(length, 1 / CLOCK_HZ)
    z = np.exp(2j * np.pi * frequency / CLOCK_HZ)
    ideal = np.abs((1 - 1 / z) ** 2 / (1 - 0.3 / z) ** 2) ** 2 * (2 * UNIT_A) ** 2 / 12 * 2 / CLOCK_HZ
    for low, high in ((20e3, 40e3), (60e3, 100e3), (150e3, 256e3)):
        band = (frequency >= low) & (frequency < high)
        assert 0.8 < density[band].mean() / ideal[band].mean() < 1.25


def test_same_seed_same_codes(model, tmp_path):
    sine = ("+amplitude_a=1.5e-6", "+frequency_hz=1000", "+cycles=2048")
    first  = run_model(model, tmp_path, EXAMPLE, "+seed=3", *sine).codes
    again  = run_model(model, tmp_path, EXAMPLE, "+seed=3", *sine).codes
    other  = run_model(model, tmp_path, EXAMPLE, "+seed=4", *sine).codes
    assert first == again
    assert first != other


def in_band_noise_a(codes):
    """Input-referred rms from the third bin to the band edge, Hann window."""
    current = (2 * np.asarray(codes, dtype=float) - 7) * UNIT_A
    current -= current.mean()
    window = np.hanning(len(current))
    density = 2 * np.abs(np.fft.rfft(current * window)) ** 2 / (CLOCK_HZ * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(len(current), 1 / CLOCK_HZ)
    band = (frequency >= frequency[3]) & (frequency <= BAND_HZ)
    return math.sqrt(density[band].sum() * frequency[1]), frequency[3]


@pytest.mark.parametrize("part, changes", [
    ("white", {"noise_flicker_a2": "0"}),
    ("flicker", {"noise_white_a2hz": "0"}),
])
def test_in_band_noise_follows_its_estimate(model, tmp_path, part, changes):
    run = run_model(model, tmp_path, parameter_file(tmp_path / f"{part}.txt", changes), "+search=0",
                    "+cycles=66560")
    noise, lowest = in_band_noise_a(run.codes[1024:])
    if part == "white":
        expected = math.sqrt(example_value("noise_white_a2hz") * BAND_HZ)
    else:
        expected = math.sqrt(example_value("noise_flicker_a2") * math.log(BAND_HZ / lowest))
    assert "estimate from .noise" in run.lines["noise"]
    assert 0.8 < noise / expected < 1.25


def test_quiet_loop_has_little_in_band_noise(model, tmp_path):
    run = run_model(model, tmp_path, parameter_file(tmp_path / "quiet.txt", QUIET), "+search=0",
                    "+cycles=66560")
    assert in_band_noise_a(run.codes[1024:])[0] < 20e-12


# ------------------------------------------------------------------------------
# Leak fit
# ------------------------------------------------------------------------------

def bench_sections(path):
    """Printed figures of each [devices bench] section of a case file."""
    sections, name = {}, None
    for line in path.read_text().splitlines():
        line = line.split("#")[0].strip()
        if line.startswith("["):
            name = tuple(line.strip("[]").split())
            sections[name] = {}
        elif "=" in line:
            key, value = (word.strip() for word in line.split("=", 1))
            sections[name][key] = [value]
    return sections


@pytest.mark.parametrize("devices", ["nominal", "sample_3"])
def test_leak_fit_reads_the_integ_bench_pole(devices):
    from jujac import model_bench
    sections = bench_sections(ROOT / "tests" / "cases" / "leak_ff_hot.txt")
    parameters = model_bench.admittances(sections[(devices, "loop")])
    for integrator in ("integ1", "integ2"):
        expected = float(sections[(devices, "integ")][f"{integrator}_leak_pole_hz"][0])
        assert model_bench.leak_pole_hz(parameters, integrator) == pytest.approx(expected, rel=1e-4)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, drop, message", [
    ({}, ("state_ratio",), "key state_ratio is missing"),
    ({"integ3_limit_v": "0.5"}, (), "unknown key integ3_limit_v"),
    ({"threshold_v": "-0.2 -0.1 0 0.1 0.2 0.3"}, (), "threshold_v has 6 values, expected 7"),
    ({"coupling_a": "0 1e-7"}, (), "coupling_v and coupling_a differ"),
    ({"delay_s": "2O-9"}, (), "is not a number"),
])
def test_bad_parameter_file_fails(model, tmp_path, changes, drop, message):
    parameters = parameter_file(tmp_path / "bad.txt", changes, drop)
    result = subprocess.run([str(model), f"+parameters={parameters}", "+cycles=16"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


@pytest.mark.parametrize("case, message", [
    ("model_parameters_leak_negative.txt", "integ2's leak pole of -354.0 Hz lies outside 0 to 1600 Hz"),
    ("model_parameters_leak_high.txt", "integ1's leak pole of 1700.0 Hz lies outside 0 to 1600 Hz"),
])
def test_leak_pole_outside_the_rows_is_refused(model, case, message):
    """A leak pole of the right half-plane or above the rows' 1600 Hz is refused, not modelled."""
    parameters = ROOT / "tests" / "cases" / case
    result = subprocess.run([str(model), f"+parameters={parameters}", "+cycles=16"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


@pytest.mark.parametrize("case, integrator", [
    ("model_parameters_leak_negative.txt", "integ2"),
    ("model_parameters_leak_high.txt", "integ1"),
])
def test_model_bench_refuses_the_same_poles(case, integrator):
    from jujac import model_bench
    parameters = {}
    for line in (ROOT / "tests" / "cases" / case).read_text().splitlines():
        words = line.split("#")[0].split()
        if len(words) == 2 and words[0].startswith("integ") and words[0].endswith(("_f", "_s")):
            parameters[words[0]] = float(words[1])
    with pytest.raises(model_bench.SimulationError, match=f"{integrator}'s fitted leak pole"):
        model_bench.check_leak_poles(parameters)


def test_model_bench_accepts_the_example_poles():
    from jujac import model_bench
    parameters = {"integ1_capacitance_f": 16e-12, "integ1_conductance_s": 1.00531e-08,
                  "integ2_capacitance_f": 4e-12, "integ2_conductance_s": 2.51327e-09}
    model_bench.check_leak_poles(parameters)


def test_missing_parameter_file_fails(model, tmp_path):
    result = subprocess.run([str(model), f"+parameters={tmp_path / 'none.txt'}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr
