import re
import sys
from pathlib import Path

from host import (BITS, CYCLE_NS, EDGE_NS, PULSE_NS, RAMP_NS, RAMP_START_NS, SAMPLE_NS, STROBE_DELAY_NS, VREF_OFFSET_MV,
                  WORDS, Analog, Program, Waveform, bus, host_lines, host_waveforms, pin_lines, pin_sources,
                  read_checks, reference_lines, reset_lines, supply_lines, vref_expression, wrap)

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "layout"))
from merge_fingers import value  # noqa: E402
COSIM = "$ROOT/benches/cal_sequencer_cosim.spice"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
START_NS = 210.0
CLOCK_STOP_NS = 200.0
OTHER_COLUMNS = 15

ACCESS_WORD = 7

RETENTION_WORD = 5
COARSE_HOLD_US = 4.0
COARSE_RATIO = 1.5
COARSE_READS = 15
FINE_RATIO = 1.02
FINE_READS = 21
RETENTION_GMIN = 1e-15
RETENTION_ABSTOL = 1e-14
CALIBRATION_STEP_NS = 0.5
HOLD_STEP_RATIO = 1.05
FIRST_HOLD_STEP_NS = 200.0
GMIN_FACTOR = 10

POWER_START_NS = 30.0
POWER_CYCLES = 20
# Take the column as Magic extracts it, not signoff's merged netlist, whose merged fingers carry less
# drain charge in the kit's model (benches/power.py holds the two to one layout).
POWER_CELLS = [
    ".include $ROOT/build/extracted/gc_column.spice",
    ".include $ROOT/cells/gc_decoder.spice",
    ".include $ROOT/cells/wwl_shifter.spice",
    ".include $ROOT/cells/gc_core.spice",
]
TRIM_CODE = 16
SYNTHESISED = "$ROOT/build/synth/cal_sequencer.spice"
IDLE_FROM_NS = 200.0
IDLE_CYCLES = 10


def clock_waveform(stop_ns=CLOCK_STOP_NS):
    """100 MHz clock with real edges that stops low at stop_ns, after BUSY has fallen."""
    clock = Waveform()
    rise = CYCLE_NS / 2
    while rise + CYCLE_NS / 2 <= stop_ns:
        clock.set(rise, 1)
        clock.set(rise + CYCLE_NS / 2, 0)
        rise += CYCLE_NS
    return clock


# Wiring of one drawn column on each line that it shares with the others, in fF, from the extraction of
# gc_column (every capacitor on the net, coupling included, taken to ground). tests/test_column_benches.py
# holds these to the extraction that the build makes.
COLUMN_WIRE_FF = {"SAE": 75.3, "RWL": 4.9, "WWL": 8.6, "VREF": 10.6, "PRE_N": 4.3, "WE": 6.9, "WEN": 4.8,
                  "CAL": 3.4, "SHORT": 8.7}
# gates of one column on the shared lines, in um, lv devices at l=0.13u unless named
COLUMN_GATES_UM = {"SAE": {"n": 27.2, "p": 3.3}, "RWL": {"n": 1.0}, "WWL": {"hv_n": 0.3}, "PRE_N": {"n": 0.15, "p": 0.8},
                   "WE": {"n": 0.8, "p": 1.2}, "WEN": {"n": 0.7, "p": 0.5}, "CAL": {"n": 0.15, "p": 0.3},
                  "SHORT": {"n": 0.6, "p": 2.0}}
# Part of the RWL and WWL wiring above that couples the two lines of one row, in fF. The other fifteen
# columns carry it between the row's own lines, not to ground, or a read's RWL edge would not reach WWL.
ROW_COUPLING_FF = 1.73


def capacitor(words):
    """Both nodes and the value in fF of a capacitor's line, split into words."""
    if len(words) < 4:
        raise ValueError(f"cannot read the capacitor {' '.join(words)}")
    return words[1], words[2], value(words[3]) * 1e15


def shared_line_loads(netlist, nets=tuple(COLUMN_WIRE_FF)):
    """Wiring (fF) and gate widths (um, by kind) on each shared line of an extracted gc_column."""
    wiring = {net: 0.0 for net in nets}
    gates = {net: {} for net in nets}
    # one row stands for every word line
    ends = {f"{net}5" if net in ("RWL", "WWL") else net: net for net in nets}
    found = False
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        found = True
        if words[0][0] in "Cc":
            first, second, femtofarads = capacitor(words)
            for node in (first, second):
                if node in ends:
                    wiring[ends[node]] += femtofarads
        elif words[0][0] in "Xx" and len(words) > 5 and words[2] in ends:
            model = words[5]
            kind = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "hv_n", "sg13_hv_pmos": "hv_p"}.get(model)
            width = re.search(r"\bw=(\S+)", line)
            if kind is None or width is None:
                raise ValueError(f"cannot read the device {words[0]}")
            net = ends[words[2]]
            gates[net][kind] = gates[net].get(kind, 0.0) + value(width[1]) * 1e6
    if not found:
        raise ValueError("the netlist holds no element")
    return wiring, gates


def row_coupling(netlist, row=5):
    """Capacitance (fF) between RWL and WWL of one row in an extracted gc_column."""
    pair = {f"RWL{row}", f"WWL{row}"}
    found = (capacitor(line.split()) for line in netlist.splitlines() if line[:1] in ("C", "c"))
    total = sum(femtofarads for first, second, femtofarads in found if {first, second} == pair)
    if not total:
        raise ValueError(f"no capacitor between RWL{row} and WWL{row}")
    return total


