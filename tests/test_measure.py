# ==============================================================================
# test_measure.py    Known answers and bad input for the code measurement
# ==============================================================================

import re
from pathlib import Path

import pytest

from jujac import dc, measure

VDD = 1.8


PERIOD = measure.PERIOD_S


def bits_of(code):
    return [VDD if index < code else 0.0 for index in range(measure.CELLS)]


def latch_text(codes, lag=3e-9, events=()):
    """wrdata text of q0 to q6 with one time column: each cycle's code appears lag after its rising edge.

    events holds (cycle, phase, bits) changes between edges, each held to the end of its cycle.
    """
    lines, previous = [" time " + " ".join(measure.LATCH_NAMES)], bits_of(0)
    extra = {}
    for cycle, phase, bits in events:
        extra.setdefault(cycle, []).append((phase, bits))
    for cycle, code in enumerate(codes):
        start = cycle * PERIOD
        points = [(start, previous), (start + lag, previous), (start + lag + 1e-9, bits_of(code))]
        present = bits_of(code)
        for phase, bits in sorted(extra.get(cycle, [])):
            points += [(start + phase * PERIOD, present), (start + phase * PERIOD + 1e-9, bits)]
            present = bits
        points.append((start + PERIOD - 1e-9, present))
        lines += [" ".join(f"{value:.8e}" for value in [time] + bits) for time, bits in points]
        previous = present
    lines.append(" ".join(f"{value:.8e}" for value in [len(codes) * PERIOD] + previous))
    return "\n".join(lines) + "\n"


def write_latch(path, codes, lag=3e-9, events=()):
    path.write_text(latch_text(codes, lag, events))
    return path


def read_codes(path, cycles):
    times, levels = measure.read_latch(path)
    return measure.cycle_codes(times, levels, cycles, VDD)


def monitor_text(inputs):
    """wrdata text of one line sampled 8 times a cycle."""
    rows = []
    for cycle, level in enumerate(inputs):
        for sample in range(measure.SAMPLES_A_CYCLE):
            time = (cycle * measure.SAMPLES_A_CYCLE + sample) * PERIOD / measure.SAMPLES_A_CYCLE
            rows.append(f" {time:.8e}  {level:.8e}")
    return "\n".join(rows) + "\n"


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


def test_codes_are_read_at_the_end_of_each_cycle(tmp_path):
    codes = [3, 4, 3, 4, 5, 2, 7, 0]
    read, flags = read_codes(write_latch(tmp_path / "latch.txt", codes), len(codes))
    assert read == codes
    assert flags == [True] * len(codes)


def test_a_slow_edge_is_read_as_the_code_it_latched(tmp_path):
    codes = [3, 4, 3, 4]
    read, _ = read_codes(write_latch(tmp_path / "latch.txt", codes, lag=0.15 * PERIOD), len(codes))
    assert read == codes


def test_mean_of_a_known_pattern(tmp_path):
    codes = [5, 6] * 64
    read, _ = read_codes(write_latch(tmp_path / "latch.txt", codes), len(codes))
    assert measure.mean_code(read, 0) == pytest.approx(5.5)


def test_a_change_at_half_the_period_is_hidden_from_the_half_period_read(tmp_path):
    # The next decision races into q 2 ns after the falling edge of cycle 2
    codes = [3, 4, 3, 4]
    path = write_latch(tmp_path / "latch.txt", codes, events=[(2, 0.5 + 2e-9 / PERIOD, bits_of(4))])
    times, levels = measure.read_latch(path)
    half_period = [sum(bit > VDD / 2 for bit in measure.level_at(times, levels, (cycle + 0.5) * PERIOD))
                   for cycle in range(len(codes))]
    assert half_period == codes
    read, _ = measure.cycle_codes(times, levels, len(codes), VDD)
    assert read == [3, 4, 4, 4]
    changes = measure.latch_changes(times, levels, VDD)
    figures = measure.change_figures(changes, [0], len(codes), len(codes))
    assert figures["mid_cycle_changes"] == 1
    assert figures["largest_change_phase"] == pytest.approx(0.5 + 2.5e-9 / PERIOD, abs=1e-4)


def test_stored_race_record_is_counted():
    path = Path(__file__).parent / "cases" / "latch_race.txt"
    times, levels = measure.read_latch(path)
    codes, flags = measure.cycle_codes(times, levels, 6, VDD)
    assert codes == [3, 3, 3, 4, 3, 3]
    assert flags == [True] * 6
    figures = measure.change_figures(measure.latch_changes(times, levels, VDD), [0], 6, 6)
    assert figures["mid_cycle_changes"] == 3
    assert figures["window_changes"] == 9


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
    bubble = [0.0, VDD, VDD, 0.0, 0.0, 0.0, 0.0]
    path = write_latch(tmp_path / "latch.txt", [3] * 4, events=[(2, 0.1, bubble)])
    codes, flags = read_codes(path, 4)
    assert codes == [3, 3, 2, 3]
    assert flags == [True, True, False, True]


