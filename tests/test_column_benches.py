import re
import sys
from pathlib import Path

import pytest

from bench_helpers import logic_source, run_ngspice

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import host  # noqa: E402
import make_column_benches as column  # noqa: E402
import power  # noqa: E402
import retention  # noqa: E402
import spice_run  # noqa: E402


def fake_column(program, flips=(), busy_fall_ns=165.0):
    """Bench-side nets driven as a perfect column would, with chosen reads made wrong."""
    wave = [(0.0, 0)]
    for n, (t, bit, _) in enumerate(column.column_checks(program)):
        level = 1 - bit if n in flips else bit
        if level != wave[-1][1]:
            edge = t - 4.0
            wave += [(edge, wave[-1][1]), (edge + 0.1, level)]
    lines = ["fake column outputs", "vvdd vdd 0 1.2",
             logic_source("busy", "busy", [(0, 1), (busy_fall_ns, 1), (busy_fall_ns + 0.1, 0)])]
    for b, level in enumerate([1, 0, 1, 1, 0]):
        lines.append(logic_source(f"trim{b}", f"trim{b}", [(0, level)]))
    return lines, wave


def access_fake(one_delay_ns, zero_delay_ns):
    program = column.access_program()
    lines, _ = fake_column(program)
    reads = [program.start_ns + host.CYCLE_NS * i
             for i, c in enumerate(program.cycles) if c.kind == "read" and c.address == column.ACCESS_WORD]
    rise = 0.3
    word_line = [(0, 0)]
    for start in reads:
        word_line += [(start, 0), (start + 2 * rise, 1), (start + 5, 1), (start + 5.1, 0)]
    last = column.column_checks(program)[-1][0]
    q0 = [(0, 0), (reads[0] + rise + one_delay_ns, 0), (reads[0] + rise + one_delay_ns + 0.002, 1),
          (reads[1] + rise + zero_delay_ns, 1), (reads[1] + rise + zero_delay_ns + 0.002, 0),
          (last - 5, 0), (last - 4.9, 1)]
    lines += [logic_source("word", f"rwl{column.ACCESS_WORD}", word_line),
              logic_source("q0", "q0", q0), "rq0 q0 0 1meg"]
    strobe = [(0, 0)]
    for start in reads:
        strobe += [(start + 1.2, 0), (start + 1.3, 1), (start + 5, 1), (start + 5.1, 0)]
    lines += [logic_source("strobe", "sae_int", strobe), "vvref vref 0 1.138",
              ".subckt fake_latch vdd", "vreference inn_local 0 1.14", ".ends",
              ".subckt fake_column vdd", "vbitline rbl 0 1.2", "xlatch vdd fake_latch", ".ends",
              "xcolumn vdd fake_column"]
    return program, lines


