import re
import sys
from pathlib import Path

from host import (CYCLE_NS, POWERED_RELEASE_NS, STROBE_DELAY_NS, WORDS, Program, Waveform, bus, host_waveforms,
                  pin_lines, reference_lines, wrap)
import make_column_benches as column

HERE = Path(__file__).resolve().parent
DECK = HERE / "offset_reads.sp"

EXTRACTED = "$ROOT/build/extracted/gc_column.spice"
EXTRACTED_FILE = HERE.parent / "build" / "extracted" / "gc_column.spice"
SEQUENCER = '"./sequencer.vvp"'

READ_WORD = 0
# Every search read follows another read 10 ns before, so no strobe of the search is a first one, and Q
# holds the decision of the read before, as in the macro.
PLAIN_READS = 1
# range each side (mV) and reads of each search, the last step half the range over 2**reads
SEARCHES = {"trimmed": (12.8, 8), "untrimmed": (51.2, 8)}
# Start from the supplies' operating point and release reset at once, so that the first strobe follows no
# other, as at power-up. BUSY falls about 144 ns after the release.
CLOCK_STOP_NS = 160.0
START_NS = 155.0
# bit line held from the VREF source from this long after RE until this long before SAE
HOLD_FROM_NS = 0.3
HOLD_BEFORE_STROBE_NS = 0.2
# Q taken after SAE has fallen, then the search node stepped, within the read's cycle
DECISION_NS = 5.9
STEP_FROM_NS = 6.0
STEP_NS = 2.0
STEP_EDGE_NS = 0.1
SEARCH_FARADS = 1e-12
# calibration overridden one cycle after the trimmed search, reset reasserted just after
OVERRIDE_AFTER_NS = 0.5
RESET_AFTER_NS = 1.5

# Q15 to Q1 are tied low and TRIM79 to TRIM5 left open in the wrapper of one column
SEQUENCER_INPUTS = ["CLK", "RST_N", *(f"Q{i}" for i in range(15, -1, -1))]
SEQUENCER_OUTPUTS = ["CAL", "SHORT", "SAE_CAL", "PRECHARGE", *(f"TRIM{i}" for i in range(79, -1, -1)), "BUSY"]
COLUMN_INPUTS = ["CLK", "RST_N", "Q0"]
COLUMN_OUTPUTS = ["CAL", "SHORT", "SAE_CAL", "PRECHARGE", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "BUSY"]


# the other columns' loads on the lines that this bench drives
SHARED_LOADS = ("* read word lines", "* each row's RWL", "* PRE_N", "* SAE_INT", "* CAL", "* SHORT",
                "* The other 15 bit lines", "* VREF")


def program():
    """Plain reads then search reads of one word holding zeros, twice, with an idle cycle between."""
    reads = Program("offset: extracted column calibrated by the co-simulated sequencer, flip point found by reads",
                    START_NS)
    for name, (_, count) in SEARCHES.items():
        for _ in range(PLAIN_READS + count):
            reads.read(READ_WORD, 0x0000, check=name)
        if name == "trimmed":
            reads.idle()
    return reads


def read_starts(reads, name):
    """RE rise of each read of one search, plain reads first."""
    return [reads.start_ns + CYCLE_NS * index for index, cycle in enumerate(reads.cycles)
            if cycle.kind == "read" and cycle.check == name]


def steps(name):
    """The halving steps of a search in mV, one after each search read."""
    span, count = SEARCHES[name]
    return [span / 2 ** (k + 1) for k in range(count)]


def override_ns(reads):
    return read_starts(reads, "trimmed")[-1] + CYCLE_NS + OVERRIDE_AFTER_NS


def hold_gate(starts):
    """Control of a bit-line switch, 1 V while the bit line is held, closed once a read."""
    points = ["0 0"]
    for start in starts:
        on, off = start + HOLD_FROM_NS, start + STROBE_DELAY_NS - HOLD_BEFORE_STROBE_NS
        points += [f"{on - 0.01:.3f}n 0", f"{on:.3f}n 1", f"{off - 0.01:.3f}n 1", f"{off:.3f}n 0"]
    return " ".join(points)


def step_rate(starts, name):
    """Rate of the search node in V/ns, whose area over each step window is that step in volts."""
    points = ["0 0"]
    flat = STEP_NS - STEP_EDGE_NS
    for start, step_mv in zip(starts, steps(name)):
        height = step_mv / 1000 / flat
        t = start + STEP_FROM_NS
        points += [f"{t:.3f}n 0", f"{t + STEP_EDGE_NS:.3f}n {height:.6g}", f"{t + flat:.3f}n {height:.6g}",
                   f"{t + STEP_NS:.3f}n 0"]
    return " ".join(points)


