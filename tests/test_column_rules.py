import json
import os
import subprocess
from pathlib import Path

import pytest

from bench_helpers import figures

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "column_rules.py"
# the test environment has no klayout module, the kit's Python has
PYTHON = os.environ.get("PYTHON_EXE") or "python3"

WRITER = """
import json, sys, pya
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(sys.argv[2])
for layer, datatype, box in json.loads(sys.argv[3]):
    top.shapes(layout.layer(layer, datatype)).insert(pya.DBox(*box))
layout.write(sys.argv[1])
"""

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2 = (8, 0), (10, 0)


def tie(x, y):
    return [(*ACTIV, (x, y, x + 1, y + 1)), (*PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            (*CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def n_active(x0, x1, y=0.0):
    return [(*ACTIV, (x0, y, x1, y + 0.5))]


def write(tmp_path, shapes, cell="gc_column", name="test.gds"):
    path = tmp_path / name
    subprocess.run([PYTHON, "-c", WRITER, str(path), cell, json.dumps(shapes)], check=True)
    return path


def run(path, *extra):
    result = subprocess.run([PYTHON, str(SCRIPT), str(path), *extra], capture_output=True, text=True)
    return result, figures(result.stdout)


def test_farthest_n_active_is_measured(tmp_path):
    # tie from x = 0 to 1, active to x = 16: the far corner is sqrt(15^2 + 0.5^2) from the tie
    result, figures = run(write(tmp_path, tie(0, 0) + n_active(2, 16, 0.5)))
    assert result.returncode == 0, result.stdout
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_farthest_um"] == pytest.approx(15.0, abs=0.05)
    assert figures["wide_metal_violations"] == 0


def test_long_active_is_caught_beyond_twenty_microns(tmp_path):
    result, figures = run(write(tmp_path, tie(0, 0) + n_active(2, 25, 0.5)))
    assert result.returncode == 1
    assert figures["lu_b_violations"] == 1
    assert "LU.b: N+ active beyond reach" in result.stdout


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [s for s in tie(0, 0) if s[:2] != CONT] + n_active(2, 5)
    _, figures = run(write(tmp_path, shapes))
    assert figures["lu_b_violations"] == 1


def test_active_in_a_well_needs_no_tie(tmp_path):
    shapes = tie(0, 0) + n_active(2, 5) + n_active(40, 45) + [(*NWELL, (39, -1, 46, 2))]
    _, figures = run(write(tmp_path, shapes))
    assert figures["lu_b_violations"] == 0


@pytest.mark.parametrize("wide_first", [True, False])
def test_space_beside_a_wide_line_is_caught_in_either_order(tmp_path, wide_first):
    # Metal2 0.5 um wide, a 0.2 um line 0.22 um away over 3 um: M2.b holds, M2.e does not
    wide = (*METAL2, (0, 0, 3, 0.5))
    narrow = (*METAL2, (0, 0.72, 3, 0.92))
    lines = [wide, narrow] if wide_first else [narrow, wide]
    result, figures = run(write(tmp_path, tie(0, 5) + n_active(2, 5, 5) + lines))
    assert result.returncode == 1
    assert figures["wide_metal_violations"] == 1
    assert figures["lu_b_violations"] == 0


def test_short_run_and_narrow_lines_are_legal(tmp_path):
    shapes = tie(0, 5) + n_active(2, 5, 5) + [
        (*METAL2, (0, 0, 0.9, 0.5)), (*METAL2, (0, 0.72, 0.9, 0.92)),      # run under 1 um
        (*METAL1, (0, 2, 3, 2.3)), (*METAL1, (0, 2.5, 3, 2.8)),          # both 0.3 um, not wider
        (*METAL1, (0, 4, 3, 4.4)), (*METAL1, (0, 4.62, 3, 4.8)),         # 0.22 um beside a wide line
    ]
    result, figures = run(write(tmp_path, shapes))
    assert result.returncode == 0
    assert figures["wide_metal_violations"] == 0


def test_wide_metal1_at_ordinary_space_is_caught(tmp_path):
    shapes = tie(0, 5) + n_active(2, 5, 5) + [(*METAL1, (0, 0, 3, 0.4)), (*METAL1, (0, 0.6, 3, 0.8))]
    _, figures = run(write(tmp_path, shapes))
    assert figures["wide_metal_violations"] == 1


def test_missing_layout_fails(tmp_path):
    result, figures = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "lu_b_violations" not in figures


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03 not a stream file")
    result, figures = run(path)
    assert result.returncode != 0
    assert not figures


def test_layout_without_the_cell_fails(tmp_path):
    result, figures = run(write(tmp_path, tie(0, 0) + n_active(2, 5), cell="other"))
    assert result.returncode != 0
    assert not figures


def test_layout_without_n_active_fails(tmp_path):
    result, figures = run(write(tmp_path, tie(0, 0)))
    assert result.returncode != 0
    assert not figures


def test_drawn_column_meets_the_rules():
    result, figures = run(ROOT / "build" / "gds" / "gc_column.gds")
    assert result.returncode == 0, result.stdout
    assert figures["lu_b_violations"] == 0
    assert figures["wide_metal_violations"] == 0
    assert figures["lu_b_farthest_um"] < 20
