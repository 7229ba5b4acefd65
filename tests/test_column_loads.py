import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import make_column_benches as column  # noqa: E402

EXTRACTED = ROOT / "build" / "netlists" / "gc_column.spice"


def test_known_loads_of_a_small_netlist():
    netlist = "\n".join([
        "* two devices and three capacitors",
        ".subckt gc_column SAE RWL5 VSS",
        "X0 a SAE VSS VSS sg13_lv_nmos w=8e-06 l=0.13u",
        "X1 b SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u",
        "C0 SAE VSS 10f",
        "C1 RWL5 SAE 2.5e-15",
        "C2 RWL5 VSS 1f",
        ".ends"])
    wiring, gates = column.shared_line_loads(netlist, nets=("SAE", "RWL"))
    assert wiring["SAE"] == pytest.approx(12.5) and wiring["RWL"] == pytest.approx(3.5)
    assert gates["SAE"] == {"n": pytest.approx(8.0), "p": pytest.approx(0.6)} and gates["RWL"] == {}


def test_garbled_or_empty_netlist_fails():
    with pytest.raises(ValueError):
        column.shared_line_loads("C0 SAE VSS ten\n", nets=("SAE",))
    with pytest.raises(ValueError):
        column.shared_line_loads("* nothing\n", nets=("SAE",))
    with pytest.raises(ValueError):
        column.shared_line_loads("C0 SAE VSS\n", nets=("SAE",))


def test_access_loads_follow_the_extracted_column():
    wiring, gates = column.shared_line_loads(EXTRACTED.read_text())
    for net, typed in column.COLUMN_WIRE_FF.items():
        assert wiring[net] == pytest.approx(typed, rel=0.05), net
    for net, typed in column.COLUMN_GATES_UM.items():
        assert set(gates[net]) == set(typed), net
        for kind, width in typed.items():
            assert gates[net][kind] == pytest.approx(width, rel=0.05), (net, kind)


def test_row_coupling_of_a_small_netlist():
    netlist = "\n".join(["C0 RWL5 WWL5 1.5f", "C1 WWL5 RWL5 0.25f", "C2 RWL5 WWL6 0.1f", "C3 RWL5 VSS 2f"])
    assert column.row_coupling(netlist) == pytest.approx(1.75)
    with pytest.raises(ValueError):
        column.row_coupling("C0 RWL5 VSS 2f\n")


def test_row_coupling_follows_the_extracted_column():
    coupling = column.row_coupling(EXTRACTED.read_text())
    assert coupling == pytest.approx(column.ROW_COUPLING_FF, rel=0.05)
    assert coupling < min(column.COLUMN_WIRE_FF["RWL"], column.COLUMN_WIRE_FF["WWL"])


def test_row_coupling_sits_between_the_row_lines():
    lines = column.other_column_loads()
    coupling = [line for line in lines if line.startswith("crow_coupling5 ")]
    assert coupling == [f"crow_coupling5 rwl5 wwl5 {column.OTHER_COLUMNS * column.ROW_COUPLING_FF:.1f}f"]


def test_load_blocks_keep_their_order_and_refuse_a_missing_heading():
    lines = column.load_blocks(("* CAL", "* SAE_INT"))
    assert lines[0].startswith("* SAE_INT") and any(line.startswith("* CAL") for line in lines)
    assert not any("rwl" in line for line in lines)
    with pytest.raises(ValueError):
        column.load_blocks(("* CAL", "* no such line"))
