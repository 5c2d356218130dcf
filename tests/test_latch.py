# ==============================================================================
# test_latch.py    Race case figures of the latch bench
# ==============================================================================

import subprocess
import sys

import pytest

from jujac import latch, measure

VDD = 1.8


# ------------------------------------------------------------------------------
# Synthetic flash records
# ------------------------------------------------------------------------------

def edge_time(index, phase=0.05):
    return latch.FIRST_EDGE_S + (index + phase) * latch.PERIOD_S


def record(changes, skew=0.0):
    """Rows of fourteen outputs, q0 to q6 then qb0 to qb6, with q changes at given times.

    changes maps a cell to the times at which its q toggles; qb follows skew later.
    """
    start = {cell: (VDD if cell < 4 else 0.0) for cell in range(7)}
    times = sorted({0.0, 30 * latch.PERIOD_S}
                   | {time + offset for times in changes.values() for time in times
                      for offset in (-1e-10, 1e-10, skew - 1e-10, skew + 1e-10)})

    def level(cell, time, delay):
        value = start[cell]
        for moment in changes.get(cell, []):
            if time >= moment + delay:
                value = VDD - value
        return value

    rows = []
    for time in times:
        q = [level(cell, time, 0.0) for cell in range(7)]
        qb = [VDD - level(cell, time, skew) for cell in range(7)]
        rows.append((time, q + qb))
    return rows


def good_changes(phase=0.05):
    up, down = latch.edge_index(latch.RACE_UP_S) + 1, latch.edge_index(latch.RACE_DOWN_S) + 1
    return {cell: [edge_time(up, phase), edge_time(down, phase)] for cell in latch.CHANGING}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_changes_at_the_next_rising_edge_hold():
    figures = latch.figures(record(good_changes()), VDD)
    assert figures["race_changes"] == 16
    assert figures["race_late_changes"] == 0
    assert figures["race_hold"] == 1
    assert figures["race_latest_phase"] == pytest.approx(0.05, abs=1e-3)


def test_change_at_the_falling_edge_fails():
    changes = good_changes()
    changes[5][0] = edge_time(latch.edge_index(latch.RACE_UP_S), 0.502)
    figures = latch.figures(record(changes), VDD)
    assert figures["race_late_changes"] == 2
    assert figures["race_hold"] == 0


def test_missing_change_fails():
    changes = good_changes()
    del changes[3]
    figures = latch.figures(record(changes), VDD)
    assert figures["race_late_changes"] == 0
    assert figures["race_hold"] == 0


def test_stray_change_of_an_outer_latch_fails():
    changes = good_changes()
    changes[6] = [edge_time(latch.edge_index(latch.RACE_UP_S) + 1)]
    assert latch.figures(record(changes), VDD)["race_hold"] == 0


def test_skew_between_q_and_qb():
    figures = latch.figures(record(good_changes(), skew=0.8e-9), VDD)
    assert figures["race_q_qb_skew_ns"] == pytest.approx(0.8, abs=1e-3)
    assert figures["race_hold"] == 1


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def run_post(folder):
    return subprocess.run([sys.executable, "-m", "jujac.latch"], cwd=latch.__file__.rsplit("/jujac/", 1)[0],
                          env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)},
                          capture_output=True, text=True)


def test_missing_record_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "latch measurement failed" in result.stderr


def test_garbled_record_fails(tmp_path):
    (tmp_path / "race_samples.txt").write_text("0 0 0 0\n")
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "columns" in result.stderr


def test_read_uses_the_measurement_reader(tmp_path):
    rows = record(good_changes())
    path = tmp_path / "race_samples.txt"
    path.write_text("".join(" ".join(f"{time:.12e} {value:.6g}" for value in values) + "\n"
                            for time, values in rows))
    assert len(measure.read_columns(path, latch.OUTPUTS)) == len(rows)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "race_hold = 1" in result.stdout
