import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import macro_run  # noqa: E402

SCHEMATIC = """
.subckt sa_strongarm INP INN SAE Q VDD VSS
xtail tail SAE VSS VSS sg13_lv_nmos w=8u l=0.13u
xinp drain_p INP tail VSS sg13_lv_nmos w=4u l=0.13u
xinn drain_n INN tail VSS sg13_lv_nmos w=4u l=0.13u
.ends
.subckt gc_column RWL0 SAE VREF Q VDD VSS
xcell RBL RWL0 VSS gc_bitcell
xlatch RBL VREF SAE Q VDD VSS sa_strongarm
.ends
.subckt gc_bitcell RBL RWL VSS
xms RBL RWL mid VSS sg13_lv_nmos w=0.6u l=0.13u
.ends
"""

EXTRACTED = """
.subckt gc_column RWL0 SAE VREF Q VDD VSS
X0 xlatch_tail SAE VSS VSS sg13_lv_nmos w=8u l=0.13u
X7 xlatch_drain_p rbl xlatch_tail VSS sg13_lv_nmos w=2u l=0.13u
X9 xlatch_drain_n xlatch_inn_local xlatch_tail VSS sg13_lv_nmos w=2u l=0.13u
X12 xlatch_tail rbl xlatch_drain_p VSS sg13_lv_nmos w=2u l=0.13u
Cw1 rbl VSS 1e-15
.ends
"""

DECK = """title
alter @n.xdut.xcore.xcolumn3.xlatch.xinp.nsg13_lv_nmos[delvto] = 0.0045
save v(xdut.xcore.xcolumn3.xlatch.trim_gate0) v(q3)
.end"""


def test_schematic_input_device():
    assert macro_run.input_devices(SCHEMATIC) == ["xlatch.xinp"]
    assert not macro_run.is_extracted(SCHEMATIC)


def test_extracted_input_fingers_either_way_round():
    assert macro_run.input_devices(EXTRACTED) == ["x7", "x12"]
    assert macro_run.is_extracted(EXTRACTED)


def test_offset_on_every_finger_and_flat_probes():
    lines = macro_run.body(DECK, ["x7", "x12"], extracted=True)
    assert lines[1:3] == ["alter @n.xdut.xcore.xcolumn3.x7.nsg13_lv_nmos[delvto] = 0.0045",
                          "alter @n.xdut.xcore.xcolumn3.x12.nsg13_lv_nmos[delvto] = 0.0045"]
    assert lines[3] == "save v(xdut.xcore.xcolumn3.xlatch_trim_gate0) v(q3)"


def test_schematic_deck_is_unchanged():
    lines = macro_run.body(DECK, ["xlatch.xinp"], extracted=False)
    assert lines == DECK.splitlines()


def test_column_without_input_device_fails():
    with pytest.raises(ValueError):
        macro_run.input_devices(EXTRACTED.replace(" rbl ", " rbl_other "))


def test_netlist_without_column_fails():
    with pytest.raises(ValueError):
        macro_run.input_devices(".subckt other A B\n.ends\n")


def test_figures_of_a_log():
    log = "Circuit: x\nbusy_fall_ns = 205.1\nsample0             =  1.2e+00\nNote: done\ntrim_code_3 = 17\n"
    assert macro_run.figures(log) == ["busy_fall_ns = 205.1", "sample0 = 1.2e+00", "trim_code_3 = 17"]


def test_deck_holds_header_netlist_and_row_path(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    deck_text = "title\n.include $ROOT/cells/gc_macro.spice\n.include $ROOT/benches/cal_sequencer_cosim.spice\n" + DECK.split("\n", 1)[1]
    lines = macro_run.deck(deck_text, "header.spice", netlist, "/kit", tmp_path)
    text = "\n".join(lines)
    assert lines[0] == "title" and lines[-1] == ".end" and text.count(".end\n") == 0
    assert f".include {netlist}" in text and "sg13g2_stdcell.spice" in text and "$ROOT" not in text
    assert '"./sequencer.vvp"' in (tmp_path / "cosim.spice").read_text()
    assert (tmp_path / "sequencer.vvp").is_symlink()