def wire(net, node):
    own = COLUMN_WIRE_FF[net] - (ROW_COUPLING_FF if net in ("RWL", "WWL") else 0.0)
    return f"c{node}_wire {node} 0 {OTHER_COLUMNS * own:.1f}f"


def other_column_loads():
    """Gates of the other fifteen columns on each shared line, lumped by width, and their extracted wiring."""
    n = OTHER_COLUMNS
    gates = COLUMN_GATES_UM
    lines = ["* read word lines: 15 read-select gates and the extracted wiring of 15 columns"]
    for row in range(WORDS - 1, -1, -1):
        lines += [f"xrwl_load{row} 0 rwl{row} 0 0 sg13_lv_nmos w={n * gates['RWL']['n']:g}u l=0.13u",
                  wire("RWL", f"rwl{row}")]
    lines.append("* write word lines: 15 write gates w=0.3u l=1u and the extracted wiring of 15 columns")
    for row in range(WORDS - 1, -1, -1):
        lines += [f"xwwl_load{row} 0 wwl{row} 0 0 sg13_hv_nmos w={n * gates['WWL']['hv_n']:g}u l=1u",
                  wire("WWL", f"wwl{row}")]
    lines.append("* each row's RWL against its WWL in 15 columns")
    for row in range(WORDS - 1, -1, -1):
        lines.append(f"crow_coupling{row} rwl{row} wwl{row} {n * ROW_COUPLING_FF:.1f}f")
    lines += [
        "* WE: latch pass gates, inverter and keeper of 15 write drivers",
        f"xwe_load_n 0 we 0 0 sg13_lv_nmos w={n * gates['WE']['n']:g}u l=0.13u",
        f"xwe_load_p vdd we vdd vdd sg13_lv_pmos w={n * gates['WE']['p']:g}u l=0.13u",
        wire("WE", "we"),
        "* WEN: data gates of 15 write drivers",
        f"xwen_load_n 0 wen 0 0 sg13_lv_nmos w={n * gates['WEN']['n']:g}u l=0.13u",
        f"xwen_load_p vdd wen vdd vdd sg13_lv_pmos w={n * gates['WEN']['p']:g}u l=0.13u",
        wire("WEN", "wen"),
        "* PRE_N: release inverters of 15 precharges; their precharge devices are below",
        f"xpre_load_p vdd pre_n vdd vdd sg13_lv_pmos w={n * (gates['PRE_N']['p'] - 0.5):g}u l=0.13u",
        f"xpre_load_n 0 pre_n 0 0 sg13_lv_nmos w={n * gates['PRE_N']['n']:g}u l=0.13u",
        wire("PRE_N", "pre_n"),
        "* SAE_INT: 15 latch tails, strobe feet and resets, the compensators, and the extracted wiring",
        f"xsae_load_n 0 sae_int 0 0 sg13_lv_nmos w={n * gates['SAE']['n']:g}u l=0.13u",
        f"xsae_load_p vdd sae_int vdd vdd sg13_lv_pmos w={n * gates['SAE']['p']:g}u l=0.13u",
        f"xsae_load_comp sae_int vdd sae_int 0 sg13_lv_nmos w={n * 2.2:g}u l=0.25u",
        wire("SAE", "sae_int"),
        "* CAL: half-step drivers of 15 latches",
        f"xcal_load_n 0 cal 0 0 sg13_lv_nmos w={n * gates['CAL']['n']:g}u l=0.13u",
        f"xcal_load_p vdd cal vdd vdd sg13_lv_pmos w={n * gates['CAL']['p']:g}u l=0.13u",
        wire("CAL", "cal"),
        "* SHORT: short drivers of 15 latches",
        f"xshort_bar_n short_bar_others short 0 0 sg13_lv_nmos w={n * gates['SHORT']['n']:g}u l=0.13u",
        f"xshort_bar_p short_bar_others short vdd vdd sg13_lv_pmos w={n * gates['SHORT']['p']:g}u l=0.13u",
        f"xshort_dummy_n short_dummy_others short_bar_others 0 0 sg13_lv_nmos w={n * 1.0:g}u l=0.13u",
        f"xshort_dummy_p short_dummy_others short_bar_others vdd vdd sg13_lv_pmos w={n * 1.0:g}u l=0.13u",
        wire("SHORT", "short"),
        "* The other 15 bit lines (25 fF each) hang on VREF through their short switches during calibration,",
        "* so the reference settles and kicks as in the macro. Their precharges hold them between strobes.",
        f"xrbl_short rbl_others short_bar_others vref vdd sg13_lv_pmos w={n * 0.3:g}u l=0.13u",
        f"xrbl_dummy rbl_others short_dummy_others rbl_others vdd sg13_lv_pmos w={n * 0.2:g}u l=0.13u",
        f"xvref_dummy vref short_dummy_others vref vdd sg13_lv_pmos w={n * 0.15:g}u l=0.13u",
        f"xrbl_precharge rbl_others pre_n vdd vdd sg13_lv_pmos w={n * 0.5:g}u l=0.13u",
        f"crbl_others rbl_others 0 {n * 25}f",
        "* VREF: 15 isolation and tracking devices into the local capacitors, INN gates and compensators",
        f"xvref_isolate vref 0 vref_others vdd sg13_lv_pmos w={n * 0.15:g}u l=1u",
        f"xvref_track vref sae_int vref_others vdd sg13_lv_pmos w={n * 0.6:g}u l=0.13u",
        f"xvref_local 0 vref_others 0 0 sg13_lv_nmos w={n * 3.5:g}u l=0.9u",
        f"xvref_input 0 vref_others 0 0 sg13_lv_nmos w={n * 4.0:g}u l=0.13u",
        f"xvref_comp 0 vref_others 0 0 sg13_lv_nmos w={n * 1.1:g}u l=0.25u",
        wire("VREF", "vref"),
    ]
    return lines


