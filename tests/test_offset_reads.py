import re
import sys
from pathlib import Path

import pytest

from bench_helpers import cards, logic_source, run_ngspice

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import host  # noqa: E402
import make_offset_reads as reads  # noqa: E402
import offset_reads  # noqa: E402

def search_log(flip_mv, half=0.6, high=1.2):
    """Records of both searches on a latch that reads a one while the held offset lies below flip_mv."""
    lines = []
    for name in reads.SEARCHES:
        level = 0.0
        for n in range(reads.PLAIN_READS):
            lines.append(f"record {name} {n} 0.001 0")
        for n, step in enumerate(reads.steps(name)):
            one = level < flip_mv
            lines.append(f"record {name} {reads.PLAIN_READS + n} {high if one else 0.001} {level:.6f}")
            level += step if one else -step
        lines.append(f"record {name} final {level:.6f}")
    return lines + [f"record level {half}"]


@pytest.mark.parametrize("flip_mv", [2.34, -1.71, 0.02])
def test_search_finds_the_flip_point_within_its_last_step(flip_mv):
    values = offset_reads.offset_figures("\n".join(search_log(flip_mv)))
    assert values["offset_trimmed_signed_mv"] == pytest.approx(flip_mv, abs=reads.steps("trimmed")[-1])
    assert values["offset_trimmed_mv"] == pytest.approx(abs(values["offset_trimmed_signed_mv"]))
    assert values["offset_untrimmed_mv"] == pytest.approx(flip_mv, abs=reads.steps("untrimmed")[-1])


def test_a_flip_point_beyond_the_range_gives_the_range_end():
    span = reads.SEARCHES["trimmed"][0]
    values = offset_reads.offset_figures("\n".join(search_log(span + 5)))
    assert values["offset_trimmed_signed_mv"] == span
    values = offset_reads.offset_figures("\n".join(search_log(-span - 5)))
    assert values["offset_trimmed_signed_mv"] == -span
    assert values["offset_trimmed_mv"] >= 3


def test_a_record_that_lacks_a_read_fails():
    lines = search_log(1.0)
    lines.remove(next(line for line in lines if line.startswith("record trimmed 5 ")))
    with pytest.raises(offset_reads.RecordError):
        offset_reads.offset_figures("\n".join(lines))


def test_a_missing_final_level_fails():
    lines = [line for line in search_log(1.0) if not line.startswith("record untrimmed final")]
    with pytest.raises(offset_reads.RecordError, match="final"):
        offset_reads.offset_figures("\n".join(lines))


def test_a_plain_read_of_a_one_fails():
    lines = search_log(1.0)
    lines[0] = "record trimmed 0 1.2 0"
    with pytest.raises(offset_reads.RecordError, match="plain read"):
        offset_reads.offset_figures("\n".join(lines))


def test_q_between_the_rails_fails():
    lines = search_log(1.0)
    index = next(i for i, line in enumerate(lines) if line.startswith("record trimmed 3 "))
    lines[index] = "record trimmed 3 0.5 6.4"
    with pytest.raises(offset_reads.RecordError, match="between the rails"):
        offset_reads.offset_figures("\n".join(lines))


def test_a_hold_level_off_the_decisions_fails():
    lines = search_log(1.0)
    index = next(i for i, line in enumerate(lines) if line.startswith("record trimmed 4 "))
    words = lines[index].split()
    lines[index] = " ".join(words[:4] + [f"{float(words[4]) + 0.05:.6f}"])
    with pytest.raises(offset_reads.RecordError, match="decisions call for"):
        offset_reads.offset_figures("\n".join(lines))


def test_a_garbled_record_fails():
    lines = search_log(1.0) + ["record trimmed 4 high"]
    with pytest.raises(offset_reads.RecordError):
        offset_reads.offset_figures("\n".join(lines))


def test_the_trimmed_search_covers_8_mv_each_side_to_0_1_mv():
    span, _ = reads.SEARCHES["trimmed"]
    steps = reads.steps("trimmed")
    assert sum(steps) + steps[-1] == pytest.approx(span)
    assert span >= 8
    assert 2 * steps[-1] <= 0.1 + 1e-12
    assert all(later == pytest.approx(earlier / 2) for earlier, later in zip(steps, steps[1:]))


def test_the_step_windows_carry_each_step():
    starts = [300.0, 310.0]
    points = reads.step_rate(starts, "trimmed").split()
    times = [float(t.rstrip("n")) for t in points[0::2]]
    rates = [float(v) for v in points[1::2]]
    area = sum((t1 - t0) * (r0 + r1) / 2 for t0, t1, r0, r1 in zip(times, times[1:], rates, rates[1:]))
    assert area * 1000 == pytest.approx(sum(reads.steps("trimmed")[:2]))
    assert min(times[1:]) >= starts[0] + reads.STEP_FROM_NS


def test_the_bit_line_is_held_from_after_re_until_before_the_strobe():
    points = reads.hold_gate([190.0]).split()
    closed = [float(t.rstrip("n")) for t, v in zip(points[0::2], points[1::2]) if v == "1"]
    assert min(closed) == pytest.approx(190.0 + reads.HOLD_FROM_NS)
    opened = 190.0 + host.STROBE_DELAY_NS - reads.HOLD_BEFORE_STROBE_NS
    assert opened - 0.02 <= max(closed) < opened


