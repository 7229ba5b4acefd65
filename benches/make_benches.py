import sys
from pathlib import Path

from host import (BITS, CYCLE_NS, EDGE_NS, PULSE_NS, SAMPLE_NS, STROBE_DELAY_NS, WORDS, Cycle,
                  Program, checkerboard, netlist, read_checks, wrap)

HERE = Path(__file__).resolve().parent
COSIM = "$ROOT/benches/cal_sequencer_cosim.spice"
SYNTHESISED = "$ROOT/build/synth/cal_sequencer.spice"
PATTERN_START_NS = 300.0
WINDOW_MV = 12.0

ACCESS_WORD = 7
ACCESS_COLUMN = 0

POWER_CYCLES = 20

RETENTION_WORD = 5
RETENTION_READS = 30
FINE_READS = 9
COARSE_HOLD_US = 4.0
COARSE_RATIO = 1.15
FINE_RATIO = 1.02


def pattern_program():
    program = Program("pattern: calibration, checkerboard and inverse on all bits, window check",
                      PATTERN_START_NS)

    # host accesses during calibration must change nothing
    for k, start in enumerate(range(60, 260, 20)):
        kind = "read" if k % 2 else "write"
        program.early.append((float(start), Cycle(kind, 3, 0xFFFF)))

    for inverse in (False, True):
        for address in range(WORDS):
            program.write(address, checkerboard(address, inverse))
        for address in range(WORDS):
            program.read(address, checkerboard(address, inverse))

    # a zero must read as zero 12 mV under VDD and as one 12 mV over it
    program.write(0, 0x0000)
    program.read(0, 0x0000, vref_mv=-WINDOW_MV, check="window")
    program.read(0, 0xFFFF, vref_mv=+WINDOW_MV, check="window")
    return program


def access_program():
    program = Program("access: far column, worst data background, D toggling at RE",
                      PATTERN_START_NS)

    # a one after a zero, the other words holding zeros
    for address in range(WORDS):
        program.write(address, 0xFFFF if address == ACCESS_WORD else 0x0000)
    program.read(ACCESS_WORD - 1, 0x0000, toggle_data=True)
    program.read(ACCESS_WORD, 0xFFFF, toggle_data=True, check="one")

    # a zero after a one, the other words holding ones that leak onto the bit line
    for address in range(WORDS):
        program.write(address, 0x0000 if address == ACCESS_WORD else 0xFFFF)
    program.read(ACCESS_WORD - 1, 0xFFFF, toggle_data=True)
    program.read(ACCESS_WORD, 0x0000, toggle_data=True, check="zero")
    return program