def load_blocks(heads):
    """The blocks of other_column_loads() whose heading comment starts with one of heads, in their order."""
    blocks, comment = [], True
    for line in other_column_loads():
        if line.startswith("*") and not comment:
            blocks.append([])
        if not blocks:
            blocks.append([])
        blocks[-1].append(line)
        comment = line.startswith("*")
    kept = [block for block in blocks if block[0].startswith(tuple(heads))]
    if len(kept) != len(heads):
        raise ValueError("the other columns' loads lack a block that the bench needs")
    return [line for block in kept for line in block]


def column_netlist(program, replace=None):
    """One gc_column with its real row path, the co-simulated sequencer and the host."""
    pins, vref = host_waveforms(program)
    sources = {name.lower(): wave.pwl() for name, wave in pins.items()
               if name in ("A3", "A2", "A1", "A0", "RE", "WE", "SAE")}
    sources["d"] = pins["D0"].pwl()
    sources.update(replace or {})
    trims = " ".join(f"trim{i}" for i in range(5 * (OTHER_COLUMNS + 1) - 1, -1, -1))
    lines = [
        program.title,
        "* typed out by benches/make_column_benches.py from benches/host.py; edit those, not this deck",
        ".include $ROOT/cells/gc_column.spice",
        ".include $ROOT/cells/gc_decoder.spice",
        ".include $ROOT/cells/wwl_shifter.spice",
        f".include {COSIM}",
        "",
        *supply_lines(),
        "",
        *host_lines(vref, "* sequencer clock, stopped once BUSY is low, and reset",
                    f"vclk clk_source 0 pwl({clock_waveform().pwl()})", sources),
        "",
        "* sequencer, the other fifteen latch outputs held low",
        "xq_tie q_tied 0 vdd 0 sg13g2_buf_1",
        *wrap(f"xsequencer vdd 0 clk rst_n {' '.join(['q_tied'] * OTHER_COLUMNS)} q0 cal short sae_cal precharge "
              f"{trims} busy cal_sequencer"),
        "",
        "* row path",
        *wrap(f"xdecoder a3 a2 a1 a0 re we sae cal short sae_cal precharge {bus('wwl', WORDS)} {bus('rwl', WORDS)} "
              f"{bus('wwl_in', WORDS)} wen pre_n sae_int vdd 0 gc_decoder"),
    ]
    lines += [f"xshifter{row} wwl_in{row} wwl{row} vdd vddh 0 wwl_shifter" for row in range(WORDS - 1, -1, -1)]
    lines += [
        "",
        "* column 0",
        *wrap(f"xcolumn {bus('rwl', WORDS)} {bus('wwl', WORDS)} d we wen pre_n sae_int cal short "
              "trim4 trim3 trim2 trim1 trim0 vref q0 vdd 0 gc_column"),
        "",
        *other_column_loads(),
        "",
        *output_loads(),
    ]
    return lines


def output_loads():
    return ["* Q and BUSY into one gate each, on a supply of their own",
            "vload vdd_load 0 {vdd}",
            "xload_q q_load q0 vdd_load 0 sg13g2_buf_1",
            "xload_busy busy_load busy vdd_load 0 sg13g2_buf_1"]


def column_checks(program):
    """(sample time, expected bit, check name) of column 0 for every read."""
    checks = []
    for index, cycle in enumerate(program.cycles):
        if cycle.kind == "read":
            start = program.start_ns + CYCLE_NS * index
            checks.append((start + SAMPLE_NS, cycle.data & 1, cycle.check))
    return checks


def measured(name, measure):
    """A measure whose failure is counted in missing, because a failed measure keeps its old value."""
    return [f"let {name} = -1", f"meas tran {name} {measure}", f"let missing = missing + ({name} lt -0.5)"]


def if_all_measured(lines):
    return ["if missing eq 0", *(f"  {line}" for line in lines), "else",
            '  echo "$&missing measures failed, so no figure"', "end"]


CALIBRATION_SAVES = ["v(busy)", *(f"v(trim{b})" for b in range(4, -1, -1))]


def calibration_lines():
    """BUSY must fall while the clock still runs; a late fall fails the measure and voids the run."""
    return [
        "let half = vecmax(v(vdd))/2",
        f"meas tran busy_fall when v(busy)=$&half fall=1 to={CLOCK_STOP_NS}n",
        "let busy_fall_ns = busy_fall*1e9",
        'echo "busy_fall_ns = $&busy_fall_ns"',
        "let trim_code = " + " + ".join(f"{1 << b}*(v(trim{b})[length(time)-1] gt half)" for b in range(5)),
        'echo "trim_code = $&trim_code"',
    ]


