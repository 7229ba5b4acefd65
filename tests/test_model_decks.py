import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

import model_decks as decks  # noqa: E402

# The bench is loaded by path, because benches/model.py and the model package share a name.
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

BITCELL = """
.subckt gc_bitcell WWL WBL RWL RBL VSS
xmw SN WWL WBL VSS sg13_hv_nmos w=0.3u l=1u
xmr MID SN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xms RBL RWL MID VSS sg13_lv_nmos w=1u l=0.13u
xcs SN VSS cap_cmim w=1.95u l=1.95u
.ends
"""

EXTRACTED = BITCELL + """
.subckt gc_column RWL5 RWL4 WWL5 WWL4 D VDD VSS
X60 xcell5_mid xcell5_sn VSS VSS sg13_lv_nmos w=6e-07 l=0.13u
X94 xcell5_sn WWL5 wbl VSS sg13_hv_nmos w=3e-07 l=1u
X236 rbl RWL5 xcell5_mid VSS sg13_lv_nmos w=1e-06 l=0.13u
Cw1 RWL5 xcell5_sn 4.2e-17
Cw2 xcell4_sn xcell5_sn 1.5e-16
Cw3 wbl xcell5_mid 1.1e-17
Cw4 wbl xcell4_sn 1.1e-17
.ends
"""

SCHEMATIC = BITCELL + """
.subckt gc_column RWL5 WWL5 VDD VSS
xcell5 WWL5 WBL RWL5 RBL VSS gc_bitcell
.ends
"""

HEADER = """* ff_hot
.lib /kit/models/cornerMOSlv.lib mos_ff
.lib /kit/models/cornerMOShv.lib mos_ff
.lib /kit/models/cornerRES.lib res_bcs
.option seed=1 method=gear reltol=1e-4
.temp 125
"""


def device(cell, name):
    return next(line.split() for line in cell if line.split()[0] == name)


def test_cell_takes_the_schematic_devices_and_the_extracted_wiring():
    cell = decks.storage_cell(EXTRACTED)
    assert cell[0].split()[2:] == list(decks.CELL_PORTS)
    assert device(cell, "xmw_5_model")[1:6] == ["sn_write", "wwl", "wbl", "vss", "sg13_hv_nmos"]
    assert device(cell, "xmr_5_model")[1:5] == ["mid", "sn_read", "vss", "vss"]
    assert device(cell, "xms_5_model")[1:4] == ["rbl", "rwl", "mid"]
    assert device(cell, "xcs_5_model")[1:3] == ["sn_store", "vss"]
    # the neighbour's storage node is held near ground, and its own wiring stays out
    assert device(cell, "Cw1_model")[1:3] == ["rwl", "sn_store"]
    assert device(cell, "Cw2_model")[1:3] == ["vss", "sn_store"]
    assert device(cell, "Cw3_model")[1:3] == ["wbl", "mid"]
    assert not any(line.split()[0] in ("X60_model", "X94_model", "Cw4_model") for line in cell)


def test_schematic_column_gives_the_devices_alone():
    cell = decks.storage_cell(SCHEMATIC)
    assert [line.split()[0] for line in cell[1:-1]] == ["xmw_5_model", "xmr_5_model", "xms_5_model",
                                                        "xcs_5_model"]


def test_a_cell_whose_storage_node_reaches_no_gate_raises():
    swapped = EXTRACTED.replace("xmr MID SN VSS VSS", "xmr SN MID VSS VSS")
    with pytest.raises(ValueError, match="nothing on its storage node as sn_read"):
        decks.storage_cell(swapped)


def test_a_netlist_without_the_cells_raises():
    with pytest.raises(ValueError, match="no gc_bitcell"):
        decks.storage_cell(EXTRACTED.replace(BITCELL, ""))
    with pytest.raises(ValueError, match="no gc_column"):
        decks.storage_cell(BITCELL)
    with pytest.raises(ValueError, match="ports"):
        decks.storage_cell(EXTRACTED.replace("gc_bitcell WWL WBL RWL RBL VSS", "gc_bitcell WBL WWL RWL RBL VSS"))


def test_mismatch_header_switches_both_mos_sections_and_fixes_the_seed():
    header = decks.mismatch_header(HEADER, seed=7)
    assert ".lib /kit/models/cornerMOSlv.lib mos_ff_mismatch" in header
    assert ".lib /kit/models/cornerMOShv.lib mos_ff_mismatch" in header
    assert ".lib /kit/models/cornerRES.lib res_bcs\n" in header
    assert "seed=7 method=gear" in header


def test_mismatch_header_without_mos_sections_raises():
    with pytest.raises(ValueError, match="0 MOS sections"):
        decks.mismatch_header("* tt\n.temp 27\n")


