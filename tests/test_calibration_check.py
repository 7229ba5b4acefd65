import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import calibration_check  # noqa: E402
from make_benches import column_offsets_mv  # noqa: E402

SCRIPT = Path(calibration_check.__file__)


def ideal_codes(step_mv=2.6):
    return [round(16 + offset / step_mv) for offset in column_offsets_mv()]


def log_text(codes):
    return "\n".join(f"trim_code_{column} = {code}" for column, code in enumerate(codes)) + "\n"


def run_check(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})


@pytest.mark.parametrize("step_mv", [2.1, 2.6, 4.2])
def test_codes_that_follow_the_offsets_are_all_placed(step_mv):
    count, step = calibration_check.misplaced(ideal_codes(step_mv), column_offsets_mv())
    assert count == 0
    assert step == pytest.approx(step_mv, rel=0.1)


@pytest.mark.parametrize("pair", [(3, 12), (12, 3), (0, 15)])
def test_crossed_columns_are_both_misplaced(pair):
    codes = ideal_codes()
    first, second = pair
    codes[first], codes[second] = codes[second], codes[first]
    count, _ = calibration_check.misplaced(codes, column_offsets_mv())
    assert count == 2


def test_neighbours_crossed_lie_within_the_search_step():
    codes = ideal_codes()
    codes[5], codes[6] = codes[6], codes[5]
    assert calibration_check.misplaced(codes, column_offsets_mv())[0] == 0


def test_codes_that_fall_with_the_offset_fail_every_column():
    codes = [31 - code for code in ideal_codes()]
    assert calibration_check.misplaced(codes, column_offsets_mv())[0] == 16


def test_codes_stuck_at_the_middle_fail_every_column():
    assert calibration_check.misplaced([16] * 16, column_offsets_mv())[0] == 16


def test_a_step_of_half_a_millivolt_is_refused():
    codes = [min(31, max(0, round(16 + offset / 0.5))) for offset in column_offsets_mv()]
    assert calibration_check.misplaced(codes, column_offsets_mv())[0] == 16


def test_script_prints_the_figure(tmp_path):
    codes = ideal_codes()
    codes[3], codes[12] = codes[12], codes[3]
    result = run_check(tmp_path, "noise line\n" + log_text(codes))
    assert result.returncode == 0, result.stderr
    assert "misplaced_codes = 2" in result.stdout


def with_line(column, line):
    lines = log_text(ideal_codes()).splitlines()
    lines[column] = line
    return "\n".join(line for line in lines if line) + "\n"


@pytest.mark.parametrize("text", [
    "",
    with_line(15, ""),
    log_text(ideal_codes()) + "trim_code_4 = 9\n",
    with_line(7, "trim_code_7 = 16.5"),
    with_line(2, "trim_code_2 = 40"),
])
def test_missing_or_garbled_codes_fail(tmp_path, text):
    result = run_check(tmp_path, text)
    assert result.returncode != 0
    assert "misplaced_codes" not in result.stdout


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path / "absent"), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