def access_program():
    program = Program("access: one column with its row path, worst data background, D toggling at RE",
                      START_NS)

    # a one after a zero, the other words holding their power-up zeros
    program.write(ACCESS_WORD, 0xFFFF)
    program.read(ACCESS_WORD - 1, 0x0000, toggle_data=True)
    program.read(ACCESS_WORD, 0xFFFF, toggle_data=True, check="one")

    # a zero after a one, the other words holding ones that leak onto the bit line
    for address in range(WORDS):
        program.write(address, 0x0000 if address == ACCESS_WORD else 0xFFFF)
    program.read(ACCESS_WORD - 1, 0xFFFF, toggle_data=True)
    program.read(ACCESS_WORD, 0x0000, toggle_data=True, check="zero")

    # RE with WE writes a zero over a one, and the word below keeps its one
    program.both(ACCESS_WORD - 1, 0x0000)
    program.read(ACCESS_WORD - 1, 0x0000, check="both")
    program.read(ACCESS_WORD - 2, 0xFFFF, check="both")
    return program


ACCESS_TRACES = ("v(sae_int)", "v(xcolumn.rbl)", "v(vref)")
REFERENCE = "v(xcolumn.xlatch.inn_local)"


def access_control(program, stop_ns):
    word_line = f"v(rwl{ACCESS_WORD})"
    checks = column_checks(program)
    lines = [
        ".control",
        "set num_threads=1",
        "* Relax reltol to 1e-3, because it halves the run and moves the access time by under 1%.",
        "* The column form finishes at ss_cold with it.",
        "option klu reltol=1e-3",
        "set xtrtol=7",
        "save " + " ".join(["v(vdd) v(q0)", *CALIBRATION_SAVES, word_line, *ACCESS_TRACES, REFERENCE]),
        f"tran 20p {stop_ns:.1f}n 0 0.5n",
        *calibration_lines(),
        "* traces of the reads for the datasheet's plot",
        "wrdata access_traces.txt " + " ".join([word_line, *ACCESS_TRACES, "v(q0)"]),
        "let right = 0",
        "let missing = 0",
    ]
    lines.append("let both_right = 0")
    for n, (t, bit, check) in enumerate(checks):
        total = "both_right" if check == "both" else "right"
        lines += [*measured(f"sample{n}", f"find v(q0) at={t:.3f}n"),
                  f"let {total} = {total} + (sample{n} {'gt' if bit else 'lt'} half)"]
    both = sum(1 for *_, check in checks if check == "both")
    return lines + [
        f"meas tran one_start when {word_line}=$&half rise=1",
        "meas tran one_end when v(q0)=$&half rise=1 from=$&one_start",
        f"meas tran zero_start when {word_line}=$&half rise=2",
        "meas tran zero_end when v(q0)=$&half fall=1 from=$&zero_start",
        "* A zero read right after a read of a one: the input difference at the latch, and the reference",
        "* node against the VREF pin, 50 ps before the strobe starts to kick both inputs.",
        "let tenth = vecmax(v(vdd))/10",
        *measured("zero_strobe", "when v(sae_int)=$&tenth rise=1 from=$&zero_start"),
        "let before_zero_strobe = zero_strobe - 50p",
        *measured("zero_bitline", "find v(xcolumn.rbl) at=$&before_zero_strobe"),
        *measured("zero_reference", f"find {REFERENCE} at=$&before_zero_strobe"),
        *measured("zero_pin", "find v(vref) at=$&before_zero_strobe"),
        "let zero_margin_mv = (zero_bitline - zero_reference)*1e3",
        "let reference_after_one_mv = abs(zero_reference - zero_pin)*1e3",
        'echo "zero_margin_mv = $&zero_margin_mv"',
        'echo "reference_after_one_mv = $&reference_after_one_mv"',
        "let access_one_ns = (one_end - one_start)*1e9",
        "let access_zero_ns = (zero_end - zero_start)*1e9",
        "let t_access_ns = access_one_ns",
        "if access_zero_ns gt access_one_ns",
        "  let t_access_ns = access_zero_ns",
        "end",
        'echo "access_one_ns = $&access_one_ns"',
        'echo "access_zero_ns = $&access_zero_ns"',
        f"let read_errors = {len(checks) - both} - right",
        'echo "read_errors = $&read_errors"',
        f"let read_with_write_errors = {both} - both_right",
        "if missing eq 0",
        '  echo "read_with_write_errors = $&read_with_write_errors"',
        "end",
        "if (read_errors eq 0) and (missing eq 0)",
        '  echo "t_access_ns = $&t_access_ns"',
        "else",
        '  echo "access: $&read_errors reads wrong and $&missing not measured, so no access time"',
        "end",
        ".endc",
    ]


def access_deck():
    program = access_program()
    return column_netlist(program) + [""] + access_control(program, program.stop_ns()) + [".end"]


def retention_program():
    program = Program("retention: one column with its row path, a stored one held with its write bit line low",
                      START_NS)
    program.write(RETENTION_WORD, 0xFFFF)
    return program


def hold_schedule(first_us, ratio, reads):
    return [first_us * ratio ** k for k in range(reads)]


def timed_reads(write_end_ns, holds_us):
    """RE and SAE cards with one read at each hold after the write."""
    cards = {}
    for pin, rise_ns in (("re", 0.0), ("sae", STROBE_DELAY_NS)):
        wave = Waveform()
        for hold in holds_us:
            at = write_end_ns + hold * 1e3
            wave.set(at + rise_ns, 1)
            wave.set(at + PULSE_NS, 0)
        cards[pin] = wave.pwl()
    return cards