@pytest.mark.parametrize("one, zero", [(1.3, 0.7), (0.7, 1.3)])
def test_access_takes_the_slower_of_one_and_zero(tmp_path, one, zero):
    program, lines = access_fake(one, zero)
    control = column.access_control(program, program.stop_ns())
    result, figures = run_ngspice(lines + control + [".end"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["access_one_ns"] == pytest.approx(one + 0.001, abs=0.005)
    assert figures["access_zero_ns"] == pytest.approx(zero + 0.001, abs=0.005)
    assert figures["t_access_ns"] == pytest.approx(max(one, zero) + 0.001, abs=0.005)
    assert figures["read_errors"] == 0
    assert figures["read_with_write_errors"] == 0
    assert figures["zero_margin_mv"] == pytest.approx(60.0, abs=0.01)
    assert figures["reference_after_one_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["busy_fall_ns"] == pytest.approx(165.05, abs=0.01)
    assert figures["trim_code"] == 13


def test_a_wrong_untimed_read_withholds_the_access_time(tmp_path):
    program, lines = access_fake(1.0, 1.0)
    first = column.column_checks(program)[0][0]
    q0 = next(line for line in lines if line.startswith("vq0 "))
    # a one where the first read expects a zero, cleared before the timed read
    wrong = q0.replace("pwl(0n 0 ", f"pwl(0n 0 {first - 4}n 0 {first - 3.9}n 1.2 {first + 1}n 1.2 {first + 1.1}n 0 ")
    lines[lines.index(q0)] = wrong
    control = column.access_control(program, program.stop_ns())
    result, figures = run_ngspice(lines + control + [".end"], tmp_path)
    assert figures["read_errors"] == 1
    assert figures["access_one_ns"] == pytest.approx(1.001, abs=0.005)
    assert "t_access_ns" not in figures


def test_access_fails_when_the_output_is_missing(tmp_path):
    program, lines = access_fake(1.0, 1.0)
    lines = [line for line in lines if not re.match(r"^(v|r)q0 ", line)]
    control = column.access_control(program, program.stop_ns())
    result, figures = run_ngspice(lines + control + [".end"], tmp_path)
    assert "t_access_ns" not in figures
    assert spice_run.ERROR.search(result.stdout + result.stderr)


def test_a_late_busy_fails_the_run(tmp_path):
    program, lines = access_fake(1.0, 1.0)
    lines = [line for line in lines if not line.startswith("vbusy ")]
    late = column.CLOCK_STOP_NS + 20
    lines.append(logic_source("busy", "busy", [(0, 1), (late, 1), (late + 0.1, 0)]))
    control = column.access_control(program, program.stop_ns())
    result, figures = run_ngspice(lines + control + [".end"], tmp_path)
    assert "busy_fall_ns" not in figures


def test_timed_reads_change_the_address_at_the_setup_limit():
    program = column.access_program()
    pins, _ = host.host_waveforms(program)
    edges = {round(t, 3) for t, _ in pins["A0"].points[1::2]}
    for index, cycle in enumerate(program.cycles):
        if cycle.check in ("one", "zero"):
            assert round(program.start_ns + host.CYCLE_NS * index - host.SETUP_NS, 3) in edges


def test_reads_are_sampled_a_cycle_fraction_after_their_start():
    program = column.access_program()
    checks = column.column_checks(program)
    assert len(checks) == 6
    first_read = program.start_ns + host.CYCLE_NS
    assert checks[0] == (first_read + host.SAMPLE_NS, 0, "pattern")
    assert checks[1][1:] == (1, "one")
    assert checks[3][1:] == (0, "zero")
    assert [check[1:] for check in checks[4:]] == [(0, "both"), (1, "both")]


def test_read_with_write_drives_both_enables_and_the_data():
    program = column.access_program()
    pins, _ = host.host_waveforms(program)
    index = next(i for i, cycle in enumerate(program.cycles) if cycle.kind == "both")
    start = program.start_ns + host.CYCLE_NS * index
    level = lambda pin, t: [v for time, v in pins[pin].points if time <= t][-1]
    assert level("RE", start + 1) == 1 and level("WE", start + 1) == 1 and level("SAE", start + 2) == 1
    assert level("D0", start + 1) == 0 and level("D0", start - 1) == 0


def test_clock_stops_low_after_the_calibration():
    clock = column.clock_waveform()
    rises = [t for (t, v), (_, before) in zip(clock.points[2::2], clock.points[1::2]) if v and not before]
    assert rises[0] == pytest.approx(5.1) and rises[1] - rises[0] == pytest.approx(host.CYCLE_NS)
    assert clock.level() == 0
    assert clock.points[-1][0] <= column.CLOCK_STOP_NS + host.EDGE_NS


def test_hold_schedule_grows_by_its_ratio():
    holds = column.hold_schedule(4.0, 1.5, 4)
    assert holds == pytest.approx([4.0, 6.0, 9.0, 13.5])


def test_step_marks_follow_the_calibration_then_the_hold():
    write_end_ns, stop_ns = 255.0, 600e3
    marks = column.step_marks(write_end_ns, stop_ns)
    gaps = [b - a for a, b in zip(marks, marks[1:])]
    assert marks[0] == 0 and marks[-1] == stop_ns
    assert all(gap == pytest.approx(column.CALIBRATION_STEP_NS) for t, gap in zip(marks, gaps) if t < write_end_ns)
    for t, gap in zip(marks, gaps):
        if t >= write_end_ns:
            elapsed = t - write_end_ns
            assert 0 < gap <= max(column.FIRST_HOLD_STEP_NS, elapsed * (column.HOLD_STEP_RATIO - 1)) + 1e-6
    late = [gap / (t - write_end_ns) for t, gap in zip(marks[:-2], gaps[:-1]) if t > write_end_ns + 100e3]
    assert min(late) == pytest.approx(column.HOLD_STEP_RATIO - 1, rel=1e-6)


def test_timed_reads_rise_at_the_hold_after_the_write(tmp_path):
    write_end_ns = 255.0
    cards = column.timed_reads(write_end_ns, [3.0, 4.5, 6.75])
    lines = ["timed reads", *host.wrap(f"vre re 0 pwl({cards['re']})".replace("{vdd}", "1.2")),
             *host.wrap(f"vsae sae 0 pwl({cards['sae']})".replace("{vdd}", "1.2")),
             "rre re 0 1k", "rsae sae 0 1k",
             ".control", "tran 1n 10u 0 100n",
             "meas tran re3 when v(re)=0.6 rise=3", "meas tran sae3 when v(sae)=0.6 rise=3",
             'echo "re3 = $&re3"', 'echo "sae3 = $&sae3"', ".endc", ".end"]
    result, figures = run_ngspice(lines, tmp_path)
    assert result.returncode == 0, result.stderr
    re3 = (write_end_ns + 6.75e3 + host.EDGE_NS / 2) * 1e-9
    assert figures["re3"] == pytest.approx(re3, abs=1e-11)
    assert figures["sae3"] == pytest.approx(re3 + host.STROBE_DELAY_NS * 1e-9, abs=1e-11)


def retention_fake(fail_us, recover_us=None, write_end_ns=255.0):
    """q0 of a column that reads its one right until fail_us, and right again after recover_us,
    with a storage node falling 1 mV a microsecond from 1.1 V."""
    fail_ns = write_end_ns + fail_us * 1e3 + host.SAMPLE_NS - 4.0
    points = [(0, 1), (fail_ns, 1), (fail_ns + 0.1, 0)]
    if recover_us:
        back_ns = write_end_ns + recover_us * 1e3 + host.SAMPLE_NS - 4.0
        points += [(back_ns, 0), (back_ns + 0.1, 1)]
    lines = ["fake retention", "vvdd vdd 0 1.2", logic_source("q0", "q0", points), "rq0 q0 0 1meg",
             f"vsn sn 0 pwl(0 1.1 {write_end_ns}n 1.1 {write_end_ns + 1e6}n 0.1)", "rsn sn 0 1meg"]
    return lines, write_end_ns


HOLDS = column.hold_schedule(4.0, 1.5, 12)


@pytest.mark.parametrize("retention_us", [7.3, 41.0])
def test_retention_is_the_last_right_read(tmp_path, retention_us):
    lines, write_end_ns = retention_fake(retention_us)
    control = column.retention_control(write_end_ns, HOLDS, storage="v(sn)")
    result, figures = run_ngspice(lines + control + [".end"], tmp_path)
    assert result.returncode == 0, result.stderr
    expected = max(h for h in HOLDS if h < retention_us)
    assert figures["t_retention_us"] == pytest.approx(expected, rel=1e-5)
    assert figures["right_reads"] == HOLDS.index(expected) + 1
    assert figures["sn_written_v"] == pytest.approx(1.1 - 20e-6, abs=1e-4)
    assert figures["sn_last_right_v"] == pytest.approx(1.1 - expected * 1e-3, abs=1e-4)


def test_retention_stops_at_the_first_wrong_read(tmp_path):
    lines, write_end_ns = retention_fake(10.0, recover_us=20.0)
    control = column.retention_control(write_end_ns, HOLDS)
    result, figures = run_ngspice(lines + control + [".end"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["t_retention_us"] == pytest.approx(9.0)
    assert figures["right_reads"] == 3


def test_retention_is_zero_when_the_first_read_is_wrong(tmp_path):
    lines, write_end_ns = retention_fake(HOLDS[0] * 0.5)
    control = column.retention_control(write_end_ns, HOLDS)
    result, figures = run_ngspice(lines + control + [".end"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["t_retention_us"] == 0
    assert figures["right_reads"] == 0


def test_retention_fails_when_the_output_is_missing(tmp_path):
    lines, write_end_ns = retention_fake(41.0)
    lines = [line for line in lines if not re.match(r"^(v|r)q0 ", line)]
    control = column.retention_control(write_end_ns, HOLDS)
    result, figures = run_ngspice(lines + control + [".end"], tmp_path)
    assert "t_retention_us" not in figures
    assert spice_run.ERROR.search(result.stdout + result.stderr)


def fake_pass(retention_us, gmin_shift_v=0.0, calls=None):
    """A pass as ngspice would return it for a cell that reads right below retention_us."""
    def run_pass(name, holds, gmin_factor):
        if calls is not None:
            calls.append((name, list(holds), gmin_factor))
        right = [h for h in holds if h < retention_us]
        found = {"t_retention_us": right[-1] if right else 0.0, "right_reads": float(len(right)),
                 "busy_fall_ns": 205.0, "sn_written_v": 1.1, "trim_code": 16.0}
        if right:
            found["sn_last_right_v"] = 1.1 - right[-1] * 1e-3 + (gmin_shift_v if gmin_factor > 1 else 0.0)
        return found
    return run_pass


def test_search_finds_retention_within_a_fine_step():
    calls = []
    result = retention.search(fake_pass(578.0, calls=calls))
    assert 578.0 / column.FINE_RATIO <= result["t_retention_us"] < 578.0
    assert result["lower_bound"] == 0
    assert [name for name, _, _ in calls] == ["coarse", "fine", "gmin"]
    assert calls[2][1] == pytest.approx([result["t_retention_us"], result["t_retention_us"] * column.FINE_RATIO])
    assert calls[2][2] == column.GMIN_FACTOR
    assert result["gmin_droop_change_pct"] == pytest.approx(0.0)


def test_search_reports_the_droop_change_with_gmin():
    result = retention.search(fake_pass(300.0, gmin_shift_v=-0.003))
    droop = 1.1 - result["sn_last_right_v"]
    assert result["gmin_droop_change_pct"] == pytest.approx(-100 * 0.003 / droop)


def test_search_that_never_reads_wrong_is_a_lower_bound():
    calls = []
    result = retention.search(fake_pass(1e9, calls=calls), coarse_reads=5)
    assert result["t_retention_us"] == pytest.approx(column.COARSE_HOLD_US * column.COARSE_RATIO ** 4)
    assert result["lower_bound"] == 1
    assert [name for name, _, _ in calls] == ["coarse"]
    assert "lower bound" in retention.report(result)[0]


def test_search_fails_when_the_passes_disagree():
    def moved(name, holds, gmin_factor):
        return fake_pass(578.0 if name == "coarse" else 100.0)(name, holds, gmin_factor)
    with pytest.raises(RuntimeError):
        retention.search(moved)


def test_search_fails_when_gmin_moves_the_figure():
    def moved(name, holds, gmin_factor):
        return fake_pass(578.0 if gmin_factor == 1 else 400.0)(name, holds, gmin_factor)
    with pytest.raises(RuntimeError):
        retention.search(moved)


def test_search_fails_when_a_pass_calibrates_otherwise():
    def recalibrated(name, holds, gmin_factor):
        found = fake_pass(578.0)(name, holds, gmin_factor)
        found["trim_code"] = 17.0 if name == "fine" else 16.0
        return found
    with pytest.raises(RuntimeError):
        retention.search(recalibrated)


def test_a_count_that_disagrees_with_the_figure_fails():
    holds = column.hold_schedule(4.0, 1.5, 5)
    with pytest.raises(RuntimeError):
        retention.last_right({"t_retention_us": holds[1], "right_reads": 3.0}, holds)
    assert retention.last_right({"t_retention_us": holds[2], "right_reads": 3.0}, holds) == holds[2]


def test_power_sums_the_core_and_the_idle_sequencer():
    core = {"core_power_mw": 0.61, "read_errors": 0.0}
    assert power.total(core, {"sequencer_idle_mw": 0.02}) == pytest.approx(0.63)
    with pytest.raises(RuntimeError):
        power.total({"core_power_mw": 0.61, "read_errors": 2.0}, {"sequencer_idle_mw": 0.02})
    with pytest.raises(KeyError):
        power.total(core, {})


def fake_core(program, vdd_ohms, vddh_ohms, flips=()):
    lines = ["fake core", "vvdd vdd 0 1.2", f"rvdd vdd 0 {vdd_ohms}", "vvddh vddh 0 3.3", f"rvddh vddh 0 {vddh_ohms}"]
    waves = {b: [(0.0, 0)] for b in range(host.BITS)}
    for n, (t, b, bit, _) in enumerate(host.read_checks(program)):
        level = 1 - bit if n in flips else bit
        if level != waves[b][-1][1]:
            waves[b] += [(t - 4.0, waves[b][-1][1]), (t - 3.9, level)]
    for b, points in waves.items():
        lines += [logic_source(f"q{b}", f"q{b}", points), f"rq{b} q{b} 0 1meg"]
    return lines


@pytest.mark.parametrize("vdd_ohms, vddh_ohms", [(12e3, 1e6), (1e6, 33e3)])
def test_power_counts_both_supplies(tmp_path, vdd_ohms, vddh_ohms):
    program = column.power_program()
    lines = fake_core(program, vdd_ohms, vddh_ohms)
    result, figures = run_ngspice(lines + column.power_control(program) + [".end"], tmp_path)
    assert result.returncode == 0, result.stderr
    expected_mw = 1e3 * (1.2 ** 2 / vdd_ohms + 3.3 ** 2 / vddh_ohms)
    assert figures["core_power_mw"] == pytest.approx(expected_mw, rel=1e-3)
    assert figures["read_errors"] == 0


def test_power_counts_a_wrong_read(tmp_path):
    program = column.power_program()
    lines = fake_core(program, 12e3, 1e6, flips={5})
    result, figures = run_ngspice(lines + column.power_control(program) + [".end"], tmp_path)
    assert figures["read_errors"] == 1


def test_power_fails_when_a_supply_is_missing(tmp_path):
    program = column.power_program()
    lines = [line for line in fake_core(program, 12e3, 1e6) if "vddh" not in line]
    result, figures = run_ngspice(lines + column.power_control(program) + [".end"], tmp_path)
    assert "core_power_mw" not in figures


def test_sequencer_idle_power_is_taken_after_busy(tmp_path):
    stop_ns = column.IDLE_FROM_NS + column.IDLE_CYCLES * host.CYCLE_NS
    busy = logic_source("busy", "busy", [(0, 1), (170, 1), (170.1, 0)])
    # draw 1 mA until BUSY falls and 10 uA after it
    load = f"ivdd vdd 0 pwl(0 1m {column.IDLE_FROM_NS - 5}n 1m {column.IDLE_FROM_NS - 4}n 10u)"
    lines = ["fake sequencer", "vvdd vdd 0 1.2", busy, "rbusy busy 0 1meg", load]
    result, figures = run_ngspice(lines + column.power_sequencer_control(stop_ns) + [".end"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["sequencer_idle_mw"] == pytest.approx(1.2e-2, rel=1e-3)
    assert figures["busy_fall_ns"] == pytest.approx(170.05, abs=0.01)

    late = logic_source("busy", "busy", [(0, 1), (column.IDLE_FROM_NS + 5, 1), (column.IDLE_FROM_NS + 5.1, 0)])
    lines = ["fake sequencer", "vvdd vdd 0 1.2", late, "rbusy busy 0 1meg", load]
    result, figures = run_ngspice(lines + column.power_sequencer_control(stop_ns) + [".end"], tmp_path)
    assert "busy_fall_ns" not in figures


def test_power_fixes_every_trim_input_at_the_code():
    deck = "\n".join(column.power_deck())
    high = re.findall(r"^xtrim_buffer(\d+) trim\d+ vdd_hold ", deck, re.MULTILINE)
    assert sorted(int(i) % 5 for i in high) == [4] * host.BITS
    assert len(re.findall(r"^xtrim_buffer", deck, re.MULTILINE)) == 5 * host.BITS


def test_other_columns_load_each_word_line_by_fifteen_gates():
    loads = "\n".join(column.other_column_loads())
    assert "xrwl_load7 0 rwl7 0 0 sg13_lv_nmos w=15u l=0.13u" in loads
    assert "xwwl_load7 0 wwl7 0 0 sg13_hv_nmos w=4.5u l=1u" in loads
    assert re.search(r"xsae_load_n 0 sae_int 0 0 sg13_lv_nmos w=408u", loads)
    assert "csae_int_wire sae_int 0 1129.5f" in loads


def test_run_fails_on_an_ngspice_error(tmp_path):
    good = ["good", "v1 a 0 1", "r1 a 0 1k", ".control", "op", "let x = v(a)", 'echo "x = $&x"', ".endc", ".end"]
    assert column.figures(spice_run.run(good, tmp_path, "good"))["x"] == pytest.approx(1.0)
    bad = ["bad", "v1 a 0 1", "r1 a 0 1k", ".control", "op", "let x = v(missing)", 'echo "x = $&x"', ".endc",
           ".end"]
    with pytest.raises(RuntimeError):
        spice_run.run(bad, tmp_path, "bad")


def test_decks_are_up_to_date(tmp_path):
    column.main(tmp_path)
    here = Path(column.__file__).resolve().parent
    for name in column.DECKS:
        assert (tmp_path / name).read_text() == (here / name).read_text(), name


def test_a_wrong_read_after_read_with_write_counts_apart_from_the_access_reads(tmp_path):
    program, lines = access_fake(1.0, 1.0)
    q0 = next(line for line in lines if line.startswith("vq0 "))
    lines[lines.index(q0)] = q0.rsplit(" ", 2)[0] + ")"
    control = column.access_control(program, program.stop_ns())
    result, figures = run_ngspice(lines + control + [".end"], tmp_path)
    assert figures["read_with_write_errors"] == 1
    assert figures["read_errors"] == 0
    assert figures["t_access_ns"] == pytest.approx(1.001, abs=0.005)
