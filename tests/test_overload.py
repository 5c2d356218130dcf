# ==============================================================================
# test_overload.py    Recovery figures of the overload bench
# ==============================================================================

import pytest

from jujac import measure, overload

PER_CYCLE = measure.SAMPLES_A_CYCLE


def record(late_codes=10, late_states=20):
    """Inputs, codes and states of a made-up run: zero, +3.5 and -3.5 uA, then 160 cycles at zero."""
    inputs = [0.0] * 40 + [3.5] * 51 + [-3.5] * 51 + [0.0] * 160
    codes, states = [], []
    start = 142
    for cycle, level in enumerate(inputs):
        if level > 0:
            codes.append(7)
        elif level < 0:
            codes.append(0)
        elif start <= cycle < start + late_codes:
            codes.append(7)
        else:
            codes.append(3 + cycle % 2)
        swing = 0.4 if 40 <= cycle < start + late_states else 0.05
        states += [[swing * (-1) ** sample, 0.5 * swing] for sample in range(PER_CYCLE)]
    return codes, inputs, states, [True] * len(codes)


def test_recovery_is_the_later_of_code_and_states():
    result, window = overload.figures(*record(late_codes=10, late_states=20))
    assert result["return_cycle"] == 142
    assert result["code_recovery_cycles"] == 10
    assert result["v1_recovery_cycles"] == 20
    assert result["v1_normal_swing_mv"] == pytest.approx(62.5)
    assert result["v1_overload_peak_mv"] == pytest.approx(400)
    assert result["recovery_cycles"] == 20
    assert window == 302 - 128
    assert result["final_window_start_cycles"] == 32
    assert result["final_window_error_pct"] == pytest.approx(0)


def test_a_late_excursion_of_a_state_delays_recovery():
    codes, inputs, states, flags = record()
    for sample in range(8):
        states[(142 + 40) * 8 + sample][1] = 0.3
    result, _ = overload.figures(codes, inputs, states, flags)
    assert result["v2_recovery_cycles"] == 41
    assert result["recovery_cycles"] == 41


def test_a_record_that_never_recovers_fails():
    codes, inputs, states, flags = record()
    codes[-20:] = [7] * 20
    with pytest.raises(measure.MeasurementError, match="not back within the aim"):
        overload.figures(codes, inputs, states, flags)


def test_a_record_without_overload_fails():
    codes, inputs, states, flags = record()
    inputs = [0.0] * len(inputs)
    with pytest.raises(measure.MeasurementError, match="not driven"):
        overload.figures(codes, inputs, states, flags)