def search_lines(reads, name):
    starts = read_starts(reads, name)[PLAIN_READS:]
    return [
        f"* {name} search: the node steps up after a one and down after a zero, by half the last step",
        f"c{name}_search {name}_search 0 {SEARCH_FARADS * 1e12:g}p",
        f"r{name}_search {name}_search 0 1e15 $ for the operating point only",
        *wrap(f"v{name}_rate {name}_rate 0 pwl({step_rate(starts, name)})"),
        f"b{name}_step 0 {name}_search i={SEARCH_FARADS * 1e9:g}*v({name}_rate)*(v(q0) > {{vdd/2}} ? 1 : -1)",
        f"b{name}_level {name}_level 0 v=v(vref_source) + v({name}_search)",
        *wrap(f"v{name}_gate {name}_gate 0 pwl({hold_gate(starts)})"),
        f"s{name} xcolumn.rbl {name}_level {name}_gate 0 hold_switch",
    ]


def wrapper_lines():
    """The sequencer's co-simulation for one column: the bridges of the macro's wrapper, kit buffers on the ports
    that this column uses, the other Q inputs tied low and the other TRIM outputs left open."""
    low = str.lower
    lines = [".subckt cal_sequencer_column VDD VSS " + " ".join(COLUMN_INPUTS + COLUMN_OUTPUTS), "",
             "* input buffers"]
    lines += [f"x{low(n)}_buffer {low(n)}_buffered {n} VDD VSS sg13g2_buf_1  $ one bridge input" for n in COLUMN_INPUTS]
    digital_in = {n: f"{low(n)}_digital_in" if n in COLUMN_INPUTS else "q_low_digital" for n in SEQUENCER_INPUTS}
    lines += ["", "* sequencer RTL in Icarus",
              *wrap("ainput [ " + " ".join(f"{low(n)}_buffered" for n in COLUMN_INPUTS) + " VSS ] [ "
                    + " ".join(f"{low(n)}_digital_in" for n in COLUMN_INPUTS) + " q_low_digital ] input_bridge"),
              *wrap("asequencer [ " + " ".join(digital_in[n] for n in SEQUENCER_INPUTS) + " ] [ "
                    + " ".join(f"{low(n)}_digital" for n in SEQUENCER_OUTPUTS) + " ] sequencer"),
              *wrap("aoutput [ " + " ".join(f"{low(n)}_digital" for n in COLUMN_OUTPUTS) + " ] [ "
                    + " ".join(f"{low(n)}_bridge" for n in COLUMN_OUTPUTS) + " ] output_bridge"),
              "", "* output buffers, sized as in the macro's wrapper"]
    for n in COLUMN_OUTPUTS:
        size = 4 if n in ("CAL", "SHORT") else 1
        note = ("16 latches" if size == 4 else "one decoder gate" if n in ("SAE_CAL", "PRECHARGE")
                else "macro pin" if n == "BUSY" else "trim gates of one column")
        lines.append(f"x{low(n)}_buffer {n} {low(n)}_bridge VDD VSS sg13g2_buf_{size}  $ {note}")
    return lines + ["", ".ends cal_sequencer_column", "",
                    "* bridges and RTL as in the macro's wrapper",
                    ".model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
                    ".model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}",
                    "+ input_load=1f t_rise=100p t_fall=100p",
                    f".model sequencer d_cosim simulation=\"ivlng\" sim_args=[{SEQUENCER}] delay=100p"]


def shared_loads():
    """The blocks of make_column_benches.other_column_loads() on the lines that this bench drives."""
    # The write word lines are held at VSS here, so each row's coupling to its WWL is to ground.
    return [re.sub(r"\bwwl\d+\b", "0", line) if line.startswith("crow_coupling") else line
            for line in column.load_blocks(SHARED_LOADS)]


def reset_wave(reads):
    wave = Waveform()
    wave.set(POWERED_RELEASE_NS, 1)
    wave.set(override_ns(reads) + RESET_AFTER_NS - OVERRIDE_AFTER_NS, 0)
    return wave


