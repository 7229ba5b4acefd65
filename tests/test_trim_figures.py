import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import offset_decks  # noqa: E402
import offset_figures  # noqa: E402

SCRIPT = Path(offset_figures.__file__)


def range_records(code, flip_mv):
    return [f"record range {code} 1 1 {flip_mv - 2:.3f} 0",
            f"record range {code} 0 1 {flip_mv + 2:.3f} 0",
            f"record range {code} 1 1 {flip_mv - 0.2:.3f} 0",
            f"record range {code} 0 1 {flip_mv + 0.2:.3f} 0"]


def trim_log(flips=None, times=(0.21, 0.18)):
    flips = flips or {16: 1.5, 0: 47.0, 31: -41.0}
    lines = []
    for code, flip in flips.items():
        lines += range_records(code, flip)
    for side, time in zip(("one", "zero"), times):
        if time is not None:
            lines.append(f"decision {side} {-100 if side == 'one' else 100} {time}")
    return "\n".join(lines) + "\n"


def test_trim_known_answer(tmp_path):
    (tmp_path / "run.log").write_text(trim_log())
    result = subprocess.run([sys.executable, str(SCRIPT), "trim"], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(values["trim_range_mv"]) == pytest.approx(41.0)
    assert float(values["step_mv"]) == pytest.approx(88 / 31, abs=1e-3)
    assert float(values["decision_ns"]) == pytest.approx(0.21)


def test_range_counts_the_side_that_the_systematic_offset_uses_up():
    values = offset_figures.trim_figures(trim_log({16: 9.0, 0: 55.0, 31: -29.0}))
    assert values["trim_range_mv"] == pytest.approx(29.0)


def test_trim_beside_the_wrong_input_gives_a_negative_range():
    values = offset_figures.trim_figures(trim_log({16: 49.0, 0: 49.0, 31: 129.0}))
    assert values["trim_range_mv"] < 0


def test_missing_code_fails():
    text = "\n".join(line for line in trim_log().splitlines() if " range 31 " not in line)
    with pytest.raises(offset_figures.RecordError, match="code 31"):
        offset_figures.trim_figures(text)


def test_missing_decision_time_fails():
    with pytest.raises(offset_figures.RecordError, match="decision time"):
        offset_figures.trim_figures(trim_log(times=(0.2, None)))


def test_empty_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    result = subprocess.run([sys.executable, str(SCRIPT), "trim"], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


def test_trim_deck_reads_at_the_read_operating_point_with_the_shared_reference():
    deck = offset_decks.deck("trim")
    assert "vref vref_source 0 {vdd-0.06}" in deck
    assert "fothers vref 0 vreference_sense 15" in deck
    assert "meas tran opened when separation=$&half rise=1" in deck
    assert "decision_ns" not in deck
