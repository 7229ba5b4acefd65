import sys
from pathlib import Path

from host import BITS, WORDS, Cycle, Program, checkerboard, netlist, read_checks

HERE = Path(__file__).resolve().parent
COSIM = "$ROOT/benches/cal_sequencer_cosim.spice"
PATTERN_START_NS = 160.0
CALIBRATION_STOP_NS = 170.0


def pattern_program():
    program = Program("pattern: calibration from power-up, checkerboard and inverse on all bits", PATTERN_START_NS)

    # host accesses during calibration must change nothing
    for k, start in enumerate(range(20, 120, 20)):
        kind = "read" if k % 2 else "write"
        program.early.append((float(start), Cycle(kind, 3, 0xFFFF)))

    for inverse in (False, True):
        for address in range(WORDS):
            program.write(address, checkerboard(address, inverse))
        for address in range(WORDS):
            program.read(address, checkerboard(address, inverse))
    return program


def calibration_program():
    return Program("calibration from power-up: every read bit line at VSS as reset is released, a known offset on "
                   "each latch, codes at each column's own trim inputs", CALIBRATION_STOP_NS)


def power_up_state():
    """Every read bit line at VSS, as a slow ramp leaves it with the precharge off."""
    return ["* Tie every node to ground through 1 Tohm and start from gmin stepping, or the operating point with",
            "* the supplies up finds no solution at ss_cold with the storage nodes floating.",
            ".option rshunt=1e12",
            ".option noopiter",
            "",
            "* read bit lines at VSS as reset is released",
            *(f".ic v(xdut.xcore.xcolumn{column}.rbl)=0" for column in range(BITS))]


def first_strobe_lines():
    """Largest distance of a bit line and of a reference node from the VREF pin as the first short opens.

    Take them 100 ps before SHORT starts to fall, because the switch's release and the strobe's kick move
    both inputs soon after.
    """
    lines = ["let high_supply = vecmax(v(vdd))*0.9",
             "meas tran first_open when v(xdut.short)=$&high_supply fall=1",
             "let before_open = first_open - 100p",
             "meas tran pin find v(vref) at=$&before_open",
             "let bitline_error = 0",
             "let reference_error = 0"]
    for column in range(BITS):
        node = f"xdut.xcore.xcolumn{column}"
        lines += [f"meas tran bitline{column} find v({node}.rbl) at=$&before_open",
                  f"meas tran reference{column} find v({node}.xlatch.inn_local) at=$&before_open",
                  f"let bitline_error = max(bitline_error, abs(bitline{column} - pin))",
                  f"let reference_error = max(reference_error, abs(reference{column} - pin))"]
    return lines + ["let first_open_ns = first_open*1e9",
                    "let bitline_error_mv = bitline_error*1e3",
                    "let reference_error_mv = reference_error*1e3",
                    'echo "first_open_ns = $&first_open_ns"',
                    'echo "bitline_error_mv = $&bitline_error_mv"',
                    'echo "reference_error_mv = $&reference_error_mv"']


def read_control(program, stop_ns, extra_saves=(), tolerances="reltol=1e-3"):
    """Control lines that run the transient and count right reads under each check name."""
    saves = ["v(vdd)", "v(busy)"] + [f"v(q{b})" for b in range(BITS)] + list(extra_saves)
    checks = read_checks(program)
    names = sorted({check for _, _, _, check in checks})
    lines = [
        ".control",
        "set num_threads=1",
        "* KLU runs the macro about five times faster than Sparse. Default reltol and trtol",
        "* halve the time again, with reads judged against 12 mV or more of margin.",
        f"option klu {tolerances}",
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
    # A failed measure keeps its old value, so each sample starts below any level and is counted.
    lines.append("let missing = 0")
    for n, (t, column, bit, check) in enumerate(checks):
        compare = "gt" if bit else "lt"
        lines.append(f"let sample{n} = -1")
        lines.append(f"meas tran sample{n} find v(q{column}) at={t:.3f}n")
        lines.append(f"let missing = missing + (sample{n} lt -0.5)")
        lines.append(f"let {check}_right = {check}_right + (sample{n} {compare} half)")
    counts = {name: sum(1 for *_, check in checks if check == name) for name in names}
    return lines, counts


def column_offsets_mv():
    """A different known offset on each latch, -22.5 to +22.5 mV in 3 mV steps."""
    return [3.0 * column - 22.5 for column in range(BITS)]


def offset_and_code_lines(control):
    """Shift the INP device of each latch by its offset before the run, and print each final code."""
    alters = ["* known offset on each latch"]
    for column, offset in enumerate(column_offsets_mv()):
        alters.append(f"alter @n.xdut.xcore.xcolumn{column}.xlatch.xinp.nsg13_lv_nmos[delvto] = {offset / 1000:.4f}")

    # Take each code at the switch gates inside its own latch, so that crossed wiring anywhere
    # between the sequencer and the latch shows.
    gates = [f"xdut.xcore.xcolumn{column}.xlatch.trim_gate{b}" for column in range(BITS) for b in range(5)]
    run = next(i for i, line in enumerate(control) if line.startswith("tran "))
    codes = []
    for column in range(BITS):
        terms = " + ".join(f"{1 << b}*(v(xdut.xcore.xcolumn{column}.xlatch.trim_gate{b})[length(time)-1] gt half)"
                           for b in range(5))
        codes += [f"let trim_code_{column} = {terms}", f'echo "trim_code_{column} = $&trim_code_{column}"']
    return (control[:run] + alters + ["save " + " ".join(f"v({gate})" for gate in gates)]
            + control[run:run + 2] + codes + control[run + 2:])


def pattern_control(program, stop_ns):
    lines, counts = read_control(program, stop_ns)
    return lines + [
        "let bits_correct = pattern_right",
        "if missing eq 0",
        '  echo "bits_correct = $&bits_correct"',
        "else",
        '  echo "$&missing samples failed, so no figure"',
        "end",
        ".endc",
    ]


def calibration_control(program, stop_ns):
    lines, _ = read_control(program, stop_ns)
    return lines + [".endc"]


def pattern_deck():
    program = pattern_program()
    lines, stop_ns = netlist(program, COSIM, powered=True)
    return lines + ["", *power_up_state(), ""] + offset_and_code_lines(pattern_control(program, stop_ns)) + [".end"]


def calibration_deck():
    program = calibration_program()
    lines, stop_ns = netlist(program, COSIM, powered=True)
    saves = ["v(xdut.short)", "v(vref)"]
    for column in range(BITS):
        saves += [f"v(xdut.xcore.xcolumn{column}.rbl)", f"v(xdut.xcore.xcolumn{column}.xlatch.inn_local)"]
    control, _ = read_control(program, stop_ns, extra_saves=saves)
    control = offset_and_code_lines(control + first_strobe_lines() + [".endc"])
    return lines + ["", *power_up_state(), ""] + control + [".end"]


DECKS = {
    "pattern.sp": pattern_deck,
    "calibration.sp": calibration_deck,
}


def main(out=HERE):
    for name, make in DECKS.items():
        (Path(out) / name).write_text("\n".join(make()) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
