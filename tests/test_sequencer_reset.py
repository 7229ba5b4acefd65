import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sequencer_reset  # noqa: E402

GOOD = "samples = 181\nbusy_fell = 1\nunknown_outputs = 0\nreset test finished\n"


def test_judge_known_answer():
    assert sequencer_reset.judge(GOOD) == ([], 181)
    text = "unknown output TRIM[3]\nunknown output BUSY\n" + GOOD.replace("unknown_outputs = 0", "unknown_outputs = 2")
    assert sequencer_reset.judge(text) == (["TRIM[3]", "BUSY"], 181)


@pytest.mark.parametrize("text", [
    GOOD.replace("reset test finished\n", ""),
    GOOD.replace("samples = 181", "samples = 0"),
    GOOD.replace("busy_fell = 1", "busy_fell = 0"),
    GOOD.replace("unknown_outputs = 0", "unknown_outputs = 1"),
    GOOD.replace("unknown_outputs = 0\n", ""),
    GOOD + "samples = 3\n",
    "",
])
def test_judge_incomplete_or_inconsistent_output_fails(text):
    with pytest.raises(ValueError):
        sequencer_reset.judge(text)


def project_copy(folder):
    for name in ("rtl/cal_sequencer.sv", "benches/sequencer_reset.py", "benches/sequencer_reset.sv"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    return folder


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder / "out"))
    return subprocess.run([sys.executable, str(folder / "benches" / "sequencer_reset.py")],
                          capture_output=True, text=True, env=env, timeout=120)


def test_sequencer_has_no_unknown_output(tmp_path):
    result = run(project_copy(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "unknown_outputs = 0" in result.stdout.splitlines()


def test_trim_left_out_of_reset_is_counted(tmp_path):
    folder = project_copy(tmp_path)
    source = folder / "rtl" / "cal_sequencer.sv"
    text = source.read_text()
    line = "            trim         <= {COLUMNS{MID_CODE}};\n"
    assert line in text
    source.write_text(text.replace(line, ""))
    result = run(folder)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "unknown_outputs = 80" in result.stdout.splitlines()


def test_missing_rtl_fails(tmp_path):
    folder = project_copy(tmp_path)
    (folder / "rtl" / "cal_sequencer.sv").unlink()
    assert run(folder).returncode != 0
