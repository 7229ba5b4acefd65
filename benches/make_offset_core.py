import sys
from pathlib import Path

from host import BITS, STROBE_DELAY_NS, WORDS, Waveform, bus, host_waveforms, pin_lines, reference_lines, wrap
import make_column_benches as column
import make_offset_reads as reads

HERE = Path(__file__).resolve().parent
DECK = HERE / "offset_core.sp"

EXTRACTED = "$ROOT/build/extracted/gc_column.spice"
COSIM_INCLUDE = ".include $ROOT/benches/cal_sequencer_cosim.spice"
TRIM_BITS = 5
# bit line less inn_local, taken this long before each calibration strobe crosses half VDD at the column
DIFFERENCE_BEFORE_NS = 0.15
# the warm-up strobe, then one for each bit
CALIBRATION_STROBES = TRIM_BITS + 1


def program():
    """A write of zeros to word 0, then plain reads and search reads of it."""
    found = reads.Program("offset_core: sixteen extracted latches of the core calibrated by the co-simulated "
                          "sequencer, flip points found by reads", reads.START_NS)
    found.write(reads.READ_WORD, 0x0000)
    _, count = reads.SEARCHES["trimmed"]
    for _ in range(reads.PLAIN_READS + count):
        found.read(reads.READ_WORD, 0x0000, check="trimmed")
    return found


def rbl(c):
    return f"xdut.xcore.xcolumn{c}.rbl"


def inn_local(c):
    return f"xdut.xcore.xcolumn{c}.xlatch_inn_local"


def trim_net(c, b):
    return f"xdut.trim{TRIM_BITS * c + b}"


def search_lines(starts):
    """One search node a latch, stepped by its own Q, all on the rate of make_offset_reads."""
    lines = ["* one search node a latch: up after a one and down after a zero, by half the last step",
             *wrap(f"vrate rate 0 pwl({reads.step_rate(starts, 'trimmed')})"),
             *wrap(f"vgate gate 0 pwl({reads.hold_gate(starts)})")]
    for c in range(BITS):
        lines += [
            f"csearch{c} search{c} 0 {reads.SEARCH_FARADS * 1e12:g}p",
            f"rsearch{c} search{c} 0 1e15 $ for the operating point only",
            f"bstep{c} 0 search{c} i={reads.SEARCH_FARADS * 1e9:g}*v(rate)*(v(q{c}) > {{vdd/2}} ? 1 : -1)",
            f"blevel{c} level{c} 0 v=v(vref_source) + v(search{c})",
            f"shold{c} {rbl(c)} level{c} gate 0 hold_switch",
        ]
    return lines


def netlist(found):
    pins, vref = host_waveforms(found)
    starts = reads.read_starts(found, "trimmed")[reads.PLAIN_READS:]
    sources = {name.lower(): wave.pwl() for name, wave in pins.items() if not name.startswith("D")}
    reset = Waveform()
    reset.set(reads.POWERED_RELEASE_NS, 1)
    lines = [
        found.title,
        "* typed out by benches/make_offset_core.py; edit that, not this deck",
        "* Take the column as Magic extracts it, every strip a device, as the offset_sequence bench does.",
        f".include {EXTRACTED}",
        ".include $ROOT/cells/gc_decoder.spice",
        ".include $ROOT/cells/wwl_shifter.spice",
        ".include $ROOT/cells/gc_macro.spice",
        COSIM_INCLUDE,
        "",
        "* macro first, so that each device's mismatch draw does not change with the bench's other parts",
        f"xdut clk rst_n busy a3 a2 a1 a0 re we sae {' '.join(['low'] * BITS)} {bus('q', BITS).lower()} "
        "vref vdd vddh 0 gc_macro",
        "* every word holding a zero",
        *wrap(".ic " + " ".join(f"v(xdut.xcore.xcolumn{c}.xcell{w}_sn)=0" for c in range(BITS) for w in range(WORDS))),
        "",
        "* ideal supplies",
        "vvdd vdd 0 {vdd}",
        "vvddh vddh 0 {vddh}",
        "",
        *reference_lines(vref),
        "",
        "* sequencer clock, stopped once BUSY is low, and reset released at once",
        *wrap(f"vclk clk_source 0 pwl({column.clock_waveform(reads.CLOCK_STOP_NS).pwl()})"),
        "rclk clk_source clk 100",
        f"vrst rst_source 0 pwl({reset.pwl()})",
        "rrst rst_source rst_n 100",
        "",
        *[wrapped for line in pin_lines(sources) for wrapped in wrap(line)],
        "* data held low",
        "vlow low 0 0",
        "",
        "* outputs into one gate each, on a supply of their own",
        "vload vdd_load 0 {vdd}",
        *(f"xload{c} load{c} q{c} vdd_load 0 sg13g2_buf_1" for c in range(BITS)),
        "xloadbusy loadbusy busy vdd_load 0 sg13g2_buf_1",
        "",
        "* Hold each bit line with an ideal switch at the VREF source plus its search node, from 0.3 ns after RE",
        "* until 0.2 ns before SAE, and let it float from then on.",
        ".model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e13",
        *search_lines(starts),
    ]
    return lines