def netlist(reads):
    pins, vref = host_waveforms(reads)
    sources = {"re": pins["RE"].pwl(), "sae": pins["SAE"].pwl()}
    trims = "trim4 trim3 trim2 trim1 trim0"
    override = override_ns(reads)
    lines = [
        reads.title,
        "* typed out by benches/make_offset_reads.py; edit that, not this deck",
        "* Take the column as Magic extracts it, not signoff's netlist. The merged column drops the drain charge",
        "* of the unit strips of the trim legs, and that charge moves the latch's flip point.",
        f".include {EXTRACTED}",
        "* Take the whole decoder. Its lines on the strobe and on word 0's read alone moved one sample's trimmed",
        "* flip point by 0.6 mV, and the whole decoder costs a tenth more CPU than those lines with their loads.",
        ".include $ROOT/cells/gc_decoder.spice",
        "",
        "* Put the column first, because ngspice draws the mismatch of each device in netlist order, so that",
        "* its sample does not change with the bench's other parts.",
        "* column 0, its write word lines held low",
        f"xcolumn {bus('rwl', WORDS)} {' '.join(['0'] * WORDS)} low low wen pre_n sae_int cal short "
        f"{trims} vref q0 vdd 0 gc_column",
        "* every word holding a zero",
        *wrap(".ic " + " ".join(f"v(xcolumn.xcell{w}_sn)=0" for w in range(WORDS))),
        "",
        "* ideal supply",
        "vvdd vdd 0 {vdd}",
        "",
        *reference_lines(vref),
        "",
        "* sequencer clock, stopped once BUSY is low, and reset, held again for the untrimmed search",
        f"vclk clk_source 0 pwl({column.clock_waveform(CLOCK_STOP_NS).pwl()})",
        "rclk clk_source clk 100",
        f"vrst rst_source 0 pwl({reset_wave(reads).pwl()})",
        "rrst rst_source rst_n 100",
        "",
        *pin_lines(sources),
        "* address of word 0, data and WE held low",
        "vlow low 0 0",
        "",
        "* sequencer, its wrapper typed out for one column",
        f"xsequencer vdd 0 clk rst_n q0 cal short sae_cal precharge {trims} busy cal_sequencer_column",
        "",
        "* row path, write word lines held low",
        f"xdecoder low low low low re low sae cal short sae_cal precharge {' '.join(['0'] * WORDS)} {bus('rwl', WORDS)} "
        f"{bus('wwl_in', WORDS)} wen pre_n sae_int vdd 0 gc_decoder",
        "",
        *shared_loads(),
        "",
        *column.output_loads(),
        "",
        "* Hold the bit line with an ideal switch at the VREF source plus the search node, from 0.3 ns after RE",
        "* until 0.2 ns before SAE, and let it float from then on.",
        ".model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e13",
    ]
    for name in SEARCHES:
        lines += ["", *search_lines(reads, name)]
    lines += [
        "",
        "* The untrimmed search runs in the same transient, so that it judges the same mismatch sample. A second",
        "* transient would not run the co-simulated sequencer again, which runs once a process.",
        "* Reset held again gives the mid code, and two ideal switches pull CAL and PRECHARGE low against",
        "* their kit buffers, which reset sets high, so that the latch reads with CAL low as after calibration.",
        f"voverride override 0 pwl(0 0 {override - 0.01:.3f}n 0 {override:.3f}n 1)",
        "soverride_cal cal 0 override 0 hold_switch",
        "soverride_precharge precharge 0 override 0 hold_switch",
        "",
        *wrapper_lines(),
    ]
    return lines[:1] + [wrapped for line in lines[1:] for wrapped in (wrap(line) if line[:1] not in "*." else [line])]


def control(reads):
    """Each read's decision and held offset as a record; busy_fall_ns and final_code as figures."""
    trimmed_end = read_starts(reads, "trimmed")[-1] + CYCLE_NS
    stop_ns = reads.stop_ns()
    saves = ["v(vdd)", "v(q0)", "v(busy)", *(f"v(trim{b})" for b in range(4, -1, -1)), "v(vref_source)",
             *(f"v({name}_search)" for name in SEARCHES)]
    lines = [
        ".control",
        "set num_threads=1",
        "* Keep the header's reltol of 1e-4 and gear, and take trtol back to 7 from the 1 that the co-simulation",
        "* sets. One sample's flip point moved by 0.3 mV with reltol 1e-3 or the trapezoidal rule, and by none",
        "* with trtol at 7.",
        "option klu",
        "set xtrtol=7",
        "save " + " ".join(saves),
        f"tran 20p {stop_ns:.1f}n 0 0.2n",
        "let half = vecmax(v(vdd))/2",
        "let missing = 0",
        *column.measured("busy_fall", f"when v(busy)=$&half fall=1 to={CLOCK_STOP_NS}n"),
        "let busy_fall_ns = busy_fall*1e9",
    ]
    lines += [f"let code_bit{b} = 0" for b in range(5)]
    for b in range(5):
        lines += [*column.measured(f"trim_level{b}", f"find v(trim{b}) at={trimmed_end:.3f}n"),
                  f"let code_bit{b} = {1 << b}*(trim_level{b} gt half)"]
    lines.append("let final_code = " + " + ".join(f"code_bit{b}" for b in range(5)))
    for name in SEARCHES:
        for n, start in enumerate(read_starts(reads, name)):
            held = start + STROBE_DELAY_NS - HOLD_BEFORE_STROBE_NS - 0.05
            lines += [*column.measured(f"{name}_q{n}", f"find v(q0) at={start + DECISION_NS:.3f}n"),
                      *column.measured(f"{name}_node{n}", f"find v({name}_search) at={held:.3f}n"),
                      f"let {name}_mv{n} = {name}_node{n}*1e3",
                      f'echo "record {name} {n} $&{name}_q{n} $&{name}_mv{n}"']
        end = read_starts(reads, name)[-1] + STEP_FROM_NS + STEP_NS + 0.5
        lines += [*column.measured(f"{name}_final", f"find v({name}_search) at={end:.3f}n"),
                  f"let {name}_final_mv = {name}_final*1e3",
                  f'echo "record {name} final $&{name}_final_mv"']
    lines += [
        'echo "record level $&half"',
        *column.if_all_measured(['echo "busy_fall_ns = $&busy_fall_ns"', 'echo "final_code = $&final_code"']),
        ".endc",
    ]
    return lines


def deck():
    reads = program()
    return netlist(reads) + [""] + control(reads) + [".end"]


def main(out=DECK):
    Path(out).write_text("\n".join(deck()) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