def test_records_and_tables_parse_and_refuse(tmp_path):
    log = "noise\nrecord row 1.1 2e-9 0.002\nrecord read 0.5 1e-15 2e-15\n"
    assert decks.records(log, "row") == [[1.1, 2e-9, 0.002]]
    assert decks.records(log, "read") == [[0.5, 1e-15, 2e-15]]
    table = tmp_path / "leakage.txt"
    table.write_text(" v-sweep i(vwrite1) i(vread1)\n 0.1 1e-12 2e-13\n 0.2 2e-12 4e-13\n")
    levels, columns = decks.table(table, ["i(vread1)", "i(vwrite1)"])
    assert levels == [0.1, 0.2] and columns["i(vread1)"] == [2e-13, 4e-13]
    with pytest.raises(ValueError, match="no column"):
        decks.table(table, ["i(vbit1)"])
    table.write_text(" v-sweep i(vwrite1)\n")
    with pytest.raises(ValueError, match="no rows"):
        decks.table(table, ["i(vwrite1)"])
    with pytest.raises(FileNotFoundError):
        decks.table(tmp_path / "absent.txt", ["i(vwrite1)"])


def test_word_line_edge_is_replayed_from_its_lead_to_the_strobe():
    times = [k * 1e-10 for k in range(60)]
    values = [0.0 if t < 2.0e-9 else min(1.2, (t - 2.0e-9) * 6e9) for t in times]
    edge, strobe = decks.word_line_edge(times, values, rise_s=2.1e-9, strobe_s=3.5e-9)
    assert edge[0] == (0.0, 0.0)
    assert edge[1][0] == pytest.approx(decks.READ_START_S)
    assert strobe == pytest.approx(3.5e-9 - (2.1e-9 - decks.READ_LEAD_S) + decks.READ_START_S)
    assert strobe - 1e-10 <= edge[-1][0] <= strobe
    with pytest.raises(ValueError, match="already rising"):
        decks.word_line_edge(times, values, rise_s=2.5e-9, strobe_s=3.5e-9, lead_s=0.2e-9)
    with pytest.raises(ValueError, match="only"):
        decks.word_line_edge(times[:5], values[:5], rise_s=2.1e-9, strobe_s=3.5e-9)


def test_cell_curves_take_the_read_charge_beyond_a_stored_zero(tmp_path):
    (tmp_path / "leakage.txt").write_text(" v-sweep i(vwrite1) i(vread1)\n 0.5 1e-12 2e-13\n 0.6 2e-12 4e-13\n")
    log = "record read 0 1e-15\nrecord read 0.5 3e-15\nrecord read 0.6 5e-15\n"
    voltages, (cell,) = bench.cell_curves(tmp_path, log, 1, 2e-9, [0.5, 0.6])
    assert voltages == [0.5, 0.6]
    assert cell["read_current"] == pytest.approx([1e-6, 2e-6])
    assert cell["gate_leakage"] == [2e-13, 4e-13]
    (tmp_path / "leakage.txt").write_text(" v-sweep i(vwrite1) i(vread1)\n 0.6 2e-12 4e-13\n 0.5 1e-12 2e-13\n")
    downward, (cell,) = bench.cell_curves(tmp_path, log, 1, 2e-9, [0.5, 0.6])
    assert downward == [0.5, 0.6] and cell["write_leakage"] == [1e-12, 2e-12]
    with pytest.raises(RuntimeError, match="read records"):
        bench.cell_curves(tmp_path, log.replace("record read 0.6 5e-15\n", ""), 1, 2e-9, [0.5, 0.6])
    with pytest.raises(RuntimeError, match="do not follow"):
        bench.cell_curves(tmp_path, log, 1, 2e-9, [0.6, 0.5])


def test_hold_schedule_brackets_the_model_finely_and_reaches_beyond():
    holds = bench.hold_schedule(900.0)
    assert holds == sorted(holds)
    fine = [h for h in holds if 0.87 * 900 <= h <= 1.18 * 900]
    assert len(fine) >= 11
    assert all(b / a <= bench.FINE_RATIO * (1 + 1e-9) for a, b in zip(fine, fine[1:]))
    assert holds[0] == bench.FIRST_HOLD_US and holds[-1] == pytest.approx(2.5 * 900.0)
    cold = bench.hold_schedule(30000.0)
    assert cold[-1] == pytest.approx(75000.0)
    with pytest.raises(RuntimeError, match="no room"):
        bench.hold_schedule(0.01)


def test_a_bench_mode_that_is_not_known_fails_before_any_run():
    with pytest.raises(RuntimeError):
        bench.main("unknown")