def step_marks(write_end_ns, stop_ns):
    """Times at which a bench-side source bends: every 0.5 ns through calibration and the write, then 5% of
    the hold apart."""
    marks = [k * CALIBRATION_STEP_NS for k in range(int(write_end_ns / CALIBRATION_STEP_NS) + 1)]
    step = FIRST_HOLD_STEP_NS
    while marks[-1] < stop_ns:
        marks.append(min(marks[-1] + step, stop_ns))
        step = max(FIRST_HOLD_STEP_NS, (marks[-1] - write_end_ns) * (HOLD_STEP_RATIO - 1))
    return marks


def step_mark_lines(write_end_ns, stop_ns):
    # Each bend is a breakpoint, so the time step stays short against the storage node's own decay late in
    # a long hold, and the calibration runs with the same steps in every pass. A fixed maximum step would be
    # too long for one and cost thousands of idle points in the other.
    points = " ".join(f"{t:.3f}n {1e-3 * (k % 2):g}" for k, t in enumerate(step_marks(write_end_ns, stop_ns)))
    return ["* time step marks", *wrap(f"vstep step_mark 0 pwl({points})"), "rstep step_mark 0 1meg"]


def retention_control(write_end_ns, holds_us, gmin=RETENTION_GMIN, abstol=RETENTION_ABSTOL, storage=None,
                      after_run=()):
    """Reads at each hold after the write; the last right read before the first wrong one is the figure."""
    saves = " ".join(["v(vdd) v(q0)", *(CALIBRATION_SAVES if after_run else []), *([storage] if storage else [])])
    stop_ns = write_end_ns + holds_us[-1] * 1e3 + CYCLE_NS
    lines = [
        ".control",
        "set num_threads=1",
        "* Keep gmin and abstol far below the storage node's leakage, a few pA at the lowest level read.",
        f"option klu reltol=1e-3 gmin={gmin:g} abstol={abstol:g} noinit",
        "set xtrtol=7",
        f"save {saves}",
        f"tran 20p {stop_ns:.3f}n 0 {stop_ns / 50:.3f}n",
        "let half = vecmax(v(vdd))/2",
        *after_run,
        "let last_good_us = 0",
        "let right_reads = 0",
        "let failed = 0",
        "let missing = 0",
    ]
    for k, hold in enumerate(holds_us):
        lines += [
            *measured(f"read{k}", f"find v(q0) at={write_end_ns + hold * 1e3 + SAMPLE_NS:.3f}n"),
            f"if read{k} lt half",
            "  let failed = 1",
            "end",
            "if failed eq 0",
            f"  let last_good_us = {hold:.6g}",
            "  let right_reads = right_reads + 1",
            "end",
        ]
    lines += [
        "let t_retention_us = last_good_us",
        *if_all_measured(['echo "t_retention_us = $&t_retention_us"', 'echo "right_reads = $&right_reads"']),
    ]
    if storage:
        lines += [
            f"meas tran sn_written find {storage} at={write_end_ns + 20:.3f}n",
            'echo "sn_written_v = $&sn_written"',
            "if last_good_us gt 0",
            f"  let sn_time = last_good_us*1e-6 + {write_end_ns * 1e-9:.6g}",
            f"  meas tran sn_last_right find {storage} at=$&sn_time",
            '  echo "sn_last_right_v = $&sn_last_right"',
            "end",
        ]
    return lines + [".endc"]


def retention_deck(holds_us=None, gmin=RETENTION_GMIN, abstol=RETENTION_ABSTOL):
    """One pass of the retention search at the given holds, after the write of a one into one word."""
    holds_us = holds_us or hold_schedule(COARSE_HOLD_US, COARSE_RATIO, COARSE_READS)
    program = retention_program()
    write_end_ns = program.start_ns + PULSE_NS
    lines = column_netlist(program, replace=timed_reads(write_end_ns, holds_us))
    lines += ["", *step_mark_lines(write_end_ns, write_end_ns + holds_us[-1] * 1e3 + CYCLE_NS)]
    storage = f"v(xcolumn.xcell{RETENTION_WORD}.sn)"
    control = retention_control(write_end_ns, holds_us, gmin=gmin, abstol=abstol, storage=storage,
                                after_run=calibration_lines()[1:])
    return lines + [""] + control + [".end"]


