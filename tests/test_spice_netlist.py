import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "synth"))

import spice_netlist  # noqa: E402

CELLS = {"sg13g2_buf_1": ["X", "A", "VDD", "VSS"]}


def design(netnames, cells):
    ports = {"IN": {"direction": "input", "bits": [2]}, "OUT": {"direction": "output", "bits": [3]}}
    return {"modules": {"top": {"ports": ports, "netnames": netnames, "cells": cells}}}


def buffer(a, x, hidden=True):
    return {"type": "sg13g2_buf_1", "hide_name": int(hidden), "connections": {"A": [a], "X": [x]}}


def test_a_hidden_net_between_two_buffers_gets_a_name_of_its_own():
    text = spice_netlist.convert(design({}, {"a": buffer(2, 7), "b": buffer(7, 3)}), "top", CELLS, ["IN", "OUT"])
    assert "Xcell0 hidden7 IN VDD VSS sg13g2_buf_1" in text
    assert "Xcell1 OUT hidden7 VDD VSS sg13g2_buf_1" in text


def test_a_net_named_by_a_bare_number_never_becomes_a_node_number():
    netnames = {"_0_": {"bits": [7]}}
    text = spice_netlist.convert(design(netnames, {"a": buffer(2, 7), "b": buffer(7, 3)}), "top", CELLS,
                                 ["IN", "OUT"])
    assert " n_0 " in text
    assert " 0 " not in text


def test_a_visible_name_that_clashes_with_a_hidden_one_fails():
    netnames = {"hidden7": {"bits": [8]}}
    cells = {"a": buffer(2, 7), "b": buffer(7, 8), "c": buffer(8, 3)}
    with pytest.raises(SystemExit):
        spice_netlist.convert(design(netnames, cells), "top", CELLS, ["IN", "OUT"])
