import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "sequencer"))

from decoder_logic import ROWS, Decoder  # noqa: E402

NETLIST = ROOT / "cells" / "gc_decoder.spice"


@pytest.fixture(scope="module")
def decoder():
    return Decoder(NETLIST)


def pins(address=0, **levels):
    values = {f"A{bit}": (address >> bit) & 1 for bit in range(4)}
    values.update({name: 0 for name in ("RE", "WE", "SAE", "CAL", "SHORT", "SAE_CAL", "PRECHARGE")})
    values.update({f"WWL{row}": 0 for row in range(ROWS)})
    values.update(levels)
    return values


def raised(outputs, prefix):
    return [row for row in range(ROWS) if outputs[f"{prefix}{row}"] == 1]


def test_read_and_write_reach_only_the_addressed_row(decoder):
    outputs = decoder.evaluate(pins(5, RE=1))
    assert raised(outputs, "RWL") == [5] and raised(outputs, "WWL_IN") == []
    assert outputs["PRE_N"] == 1 and outputs["WEN"] == 0
    outputs = decoder.evaluate(pins(10, WE=1))
    assert raised(outputs, "WWL_IN") == [10] and raised(outputs, "RWL") == []
    assert outputs["WEN"] == 1 and outputs["PRE_N"] == 0


def test_cal_blocks_read_write_and_host_strobe(decoder):
    outputs = decoder.evaluate(pins(5, RE=1, WE=1, SAE=1, CAL=1))
    assert raised(outputs, "RWL") == [] and raised(outputs, "WWL_IN") == []
    assert outputs["WEN"] == 0 and outputs["PRE_N"] == 1 and outputs["SAE_INT"] == 0


def test_calibration_strobe_passes_only_with_short_low(decoder):
    assert decoder.evaluate(pins(CAL=1, SAE_CAL=1))["SAE_INT"] == 1
    assert decoder.evaluate(pins(CAL=1, SAE_CAL=1, SHORT=1))["SAE_INT"] == 0
    assert decoder.evaluate(pins(SAE=1))["SAE_INT"] == 1


def test_precharge_request_holds_the_precharge_on_through_calibration(decoder):
    assert decoder.evaluate(pins(CAL=1, PRECHARGE=1))["PRE_N"] == 0
    assert decoder.evaluate(pins(CAL=1, PRECHARGE=0))["PRE_N"] == 1
    assert decoder.evaluate(pins(CAL=0, PRECHARGE=0))["PRE_N"] == 0
    assert decoder.evaluate(pins(5, RE=1, PRECHARGE=1))["PRE_N"] == 1


def test_netlist_that_ignores_the_precharge_request_keeps_it_off(tmp_path):
    text = NETLIST.read_text().replace("xcal_hold cal_n PRECHARGE cal_hold", "xcal_hold cal_n VSS cal_hold")
    assert text != NETLIST.read_text()
    path = tmp_path / "gc_decoder.spice"
    path.write_text(text)
    assert Decoder(path).evaluate(pins(CAL=1, PRECHARGE=1))["PRE_N"] == 1


def test_inner_net_named_like_a_port_in_other_case_is_that_port(tmp_path):
    text = NETLIST.read_text().replace("precharge_on", "precharge")
    assert text != NETLIST.read_text()
    path = tmp_path / "gc_decoder.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        Decoder(path)


def test_write_enable_held_by_a_raised_word_line(decoder):
    assert decoder.evaluate(pins(WWL3=1))["WEN"] == 1
    assert decoder.evaluate(pins(CAL=1, WWL3=1))["WEN"] == 1


def test_unknown_input_gives_unknown_outputs(decoder):
    outputs = decoder.evaluate(pins(0, RE=None))
    assert outputs["RWL0"] is None and outputs["PRE_N"] is None and outputs["RWL1"] == 0
    with pytest.raises(ValueError):
        decoder.evaluate({"RE": 1})


def test_netlist_without_cal_on_the_predecoder_lets_a_read_through(tmp_path):
    text = NETLIST.read_text().replace("xhigh0 CAL address3 address2 high0", "xhigh0 VSS address3 address2 high0")
    assert text != NETLIST.read_text()
    path = tmp_path / "gc_decoder.spice"
    path.write_text(text)
    outputs = Decoder(path).evaluate(pins(2, RE=1, CAL=1))
    assert raised(outputs, "RWL") == [2]


def test_garbled_or_missing_netlist_fails(tmp_path):
    path = tmp_path / "gc_decoder.spice"
    path.write_text(NETLIST.read_text().replace("gc_decoder_nand2 wn=0.6u", "gc_decoder_nand9 wn=0.6u"))
    with pytest.raises(ValueError):
        Decoder(path)
    path.write_text("* nothing\n")
    with pytest.raises(ValueError):
        Decoder(path)
    with pytest.raises(FileNotFoundError):
        Decoder(tmp_path / "absent.spice")