def control(found):
    stop_ns = found.stop_ns()
    codes_ns = found.start_ns - 1
    saves = ["v(vdd)", "v(busy)", "v(vref_source)", "v(xdut.xcore.sae_int)", "v(xdut.sae_cal)",
             *(f"v(q{c})" for c in range(BITS)), *(f"v(search{c})" for c in range(BITS)),
             *(f"v({trim_net(c, b)})" for c in range(BITS) for b in range(TRIM_BITS)),
             *(f"v({rbl(c)})" for c in range(BITS)), *(f"v({inn_local(c)})" for c in range(BITS))]
    lines = [
        ".control",
        "set num_threads=1",
        "* reltol 1e-4 and gear from the header; trtol back to 7 from the 1 that the co-simulation sets",
        "option klu",
        "set xtrtol=7",
        *wrap("save " + " ".join(saves)),
        f"tran 20p {stop_ns:.1f}n 0 0.2n",
        "let half = vecmax(v(vdd))/2",
        "let missing = 0",
        *column.measured("busy_fall", f"when v(busy)=$&half fall=1 to={reads.CLOCK_STOP_NS}n"),
        "let busy_fall_ns = busy_fall*1e9",
    ]
    lines += [f"let difference{c} = v({rbl(c)}) - v({inn_local(c)})" for c in range(BITS)]
    for k in range(1, CALIBRATION_STROBES + 1):
        lines += [*column.measured(f"strobe{k}", f"when v(xdut.xcore.sae_int)=$&half rise={k}"),
                  f"let probe{k} = strobe{k} - {DIFFERENCE_BEFORE_NS}e-9"]
        for c in range(BITS):
            lines += [*column.measured(f"difference{c}_{k}", f"find difference{c} at=$&probe{k}"),
                      f"let difference_mv{c}_{k} = difference{c}_{k}*1e3",
                      f'echo "record strobe {c} {k} $&difference_mv{c}_{k}"']
    for c in range(BITS):
        lines.append(f"let code{c} = 0")
        for b in range(TRIM_BITS):
            lines += [*column.measured(f"trim{c}_{b}", f"find v({trim_net(c, b)}) at={codes_ns:.3f}n"),
                      f"let code{c} = code{c} + {1 << b}*(trim{c}_{b} gt half)"]
        lines.append(f'echo "record code {c} $&code{c}"')
    for n, start in enumerate(reads.read_starts(found, "trimmed")):
        held = start + STROBE_DELAY_NS - reads.HOLD_BEFORE_STROBE_NS - 0.05
        for c in range(BITS):
            lines += [*column.measured(f"q{c}_{n}", f"find v(q{c}) at={start + reads.DECISION_NS:.3f}n"),
                      *column.measured(f"node{c}_{n}", f"find v(search{c}) at={held:.3f}n"),
                      f"let mv{c}_{n} = node{c}_{n}*1e3",
                      f'echo "record read {c} {n} $&q{c}_{n} $&mv{c}_{n}"']
    end = reads.read_starts(found, "trimmed")[-1] + reads.STEP_FROM_NS + reads.STEP_NS + 0.5
    for c in range(BITS):
        lines += [*column.measured(f"final{c}", f"find v(search{c}) at={end:.3f}n"),
                  f"let final_mv{c} = final{c}*1e3",
                  f'echo "record final {c} $&final_mv{c}"']
    lines += ['echo "record level $&half"',
              *column.if_all_measured(['echo "busy_fall_ns = $&busy_fall_ns"']),
              ".endc"]
    return lines


def deck():
    found = program()
    return netlist(found) + [""] + control(found) + [".end"]


def main(out=DECK):
    Path(out).write_text("\n".join(deck()) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
