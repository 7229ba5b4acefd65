import re
import sys
from pathlib import Path

import pytest

from bench_helpers import figures, logic_source, run_ngspice

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import host  # noqa: E402
import make_benches  # noqa: E402


def fake_outputs(program, flips=(), busy_fall_ns=250.0):
    """Bench-side nets driven as a perfect macro would, with chosen reads made wrong."""
    checks = host.read_checks(program)
    waves = {b: [(0.0, 0)] for b in range(host.BITS)}
    for n, (t, column, bit, _) in enumerate(checks):
        level = 1 - bit if n in flips else bit
        last = waves[column][-1]
        if level != last[1]:
            edge = t - 4.0
            waves[column] += [(edge, last[1]), (edge + 0.1, level)]
    lines = ["fake macro outputs", "vvdd vdd 0 1.2"]
    lines.append(logic_source("busy", "busy", [(0, 1), (busy_fall_ns, 1), (busy_fall_ns + 0.1, 0)]))
    for b, points in waves.items():
        lines.append(logic_source(f"q{b}", f"q{b}", points))
        lines.append(f"rq{b} q{b} 0 1meg")
    return lines, checks


def test_checkerboard_alternates_by_word_and_column():
    assert host.checkerboard(0) == 0x5555
    assert host.checkerboard(1) == 0xAAAA
    assert host.checkerboard(2, inverse=True) == 0xAAAA


def test_edge_before_previous_one_is_refused():
    wave = host.Waveform()
    wave.set(10.0, 1)
    with pytest.raises(ValueError):
        wave.set(5.0, 0)


def test_address_moves_at_the_setup_and_at_the_hold_limit():
    program = make_benches.pattern_program()
    pins, _ = host.host_waveforms(program)
    edges = [t for t, _ in pins["A0"].points[1::2]]
    first = program.start_ns
    assert first - host.SETUP_NS in edges
    assert first + host.PULSE_NS + host.HOLD_NS in edges


def test_pattern_counts_every_bit_and_each_wrong_read(tmp_path):
    program = make_benches.pattern_program()
    lines, checks = fake_outputs(program, flips={3, 200})
    control = make_benches.pattern_control(program, program.stop_ns())
    result, figures = run_ngspice(lines + control + [".end"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["bits_correct"] == 2 * host.WORDS * host.BITS - 2
    assert figures["busy_fall_ns"] == pytest.approx(250.05, abs=0.01)


def test_pattern_fails_when_an_output_is_missing(tmp_path):
    program = make_benches.pattern_program()
    lines, _ = fake_outputs(program)
    lines = [line for line in lines if not re.match(r"^(v|r)q7 ", line)]
    control = make_benches.pattern_control(program, program.stop_ns())
    result, figures = run_ngspice(lines + control + [".end"], tmp_path)
    assert "bits_correct" not in figures or result.returncode != 0 or "rror" in result.stdout


def test_decks_are_up_to_date(tmp_path):
    make_benches.main(tmp_path)
    here = Path(make_benches.__file__).resolve().parent
    for name in make_benches.DECKS:
        assert (tmp_path / name).read_text() == (here / name).read_text(), name


def test_each_column_gets_its_own_offset_in_both_directions():
    offsets = make_benches.column_offsets_mv()
    assert len(set(offsets)) == host.BITS
    assert min(offsets) == pytest.approx(-22.5) and max(offsets) == pytest.approx(22.5)
    assert offsets[3] == pytest.approx(-offsets[12])


def test_figures_of_an_output():
    text = "x = 1.5\nnot a figure\n  y = -2e-3  \nz = nan\nw=4\n"
    assert figures(text) == {"x": 1.5, "y": -0.002}
    assert figures("") == {}


def test_pins_and_reference_through_their_resistors():
    assert host.pin_lines({"re": "0.000n 0"}) == ["* host pins through 100 ohm", "vre re_source 0 pwl(0.000n 0)",
                                                  "rre re_source re 100"]
    vref = host.Analog("vdd-0.0600")
    assert host.reference_lines(vref)[1:] == ["vvref vref_source 0 pwl(0.000n {vdd-0.0600})",
                                              "rvref vref_source vref 500"]
    assert host.pin_sources({"A0": host.Waveform()}) == {"a0": "0.000n 0"}
