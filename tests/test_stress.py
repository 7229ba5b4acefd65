import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import stress  # noqa: E402

NETLIST = """
.subckt pair IN OUT VDD VSS
xn OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u $ comment
xp OUT IN VDD VDD sg13_lv_pmos
+ w=2u l=0.13u
.ends
.subckt top A Y VDD VSS
xfirst A mid VDD VSS pair
xwrite Y mid VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
"""


def raw_text(names, points):
    lines = ["Title: test", f"No. Variables: {len(names)}", "No. Points: %d" % len(points), "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines += ["Values:"]
    for k, point in enumerate(points):
        lines.append(f" {k}\t{point[0]}")
        lines += [f"\t{value}" for value in point[1:]]
    return "\n".join(lines) + "\n"


def test_devices_follow_the_hierarchy():
    library = stress.subcircuits(NETLIST)
    found = stress.devices(["xdut a y vdd 0 top"], library)
    assert found == [
        ("xdut.xfirst.xn", "sg13_lv_nmos", "xdut.mid", "a", "0", "0"),
        ("xdut.xfirst.xp", "sg13_lv_pmos", "xdut.mid", "a", "vdd", "vdd"),
        ("xdut.xwrite", "sg13_hv_nmos", "y", "xdut.mid", "0", "0"),
    ]


def test_known_voltages():
    found = [("m1", "sg13_lv_nmos", "d", "g", "0", "0"), ("m2", "sg13_hv_nmos", "d", "g", "s", "0")]
    voltages = {"time": [0, 1, 2], "d": [0.0, 1.2, 0.3], "g": [1.0, 0.0, 1.6], "s": [0.0, 0.0, -0.5]}
    rows = stress.stress(found, voltages)
    assert rows[0][2] == pytest.approx(1.6)
    assert rows[0][3] == pytest.approx(1.2)
    assert rows[1][2] == pytest.approx(2.1)
    assert rows[1][3] == pytest.approx(1.2)


def test_a_net_missing_from_the_run_fails():
    found = [("m1", "sg13_lv_nmos", "d", "g", "0", "0")]
    with pytest.raises(KeyError):
        stress.stress(found, {"time": [0], "d": [0.0]})


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(raw_text(["time", "v(d)", "v(g)"], [(0.0, 0.1, 0.2), (1e-9, 1.1, 1.2)]))
    voltages = stress.read_raw(path)
    assert voltages["time"] == [0.0, 1e-9]
    assert voltages["d"] == [0.1, 1.1]
    assert voltages["g"] == [0.2, 1.2]


def test_partial_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(raw_text(["time", "v(d)", "v(g)"], [(0.0, 0.1, 0.2)]) + " 1\t1e-9\n\t1.1\n")
    with pytest.raises(ValueError):
        stress.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        stress.read_raw(tmp_path / "run.raw")


def test_subcircuit_without_ends_fails():
    with pytest.raises(ValueError):
        stress.subcircuits(".subckt open A B\nxn A B 0 0 sg13_lv_nmos\n")


def test_wrong_terminal_count_fails():
    library = stress.subcircuits(NETLIST)
    with pytest.raises(ValueError):
        stress.devices(["xdut a y vdd top"], library)


def test_deck_holds_column_and_row_path():
    text = "\n".join(stress.deck("header.spice", "cells.spice", 1.32, 3.63))
    assert "gc_column" in text and "gc_decoder" in text and text.count(" wwl_shifter\n") == 16
    assert ".include cells.spice" in text
