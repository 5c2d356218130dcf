# ==============================================================================
# test_spectrum.py    Known answers and bad records for the spectrum
# ==============================================================================

import math
import re

import numpy
import pytest

from jujac import spectrum
from jujac.spectrum import SpectrumError

CLOCK     = 512e3
BAND      = 2e3
LENGTH    = 2 ** 16
TOLERANCE = 0.2

# White noise is read over a wide band of a longer record, where the reading's
# own scatter is 0.03 dB sigma; in the 2 kHz band of 2^16 cycles it is 0.2 dB
WIDE_LENGTH = 2 ** 17
WIDE_BAND   = 200e3


def sine(length, amplitude, frequency, phase=0.3):
    return amplitude * numpy.sin(2 * math.pi * frequency * numpy.arange(length) / CLOCK + phase)


def tone(length, amplitude, signal_bin, phase=0.0):
    return sine(length, amplitude, signal_bin * CLOCK / length, phase)


def noise_bins(length, band, signal_bin):
    """Bins read as noise: from the first above DC's leakage to the band edge, less the signal's 13."""
    last = int(band * length / CLOCK)
    return sum(1 for index in range(7, last + 1) if abs(index - signal_bin) > 6)


def expected_sndr_db(amplitude, noise_variance, length, band, signal_bin):
    in_band = noise_variance * 2 * noise_bins(length, band, signal_bin) / length
    return 10 * math.log10(amplitude ** 2 / 2 / in_band)


def noisy_sine(amplitude, deviation, seed, length=WIDE_LENGTH, band=WIDE_BAND):
    frequency = spectrum.coherent_frequency(1e3, length, CLOCK, band)
    generator = numpy.random.default_rng(seed)
    record = 3.5 + sine(length, amplitude, frequency) + generator.normal(0.0, deviation, length)
    return record, frequency


# ------------------------------------------------------------------------------
# Scale
# ------------------------------------------------------------------------------

def test_full_scale_sine_reads_its_power():
    frequency = spectrum.coherent_frequency(1e3)
    found = spectrum.spectrum(3.5 + sine(LENGTH, 3.5, frequency))
    signal_bin = round(frequency * LENGTH / CLOCK)
    signal = found.power[signal_bin - 6:signal_bin + 7].sum()
    assert 10 * math.log10(signal / spectrum.FULL_SCALE_POWER) == pytest.approx(0.0, abs=1e-6)
    assert found.power[signal_bin + 7:signal_bin + 40].max() < 1e-15 * signal


def test_white_noise_reads_its_variance_in_each_bin():
    generator = numpy.random.default_rng(11)
    found = spectrum.spectrum(3.5 + generator.normal(0.0, 0.5, WIDE_LENGTH))
    mean = found.power[7:-7].mean()
    assert mean == pytest.approx(0.25 * 2 / WIDE_LENGTH, rel=0.02)


# ------------------------------------------------------------------------------
# SNDR of known records
# ------------------------------------------------------------------------------

def test_sine_in_white_noise_reads_its_analytical_sndr():
    amplitude, deviation = 1.75, 0.25
    record, frequency = noisy_sine(amplitude, deviation, seed=1)
    signal_bin = round(frequency * WIDE_LENGTH / CLOCK)
    expected = expected_sndr_db(amplitude, deviation ** 2, WIDE_LENGTH, WIDE_BAND, signal_bin)
    reading = spectrum.sndr_db(record, CLOCK, WIDE_BAND, frequency=frequency)
    assert reading == pytest.approx(expected, abs=TOLERANCE)

    # A factor of 2 in amplitude or in noise power must fall outside the tolerance
    assert abs(reading - expected_sndr_db(2 * amplitude, deviation ** 2, WIDE_LENGTH, WIDE_BAND, signal_bin)) > TOLERANCE
    assert abs(reading - expected_sndr_db(amplitude, 2 * deviation ** 2, WIDE_LENGTH, WIDE_BAND, signal_bin)) > TOLERANCE
    halved, _ = noisy_sine(amplitude / 2, deviation, seed=1)
    doubled, _ = noisy_sine(amplitude, deviation * math.sqrt(2), seed=1)
    assert abs(spectrum.sndr_db(halved, CLOCK, WIDE_BAND, frequency=frequency) - expected) > TOLERANCE
    assert abs(spectrum.sndr_db(doubled, CLOCK, WIDE_BAND, frequency=frequency) - expected) > TOLERANCE


