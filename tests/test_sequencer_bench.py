import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARTS = ["rtl/cal_sequencer.sv", "cells/gc_decoder.spice", "model/__init__.py", "model/latch.py",
         *(f"benches/sequencer/{path.name}" for path in (ROOT / "benches" / "sequencer").glob("*.py"))]


def project_copy(folder):
    for name in PARTS:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    return folder


def run(folder):
    env = {name: value for name, value in os.environ.items() if name != "PYTEST_CURRENT_TEST"}
    env["SIGNOFF_DIR"] = str(folder / "out")
    result = subprocess.run([sys.executable, str(folder / "benches" / "sequencer" / "run.py")],
                            capture_output=True, text=True, env=env, timeout=300)
    return result, [line for line in result.stdout.splitlines() if line.startswith("failures = ")]


def test_sequencer_passes_every_check(tmp_path):
    result, failures = run(project_copy(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert failures == ["failures = 0"], result.stdout


def test_mirrored_trim_bit_fails_the_codes(tmp_path):
    folder = project_copy(tmp_path)
    patch = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "sequencer_wrong_bit.patch")],
                           cwd=folder, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    result, failures = run(folder)
    assert result.returncode == 0, result.stdout + result.stderr
    assert failures and failures != ["failures = 0"]
    assert any(line.startswith("failed check codes ") for line in result.stdout.splitlines())


def test_strobe_held_with_the_short_fails_the_order(tmp_path):
    folder = project_copy(tmp_path)
    source = folder / "rtl" / "cal_sequencer.sv"
    text = source.read_text()
    assert "assign SAE_CAL = strobe_phase;" in text
    source.write_text(text.replace("assign SAE_CAL = strobe_phase;", "assign SAE_CAL = strobe_phase | short_phase;"))
    result, failures = run(folder)
    assert failures != ["failures = 0"]
    assert any(line.startswith("failed check short_with_strobe ") for line in result.stdout.splitlines())


def test_missing_decoder_netlist_fails_every_check(tmp_path):
    folder = project_copy(tmp_path)
    (folder / "cells" / "gc_decoder.spice").unlink()
    result, failures = run(folder)
    assert result.returncode != 0
    assert failures == ["failures = 9"]


def test_codes_are_read_with_column_zero_in_the_lowest_bits():
    sys.path.insert(0, str(ROOT / "benches" / "sequencer"))
    from calibration_bench import codes_of

    codes = list(range(3, 19))
    text = "".join(format(code, "05b") for code in reversed(codes))
    assert codes_of(text) == codes
    assert codes_of(text[::-1]) != codes
    assert codes_of("x" + text[1:])[-1] is None and codes_of("x" + text[1:])[:-1] == codes[:-1]
