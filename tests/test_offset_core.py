import sys
from pathlib import Path

import pytest

from bench_helpers import cards

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import make_offset_core as core  # noqa: E402
import make_offset_reads as reads  # noqa: E402
import offset_core  # noqa: E402
from offset_reads import RecordError  # noqa: E402


def latch_records(c, flip_mv, high=1.2):
    """Records of one latch that reads a one while the held offset lies below flip_mv."""
    lines = [f"record read {c} {n} 0.001 0" for n in range(reads.PLAIN_READS)]
    level = 0.0
    for n, step in enumerate(reads.steps("trimmed")):
        one = level < flip_mv
        lines.append(f"record read {c} {reads.PLAIN_READS + n} {high if one else 0.001} {level:.6f}")
        level += step if one else -step
    return lines + [f"record final {c} {level:.6f}"]


def core_log(flips):
    lines = []
    for c, flip in enumerate(flips):
        lines += [f"record code {c} {16 + c % 3}", *latch_records(c, flip)]
        lines += [f"record strobe {c} {k} 0.1" for k in range(1, core.CALIBRATION_STROBES + 1)]
    return "\n".join(lines + ["record level 0.6"])


FLIPS = [0.3 * c - 2.2 for c in range(core.BITS)]


def test_each_latch_gets_its_own_flip_point():
    rows = offset_core.latches(core_log(FLIPS))
    assert [row[0] for row in rows] == list(range(core.BITS))
    for (_, code, offset, strobes), flip, c in zip(rows, FLIPS, range(core.BITS)):
        assert offset == pytest.approx(flip, abs=1.01 * reads.steps("trimmed")[-1])
        assert code == 16 + c % 3
        assert len(strobes) == core.CALIBRATION_STROBES


def test_a_latch_without_reads_fails():
    text = "\n".join(line for line in core_log(FLIPS).splitlines() if not line.startswith("record read 7 "))
    with pytest.raises(RecordError, match="latch 7"):
        offset_core.latches(text)


def test_a_latch_without_its_code_fails():
    text = "\n".join(line for line in core_log(FLIPS).splitlines() if line != "record code 3 16")
    with pytest.raises(RecordError, match="latch 3"):
        offset_core.latches(text)


def test_a_garbled_record_fails():
    with pytest.raises(RecordError, match="garbled"):
        offset_core.latches(core_log(FLIPS) + "\nrecord code 4")


def test_the_macro_comes_first_with_extracted_columns_and_the_cells_own_decoder():
    deck = cards(core.deck())
    instances = [card for card in deck if card[:1] in ("x", "X")]
    assert instances[0].split()[-1] == "gc_macro"
    for include in (core.EXTRACTED, "$ROOT/cells/gc_decoder.spice", "$ROOT/cells/wwl_shifter.spice",
                    "$ROOT/cells/gc_macro.spice"):
        assert f".include {include}" in deck
    assert core.COSIM_INCLUDE in deck
    assert not any("build/netlists" in card for card in deck)


def test_each_bit_line_is_held_at_its_own_search_node_stepped_by_its_own_q():
    deck = cards(core.deck())
    for c in range(core.BITS):
        switch = next(card for card in deck if card.startswith(f"shold{c} ")).split()
        assert switch[1:3] == [f"xdut.xcore.xcolumn{c}.rbl", f"level{c}"]
        step = next(card for card in deck if card.startswith(f"bstep{c} "))
        assert f"v(q{c})" in step and f"search{c}" in step.split()[2]


def test_word_zero_is_written_before_the_reads():
    found = core.program()
    kinds = [cycle.kind for cycle in found.cycles]
    assert kinds[0] == "write" and found.cycles[0].address == reads.READ_WORD
    assert kinds[1:] == ["read"] * (reads.PLAIN_READS + reads.SEARCHES["trimmed"][1])
    assert all(cycle.address == reads.READ_WORD and cycle.data == 0 for cycle in found.cycles)


def test_every_measure_of_the_deck_counts_as_missing_when_it_fails():
    deck = cards(core.deck())
    measures = [i for i, card in enumerate(deck) if card.startswith("meas tran ")]
    assert measures
    for i in measures:
        name = deck[i].split()[2]
        assert deck[i + 1] == f"let missing = missing + ({name} lt -0.5)"
