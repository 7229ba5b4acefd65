import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merge_fingers  # noqa: E402

NETLIST = """.subckt cell A B Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.5u l=0.13u pre_layout=0
X2 Y B VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X3 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.26u pre_layout=0
X4 Y A VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p
+ ps=1u w=1u l=0.13u pre_layout=0
Cw0 A Y 1e-16
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameter(line, key):
    return merge_fingers.value(dict(word.split("=", 1) for word in line.split()[6:])[key])


def test_flipped_fingers_become_one_device():
    merged = devices(merge_fingers.merge(NETLIST))
    assert set(merged) == {"X0", "X2", "X3", "X4"}
    first = merged["X0"]
    assert first.split()[1:6] == ["Y", "A", "VSS", "VSS", "sg13_lv_nmos"]
    assert parameter(first, "w") == pytest.approx(1e-6)
    assert parameter(first, "ad") == pytest.approx(0.1e-12 + 0.4e-12)
    assert parameter(first, "as") == pytest.approx(0.2e-12 + 0.3e-12)
    assert parameter(first, "pd") == pytest.approx(1e-6 + 4e-6)
    assert parameter(first, "ps") == pytest.approx(2e-6 + 3e-6)
    assert parameter(first, "ng") == 2


def test_other_gate_length_or_model_stays_apart():
    merged = devices(merge_fingers.merge(NETLIST))
    assert parameter(merged["X2"], "ng") == 1
    assert parameter(merged["X3"], "ng") == 1
    assert merged["X4"].split()[5] == "sg13_lv_pmos"


def test_capacitors_and_ports_are_kept():
    text = merge_fingers.merge(NETLIST)
    assert "Cw0 A Y 1e-16" in text and text.startswith(".subckt cell A B Y VDD VSS")


def test_device_without_junctions_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge("X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n")


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        merge_fingers.value("1.2.3u")


def test_file_without_subcircuit_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(tmp_path / "empty.spice", tmp_path / "out.spice")
