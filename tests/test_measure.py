# ==============================================================================
# test_measure.py    Known answers and bad input for the code measurement
# ==============================================================================

import pytest

from jujac import dc, measure

VDD = 1.8


def write_record(path, codes, inputs, edge_lag=1):
    """wrdata rows, 8 a cycle: each cycle's code appears edge_lag samples after its rising edge."""
    lines, previous = [], 0
    for cycle, (code, level) in enumerate(zip(codes, inputs)):
        for sample in range(measure.SAMPLES_A_CYCLE):
            shown = previous if sample < edge_lag else code
            bits = [VDD if index < shown else 0.0 for index in range(measure.CELLS)]
            time = (cycle * measure.SAMPLES_A_CYCLE + sample) * 244e-9
            lines.append(" ".join(f"{time:.6e} {value:.6e}" for value in bits + [level]))
        previous = code
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_code_has_half_unit_scale_and_sign():
    assert measure.ideal_code(0.0) == pytest.approx(3.5)
    assert measure.ideal_code(1.5) == pytest.approx(5.2857, abs=1e-4)
    assert measure.ideal_code(-1.5) == pytest.approx(1.7143, abs=1e-4)


def test_error_is_in_percent_of_seven_codes():
    assert measure.error_pct(3.57, 0.0) == pytest.approx(1.0)
    assert measure.error_pct(3.43, 0.0) == pytest.approx(1.0)


def test_codes_are_read_after_the_edge(tmp_path):
    codes = [3, 4, 3, 4, 5, 2, 7, 0]
    rows = measure.read_columns(write_record(tmp_path / "r.txt", codes, [0.0] * 8), 8)
    read, _ = measure.cycle_samples(rows, VDD)
    assert read == codes


def test_mean_of_a_known_pattern(tmp_path):
    codes = [5, 6] * 64
    rows = measure.read_columns(write_record(tmp_path / "r.txt", codes, [0.0] * 128), 8)
    read, _ = measure.cycle_samples(rows, VDD)
    assert measure.mean_code(read, 0) == pytest.approx(5.5)


def test_windows_take_the_last_128_cycles_of_each_level():
    inputs = [0.0] * 8 + [-2.0] * 160 + [1.5] * 150 + [2.0] * 20
    assert measure.level_windows(inputs) == [(8 + 160 - 128, -2.0), (168 + 150 - 128, 1.5)]


def test_recovery_counts_cycles_after_the_step():
    inputs = [2.0] * 50 + [-2.0] * 80
    codes = [6] * 50 + [7] * 10 + [1] * 70
    assert measure.recovery_cycles(codes, inputs) == 10


def test_worst_level_is_taken_in_both_orders():
    for order in (1, -1):
        errors = {-1.5: 0.03, 0.0: 0.0, 1.5: 0.14}
        codes, inputs = [3] * 8, [0.0] * 8
        for level in dc.LEVELS_UA:
            mean = measure.ideal_code(level) + order * errors.get(level, 0.0)
            low = int(mean)
            highs = round((mean - low) * 128)
            codes += [low] * 160
            codes[-highs or len(codes):] = [low + 1] * highs
            inputs += [level] * 160
        codes += [1] * 40
        inputs += [-2.0] * 40
        result = dc.figures(codes, inputs, VDD, [True] * len(codes))
        assert result["code_error_pct"] == pytest.approx(0.14 / 7 * 100, abs=1 / 128 / 7 * 100)


def test_thermometer_codes_rise_from_q0():
    assert measure.is_thermometer([True, True, True, False, False, False, False])
    assert measure.is_thermometer([False] * 7)
    assert measure.is_thermometer([True] * 7)
    assert not measure.is_thermometer([True, False, True, False, False, False, False])
    assert not measure.is_thermometer([False, False, False, False, True, True, True])


def test_bubbles_are_read_from_the_record(tmp_path):
    path = write_record(tmp_path / "r.txt", [3] * 4, [0.0] * 4)
    text = path.read_text().split("\n")
    for row in range(20, 24):
        words = text[row].split()
        words[1], words[7] = "0.0", "1.8"
        text[row] = " ".join(words)
    path.write_text("\n".join(text))
    rows = measure.read_columns(path, 8)
    codes, _ = measure.cycle_samples(rows, VDD)
    assert codes == [3, 3, 3, 3]
    assert measure.thermometer_flags(rows, VDD) == [True, True, False, True]


