import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import make_column_benches as column  # noqa: E402
import standby  # noqa: E402


def test_per_bit_current_adds_both_supplies_over_256_cells():
    found = {"vdd_ones_ua": 2.56, "vddh_ones_ua": 0.256}
    assert standby.per_bit_na(found, "ones") == pytest.approx(11.0)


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
    control = column.standby_control(0)
    assert any(line.startswith("tran ") for line in control)
    assert not any(line.strip() == "op" for line in control)