def test_the_column_comes_first_and_the_whole_decoder_drives_it():
    deck = cards(reads.deck())
    instances = [card for card in deck if card[:1] in ("x", "X")]
    assert instances[0].startswith("xcolumn ")
    decoder = next(card for card in instances if card.startswith("xdecoder ")).split()
    assert decoder[-1] == "gc_decoder" and decoder[-5:-3] == ["pre_n", "sae_int"]
    assert ".include $ROOT/cells/gc_decoder.spice" in deck


def test_the_bench_takes_the_column_as_extracted():
    deck = reads.deck()
    assert ".include $ROOT/build/extracted/gc_column.spice" in deck
    assert not any("build/netlists" in line for line in deck)


def test_the_column_drives_its_own_calibration_lines_from_kit_buffers():
    deck = cards(reads.deck())
    for name, size in (("CAL", 4), ("SHORT", 4), ("SAE_CAL", 1), ("PRECHARGE", 1), *((f"TRIM{b}", 1) for b in range(5))):
        assert any(line.startswith(f"x{name.lower()}_buffer {name} ") and f"sg13g2_buf_{size}" in line for line in deck)


COLUMN = """.subckt gc_column RBL SAE VDD VSS
X0 VSS SAE xlatch_tail VSS sg13_lv_nmos w=0.3u l=0.13u
X1 xlatch_tail RBL xlatch_drain_p VSS sg13_lv_nmos w=0.3u l=0.13u
.ends gc_column
"""


def test_the_run_deck_takes_the_header_and_links_the_sequencer(tmp_path, monkeypatch):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(COLUMN)
    merged = tmp_path / "merged.spice"
    merged.write_text(COLUMN.replace("X1 ", "X1 ").replace("w=0.3u", "w=0.6u"))
    monkeypatch.setattr(reads, "EXTRACTED_FILE", extracted)
    environ = {"SIGNOFF_HEADER": "/header.spice", "PDK_ROOT": "/pdk", "SIGNOFF_NETLIST": str(merged)}
    lines = offset_reads.deck(["title", ".include $ROOT/x.spice", ".end"], tmp_path, environ)
    assert lines[1] == ".include /header.spice"
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert "$ROOT" not in " ".join(lines)
    assert (tmp_path / "sequencer.vvp").is_symlink()


def test_committed_deck_is_generated(tmp_path):
    reads.main(tmp_path / "offset_reads.sp")
    assert (tmp_path / "offset_reads.sp").read_text() == reads.DECK.read_text()


def fake_bench(flip_mv):
    """The deck's search lines and control around a stand-in column: a bit line that the precharge holds at VDD
    while RE is low, and a latch that reads a one while the bit line at the strobe lies below the VREF source
    plus flip_mv."""
    program = reads.program()
    pins, vref = host.host_waveforms(program)
    lines = ["stand-in column for the offset search", ".param vdd=1.2", "vvdd vdd 0 1.2",
             "* as the sign-off's options give it; the trapezoidal rule rings on the held bit line",
             ".option method=gear", *host.reference_lines(vref),
             *host.pin_lines({"re": pins["RE"].pwl(), "sae": pins["SAE"].pwl()}),
             logic_source("busy", "busy", [(0, 1), (125, 1), (125.1, 0)]),
             *(logic_source(f"trim{b}", f"trim{b}", [(0, level)]) for b, level in enumerate([1, 0, 1, 1, 0])),
             ".subckt fake_column vdd", "crbl rbl 0 25f", ".ends", "xcolumn vdd fake_column",
             "sprecharge vdd xcolumn.rbl 0 re precharge_switch",
             ".model precharge_switch sw vt=-0.6 vh=0 ron=1k roff=1e13",
             f"bdifference difference 0 v=v(xcolumn.rbl) - v(vref_source) - {flip_mv / 1000}",
             "ssample difference sample sae 0 sample_switch",
             ".model sample_switch sw vt=0.6 vh=0 ron=1 roff=1e13",
             "csample sample 0 1p", ".ic v(sample)=1",
             "bq q0 0 v=0.6*(1 - tanh(v(sample)*1e6))",
             ".model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e13"]
    for name in reads.SEARCHES:
        lines += reads.search_lines(program, name)
    return lines + reads.control(program) + [".end"]


@pytest.mark.parametrize("flip_mv", [2.31, -1.73, 20.13])
def test_the_search_in_the_transient_closes_on_the_flip_point(tmp_path, flip_mv):
    result, found = run_ngspice(fake_bench(flip_mv), tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert found["final_code"] == 13
    values = offset_reads.offset_figures(result.stdout)
    span = reads.SEARCHES["trimmed"][0]
    assert values["offset_trimmed_signed_mv"] == pytest.approx(max(-span, min(span, flip_mv)),
                                                                abs=reads.steps("trimmed")[-1])
    assert values["offset_untrimmed_mv"] == pytest.approx(flip_mv, abs=reads.steps("untrimmed")[-1])


def test_the_other_columns_load_the_lines_that_the_bench_drives():
    loads = reads.shared_loads()
    nodes = {word for line in loads if not line.startswith("*") for word in line.split()[1:3]}
    assert {"sae_int", "vref", "cal", "short", "pre_n", "rwl0"} <= nodes
    assert not any(word.startswith("wwl") for line in loads for word in line.split())
    assert not any(line.startswith(("xwe_", "xwen_")) for line in loads)


def test_an_extraction_of_another_layout_fails():
    other = COLUMN.replace("xlatch_drain_p", "xlatch_drain_n")
    with pytest.raises(RuntimeError, match="not the layout"):
        offset_reads.same_layout(COLUMN, other)
    offset_reads.same_layout(COLUMN, COLUMN.replace("w=0.3u", "w=0.6u"))
