import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import make_column_benches as column  # noqa: E402
import standby  # noqa: E402


def test_per_bit_current_adds_supplies_pin_and_sequencer_over_256_cells():
    found = {"vdd_ones_ua": 2.56, "vddh_ones_ua": 0.256, "vref_ones_ua": 0.0256, "sequencer_ones_ua": 5.12}
    assert standby.per_bit_na(found, "ones") == pytest.approx(31.1)


def test_per_bit_current_without_a_supply_fails():
    with pytest.raises(KeyError):
        standby.per_bit_na({"vdd_zeros_ua": 1.0}, "zeros")


@pytest.mark.parametrize("data, level", [(1, "{vdd-0.1}"), (0, "0")])
def test_every_storage_node_starts_at_the_level_of_its_data(data, level):
    deck = column.standby_deck(data)
    starts = [line for line in deck if line.startswith(".ic ")]
    assert len(starts) == column.BITS * column.WORDS
    assert len({line.split("=", 1)[1] for line in starts}) == 1
    assert all(line.endswith(f"={level}") for line in starts)


def test_standby_runs_from_dc_supplies_with_no_clock_or_host_edge():
    deck = column.standby_deck(1)
    assert not any("pwl(" in line and line.startswith(("vvdd", "vvddh")) for line in deck)
    assert not any(line.startswith("vclk") for line in deck)
    pins = [line for line in deck if line.startswith(("vre ", "vwe ", "vsae ", "va0 "))]
    assert pins and all(line.endswith(" 0") for line in pins)


def test_standby_measures_a_transient_not_an_operating_point():
    control = column.standby_control({"vdd_zeros_ua": ("-i(vvdd)", 1e6)}, ("vvdd",))
    assert any(line.startswith("tran ") for line in control)
    assert not any(line.strip() == "op" for line in control)


KIT_CELL = """\
.SUBCKT OTHER A B
MN9 A B VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u
.ENDS
.SUBCKT RM_IHPSG13_64x64_c2_1P_BITKIT_CELL BLC_BOT BLC_TOP BLT_BOT BLT_TOP LWL NW PW
+ RWL VDD VSS
MN0 NC NT VSS PW sg13_lv_nmos m=1 w=300.0n l=130.00n ng=1 nrd=0 nrs=0
MP1 NT NC VDD NW sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1 nrd=0 nrs=0
R2 RWL LWL lvsres w=2.6e-07 l=6e-07
.ENDS
"""


def test_sram_cell_read_from_the_kit_netlist_as_instances():
    lines = standby.sram_cell_lines(KIT_CELL)
    assert lines[0].startswith(".SUBCKT RM_IHPSG13_64x64_c2_1P_BITKIT_CELL") and lines[1] == "+ RWL VDD VSS"
    assert lines[2] == "xmn0 NC NT VSS PW sg13_lv_nmos w=300.0n l=130.00n ng=1"
    assert lines[3] == "xmp1 NT NC VDD NW sg13_lv_pmos w=150.00n l=130.00n ng=1"
    assert lines[4] == "R2 RWL LWL 1m" and lines[5] == ".ends" and len(lines) == 6


@pytest.mark.parametrize("text", [KIT_CELL.replace("BITKIT_CELL", "BITKIT_OTHER"),
                                  KIT_CELL.replace("lvsres", "rppd"),
                                  KIT_CELL.replace(".ENDS\n", "").replace(".ENDS", ""),
                                  ""])
def test_sram_cell_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        standby.sram_cell_lines(text)


def test_parts_deck_holds_the_sequencer_in_reset_and_two_sram_cells():
    deck = column.standby_parts_deck()
    assert "vreset rst_n 0 0" in deck and "vclock clk 0 0" in deck
    assert sum(1 for line in deck if line.startswith("xsram_")) == 2
    assert any(line.startswith(".ic v(xsram_one.nt)={vdd} v(xsram_one.nc)=0") for line in deck)