def test_bubbles_are_counted_inside_windows_only():
    flags = [False] * 5 + [True] * 10 + [False, True, False] + [True] * 5
    assert measure.bubble_cycles(flags, [5], 10) == 0
    assert measure.bubble_cycles(flags, [5, 13], 10) == 2
    assert measure.bubble_cycles(flags, [0], 10) == 5


def test_dc_counts_a_bubble_in_a_level_window():
    codes, inputs = [3] * 8, [0.0] * 8
    for level in dc.LEVELS_UA:
        codes += [round(measure.ideal_code(level))] * 160
        inputs += [level] * 160
    codes += [1] * 40
    inputs += [-2.0] * 40
    flags = [True] * len(codes)
    flags[8 + 160 + 100] = False
    flags[8 + 10] = False
    assert dc.figures(codes, inputs, VDD, flags)["bubble_cycles"] == 1


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_levels_fail():
    with pytest.raises(measure.MeasurementError):
        dc.figures([3] * 400, [0.0] * 400, VDD, [True] * 400)


def test_garbled_rows_fail(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1 2\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(path, 8)
    path.write_text(" ".join(["x"] * 16) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(path, 8)


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(path, 8)


def test_truncated_record_fails():
    with pytest.raises(measure.MeasurementError):
        measure.mean_code([3] * 100, 0)


def test_undecided_latch_fails(tmp_path):
    path = write_record(tmp_path / "r.txt", [3] * 4, [0.0] * 4)
    text = path.read_text().split("\n")
    words = text[4].split()
    words[1] = "0.9"
    text[4] = " ".join(words)
    path.write_text("\n".join(text))
    codes, _ = measure.cycle_samples(measure.read_columns(path, 8), VDD)
    assert codes[0] is None
    with pytest.raises(measure.MeasurementError):
        measure.mean_code(codes, 0, 4)


def test_window_past_the_record_fails_the_bubble_count():
    with pytest.raises(measure.MeasurementError):
        measure.bubble_cycles([True] * 100, [0])


def test_record_without_a_step_fails():
    with pytest.raises(measure.MeasurementError):
        measure.recovery_cycles([3] * 100, [0.0] * 100)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        measure.run_post("dc_samples.txt", dc.figures, "dc")
    assert stop.value.code == 1
    assert "dc measurement failed" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

def ideal_ramp(offset=0.0, lead=40, length=1024):
    inputs = [0.0] * 8 + [-1.75] * (lead - 8)
    inputs += [-1.75 + 3.5 * (cycle + 0.5) / length for cycle in range(length)]
    codes, error = [], 0.0
    for level in inputs:
        target = measure.ideal_code(level) + offset
        code = min(7, max(0, round(target + error)))
        error += target - code
        codes.append(code)
    return codes, inputs


def test_ramp_windows_start_after_the_settled_level():
    codes, inputs = ideal_ramp()
    assert measure.ramp_windows(inputs) == [40 + 128 * window for window in range(4)]


def test_ramp_error_follows_an_offset_of_either_sign():
    from jujac import ramp
    for offset, expected in ((1.0, 100 / 7), (-1.0, 100 / 7), (0.0, 0.0)):
        codes, inputs = ideal_ramp(offset)
        assert ramp.figures(codes, inputs, VDD, [True] * len(codes))["error_pct"] == pytest.approx(expected, abs=0.2)


def test_short_ramp_fails():
    codes, inputs = ideal_ramp(length=400)
    with pytest.raises(measure.MeasurementError):
        measure.ramp_windows(inputs)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def test_first_window_starts_16_cycles_after_cal_falls():
    from jujac import startup
    cal = [VDD] * 30 + [0.0] * 200
    codes = [4] * 46 + [3, 4] * 64 + [0] * 56
    result = startup.figures(codes, cal, VDD, [True] * len(codes))
    assert result["first_window_code"] == pytest.approx(3.5)
    assert result["error_pct"] == pytest.approx(0.0)
    shifted = startup.figures([4] * 40 + codes[:-40], cal, VDD, [True] * len(codes))
    assert shifted["error_pct"] > 1


def test_cal_that_never_falls_fails():
    with pytest.raises(measure.MeasurementError):
        measure.release_cycle([VDD] * 100, VDD)
