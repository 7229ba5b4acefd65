import importlib.util
import itertools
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


def reader(retention_us):
    """A read function whose stored one reads right up to retention_us, and the holds of each pass."""
    passes = []

    def read(name, holds):
        passes.append((name, list(holds)))
        return {"right_reads": sum(1 for _ in itertools.takewhile(lambda hold: hold <= retention_us, holds))}
    return read, passes


def bracketed(retention_us):
    read, passes = reader(retention_us)
    found = bench.search(read)
    assert found["retention_us"] <= retention_us < found["first_wrong_us"]
    assert found["first_wrong_us"] <= found["retention_us"] * bench.RESOLUTION * (1 + 1e-9)
    assert found["passes"] == len(passes)
    return found, passes


@pytest.mark.parametrize("retention_us", [4.0, 20.0, 894.0, 1300.0, 16383.0, 16385.0, 19935.0, 39481.0, 60000.0])
def test_search_brackets_the_retention_within_its_resolution(retention_us):
    found, passes = bracketed(retention_us)
    assert passes[0] == ("coarse", [4.0 * 4.0 ** k for k in range(8)])
    assert len(passes) <= 3 and all(len(holds) <= bench.FINE_READS for _, holds in passes[1:])
    assert all(holds == sorted(holds) for _, holds in passes)


@pytest.mark.parametrize("factor", [0.5, 3.0])
def test_error_against_a_model_far_off_is_the_true_one_within_the_resolution(factor):
    # An error between 17% and 50% printed 14.5% when the reads were placed around the model's answer.
    for true_us in (900.0, 1300.0, 20000.0):
        found, _ = bracketed(true_us)
        model_us = factor * true_us
        printed = bench.transistor_figures({"retention_model_us": model_us, "model_cpu_s": 1.0}, dict(
            found, written_v=1.1, trim_code=18, last_right_v=0.4, gmin_droop_change_pct=0.0, held_shift_pct=0.1),
            timer())["retention_error_pct"]
        assert printed == pytest.approx(100 * abs(model_us - found["retention_us"]) / found["retention_us"])
        assert abs(printed - 100 * abs(factor - 1)) <= 100 * factor * (bench.RESOLUTION - 1) + 1e-9


def test_search_reports_nothing_right_and_a_lower_bound():
    read, _ = reader(3.0)
    assert bench.search(read)["retention_us"] == 0.0
    read, passes = reader(1e6)
    found = bench.search(read)
    assert found["lower_bound"] and found["first_wrong_us"] is None and len(passes) == 1


@pytest.mark.parametrize("garble", [
    lambda found: found.pop("right_reads"),
    lambda found: found.update(right_reads=2.5),
    lambda found: found.update(right_reads=99),
    lambda found: found.update(right_reads=-1),
    lambda found: found.update(right_reads="3"),
])
def test_a_garbled_pass_fails_the_search(garble):
    read, _ = reader(1000.0)

    def garbled(name, holds):
        found = read(name, holds)
        if name == "fine1":
            garble(found)
        return found
    with pytest.raises(RuntimeError, match="right reads"):
        bench.search(garbled)


def test_a_search_left_open_fails():
    read, _ = reader(1000.0)
    with pytest.raises(RuntimeError, match="left the bracket"):
        bench.search(read, passes=1)


def timer():
    spent = bench.Timer()
    spent.seconds = {"transistor": 100.0, "gmin": 10.0}
    return spent


def test_error_is_the_same_with_the_model_above_or_below():
    transistors = {"retention_us": 1000.0, "passes": 2, "first_wrong_us": 1015.0, "written_v": 1.1,
                   "trim_code": 18, "last_right_v": 0.4, "gmin_droop_change_pct": 0.0, "held_shift_pct": 0.1}
    errors = [bench.transistor_figures({"retention_model_us": model_us, "model_cpu_s": 1.0}, transistors,
                                       timer())["retention_error_pct"] for model_us in (1200.0, 800.0)]
    assert errors == pytest.approx([20.0, 20.0])


def test_a_lower_bound_measures_no_error():
    transistors = {"retention_us": 65536.0, "lower_bound": True, "passes": 1, "written_v": 1.1, "trim_code": 18}
    out = bench.transistor_figures({"retention_model_us": 1000.0, "model_cpu_s": 1.0}, transistors, timer())
    assert "retention_error_pct" not in out


def test_bracket_holds_split_evenly_and_stay_inside():
    holds = bench.bracket_holds(256.0, 1024.0)
    assert len(holds) == bench.FINE_READS and 256.0 < holds[0] and holds[-1] < 1024.0
    edges = [256.0, *holds, 1024.0]
    assert max(b / a for a, b in zip(edges, edges[1:])) <= bench.RESOLUTION ** 8 * (1 + 1e-9)
    close = bench.bracket_holds(1000.0, 1050.0)
    assert len(close) == 2 and all(b / a <= bench.RESOLUTION for a, b in zip([1000.0, *close], [*close, 1050.0]))