def power_program():
    program = Program("power: synthesised sequencer on transistors, alternating reads and writes",
                      PATTERN_START_NS)
    for k in range(POWER_CYCLES // 2):
        address = (5 * k) % WORDS
        program.write(address, checkerboard(address, inverse=bool(k % 2)))
        program.read(address, checkerboard(address, inverse=bool(k % 2)))
    return program


def retention_program():
    program = Program("retention: stored ones held with the write bit lines low, then read",
                      PATTERN_START_NS)
    program.write(RETENTION_WORD, 0xFFFF)
    return program


def read_control(program, stop_ns, extra_saves=(), reltol="1e-3"):
    """Control lines that run the transient and count right reads under each check name."""
    saves = ["v(vdd)", "v(busy)"] + [f"v(q{b})" for b in range(BITS)] + list(extra_saves)
    checks = read_checks(program)
    names = sorted({check for _, _, _, check in checks})
    lines = [
        ".control",
        "set num_threads=1",
        "* KLU runs the macro about five times faster than Sparse. Default reltol and trtol",
        "* halve the time again, with reads judged against 12 mV or more of margin.",
        f"option klu reltol={reltol}",
        "set xtrtol=7",
        "save " + " ".join(saves),
        f"tran 20p {stop_ns:.1f}n 0 0.5n",
        "let half = vecmax(v(vdd))/2",
    ]
    lines += [f"let {name}_right = 0" for name in names]
    lines += [
        "meas tran busy_fall when v(busy)=$&half fall=1",
        "let busy_fall_ns = busy_fall*1e9",
        'echo "busy_fall_ns = $&busy_fall_ns"',
    ]
    for n, (t, column, bit, check) in enumerate(checks):
        compare = "gt" if bit else "lt"
        lines.append(f"meas tran sample{n} find v(q{column}) at={t:.3f}n")
        lines.append(f"let {check}_right = {check}_right + (sample{n} {compare} half)")
    counts = {name: sum(1 for *_, check in checks if check == name) for name in names}
    return lines, counts


def column_offsets_mv():
    """A different known offset on each latch, -22.5 to +22.5 mV in 3 mV steps."""
    return [3.0 * column - 22.5 for column in range(BITS)]


def offset_and_code_lines(control):
    """Shift the INP device of each latch by its offset before the run, and print each final code."""
    alters = ["* known offset on each latch, so that crossed TRIM slices fail the window check"]
    for column, offset in enumerate(column_offsets_mv()):
        alters.append(f"alter @n.xdut.xcore.xcolumn{column}.xlatch.xinp.nsg13_lv_nmos[delvto] = {offset / 1000:.4f}")
    saves = " ".join(f"v(xdut.trim{bit})" for bit in range(5 * BITS))
    run = next(i for i, line in enumerate(control) if line.startswith("tran "))
    codes = []
    for column in range(BITS):
        terms = " + ".join(f"{1 << b}*(v(xdut.trim{5 * column + b})[length(time)-1] gt half)"
                           for b in range(5))
        codes += [f"let trim_code_{column} = {terms}", f'echo "trim_code_{column} = $&trim_code_{column}"']
    # rise of a zero's bit line at the strobe of the last read, VREF 12 mV over VDD
    strobe_ns = pattern_program().stop_ns() - CYCLE_NS + STROBE_DELAY_NS
    bit_lines = " ".join(f"v(xdut.xcore.xcolumn{column}.rbl)" for column in range(BITS))
    rise = ["let zero_rise_mv = -1e3"]
    for column in range(BITS):
        rise += [f"meas tran zero_level{column} find v(xdut.xcore.xcolumn{column}.rbl) at={strobe_ns:.3f}n",
                 f"meas tran supply{column} find v(vdd) at={strobe_ns:.3f}n",
                 f"if (zero_level{column} - supply{column})*1e3 gt zero_rise_mv",
                 f"  let zero_rise_mv = (zero_level{column} - supply{column})*1e3",
                 "end"]
    rise.append('echo "zero_rise_mv = $&zero_rise_mv"')
    return (control[:run] + alters + [f"save {saves} {bit_lines}"] + control[run:run + 2] + codes + rise
            + control[run + 2:])


def pattern_control(program, stop_ns):
    lines, counts = read_control(program, stop_ns)
    return lines + [
        "let bits_correct = pattern_right",
        f"let window_errors = {counts['window']} - window_right",
        'echo "bits_correct = $&bits_correct"',
        'echo "window_errors = $&window_errors"',
        ".endc",
    ]


def access_control(program, stop_ns):
    word_line = f"v(xdut.xcore.rwl{ACCESS_WORD})"
    output = f"v(q{ACCESS_COLUMN})"
    lines, counts = read_control(program, stop_ns, extra_saves=[word_line])
    return lines + [
        f"meas tran one_start when {word_line}=$&half rise=1",
        f"meas tran one_end when {output}=$&half rise=1 from=$&one_start",
        f"meas tran zero_start when {word_line}=$&half rise=2",
        f"meas tran zero_end when {output}=$&half fall=1 from=$&zero_start",
        "let access_one_ns = (one_end - one_start)*1e9",
        "let access_zero_ns = (zero_end - zero_start)*1e9",
        "let t_access_ns = access_one_ns",
        "if access_zero_ns gt access_one_ns",
        "  let t_access_ns = access_zero_ns",
        "end",
        'echo "access_one_ns = $&access_one_ns"',
        'echo "access_zero_ns = $&access_zero_ns"',
        'echo "t_access_ns = $&t_access_ns"',
        f"let read_errors = {sum(counts.values())} - pattern_right - one_right - zero_right",
        'echo "read_errors = $&read_errors"',
        ".endc",
    ]


def power_control(program, stop_ns):
    # keep reltol at 1e-4 here, because the transistor sequencer stops with a time step too small at 1e-3
    lines, counts = read_control(program, stop_ns,
                                 extra_saves=["i(vvdd)", "i(vvddh)", "v(vddh)"], reltol="1e-4")
    return lines + [
        "let supply_power = -v(vdd)*i(vvdd) - v(vddh)*i(vvddh)",
        f"meas tran power_average avg supply_power from={program.start_ns - 1.0}n "
        f"to={program.stop_ns() - 1.0}n",
        "let power_mw = power_average*1e3",
        'echo "power_mw = $&power_mw"',
        f"let read_errors = {counts['pattern']} - pattern_right",
        'echo "read_errors = $&read_errors"',
        ".endc",
    ]


def retention_control(write_end_ns):
    """Coarse then fine search: reads at thold*ratio**k after the write, last one right wins."""
    columns = " ".join(f"q{b}" for b in range(BITS))
    return [
        ".control",
        "set num_threads=1",
        "option klu reltol=1e-3 gmin=1e-15 abstol=1e-13",
        "set xtrtol=7",
        "save v(vdd) " + " ".join(f"v({c})" for c in columns.split()),
        f"let thold = {COARSE_HOLD_US}e-6",
        f"let ratio = {COARSE_RATIO}",
        f"let reads = {RETENTION_READS}",
        "let pass = 0",
        "while pass lt 2",
        f"  let stop = {write_end_ns}e-9 + thold*ratio^(reads - 1) + {CYCLE_NS}e-9",
        "  tran 20p $&stop 0 50n",
        "  let half = vecmax(v(vdd))/2",
        "  let hold = thold",
        "  let last_good = 0",
        "  let failed = 0",
        "  let k = 0",
        "  while k lt reads",
        f"    let sample_time = {write_end_ns}e-9 + hold + {SAMPLE_NS}e-9",
        "    let ones = 0",
        f"    foreach column {columns}",
        "      meas tran level find v($column) at=$&sample_time",
        "      let ones = ones + (level gt half)",
        "    end",
        f"    if ones lt {BITS}",
        "      let failed = 1",
        "    end",
        "    if failed eq 0",
        "      let last_good = hold",
        "    end",
        "    let hold = hold*ratio",
        "    let k = k + 1",
        "  end",
        "  if last_good eq 0",
        "    let pass = 2",
        "  end",
        "  if pass eq 0",
        "    let thold = last_good",
        f"    let ratio = {FINE_RATIO}",
        f"    let reads = {FINE_READS}",
        "    alterparam thold=$&thold",
        "    alterparam ratio=$&ratio",
        "    reset",
        "  end",
        "  let pass = pass + 1",
        "end",
        "let t_retention_us = last_good*1e6",
        'echo "t_retention_us = $&t_retention_us"',
        ".endc",
    ]


def timed_reads(write_end_ns):
    """RE and SAE cards with pulses at thold*ratio**k after the write, moved by alterparam."""
    cards = {}
    for pin, rise_ns in (("re", 0.0), ("sae", STROBE_DELAY_NS)):
        points = ["0 0"]
        for k in range(RETENTION_READS):
            at = f"{write_end_ns}n+thold*ratio**{k}"
            points.append(f"{{{at}+{rise_ns}n}} 0 {{{at}+{rise_ns + EDGE_NS}n}} {{vdd}}")
            points.append(f"{{{at}+{PULSE_NS}n}} {{vdd}} {{{at}+{PULSE_NS + EDGE_NS}n}} 0")
        cards[pin] = wrap(f"v{pin} {pin}_source 0 pwl(" + " ".join(points) + ")")
    return cards


def replace_card(lines, name, card):
    out, skipping = [], False
    for line in lines:
        if line.startswith(name + " "):
            out += card
            skipping = True
        elif skipping and line.startswith("+"):
            continue
        else:
            skipping = False
            out.append(line)
    return out


def pattern_deck():
    program = pattern_program()
    lines, stop_ns = netlist(program, COSIM)
    return lines + [""] + offset_and_code_lines(pattern_control(program, stop_ns)) + [".end"]


def access_deck():
    program = access_program()
    lines, stop_ns = netlist(program, COSIM)
    return lines + [""] + access_control(program, stop_ns) + [".end"]


def power_deck():
    program = power_program()
    lines, stop_ns = netlist(program, SYNTHESISED)
    return lines + [""] + power_control(program, stop_ns) + [".end"]


def retention_deck():
    program = retention_program()
    write_end_ns = program.start_ns + PULSE_NS
    lines, _ = netlist(program, COSIM)
    for name, card in timed_reads(write_end_ns).items():
        lines = replace_card(lines, "v" + name, card)
    lines.insert(2, f".param thold={COARSE_HOLD_US}u ratio={COARSE_RATIO}")
    return lines + [""] + retention_control(write_end_ns) + [".end"]


DECKS = {
    "pattern.sp": pattern_deck,
    "access.sp": access_deck,
    "power.sp": power_deck,
    "retention.sp": retention_deck,
}


def main(out=HERE):
    for name, make in DECKS.items():
        (Path(out) / name).write_text("\n".join(make()) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