def test_quantised_dithered_sine_reads_its_analytical_sndr():
    amplitude, deviation = 1.5, 0.5
    record, frequency = noisy_sine(amplitude, deviation, seed=2)
    assert record.min() > -0.5 and record.max() < 7.5
    codes = numpy.round(record)
    assert set(numpy.unique(codes)) <= set(range(8))

    # Gaussian dither of half a code makes the rounding error white, one code squared over 12
    signal_bin = round(frequency * WIDE_LENGTH / CLOCK)
    expected = expected_sndr_db(amplitude, deviation ** 2 + 1 / 12, WIDE_LENGTH, WIDE_BAND, signal_bin)
    reading = spectrum.sndr_db(codes, CLOCK, WIDE_BAND, frequency=frequency)
    assert reading == pytest.approx(expected, abs=TOLERANCE)
    assert abs(reading - expected_sndr_db(amplitude, 2 * (deviation ** 2 + 1 / 12), WIDE_LENGTH, WIDE_BAND, signal_bin)) > TOLERANCE


def test_tones_in_the_band_are_exact_and_those_outside_are_ignored():
    record = (3.6 + tone(LENGTH, 1.0, 127) + tone(LENGTH, 1e-3, 31, 0.7) + tone(LENGTH, 3e-3, 201, 1.1)
              + tone(LENGTH, 0.1, 301, 0.2))
    reading = spectrum.read_spectrum(record, CLOCK, BAND, signal_bin=127)
    assert reading.sndr_db == pytest.approx(10 * math.log10(1 / (1e-6 + 9e-6)), abs=1e-6)
    assert reading.sfdr_db == pytest.approx(20 * math.log10(1 / 3e-3), abs=1e-6)
    assert reading.spur_bin == 201


# ------------------------------------------------------------------------------
# Largest spur and peak SNDR
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("below, above, spur_bin", [(3e-3, 1e-3, 41), (1e-3, 3e-3, 221)])
def test_largest_spur_is_found_on_either_side(below, above, spur_bin):
    record = 3.5 + tone(LENGTH, 1.0, 127) + tone(LENGTH, below, 41, 0.4) + tone(LENGTH, above, 221, 0.9)
    reading = spectrum.read_spectrum(record, CLOCK, BAND, signal_bin=127)
    assert reading.spur_bin == spur_bin
    assert reading.sfdr_db == pytest.approx(20 * math.log10(1 / 3e-3), abs=1e-6)


def sweep_records():
    """Noise fixed, SNDR rising with amplitude until the largest, which carries a strong spur."""
    generator = numpy.random.default_rng(5)
    frequency = spectrum.coherent_frequency(1e3)
    noise = generator.normal(0.0, 0.05, LENGTH)
    records = []
    for amplitude in (0.25, 0.5, 1.0, 2.0):
        record = 3.5 + sine(LENGTH, amplitude, frequency) + noise
        if amplitude == 2.0:
            record += tone(LENGTH, 0.05, 201)
        records.append((amplitude, record))
    return records, frequency


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_peak_sndr_is_the_best_point_in_either_order(order):
    records, frequency = sweep_records()
    readings = {amplitude: spectrum.sndr_db(record, frequency=frequency) for amplitude, record in records}
    assert readings[1.0] > readings[0.5] > readings[0.25]
    assert readings[1.0] > readings[2.0]
    sweep = records if order == "ascending" else records[::-1]
    amplitude, best = spectrum.peak_sndr(sweep, frequency=frequency)
    assert amplitude == 1.0
    assert best == pytest.approx(readings[1.0])