def power_program():
    """Write and read back 0xAAAA and 0x5555 by turns, so that every Q and every write bit line changes each time."""
    program = Program("power: gc_core at 100 MHz, alternating reads and writes of a checkerboard by word",
                      POWER_START_NS)
    for k in range(POWER_CYCLES // 2):
        address = (5 * k) % WORDS
        word = 0x5555 if k % 2 else 0xAAAA
        program.write(address, word)
        program.read(address, word)
    return program


def held_core_lines():
    """gc_core with its calibration inputs held by kit buffers at TRIM_CODE, and its outputs loaded."""
    trims = [f"trim{i}" for i in range(5 * BITS - 1, -1, -1)]
    lines = [
        "",
        "* Hold the calibration outputs from kit buffers on a supply of their own, because the",
        "* sequencer's own run counts the power of its output drivers.",
        "vhold vdd_hold 0 {vdd}",
        "xcal_buffer cal 0 vdd_hold 0 sg13g2_buf_4",
        "xshort_buffer short 0 vdd_hold 0 sg13g2_buf_4",
        "xsae_cal_buffer sae_cal 0 vdd_hold 0 sg13g2_buf_1",
        "xprecharge_buffer precharge 0 vdd_hold 0 sg13g2_buf_1",
    ]
    for index in range(5 * BITS):
        level = "vdd_hold" if (TRIM_CODE >> (index % 5)) & 1 else "0"
        lines.append(f"xtrim_buffer{index} trim{index} {level} vdd_hold 0 sg13g2_buf_1")
    lines += [
        "",
        "* core",
        *wrap(f"xcore vdd vddh 0 a3 a2 a1 a0 re we sae cal short sae_cal precharge {bus('d', BITS)} {bus('q', BITS)} "
              f"{' '.join(trims)} vref gc_core"),
        "",
        "* outputs into one gate each, on a supply of their own",
        "vload vdd_load 0 {vdd}",
    ]
    return lines + [f"xload{b} load{b} q{b} vdd_load 0 sg13g2_buf_1" for b in range(BITS)]


def power_deck():
    """The core on its own, its calibration inputs held by kit buffers as the sequencer leaves them."""
    program = power_program()
    pins, vref = host_waveforms(program)
    lines = [program.title,
             "* typed out by benches/make_column_benches.py from benches/host.py; edit those, not this deck",
             *POWER_CELLS, ""] + supply_lines() + [
        "",
        *reference_lines(vref),
        "",
        *pin_lines(pin_sources(pins)),
    ]
    lines = [wrapped for line in lines for wrapped in wrap(line)] + held_core_lines()
    return lines + [""] + power_control(program) + [".end"]


def power_control(program):
    """Average power from both supplies over the alternating cycles; every read is checked."""
    checks = read_checks(program)
    stop_ns = program.stop_ns()
    lines = [
        ".control",
        "set num_threads=1",
        "option klu reltol=1e-3 noinit",
        "set xtrtol=7",
        "save v(vdd) v(vddh) i(vvdd) i(vvddh) " + " ".join(f"v(q{b})" for b in range(BITS)),
        f"tran 20p {stop_ns:.1f}n 0 0.5n",
        "let half = vecmax(v(vdd))/2",
        "let supply_power = -v(vdd)*i(vvdd) - v(vddh)*i(vvddh)",
        "let missing = 0",
        *measured("power_average", f"avg supply_power from={program.start_ns - 1.0}n to={stop_ns - 1.0}n"),
        "let core_power_mw = power_average*1e3",
        "let right = 0",
    ]
    for n, (t, column, bit, _) in enumerate(checks):
        lines += [*measured(f"sample{n}", f"find v(q{column}) at={t:.3f}n"),
                  f"let right = right + (sample{n} {'gt' if bit else 'lt'} half)"]
    return lines + [f"let read_errors = {len(checks)} - right",
                    *if_all_measured(['echo "core_power_mw = $&core_power_mw"', 'echo "read_errors = $&read_errors"']),
                    ".endc"]


ENERGY_BLOCKS = {"gc_decoder": "VDD_DECODER", "wwl_shifter": "VDD_SHIFTERS", "gc_column": "VDD_COLUMNS"}


def core_by_block(core_text):
    """gc_core as a subcircuit of its own whose decoder, shifters and columns each take VDD from a port of
    their own, from the text of cells/gc_core.spice."""
    lines, inside = [], False
    for line in core_text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt" and words[1] == "gc_core":
            inside = True
            lines.append(" ".join([".subckt gc_core_by_block", *words[2:], *ENERGY_BLOCKS.values()]))
        elif words and words[0] == ".ends" and inside:
            lines.append(".ends gc_core_by_block")
            inside = False
        elif inside and words and words[0].startswith("x"):
            supply = ENERGY_BLOCKS.get(words[-1])
            if supply is None or words.count("VDD") != 1:
                raise ValueError(f"cannot give a supply of its own to {words[0]}")
            lines.append(" ".join(supply if word == "VDD" else word for word in words))
        elif inside:
            lines.append(line)
    if not lines or inside:
        raise ValueError("no whole gc_core in the text")
    return lines


def energy_deck():
    """The power deck with the decoder, the shifters and the columns each on a supply of their own, and the
    charge of each supply integrated over every read and every write cycle."""
    program = power_program()
    core = (HERE.parent / "cells" / "gc_core.spice").read_text()
    lines = power_deck()
    lines[0] = "energy: " + program.title.removeprefix("power: ") + ", each block on a supply of its own"
    lines[1] = "* typed out by benches/make_column_benches.py from cells/gc_core.spice; edit those, not this deck"
    position = next(i for i, line in enumerate(lines) if line.startswith("xcore "))
    end = next(i for i in range(position + 1, len(lines)) if not lines[i].startswith("+"))
    words = " ".join([lines[position], *(line[1:] for line in lines[position + 1:end])]).split()
    if words[-1] != "gc_core":
        raise ValueError("the power deck's core instance does not end in gc_core")
    instance = " ".join(words[:-1])
    supplies = [f"v{name.lower()} vdd {name.lower()} 0" for name in ENERGY_BLOCKS.values()]
    block = ["* core, each block on a supply of its own through a 0 V source", *supplies,
             *wrap(f"{instance} {' '.join(name.lower() for name in ENERGY_BLOCKS.values())} gc_core_by_block")]
    control = lines.index(".control")
    lines = lines[:position] + block + lines[end:control] + core_by_block(core) + [""] + energy_control(program)
    return lines + [".end"]


def energy_control(program):
    """Energy of each supply over the read cycles and over the write cycles, per cycle, in pJ."""
    supplies = {"decoder": ("vvdd_decoder", "vdd"), "shifters": ("vvdd_shifters", "vdd"),
                "columns": ("vvdd_columns", "vdd"), "shifters_vddh": ("vvddh", "vddh"),
                "reference": ("vvref", "vref_source")}
    saves = [f"i({source}) v({node})" for source, node in supplies.values()]
    lines = [".control", "set num_threads=1", "option klu reltol=1e-3 noinit", "set xtrtol=7",
             "save " + " ".join(sorted(set(" ".join(saves).split()))),
             f"tran 20p {program.stop_ns():.1f}n 0 0.5n", "let missing = 0"]
    # The block sources pass current from vdd into the block, the others deliver it into their positive node.
    lines += [f"let power_{name} = {'' if source.startswith('vvdd_') else '-'}v({node})*i({source})"
              for name, (source, node) in supplies.items()]
    counts = {"read": 0, "write": 0}
    for name in supplies:
        lines += [f"let read_{name} = 0", f"let write_{name} = 0"]
    for index, cycle in enumerate(program.cycles):
        start = program.start_ns + CYCLE_NS * index
        counts[cycle.kind] += 1
        for name in supplies:
            energy = f"energy_{name}_{index}"
            lines += [*measured(energy, f"integ power_{name} from={start:.1f}n to={start + CYCLE_NS:.1f}n"),
                      f"let {cycle.kind}_{name} = {cycle.kind}_{name} + {energy}"]
    echoes = []
    for kind, count in counts.items():
        for name in supplies:
            lines.append(f"let {kind}_{name}_pj = {kind}_{name}*1e12/{count}")
            echoes.append(f'echo "{kind}_{name}_pj = $&{kind}_{name}_pj"')
    return lines + if_all_measured(echoes) + [".endc"]


def power_sequencer_deck():
    """The synthesised sequencer through calibration, then idle with its clock gated and CLK running."""
    stop_ns = IDLE_FROM_NS + IDLE_CYCLES * CYCLE_NS
    trims = " ".join(f"trim{i}" for i in range(5 * BITS - 1, -1, -1))
    lines = [
        "power: synthesised sequencer on kit cells, idle after calibration with CLK at 100 MHz",
        "* typed out by benches/make_column_benches.py; edit that, not this deck",
        f".include {SYNTHESISED}",
        "",
        "* Take VDD straight from its source. Through 0.5 ohm and 100 pF this deck stopped with a time step",
        "* too small at node vdd 94 ns after reset, and the idle average needs no supply filter.",
        f"vvdd vdd 0 pwl(0 0 {RAMP_START_NS}n 0 {RAMP_START_NS + RAMP_NS}n {{vdd}})",
        "",
        "* clock through 100 ohm, running throughout, and reset",
        f"vclk clk_source 0 pulse(0 {{vdd}} {CYCLE_NS / 2}n {EDGE_NS}n {EDGE_NS}n {CYCLE_NS / 2 - EDGE_NS}n {CYCLE_NS}n)",
        "rclk clk_source clk 100",
        *reset_lines(),
        "",
        "* latch outputs from kit buffers on a supply of their own, alternate columns high",
        "vside vdd_side 0 {vdd}",
    ]
    lines += [f"xq_buffer{c} q{c} {'vdd_side' if c % 2 else '0'} vdd_side 0 sg13g2_buf_1" for c in range(BITS)]
    lines += [
        "",
        "* sequencer",
        *wrap(f"xsequencer vdd 0 clk rst_n {bus('q', BITS)} cal short sae_cal precharge {trims} busy cal_sequencer"),
        "",
        "* calibration outputs into the gate of a decoder input each, on the side supply",
        "xcal_load cal_load cal vdd_side 0 sg13g2_buf_1",
        "xshort_load short_load short vdd_side 0 sg13g2_buf_1",
        "xsae_cal_load sae_cal_load sae_cal vdd_side 0 sg13g2_buf_1",
        "xprecharge_load precharge_load precharge vdd_side 0 sg13g2_buf_1",
        "xbusy_load busy_load busy vdd_side 0 sg13g2_buf_1",
        "",
    ]
    return lines + power_sequencer_control(stop_ns) + [".end"]


def power_sequencer_control(stop_ns):
    """Idle power from VDD once BUSY has fallen; a late BUSY fails the measure."""
    return [
        ".control",
        "set num_threads=1",
        "* Keep reltol at 1e-4, because the synthesised netlist stops with a time step too small at 1e-3,",
        "* 3e-4 and 2e-4.",
        "option klu reltol=1e-4 noinit",
        "set xtrtol=7",
        "save v(vdd) i(vvdd) v(busy)",
        f"tran 20p {stop_ns:.1f}n 0 0.5n",
        "let half = vecmax(v(vdd))/2",
        f"meas tran busy_fall when v(busy)=$&half fall=1 to={IDLE_FROM_NS}n",
        "let busy_fall_ns = busy_fall*1e9",
        'echo "busy_fall_ns = $&busy_fall_ns"',
        "let supply_power = -v(vdd)*i(vvdd)",
        "let missing = 0",
        *measured("idle_average", f"avg supply_power from={IDLE_FROM_NS}n to={stop_ns}n"),
        "let sequencer_idle_mw = idle_average*1e3",
        *if_all_measured(['echo "sequencer_idle_mw = $&sequencer_idle_mw"']),
        ".endc",
    ]


STANDBY_FROM_NS = 40.0
STANDBY_STOP_NS = 60.0
# about the level that a write leaves on SN, 85 to 125 mV below VDD
ONE_BELOW_VDD = 0.1


SRAM_CELL = "RM_IHPSG13_64x64_c2_1P_BITKIT_CELL"
SRAM_FILE = "sram_bit_cell.spice"


def standby_deck(data):
    """The idle core with every word holding data, from DC supplies: RBL precharged, word lines low, no clock.
    The stored levels are set by .ic, so no write cycle runs before the idle window."""
    level = "{vdd-%g}" % ONE_BELOW_VDD if data else "0"
    pins = ["a3", "a2", "a1", "a0", "re", "we", "sae", *(f"d{b}" for b in range(BITS))]
    lines = [f"standby: idle gc_core, every word holding {'ones' if data else 'zeros'}",
             "* typed out by benches/make_column_benches.py; edit that, not this deck",
             ".include $ROOT/cells/gc_core.spice", "",
             "* supplies through 0.5 ohm with 100 pF of decoupling", *supply_lines(powered=True)[1:], "",
             *reference_lines(Analog(vref_expression(-VREF_OFFSET_MV))), "",
             "* host pins low through 100 ohm",
             *(f"v{pin} {pin}_source 0 0" for pin in pins), *(f"r{pin} {pin}_source {pin} 100" for pin in pins),
             *held_core_lines(), "",
             "* stored data",
             *(f".ic v(xcore.xcolumn{c}.xcell{w}.sn)={level}" for c in range(BITS) for w in range(WORDS)), ""]
    name = "ones" if data else "zeros"
    currents = {f"vdd_{name}_ua": ("-i(vvdd)", 1e6), f"vddh_{name}_ua": ("-i(vvddh)", 1e6),
                f"vref_{name}_ua": ("abs(i(vvref))", 1e6)}
    return ([wrapped for line in lines for wrapped in wrap(line)] + standby_control(currents, ("vvdd", "vvddh", "vvref"))
            + [".end"])


def standby_parts_deck():
    """The sequencer's netlist and two of the kit's SRAM bit cells, idle, each on a supply of its own."""
    trims = " ".join(f"trim{i}" for i in range(5 * BITS - 1, -1, -1))
    lines = ["standby: the sequencer's netlist and the kit's SRAM bit cell",
             "* typed out by benches/make_column_benches.py; edit that, not this deck",
             f".include {SYNTHESISED}",
             f"* {SRAM_FILE} is the kit's SRAM bit cell, which benches/standby.py writes into the run folder",
             f".include {SRAM_FILE}", "",
             "* The sequencer held in reset with its clock stopped low: the state next to its idle one that a",
             "* short transient reaches without a calibration. Its outputs carry the decoder inputs that they",
             "* drive in the macro.",
             "vsequencer vdd 0 {vdd}",
             "vclock clk 0 0",
             "vreset rst_n 0 0",
             *(f"xq{c} q{c} 0 vdd 0 sg13g2_buf_1" for c in range(BITS)),
             f"xsequencer vdd 0 clk rst_n {bus('q', BITS)} cal short sae_cal precharge {trims} busy cal_sequencer",
             *(f"xload_{name} load_{name} {name} vdd 0 sg13g2_buf_1" for name in ("cal", "short", "sae_cal", "precharge",
                                                                                 "busy")), "",
             "* the kit's SRAM bit cell, one holding a one and one a zero, bit lines at VDD and word line low,",
             "* on a supply of its own",
             "vsram vdd_sram 0 {vdd}",
             f"xsram_one vdd_sram vdd_sram vdd_sram vdd_sram 0 vdd_sram 0 0 vdd_sram 0 {SRAM_CELL}",
             f"xsram_zero vdd_sram vdd_sram vdd_sram vdd_sram 0 vdd_sram 0 0 vdd_sram 0 {SRAM_CELL}",
             ".ic v(xsram_one.nt)={vdd} v(xsram_one.nc)=0 v(xsram_zero.nt)=0 v(xsram_zero.nc)={vdd}", ""]
    # two cells on the one supply
    currents = {"sequencer_ua": ("-i(vsequencer)", 1e6), "sram_cell_na": ("-i(vsram)/2", 1e9)}
    return ([wrapped for line in lines for wrapped in wrap(line)] + standby_control(currents, ("vsequencer", "vsram"))
            + [".end"])


def standby_control(currents, sources):
    """Average of each current over the end of the idle window, from a transient, scaled to its unit."""
    window = f"from={STANDBY_FROM_NS:g}n to={STANDBY_STOP_NS:g}n"
    lines = [".control", "set num_threads=1", "option klu noinit",
             "save " + " ".join(f"i({source})" for source in sources),
             f"tran 0.1n {STANDBY_STOP_NS:g}n 0 1n", "let missing = 0"]
    for name, (current, scale) in currents.items():
        lines += [f"let current_{name} = {current}", *measured(f"average_{name}", f"avg current_{name} {window}"),
                  f"let {name} = average_{name}*{scale:g}"]
    return lines + if_all_measured([f'echo "{name} = $&{name}"' for name in currents]) + [".endc"]


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


DECKS = {
    "access.sp": access_deck,
    "retention.sp": retention_deck,
    "power.sp": power_deck,
    "power_sequencer.sp": power_sequencer_deck,
    "standby_ones.sp": lambda: standby_deck(1),
    "standby_zeros.sp": lambda: standby_deck(0),
    "standby_parts.sp": standby_parts_deck,
    "energy.sp": energy_deck,
}


def main(out=HERE):
    for name, make in DECKS.items():
        (Path(out) / name).write_text("\n".join(make()) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