def test_bubble_gone_before_the_end_of_its_cycle_is_a_mid_cycle_change(tmp_path):
    bubble = [0.0, VDD, VDD, 0.0, 0.0, 0.0, 0.0]
    events = [(2, 0.1, bubble), (2, 0.6, bits_of(3))]
    times, levels = measure.read_latch(write_latch(tmp_path / "latch.txt", [3] * 4, events=events))
    codes, flags = measure.cycle_codes(times, levels, 4, VDD)
    assert codes == [3] * 4
    assert flags == [True] * 4
    figures = measure.change_figures(measure.latch_changes(times, levels, VDD), [0], 4, 4)
    assert figures["window_changes"] == 3 + 1 + 1
    assert figures["mid_cycle_changes"] == 1
    assert figures["largest_change_phase"] == pytest.approx(0.6 + 0.5e-9 / PERIOD, abs=1e-4)


def test_changes_near_the_edge_are_not_mid_cycle(tmp_path):
    codes = [0, 7, 0, 7, 0, 7]
    times, levels = measure.read_latch(write_latch(tmp_path / "latch.txt", codes, lag=0.19 * PERIOD))
    figures = measure.change_figures(measure.latch_changes(times, levels, VDD), [1], 6, 5)
    assert figures["window_changes"] == 5 * 7
    assert figures["mid_cycle_changes"] == 0
    assert figures["largest_change_phase"] == pytest.approx(0.19 + 0.5e-9 / PERIOD, abs=1e-4)


def test_mid_cycle_changes_are_counted_inside_windows_only(tmp_path):
    events = [(1, 0.4, bits_of(2)), (5, 0.7, bits_of(2)), (8, 0.3, bits_of(4))]
    times, levels = measure.read_latch(write_latch(tmp_path / "latch.txt", [3] * 10, events=events))
    changes = measure.latch_changes(times, levels, VDD)
    assert measure.change_figures(changes, [4], 10, 3)["mid_cycle_changes"] == 1
    assert measure.change_figures(changes, [4], 10, 3)["largest_change_phase"] == pytest.approx(0.7, abs=1e-3)
    assert measure.change_figures(changes, [0, 7], 10, 3)["mid_cycle_changes"] == 2
    assert measure.change_figures(changes, [2], 10, 2)["window_changes"] == 1


def test_window_past_the_record_fails_the_change_count():
    with pytest.raises(measure.MeasurementError):
        measure.change_figures([], [0], 100)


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
    text = latch_text([3] * 4).splitlines()
    words = text[4].split()
    words[1] = f"{0.9:.8e}"
    text[4] = " ".join(words)
    path = tmp_path / "latch.txt"
    path.write_text("\n".join(text) + "\n")
    codes, flags = read_codes(path, 4)
    assert codes[0] is None and flags[0] is None
    with pytest.raises(measure.MeasurementError):
        measure.mean_code(codes, 0, 4)


def test_latch_record_with_the_wrong_header_fails(tmp_path):
    path = tmp_path / "latch.txt"
    path.write_text(latch_text([3] * 4).replace("v(q6)", "v(monitor)", 1))
    with pytest.raises(measure.MeasurementError):
        measure.read_latch(path)
    path.write_text("\n".join(latch_text([3] * 4).splitlines()[1:]) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_latch(path)


def test_latch_record_running_backwards_fails(tmp_path):
    text = latch_text([3] * 4).splitlines()
    text[3], text[4] = text[4], text[3]
    path = tmp_path / "latch.txt"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_latch(path)


def test_latch_record_shorter_than_the_cycles_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        read_codes(write_latch(tmp_path / "latch.txt", [3] * 4), 5)


def test_window_past_the_record_fails_the_bubble_count():
    with pytest.raises(measure.MeasurementError):
        measure.bubble_cycles([True] * 100, [0])


def test_record_without_a_step_fails():
    with pytest.raises(measure.MeasurementError):
        measure.recovery_cycles([3] * 100, [0.0] * 100)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "dc_samples.txt").write_text(monitor_text([0.0] * 8))
    with pytest.raises(SystemExit) as stop:
        measure.run_post("dc", dc.figures, dc.window_starts)
    assert stop.value.code == 1
    assert "dc measurement failed" in capsys.readouterr().err


