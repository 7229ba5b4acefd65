import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "sequencer"))

from checks import (CHECKS, Results, busy_problems, code_problems, edge_problems,  # noqa: E402
                    failed_checks, order_problems, pulses, short_with_strobe_problems)

PERIOD = 10_000


def calibration_events(start=20_000, gap=0, overlap=0):
    """CAL, SHORT and SAE_CAL events of a right calibration, three periods a strobe: the warm-up strobe,
    then one for each bit."""
    short, strobe = [(0, 0)], [(0, 0)]
    for bit in range(6):
        rise = start + 3 * PERIOD * bit
        short += [(rise, 1), (rise + PERIOD, 0)]
        strobe += [(rise + PERIOD + gap - overlap, 1), (rise + 2 * PERIOD + gap, 0)]
    end = start + 18 * PERIOD - PERIOD + gap
    cal = [(0, 1), (end, 0)]
    return cal, short, strobe


def clock_rises(until=300_000):
    return list(range(0, until, PERIOD))


def test_pulses_known_answer_and_unknown_level():
    assert pulses([(0, 0), (5, 1), (9, 0), (12, 1)], "X") == [(5, 9), (12, None)]
    with pytest.raises(ValueError):
        pulses([(0, 0), (5, None)], "X")


def test_right_calibration_passes():
    cal, short, strobe = calibration_events()
    assert order_problems(cal, short, strobe, PERIOD) == []
    assert short_with_strobe_problems(short, strobe, clock_rises()) == []


def test_swapped_short_and_strobe_fail_order():
    cal, short, strobe = calibration_events()
    assert order_problems(cal, strobe, short, PERIOD)


def test_strobe_during_short_fails_both():
    cal, short, strobe = calibration_events(overlap=PERIOD // 2)
    assert order_problems(cal, short, strobe, PERIOD)
    assert short_with_strobe_problems(short, strobe, clock_rises())


def test_strobe_a_cycle_late_fails_the_edge_check_only():
    cal, short, strobe = calibration_events(gap=PERIOD)
    assert order_problems(cal, short, strobe, PERIOD) == []
    assert short_with_strobe_problems(short, strobe, clock_rises())


def test_missing_pulse_and_early_cal_fall_fail():
    cal, short, strobe = calibration_events()
    assert order_problems(cal, short[:-2], strobe[:-2], PERIOD)
    assert order_problems([(0, 1), (100_000, 0)], short, strobe, PERIOD)
    assert short_with_strobe_problems([(0, 0)], strobe, clock_rises())


def test_changes_off_the_clock_edges_fail():
    cal, short, strobe = calibration_events()
    events = {"CAL": cal, "SHORT": short, "SAE_CAL": strobe}
    assert edge_problems(events, clock_rises(), [0]) == []
    late = {"SHORT": short[:3] + [(short[3][0] + 300, short[3][1])] + short[4:]}
    assert edge_problems(late, clock_rises(), [0])
    assert edge_problems({"CAL": [(0, 1), (5_000, 0)]}, clock_rises(), [5_000]) == []


def test_codes_known_answer_swapped_columns_and_saturation():
    offsets = [-50.0, -10.0, 0.0, 10.0, 50.0]
    assert code_problems([0, 12, 16, 20, 31], offsets, 2.5) == ([], [])
    assert code_problems([0, 13, 15, 21, 31], offsets, 2.5) == ([], [])
    inside, beyond = code_problems([0, 20, 16, 12, 31], offsets, 2.5)
    assert len(inside) == 2 and beyond == []
    inside, beyond = code_problems([1, 12, 16, 20, 30], offsets, 2.5)
    assert inside == [] and len(beyond) == 2
    inside, _ = code_problems([0, None, 16, 20, 31], offsets, 2.5)
    assert "unknown" in inside[0]
    with pytest.raises(ValueError):
        code_problems([0, 12], offsets, 2.5)


def test_codes_without_offsets_beyond_the_range_cannot_pass():
    _, beyond = code_problems([12, 20], [-10.0, 10.0], 2.5)
    assert beyond


def test_busy_time():
    assert busy_problems(20_000, [(0, 1), (190_000, 0)]) == []
    assert busy_problems(20_000, [(0, 1), (280_000, 0)])
    assert busy_problems(20_000, [(0, 1)])
    assert busy_problems(20_000, [(0, 1), (100_000, 0), (110_000, 1), (190_000, 0)])


def test_results_pass_only_when_every_check_ran_clean(tmp_path):
    path = tmp_path / "checks.json"
    assert len(failed_checks(path)) == len(CHECKS)
    results = Results(path)
    for name in CHECKS:
        results.record(name, [])
    results.figure("latest_busy_fall_ns", 170.0)
    assert failed_checks(path) == []
    Results(path).record("codes", ["column 3: code 9"])
    assert failed_checks(path) == [("codes", "column 3: code 9")]


def test_results_missing_check_and_garbled_file_fail(tmp_path):
    path = tmp_path / "checks.json"
    results = Results(path)
    for name in list(CHECKS)[1:]:
        results.record(name, [])
    assert failed_checks(path) == [(list(CHECKS)[0], "did not run")]
    path.write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        failed_checks(path)
    with pytest.raises(ValueError):
        Results(tmp_path / "other.json").record("no_such_check", [])