def test_held_deck_stops_the_clock_and_writes_early():
    lines, write_end_ns = bench.transistor_deck([100.0, 102.0], 1e-17, 1e-16, held_code=18)
    assert write_end_ns < 100.0
    assert "vclk clk_source 0 0" in lines and not any(line.startswith("xsequencer") for line in lines)
    calibrated, calibrated_end_ns = bench.transistor_deck([100.0, 102.0], 1e-17, 1e-16)
    assert calibrated_end_ns > write_end_ns and any(line.startswith("xsequencer") for line in calibrated)
    with pytest.raises(ValueError, match="no sequencer clock"):
        decks.without_clock(["vdd vdd 0 1"])


def column_of(cells):
    return ".subckt gc_column VSS\n" + "".join(cells) + ".ends\n"


def test_each_storage_capacitor_takes_its_series_resistor_before_the_run():
    run = ["title", "option klu reltol=1e-3", "tran 20p 1n", ".endc"]
    schematic = BITCELL + column_of(f"xcell{k} WWL{k} WBL RWL{k} RBL VSS gc_bitcell\n" for k in range(16))
    deck = bench.with_storage_resistance(run, schematic)
    assert deck[:3] == ["title", "option klu reltol=1e-3", "alter @r.xcolumn.xcell0.xcs.r1[resistance] = 1000"]
    assert deck[17:] == ["alter @r.xcolumn.xcell15.xcs.r1[resistance] = 1000", "tran 20p 1n", ".endc"]
    extracted = column_of(f"X{40 + k} xcell{k}_sn VSS cap_cmim l=1.95u w=1.95u\n" for k in range(16))
    assert "alter @r.xcolumn.x55.r1[resistance] = 1000" in bench.with_storage_resistance(run, extracted)
    fifteen = column_of(f"X{40 + k} xcell{k}_sn VSS cap_cmim l=1.95u w=1.95u\n" for k in range(15))
    with pytest.raises(RuntimeError, match="15 cap_cmim instances"):
        bench.with_storage_resistance(run, fifteen)
    with pytest.raises(RuntimeError, match="0 tran lines"):
        bench.with_storage_resistance(run[:2], extracted)
    with pytest.raises(RuntimeError, match="no gc_column"):
        bench.with_storage_resistance(run, BITCELL)


def test_hold_marks_are_the_retention_benchs_at_its_ratio_and_sparser_at_their_own():
    column = decks.column
    assert decks.hold_marks(255.0, 65536265.0, 1.05) == column.step_mark_lines(255.0, 65536265.0)
    assert len(" ".join(decks.hold_marks(255.0, 65536265.0))) < len(" ".join(column.step_mark_lines(255.0, 65536265.0)))
    late = decks.hold_marks(35.0, 2000.0, fine_from_ns=20.0)[1]
    assert late.startswith("vstep step_mark 0 pwl(0.000n 0 20.000n 0.001 20.500n 0 ")
    held, _ = bench.transistor_deck([1000.0, 1020.0], 1e-17, 1e-16, held_code=18)
    calibrated, _ = bench.transistor_deck([1000.0, 1020.0], 1e-17, 1e-16)
    assert sum(line.startswith("+") for line in held) < sum(line.startswith("+") for line in calibrated)


def linear_trace(tmp_path, rate_v_per_s=-100.0):
    (tmp_path / "decay.txt").write_text("".join(f" {k * 1e-5:.6e} {1.0 + rate_v_per_s * k * 1e-5:.6e}\n"
                                                for k in range(101)))
    return bench.trace(tmp_path)


def test_shift_against_the_calibrated_trace_in_either_direction(tmp_path):
    rows = linear_trace(tmp_path)
    # 1 mV below the trace at 0.5 ms on a slope of 0.1 V/ms is 10 us later, 2% of the hold
    assert bench.shift_pct(rows, 0.0, 500.0, 0.95 - 0.001) == pytest.approx(2.0)
    assert bench.shift_pct(rows, 0.0, 500.0, 0.95 + 0.001) == pytest.approx(-2.0)
    with pytest.raises(RuntimeError, match="outside"):
        bench.shift_pct(rows, 0.0, 2000.0, 0.8)
    with pytest.raises(RuntimeError, match="does not fall"):
        bench.shift_pct(linear_trace(tmp_path, 0.0), 0.0, 500.0, 1.0)


def test_largest_shift_keeps_its_sign_in_either_order():
    for values in ([0.3, -0.8], [-0.8, 0.3]):
        assert bench.largest(values) == -0.8
    for values in ([0.8, -0.3], [-0.3, 0.8]):
        assert bench.largest(values) == 0.8
    with pytest.raises(RuntimeError, match="no value"):
        bench.largest([])


def test_a_garbled_or_missing_trace_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.trace(tmp_path)
    (tmp_path / "decay.txt").write_text(" 1e-6 1.0\n 1e-6 0.9\n")
    with pytest.raises(RuntimeError, match="rising"):
        bench.trace(tmp_path)
    (tmp_path / "decay.txt").write_text(" 1e-6 1.0\n 2e-6 volts\n")
    with pytest.raises(ValueError):
        bench.trace(tmp_path)


def test_a_bench_mode_that_is_not_known_fails_before_any_run():
    with pytest.raises(RuntimeError):
        bench.main("unknown")