def test_empty_sweep_fails():
    with pytest.raises(SpectrumError):
        spectrum.peak_sndr([], frequency=spectrum.coherent_frequency(1e3))


# ------------------------------------------------------------------------------
# Coherence
# ------------------------------------------------------------------------------

def test_signal_moved_out_of_its_bin_fails_or_reads_far_lower():
    generator = numpy.random.default_rng(3)
    signal_bin, other_bin = 127, 167
    record = 3.5 + tone(LENGTH, 1.0, signal_bin) + generator.normal(0.0, 0.05, LENGTH)
    transform = numpy.fft.rfft(record)
    transform[[signal_bin, other_bin]] = transform[[other_bin, signal_bin]]
    swapped = numpy.fft.irfft(transform, LENGTH)
    assert swapped.min() >= 0 and swapped.max() <= 7

    honest = spectrum.sndr_db(record, signal_bin=signal_bin)
    with pytest.raises(SpectrumError, match="not coherent or not in its bin"):
        spectrum.sndr_db(swapped, signal_bin=signal_bin)
    unchecked = spectrum.sndr_db(swapped, signal_bin=signal_bin, coherence=False)
    assert unchecked < honest - 40


def test_frequency_that_is_not_coherent_fails():
    frequency = spectrum.coherent_frequency(1e3)
    with pytest.raises(SpectrumError, match="not a whole number"):
        spectrum.signal_bin_of(LENGTH, CLOCK, frequency + 1.0)
    with pytest.raises(SpectrumError, match="even bin"):
        spectrum.signal_bin_of(LENGTH, CLOCK, frequency + CLOCK / LENGTH)


# 1 kHz falls on bin 128 exactly, between two odd bins, and takes the lower
@pytest.mark.parametrize("target, signal_bin", [(1e3, 127), (1.01e3, 129), (10.0, 13), (5e3, 249)])
def test_coherent_frequency_is_the_nearest_odd_bin_inside_the_band(target, signal_bin):
    assert spectrum.coherent_frequency(target) * LENGTH / CLOCK == pytest.approx(signal_bin)


def test_tone_at_the_band_edge_fails():
    with pytest.raises(SpectrumError, match="does not lie whole"):
        spectrum.sndr_db(3.5 + tone(LENGTH, 1.0, 253), signal_bin=253)


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

def good_record():
    return 3.5 + tone(LENGTH, 1.0, 127)


