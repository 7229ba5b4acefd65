import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import macro_run  # noqa: E402
import make_column_benches as column  # noqa: E402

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
    lines = macro_run.body(DECK.splitlines(), ["x7", "x12"], extracted=True)
    assert lines[1:3] == ["alter @n.xdut.xcore.xcolumn3.x7.nsg13_lv_nmos[delvto] = 0.0045",
                          "alter @n.xdut.xcore.xcolumn3.x12.nsg13_lv_nmos[delvto] = 0.0045"]
    assert lines[3] == "save v(xdut.xcore.xcolumn3.xlatch_trim_gate0) v(q3)"


def test_schematic_deck_is_unchanged():
    lines = macro_run.body(DECK.splitlines(), ["xlatch.xinp"], extracted=False)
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


def environment(tmp_path, netlist_text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": str(netlist), "PDK_ROOT": "/kit"}


def test_deck_holds_header_netlist_and_row_path(tmp_path):
    environ = environment(tmp_path, EXTRACTED)
    deck_text = "title\n.include $ROOT/cells/gc_macro.spice\n.include $ROOT/benches/cal_sequencer_cosim.spice\n" + DECK.split("\n", 1)[1]
    lines = macro_run.deck(deck_text.splitlines(), tmp_path, environ)
    text = "\n".join(lines)
    assert lines[:4] == ["title", ".include /h/header.spice", f".include {tmp_path / 'cells.spice'}",
                         ".include /kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    assert lines[-1] == ".end" and text.count(".end\n") == 0 and "$ROOT" not in text
    assert ".include cal_sequencer_cosim.spice" in lines
    assert "alter @n.xdut.xcore.xcolumn3.x12.nsg13_lv_nmos[delvto] = 0.0045" in lines
    assert '"./sequencer.vvp"' in (tmp_path / "cal_sequencer_cosim.spice").read_text()
    assert (tmp_path / "sequencer.vvp").is_symlink()


def test_column_deck_takes_the_signoff_netlist_for_the_cells(tmp_path):
    environ = environment(tmp_path, SCHEMATIC)
    lines = macro_run.deck(column.access_deck(), tmp_path, environ)
    assert lines[1:3] == [".include /h/header.spice", f".include {tmp_path / 'cells.spice'}"]
    assert not any("cells/gc_column.spice" in line or "$ROOT" in line for line in lines)
    assert ".include cal_sequencer_cosim.spice" in lines
    assert (tmp_path / "sequencer.vvp").is_symlink()
    assert "./sequencer.vvp" in (tmp_path / "cal_sequencer_cosim.spice").read_text()
    with pytest.raises(KeyError):
        macro_run.deck(column.access_deck(), tmp_path, {"PDK_ROOT": "/kit"})


def test_column_deck_names_inner_nets_as_an_extracted_column_has_them(tmp_path):
    word = column.RETENTION_WORD
    flat = "\n".join(macro_run.deck(column.retention_deck(), tmp_path, environment(tmp_path, EXTRACTED)))
    plain = "\n".join(macro_run.deck(column.retention_deck(), tmp_path, environment(tmp_path, SCHEMATIC)))
    assert f"v(xcolumn.xcell{word}_sn)" in flat and f"xcolumn.xcell{word}.sn" not in flat
    assert f"v(xcolumn.xcell{word}.sn)" in plain


def test_deck_without_the_wrapper_writes_none(tmp_path):
    lines = macro_run.deck(column.power_sequencer_deck(), tmp_path, environment(tmp_path, SCHEMATIC))
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert not (tmp_path / "cal_sequencer_cosim.spice").exists() and not (tmp_path / "sequencer.vvp").exists()


def test_a_stale_sequencer_link_is_replaced(tmp_path):
    (tmp_path / "sequencer.vvp").symlink_to(tmp_path / "gone.vvp")
    macro_run.deck(column.access_deck(), tmp_path, environment(tmp_path, SCHEMATIC))
    assert (tmp_path / "sequencer.vvp").resolve() == macro_run.ROOT / "build" / "rtl" / "cal_sequencer.vvp"


def test_offsets_without_a_column_fail(tmp_path):
    with pytest.raises(ValueError):
        macro_run.deck(DECK.splitlines(), tmp_path, environment(tmp_path, ".subckt other A B\n.ends\n"))


def test_missing_netlist_fails(tmp_path):
    environ = environment(tmp_path, SCHEMATIC)
    environ["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    with pytest.raises(OSError):
        macro_run.deck(column.access_deck(), tmp_path, environ)


def test_wrapper_without_the_sequencer_fails(tmp_path, monkeypatch):
    wrapper = tmp_path / "cal_sequencer_cosim.spice"
    wrapper.write_text('.model sequencer d_cosim simulation="ivlng" sim_args=["/elsewhere/sequencer.vvp"]\n')
    monkeypatch.setattr(macro_run, "COSIM", wrapper)
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(ValueError):
        macro_run.cosim_wrapper(run)


@pytest.mark.parametrize("error", [RuntimeError("core: 2 reads wrong"), KeyError("SIGNOFF_HEADER"), OSError("gone")])
def test_a_failed_bench_names_itself_and_exits_1(capsys, error):
    def main():
        raise error
    with pytest.raises(SystemExit) as stop:
        macro_run.run_bench("power", main)
    assert stop.value.code == 1
    assert capsys.readouterr().err == f"power: {error}\n"


def test_a_bench_that_passes_returns():
    assert macro_run.run_bench("power", lambda: None) is None