def dc_record(folder, races=()):
    """dc run folder with each level's nearest code, and a race to the next code at half the period in each of races."""
    inputs, codes = [0.0] * 8, [3] * 8
    for level in dc.LEVELS_UA:
        inputs += [level] * 160
        codes += [round(measure.ideal_code(level))] * 160
    inputs += [-2.0] * 40
    codes += [1] * 40
    (folder / "dc_samples.txt").write_text(monitor_text(inputs))
    write_latch(folder / "dc_latch.txt", codes, events=[(cycle, 0.5, bits_of(codes[cycle] + 1)) for cycle in races])
    return codes


def test_dc_post_prints_its_figures_and_the_mid_cycle_count(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    codes = dc_record(tmp_path, races=[8 + 160 + 100, 8 + 10])
    measure.run_post("dc", dc.figures, dc.window_starts)
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["mid_cycle_changes"] == 1
    assert printed["largest_change_phase"] == pytest.approx(0.5, abs=1e-3)
    assert printed["bubble_cycles"] == 0
    assert printed["mean_code_minus_2ua"] == pytest.approx(codes[8])
    assert printed["mean_code_minus_1p5ua"] == pytest.approx(codes[8 + 160 + 100] + 1 / 128, abs=1e-5)
    assert printed["mean_code_0ua"] == pytest.approx(codes[8 + 3 * 160 - 1])


def test_dc_summary_reads_each_level_from_the_post_log(tmp_path):
    log = tmp_path / "post.log"
    means = {-2.0: 1.1, -1.5: 1.7, 0.0: 3.5, 1.5: 5.3, 2.0: 5.9}
    log.write_text("".join(f"{dc.level_name(level)} = {mean}\n" for level, mean in means.items())
                   + "mid_cycle_changes = 0\nbubble_cycles = 0\n")
    text = dc.summary(log)
    assert len(text.splitlines()) == 1 + len(means) + 1
    assert f"{measure.error_pct(5.3, 1.5):.3f}" in text
    log.write_text(log.read_text().replace("mean_code_0ua = 3.5", "mean_code_0ua = failed"))
    with pytest.raises(measure.MeasurementError):
        dc.summary(log)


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


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

ROOT       = Path(__file__).resolve().parent.parent
LOOP_DECKS = ("dc", "ramp", "startup", "agree", "hold")


def test_loop_decks_clock_and_record_as_the_read_expects():
    period_ns = f"{measure.PERIOD_S * 1e9:.10g}n"
    for bench in LOOP_DECKS:
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        clock = re.search(r"^vclk\s+clk_src\s+0\s+(.*(?:\n\+.*)*)", text, re.M).group(1)
        clock = " ".join(part.lstrip("+").strip() for part in clock.splitlines())
        pulse = re.fullmatch(rf"pulse\(0 \{{vdd\}} 0 5n 5n \S+ {period_ns}\)", clock)
        repeated = clock.startswith("pwl(0n 0 ") and " 5n {vdd} " in clock and clock.endswith(f" {period_ns} 0) r=0")
        assert pulse or repeated, bench
        assert re.search(r"^rclk\s+clk_src\s+clk\s+1k$", text, re.M), bench
        assert re.search(r"^tran 244.140625n \S+ 0 (12.5|25|50)n$", text, re.M), bench
        assert f"wrdata {bench}_latch.txt {' '.join(measure.LATCH_NAMES)}\n" in text, bench
        assert "set wr_singlescale\nset wr_vecnames\n" in text, bench
        assert re.search(rf"^wrdata {bench}_samples.txt v\((monitor|cal)\)$", text, re.M), bench


def test_agree_deck_and_model_take_the_same_input():
    from jujac import agree
    text = (ROOT / "benches" / "agree.sp").read_text()
    source = re.search(r"^vmonitor\s+monitor\s+0\s+pwl\((.*)\)$", text, re.M).group(1).split()
    times = [float(word.rstrip("u")) * 1e-6 for word in source[0::2]]
    assert times == pytest.approx([time for time, _ in agree.input_points(1.5)], abs=1e-12)
    assert source[1::2] == ["0", "0", "{input_ua}", "{input_ua}"]
    assert [current for _, current in agree.input_points(1.5)] == pytest.approx([0, 0, 1.5e-6, 1.5e-6], abs=1e-15)
    assert f"tran 244.140625n {agree.STOP_S * 1e6:.10g}u 0 50n\n" in text


def test_agree_level_names_are_distinct_run_folders():
    from jujac import agree
    names = [agree.level_name(level) for level in agree.LEVELS_UA]
    assert names == ["minus_1p5ua", "0ua", "plus_1p5ua"]


# ------------------------------------------------------------------------------
# Hold
# ------------------------------------------------------------------------------

def monitor_at(points, time_us):
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= time_us <= stop:
            return low if stop == start else low + (high - low) * (time_us - start) / (stop - start)
    raise AssertionError(f"{time_us} us outside the source")


def hold_inputs(levels, windows):
    from jujac import hold
    points = hold.level_points(levels, windows)
    cycles = round(points[-1][0] / hold.PERIOD_US)
    return [monitor_at(points, (cycle + 0.5) * hold.PERIOD_US) for cycle in range(cycles)]


def dithered(inputs, offsets=()):
    codes, error = [], 0.0
    for cycle, level in enumerate(inputs):
        target = measure.ideal_code(level) + dict(offsets).get(cycle // measure.WINDOW_CYCLES, 0.0)
        code = min(7, max(0, round(target + error)))
        error += target - code
        codes.append(code)
    return codes


def test_hold_deck_holds_the_levels_of_its_script():
    from jujac import hold
    text = (ROOT / "benches" / "hold.sp").read_text()
    assert "\n".join(hold.source_lines()) + "\n" in text
    assert f"tran 244.140625n {hold.stop_us():.10g}u 0 50n\n" in text


def test_hold_levels_cover_the_cases_asked():
    from jujac import agree, hold, ramp
    steps = list(zip(hold.LEVELS_UA, hold.LEVELS_UA[1:]))
    assert (0.0, 1.5) in steps and (1.5, 0.0) in steps and -1.5 in hold.LEVELS_UA
    new = set(hold.LEVELS_UA) - set(dc.LEVELS_UA) - set(agree.LEVELS_UA)
    assert len(new) >= 2
    assert any(len({previous for previous, level in steps if level == target}) >= 2 for _, target in steps)
    assert hold.WINDOWS >= 3


def test_hold_reads_three_windows_of_every_level():
    from jujac import hold
    inputs = hold_inputs(hold.LEVELS_UA, hold.WINDOWS)
    codes = dithered(inputs)
    result = hold.figures(codes, inputs, VDD, [True] * len(codes))
    names = [name for name in result if name.endswith("_window_2_error_pct")]
    assert len(names) == len(hold.LEVELS_UA) - 1
    assert result["error_pct"] < 0.1
    assert "level_plus_0p7ua_from_minus_1p5ua_window_0_error_pct" in result
    assert "level_0ua_from_minus_0p9ua_window_2_error_pct" in result
    starts = hold.window_starts(inputs, VDD)
    assert len(starts) == 3 * (len(hold.LEVELS_UA) - 1)
    assert starts[:3] == [8 + 400 - 384, 8 + 400 - 256, 8 + 400 - 128]


def test_hold_error_follows_an_offset_in_one_window():
    from jujac import hold
    inputs = hold_inputs(hold.LEVELS_UA, hold.WINDOWS)
    start = hold.window_starts(inputs, VDD)[4]
    codes = dithered(inputs)
    codes[start:start + 128] = [code + (index % 2) for index, code in enumerate(codes[start:start + 128])]
    result = hold.figures(codes, inputs, VDD, [True] * len(codes))
    assert result["level_0ua_from_plus_1p5ua_window_1_error_pct"] == pytest.approx(0.5 / 7 * 100, abs=0.1)
    assert result["error_pct"] == result["level_0ua_from_plus_1p5ua_window_1_error_pct"]


def test_hold_with_a_level_held_too_short_fails():
    from jujac import hold
    inputs = hold_inputs(hold.LEVELS_UA, 2)
    with pytest.raises(measure.MeasurementError):
        hold.figures(dithered(inputs), inputs, VDD, [True] * len(inputs))
    with pytest.raises(measure.MeasurementError):
        hold.figures(dithered(inputs), inputs, VDD, [True] * len(inputs), (0.0, 1.5, 0.0), 2)


def test_hold_post_counts_a_race_in_a_short_copy(tmp_path, monkeypatch, capsys):
    from jujac import hold
    levels = (0.0, 1.5, 0.0)
    inputs = hold_inputs(levels, 1)
    codes = dithered(inputs)
    race = hold.window_starts(inputs, VDD, levels, 1)[1] + 5
    (tmp_path / "hold_samples.txt").write_text(monitor_text(inputs))
    write_latch(tmp_path / "hold_latch.txt", codes, events=[(race, 0.52, bits_of(codes[race] + 1))])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert hold.main(["--levels", "0,1.5,0", "--windows", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mid_cycle_changes"]) == 1
    assert float(printed["largest_change_phase"]) == pytest.approx(0.52, abs=1e-3)
    assert "level_plus_1p5ua_from_0ua_window_0_error_pct" in printed


def test_shortened_hold_deck_has_the_short_levels():
    from jujac import hold
    text = hold.shortened_deck((ROOT / "benches" / "hold.sp").read_text(), (0.0, 1.5, 0.0), 1)
    assert "\n".join(hold.source_lines((0.0, 1.5, 0.0), 1)) + "\n" in text
    assert "tran 244.140625n 578.125u 0 50n\n" in text
    assert text.count("pwl(") == (ROOT / "benches" / "hold.sp").read_text().count("pwl(")


def write_hold_run(point, errors, changes=0):
    from jujac import hold
    point.mkdir(parents=True)
    lines = []
    for previous, level in zip(hold.LEVELS_UA, hold.LEVELS_UA[1:]):
        for window in range(hold.WINDOWS):
            name = hold.window_name(previous, level, window)
            lines += [f"{name}_mean_code = 3.5", f"{name}_error_pct = {errors}"]
    lines += [f"error_pct = {errors}", f"mid_cycle_changes = {changes}", "largest_change_phase = 0.08",
              "bubble_cycles = 0"]
    (point / "post.log").write_text("\n".join(lines) + "\n")
    (point / "run.log").write_text("cpu_seconds = 2100.5\n")
    (point / "run.sp").write_text("* run at tt, 1.8 V, 27 C, res typical, cap typical\n.include cells.spice\n")
    (point / "cells.spice").write_text("* The cells of bench hold\n* unit_array, extracted by Magic\n"
                                       ".subckt unit_array a b\n.ends unit_array\n* latch\n.subckt latch a\n.ends latch\n")


def test_hold_record_names_runs_and_failures(tmp_path):
    from jujac import hold
    write_hold_run(tmp_path / "spec" / "hold" / "tt", 0.12)
    write_hold_run(tmp_path / "spec" / "hold" / "ss_cold", 0.61, changes=3)
    text, met = hold.record(tmp_path)
    assert not met
    assert "generated by `make hold`" in text
    assert "schematic blocks (latch) with unit_array extracted by Magic" in text
    assert "The ff_hot run gave no record" in text
    assert text.count("0.610 (missed)") == 3 * (len(hold.LEVELS_UA) - 1)
    assert "At ss_cold, 3 latch output changes fall between clock edges" in text
    assert "At tt" not in text


def test_hold_record_of_runs_that_met_every_aim(tmp_path):
    from jujac import hold
    for corner in hold.CORNERS:
        write_hold_run(tmp_path / "spec" / "hold" / corner, 0.2)
    text, met = hold.record(tmp_path)
    assert met
    assert "Every window met the aim at every corner" in text


def test_ramp_summary_reads_each_window_from_the_post_log(tmp_path):
    from jujac import ramp
    log = tmp_path / "post.log"
    log.write_text("".join(f"window_{number}_error_pct = 0.{number}1\n" for number in range(4))
                   + "error_pct = 0.31\nbubble_cycles = 0\nmid_cycle_changes = 2\n")
    text = ramp.summary(log)
    assert len(text.splitlines()) == 1 + 4 + 1
    assert "0.310" in text and "mid_cycle_changes = 2" in text
    log.write_text(log.read_text().replace("window_2_error_pct = 0.21\n", ""))
    with pytest.raises(measure.MeasurementError):
        ramp.summary(log)


def test_a_last_cycle_cut_short_is_dropped(tmp_path):
    write_latch(tmp_path / "startup_latch.txt", [3] * 4)
    text = latch_text([3] * 5).splitlines()
    cut = [line for line in text[1:] if float(line.split()[0]) <= 4.6 * PERIOD]
    (tmp_path / "startup_latch.txt").write_text("\n".join(text[:1] + cut) + "\n")
    (tmp_path / "startup_samples.txt").write_text(monitor_text([0.0] * 5))
    codes, inputs, _, _ = measure.read_record(tmp_path, "startup", VDD)
    assert codes == [3] * 4 and len(inputs) == 4


def test_decks_count_cpu_and_not_elapsed_time():
    decks = sorted(deck for deck in (ROOT / "benches").rglob("*.sp") if deck.name != "cpu_time.sp")
    counted = [deck for deck in decks if "cpu_seconds" in deck.read_text() or "benches/cpu_time.sp" in deck.read_text()]
    assert len(counted) > 10
    for deck in counted:
        assert "rusage" not in deck.read_text(), deck.name
        assert "/proc/$$/stat" in (ROOT / "benches" / "cpu_time.sp").read_text() + deck.read_text(), deck.name