@pytest.mark.parametrize("length", [LENGTH - 1, LENGTH // 2, LENGTH + 1000])
def test_truncated_or_odd_length_record_fails(length):
    record = 3.5 + tone(2 * LENGTH, 1.0, 254)[:length]
    with pytest.raises(SpectrumError, match="cycles"):
        spectrum.sndr_db(record, signal_bin=127)


@pytest.mark.parametrize("value", [-1.0, 7.5, math.nan, math.inf])
def test_value_outside_the_codes_or_not_a_number_fails(value):
    record = good_record()
    record[1000] = value
    with pytest.raises(SpectrumError, match="cycle 1000"):
        spectrum.sndr_db(record, signal_bin=127)


def test_text_in_a_record_fails():
    record = list(good_record())
    record[5] = "x"
    with pytest.raises(SpectrumError, match="not a number"):
        spectrum.sndr_db(record, signal_bin=127)


def write_codes(path, codes):
    path.write_text("".join(f"{code:g}\n" for code in codes))
    return path


def test_command_line_prints_both_figures(tmp_path, capsys):
    frequency = spectrum.coherent_frequency(1e3)
    codes = numpy.round(3.5 + sine(LENGTH, 2.0, frequency))
    assert spectrum.main([str(write_codes(tmp_path / "codes.txt", codes)), "--frequency", repr(frequency)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["sndr_db", "sfdr_db"]
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)


@pytest.mark.parametrize("damage", ["garbled", "truncated", "missing"])
def test_command_line_fails_on_a_bad_file(tmp_path, capsys, damage):
    frequency = spectrum.coherent_frequency(1e3)
    codes = [f"{code:g}" for code in numpy.round(3.5 + sine(LENGTH, 2.0, frequency))]
    path = tmp_path / "codes.txt"
    if damage == "garbled":
        codes[77] = "3,5"
    if damage == "truncated":
        codes = codes[:-10]
    if damage != "missing":
        path.write_text("\n".join(codes) + "\n")
    assert spectrum.main([str(path), "--frequency", repr(frequency)]) == 1
    assert "spectrum measurement failed" in capsys.readouterr().err
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

from pathlib import Path

from jujac import datasheet, plots
from jujac.datasheet import DatasheetError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def config(monkeypatch):
    monkeypatch.chdir(ROOT)
    return datasheet.read_config(datasheet.CONFIG)


def values_of(*pairs):
    return [datasheet.Value(where, value, "schematic") for where, value in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_against_each_kind_of_limit_in_either_order(order):
    at_most = datasheet.Row("power", "power.power_uw", maximum=120)
    at_least = datasheet.Row("sndr", "model.sndr_db", minimum=66)
    between = datasheet.Row("pole", "integ.leak_pole_hz", minimum=0, maximum=1600)
    assert datasheet.worst(at_most, values_of(("tt", 48.9), ("ff_hot", 50.4))[::order]).where == "ff_hot"
    assert datasheet.worst(at_least, values_of(("tt", 70.2), ("ss_cold", 67.5))[::order]).where == "ss_cold"
    assert datasheet.worst(between, values_of(("tt", 1580.0), ("ss_cold", 44.6))[::order]).where == "tt"
    assert datasheet.worst(between, values_of(("tt", 1500.0), ("ss_cold", 4.6))[::order]).where == "ss_cold"
    low, high = datasheet.extremes(values_of(("tt", 0.2), ("ff_hot", 0.5))[::order])
    assert (low.where, high.where) == ("tt", "ff_hot")


def test_datasheet_of_a_case_run(config, tmp_path):
    values = datasheet.read_values(CASES / "datasheet_values.csv", config)
    pending = datasheet.read_pending(datasheet.PENDING)
    text = datasheet.datasheet(config, values, pending, "case run", tmp_path, tmp_path / "datasheet.md")
    lines = text.splitlines()
    assert lines[2] == "Generated by jujac/datasheet.py from the case run. Do not edit it by hand."
    titles = [line for line in lines if line.startswith("## ")]
    assert [title.split()[1] for title in titles] == ["1.", "2.", "3.", "4.", "5.", "6."]

    def row(about):
        return next(line for line in lines if line.startswith(f"| {about}")).rstrip(" |").split(" | ")

    assert row("Peak SNDR after")[2:6] == ["67.5", "dB", "ss_cold sample 2", "model"]
    assert row("Model mean code")[2:6] == ["0.21", "% FS", "tt", "model and extracted"]
    assert row("After trim")[2:6] == ["0.13", "%", "ss_cold sample 7", "extracted"]
    assert row("Leak pole")[2:6] == ["44.6", "Hz", "ss_cold", "schematic"]
    assert row("128-cycle mean code at -1.5")[2:4] == ["0.94", "% FS"]
    assert row("First 128-cycle")[2] == "not run"
    assert "| Figure of merit | 143.7 | dB |" in text
    assert "the power of the same corner (ss_cold temp=27 vdd=1.8)" in text
    for key, reason in pending:
        assert f"| {key} | {reason} |" in text


def test_figure_of_merit_takes_the_worst_power_when_its_corner_has_none(config):
    values = {"sndr": values_of(("ss_cold sample 2", 67.5), ("tt sample 1", 70.2)),
              "power": values_of(("tt temp=27 vdd=1.8", 48.95), ("ff_hot temp=27 vdd=1.8", 50.43))}
    text = "\n".join(datasheet.figure_of_merit(config, values))
    assert "the worst power of the run (ff_hot temp=27 vdd=1.8), as the run has no power at ss_cold" in text
    assert f"| Figure of merit | {67.5 + 10 * math.log10(2e3 / 50.43e-6):.1f} | dB |" in text


def test_figure_of_merit_without_sndr_says_so(config):
    text = "\n".join(datasheet.figure_of_merit(config, {"power": values_of(("tt", 48.95))}))
    assert "not computed, because the SNDR row was not run" in text


@pytest.mark.parametrize("line, message", [
    ("power,tt,48.9,uW", "4 fields"),
    ("power,tt,fast,uW,schematic", "not a number"),
    ("power,tt,nan,uW,schematic", "not finite"),
    ("power,tt,48.9,mW,schematic", "the configuration says"),
    ("power,tt,48.9,uW,drawn", "netlist"),
    ("pwr,tt,48.9,uW,schematic", "in no [[spec]]"),
])
def test_garbled_values_line_fails(config, tmp_path, line, message):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npower,ss_cold,48.4,uW,schematic\n" + line + "\n")
    with pytest.raises(DatasheetError, match=re.escape(message)):
        datasheet.read_values(path, config)


def test_missing_or_headless_values_fails(config, tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_values(tmp_path / "values.csv", config)
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(DatasheetError, match="first line"):
        datasheet.read_values(tmp_path / "empty.csv", config)


def test_command_line_writes_nothing_on_a_bad_run(config, tmp_path, capsys):
    output = tmp_path / "datasheet.md"
    assert datasheet.main([str(tmp_path / "none.csv"), "--run", "case run", "--output", str(output)]) == 1
    assert not output.exists()
    assert "datasheet failed" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def cal_log(path, failed_cell=None):
    lines = []
    for cell in range(7):
        lines.append(f"unit_current_before_{cell} = {400 + cell:g}")
        lines.append(f"unit_current_after_{cell} = " + ("failed" if cell == failed_cell else f"{400 + cell / 10:g}"))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_unit_currents_are_read_cell_by_cell(tmp_path):
    before, after = plots.read_unit_currents(cal_log(tmp_path / "run.log"))
    assert before == [400 + cell for cell in range(7)]
    assert after[6] == pytest.approx(400.6)
    assert plots.error_from_mean_pct([99.0, 101.0]) == pytest.approx([-1.0, 1.0])


def test_failed_or_missing_unit_current_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cell 3 reads 'failed'"):
        plots.read_unit_currents(cal_log(tmp_path / "run.log", failed_cell=3))
    path = tmp_path / "short.log"
    path.write_text("\n".join(cal_log(tmp_path / "full.log").read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(plots.PlotError, match="expected 0 to 6"):
        plots.read_unit_currents(path)


def test_dc_levels_are_read_with_their_sign(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("mean_code_minus_2ua = 1.1\nmean_code_minus_1p5ua = 1.7\nmean_code_0ua = 3.5\n"
                    "mean_code_plus_1p5ua = 5.3\nmean_code_plus_2ua = 5.9\ncode_error_pct = 0.2\n")
    assert plots.read_levels(path) == [(-2.0, 1.1), (-1.5, 1.7), (0.0, 3.5), (1.5, 5.3), (2.0, 5.9)]
    path.write_text("mean_code_0ua = 3.5\n")
    with pytest.raises(plots.PlotError, match="expected"):
        plots.read_levels(path)


def test_plots_are_small_pictures(tmp_path):
    from PIL import Image

    frequency = spectrum.coherent_frequency(1e3)
    record = numpy.round(3.5 + sine(LENGTH, 2.0, frequency))
    written = [
        plots.spectrum_plot(record, frequency, "Model output spectrum, model\ncase run", tmp_path / "spectrum.png"),
        plots.mean_code_plot([("tt", [(-2.0, 1.1), (0.0, 3.5), (2.0, 5.9)])], "Mean code, schematic\ncase run",
                             tmp_path / "mean_code.png"),
        plots.unit_current_plot([("tt sample 1", [400.0 + cell for cell in range(7)], [400.0] * 7)],
                                "Unit currents, schematic\ncase run", tmp_path / "unit_currents.png"),
    ]
    for path in written:
        assert path.stat().st_size < 100_000
        assert Image.open(path).size == (600, 400)
