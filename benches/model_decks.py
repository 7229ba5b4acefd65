import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import make_column_benches as column  # noqa: E402
from host import CYCLE_NS, PULSE_NS, VREF_OFFSET_MV, Program  # noqa: E402
from stress import RATING_V, subcircuits  # noqa: E402

WORD = column.RETENTION_WORD
VREF_V = VREF_OFFSET_MV / 1000
FIRST_LEVEL_V = 0.05
LEVEL_STEP_V = 0.025
# read replay: the node released at RELEASE_S, the word line's edge from READ_LEAD_S before its 50% point
RELEASE_S = 0.1e-9
READ_START_S = 0.2e-9
READ_LEAD_S = 1.0e-9
SAMPLES = 40
MISMATCH_SEED = 11
# Sweep the storage node with abstol a thousandth of the leakage at the readable level of the cold
# corners. At 1e-17 and below, 40 cells at -40 C find no operating point at some levels, and the stepped
# fallback leaves -0.5 pA on them. The solver's gmin reaches none of the kit's MOS devices.
SWEEP_GMIN = 1e-15
SWEEP_ABSTOL = 1e-16
CAPACITANCE_HZ = 1e6
KIT_MOS = set(RATING_V)
CELL_PORTS = ("sn_write", "sn_read", "sn_store", "wwl", "wbl", "rwl", "rbl", "vss")

ROW_START_NS = 30.0
# Mark the hold in steps of 10% of the time since the write, twice the retention bench's, because a pass
# costs about five time points a mark. It moves the storage node at the last right read by 0.14 mV at tt, the fall
# of 0.16% of the hold.
HOLD_MARK_RATIO = 1.10
TRIM_CODE = 16
RECORD = re.compile(r"^record (\w+) (.*)$")


def cell_lines(netlist, word=WORD):
    """Devices of gc_bitcell with its nets named as in one cell of gc_column (xcell5_sn), and the wiring
    capacitors of that cell where gc_column is extracted."""
    library = subcircuits(netlist)
    for needed in ("gc_column", "gc_bitcell"):
        if needed not in library:
            raise ValueError(f"the netlist has no {needed}")
    prefix = f"xcell{word}_"
    ports, cell_body = library["gc_bitcell"]
    mapping = dict(zip(ports, ("wwl{0}", "wbl", "rwl{0}", "rbl", "vss")))
    if ports != ["wwl", "wbl", "rwl", "rbl", "vss"]:
        raise ValueError(f"gc_bitcell has ports {ports}")
    lines = []
    for line in cell_body:
        words = line.split()
        count = node_count(words)
        nodes = [mapping[w.lower()].format(word) if w.lower() in mapping else prefix + w.lower()
                 for w in words[1:count + 1]]
        lines.append(" ".join([f"{words[0]}_{word}", *nodes, *words[count + 1:]]))
    wiring = [line for line in library["gc_column"][1] if line[0].lower() == "c"
              and any(w.lower().startswith(prefix) for w in line.split()[1:3])]
    return lines + wiring


def node_count(words):
    kind = words[0][0].lower()
    if kind in "cr":
        return 2
    if kind == "x":
        return len([w for w in words[1:] if "=" not in w]) - 1
    raise ValueError(f"unexpected element {words[0]} in the cell")


def storage_cell(netlist, word=WORD):
    """Subcircuit model_cell of one cell, with its storage node split in three: the write device's terminal,
    the read device's gate and everything else (capacitors, wiring)."""
    prefix = f"xcell{word}_"
    own = {"rbl": "rbl", "wbl": "wbl", f"rwl{word}": "rwl", f"wwl{word}": "wwl", "vss": "vss", "0": "vss",
           f"{prefix}mid": "mid"}
    lines = [f".subckt model_cell {' '.join(CELL_PORTS)}"]
    roles = []
    for line in cell_lines(netlist, word):
        words = line.split()
        count = node_count(words)
        model = words[count + 1].lower() if words[0][0].lower() == "x" else None
        nodes = []
        for position, node in enumerate(words[1:count + 1]):
            low = node.lower()
            if low == f"{prefix}sn":
                if model in KIT_MOS and position == 1:
                    role = "sn_read"
                elif model in KIT_MOS and position in (0, 2):
                    role = "sn_write"
                elif model in KIT_MOS:
                    raise ValueError(f"{words[0]} has the storage node on its bulk")
                else:
                    role = "sn_store"
                roles.append(role)
                nodes.append(role)
            else:
                # every other net of the column is held by a driver or sits near ground during a hold
                nodes.append(own.get(low, "vss"))
        lines.append(" ".join([f"{words[0]}_model", *nodes, *words[count + 1:]]))
    for role in ("sn_write", "sn_read", "sn_store"):
        if role not in roles:
            raise ValueError(f"cell {word} has nothing on its storage node as {role}")
    if roles.count("sn_write") != 1 or roles.count("sn_read") != 1:
        raise ValueError(f"cell {word} has {roles.count('sn_write')} write and {roles.count('sn_read')} read devices")
    return lines + [".ends model_cell"]


def mismatch_header(header, seed=MISMATCH_SEED):
    """The corner's header with the kit's MOS mismatch sections and a fixed seed."""
    out, switched = [], 0
    for line in header.splitlines():
        match = re.match(r"^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+)(mos_\w+?)\s*$", line, re.I)
        if match:
            line = f"{match[1]}{match[2]}_mismatch"
            switched += 1
        if line.lower().startswith(".option") and "seed=" in line.lower():
            line = re.sub(r"seed=\d+", f"seed={seed}", line, flags=re.I)
        out.append(line)
    if switched != 2:
        raise ValueError(f"{switched} MOS sections switched to mismatch in the header, not 2")
    if not any(f"seed={seed}" in line for line in out):
        out.append(f".option seed={seed}")
    return "\n".join(out) + "\n"


def levels(vdd):
    count = int(round((vdd - FIRST_LEVEL_V) / LEVEL_STEP_V))
    return [round(FIRST_LEVEL_V + k * LEVEL_STEP_V, 6) for k in range(count + 1)]


def word_line_edge(times_s, values, rise_s, strobe_s, lead_s=READ_LEAD_S, start_s=READ_START_S):
    """The row deck's read word line from lead_s before its 50% point to the strobe, shifted to start_s,
    as PWL points; also the strobe's time in the shifted frame."""
    first = rise_s - lead_s
    points = [(t - first + start_s, v) for t, v in zip(times_s, values) if first <= t <= strobe_s]
    if len(points) < 10:
        raise ValueError(f"only {len(points)} points of the word line between {first:.4g} and {strobe_s:.4g} s")
    if points[0][1] > 0.1 * max(v for _, v in points):
        raise ValueError("the word line is already rising where its replay starts")
    return [(0.0, points[0][1]), *points], strobe_s - first + start_s


def cell_deck(header, cell_file, vdd, edge, strobe_s, copies=1, capacitance=True, swing_v=0.06, read_levels=None):
    """Storage-node sweeps of `copies` cells. Leakage by DC with the lines held as in a hold. Read charge by a
    transient at each level, the storage node released just before the row deck's word-line edge is replayed
    and the bit line held halfway through the swing, so the word line lifts the node as in a read. C_SN by
    AC at each level."""
    voltages = levels(vdd)
    pwl = " ".join(f"{t:.5g} {v:.5g}" for t, v in edge)
    lines = ["model: storage node of one cell, leakage, read charge and capacitance",
             f".include {header}", f".include {cell_file}", "",
             "* storage node forced through an ammeter for each part, then released for a read",
             f"vsn sn 0 dc {voltages[0]} ac 1",
             f"vhold hold 0 dc 1 pwl(0 1 {RELEASE_S:.4g} 1 {RELEASE_S + 1e-11:.4g} 0)",
             ".model release_switch sw vt=0.5 vh=0.1 ron=1 roff=1e18",
             "vwwl wwl 0 0", "vwbl wbl 0 0", "vrbl rbl 0 {vdd}", "",
             "* read word line as the decoder drives it in the row deck",
             *column.wrap(f"vrwl rwl 0 pwl({pwl})"), ""]
    # Tie each cell's node between its read devices to ground through 1 Tohm. At -40 C both devices are off
    # during a hold, and the sweep otherwise finds a false solution with that node at 0.8 V and the gate
    # current reversed. The resistor carries no current at the node's true level near 0 V, adds nothing to the
    # storage node's ammeters, and is slower than the read by six decades.
    for k in range(1, copies + 1):
        lines += [f"srelease{k} sn node{k} hold 0 release_switch",
                  f"vwrite{k} node{k} sn_write{k} 0", f"vread{k} node{k} sn_read{k} 0",
                  f"vstore{k} node{k} sn_store{k} 0", f"vbit{k} rbl rbl{k} 0",
                  f"xcell{k} sn_write{k} sn_read{k} sn_store{k} wwl wbl rwl rbl{k} 0 model_cell",
                  f"rsettle{k} xcell{k}.mid 0 1e12"]
    if capacitance:
        # The release switch is open in an AC analysis, so a copy wired straight to the node takes C_SN.
        lines += ["vcap_write sn cap_write 0", "vcap_read sn cap_read 0", "vcap_store sn cap_store 0",
                  "xcap_cell cap_write cap_read cap_store wwl wbl rwl rbl 0 model_cell"]
    parts = " ".join(f"i(vwrite{k}) i(vread{k})" for k in range(1, copies + 1))
    stop, step = voltages[-1], LEVEL_STEP_V
    charges = " ".join(f"$&charge{k}" for k in range(1, copies + 1))
    lines += ["", ".control", "set num_threads=1", f"option gmin={SWEEP_GMIN:g} abstol={SWEEP_ABSTOL:g}",
              "set wr_singlescale", "set wr_vecnames",
              "* Sweep down from the top. Swept up, 40 cells at sf_cold find a false solution at 0.6 V.",
              f"dc vsn {stop} {voltages[0] - step / 2:.6g} {-step}", f"wrdata leakage.txt {parts}"]
    if capacitance:
        total = "i(vcap_write) + i(vcap_read) + i(vcap_store)"
        for v in voltages:
            lines += [f"alter vsn dc = {v}", f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                      f"let sn_cap = imag({total})/(2*pi*{CAPACITANCE_HZ:g})",
                      f'echo "record capacitance {v} $&sn_cap"']
    lines += ["* Read currents are microamperes, and 40 cells find no operating point at -40 C with the",
              "* femtoampere tolerances of the leakage sweep.",
              "option gmin=1e-12 abstol=1e-12",
              f"alter vrbl dc = {vdd - swing_v / 2:.6g}",
              f"foreach level 0 {' '.join(str(v) for v in (read_levels or voltages))}",
              "  alter vsn dc = $level",
              f"  tran 2p {strobe_s:.5g} 0 10p"]
    for k in range(1, copies + 1):
        lines.append(f"  meas tran charge{k} integ i(vbit{k}) from=0 to={strobe_s:.5g}")
    lines += [f'  echo "record read $level {charges}"', "end"]
    return lines + [".endc", ".end"]


def bitline_deck(header, netlist, vdd, swing_v=0.06):
    """C_RBL by AC at the bit line in a read: precharge off, latch reset, the read word line high."""
    word_lines = " ".join("rwl_on" if row == WORD else "low" for row in range(15, -1, -1))
    return ["model: read bit line capacitance of the column in a read",
            f".include {header}", f".include {netlist}",
            "* Tie every node to ground through 1 Tohm, because the operating point finds no solution with",
            "* the storage nodes and the latch's inner nodes floating. It adds 1 pS beside about 6 uS at 1 MHz.",
            ".option rshunt=1e12",
            "vdd vdd 0 {vdd}", "vlow low 0 0", "vrwl rwl_on 0 {vdd}", "vref vref 0 {vdd-0.06}",
            f"xcolumn {word_lines}",
            "+ low low low low low low low low low low low low low low low low",
            "+ low low low vdd low low low vdd low low low low vref q vdd 0 gc_column",
            f"vbitline xcolumn.rbl 0 dc {vdd - swing_v / 2:.6g} ac 1",
            ".control", "set num_threads=1",
            f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
            f"let rbl_cap = -imag(i(vbitline))/(2*pi*{CAPACITANCE_HZ:g})",
            'echo "record bitline $&rbl_cap"', ".endc", ".end"]


def row_program():
    """A one written to the model's word, then a read of a zero and of the one."""
    program = Program("model: one column with its row path, write of a one, reads of a zero and the one",
                      ROW_START_NS)
    program.write(WORD, 0xFFFF)
    program.idle()
    program.idle()
    program.read(WORD - 1, 0x0000)
    program.read(WORD, 0xFFFF)
    return program


def without_sequencer(lines, code=TRIM_CODE):
    """The column deck with the sequencer taken out; its outputs come from kit buffers as it leaves them
    after calibration (CAL, SHORT and SAE_CAL low, the trim code held)."""
    out, skipping = [], False
    for line in lines:
        head = line.split()[0].lower() if line.split() else ""
        if head == "+" and skipping:
            continue
        skipping = head in ("xsequencer", "xq_tie")
        if skipping or line == f".include {column.COSIM}":
            continue
        out.append(line)
    if any(line.split()[0].lower() == "xsequencer" for line in out if line.split()):
        raise ValueError("the sequencer is still in the deck")
    out += ["", "* sequencer outputs held by kit buffers on a supply of their own", "vhold vdd_hold 0 {vdd}",
            "xcal_hold cal 0 vdd_hold 0 sg13g2_buf_4", "xshort_hold short 0 vdd_hold 0 sg13g2_buf_4",
            "xsae_cal_hold sae_cal 0 vdd_hold 0 sg13g2_buf_1", "xprecharge_hold precharge 0 vdd_hold 0 sg13g2_buf_1"]
    for bit in range(5):
        level = "vdd_hold" if (code >> bit) & 1 else "0"
        out.append(f"xtrim_hold{bit} trim{bit} {level} vdd_hold 0 sg13g2_buf_1")
    return out


def hold_marks(write_end_ns, stop_ns, ratio=HOLD_MARK_RATIO, fine_from_ns=0.0):
    """The retention bench's step-mark source, every 0.5 ns from fine_from_ns to the end of the write, then
    every 200 ns or the given share of the hold, whichever is longer."""
    step_ns = column.CALIBRATION_STEP_NS
    first = max(math.ceil(fine_from_ns / step_ns), 1)
    marks = [0.0] + [k * step_ns for k in range(first, int(write_end_ns / step_ns) + 1)]
    step = column.FIRST_HOLD_STEP_NS
    while marks[-1] < stop_ns:
        marks.append(min(marks[-1] + step, stop_ns))
        step = max(column.FIRST_HOLD_STEP_NS, (marks[-1] - write_end_ns) * (ratio - 1))
    points = " ".join(f"{t:.3f}n {1e-3 * (k % 2):g}" for k, t in enumerate(marks))
    return ["* time step marks", *column.wrap(f"vstep step_mark 0 pwl({points})"), "rstep step_mark 0 1meg"]


def held_program():
    """A one written to the model's word soon after the supplies are up, for passes that hold the trim code
    of a calibrated one."""
    program = Program("model: one column with its row path and the trim code held, a stored one held",
                      ROW_START_NS)
    program.write(WORD, 0xFFFF)
    return program


def without_clock(lines):
    """The sequencer clock held low, for a deck without the sequencer, so its edges set no time steps."""
    out, skipping = [], False
    for line in lines:
        head = line.split()[0].lower() if line.split() else ""
        if head == "+" and skipping:
            continue
        skipping = head == "vclk"
        out.append("vclk clk_source 0 0" if skipping else line)
    if "vclk clk_source 0 0" not in out:
        raise ValueError("the deck has no sequencer clock")
    return out


def row_deck():
    """Write level, read timing and the word line's kick on a zero's bit line, on the column form of the
    retention bench without its sequencer."""
    program = row_program()
    write_end = ROW_START_NS + PULSE_NS
    zero_start = ROW_START_NS + 3 * CYCLE_NS
    stop_ns = program.stop_ns()
    storage = f"v(xcolumn.xcell{WORD}.sn)"
    lines = without_sequencer(column.column_netlist(program))
    return lines + ["", ".control", "set num_threads=1", "option klu reltol=1e-3", "set xtrtol=7",
                    f"save v(vdd) v(q0) v(rwl{WORD}) v(sae_int) v(xcolumn.rbl) {storage}",
                    "save v(xcolumn.xlatch.drain_p) v(xcolumn.xlatch.drain_n)",
                    f"tran 20p {stop_ns:.1f}n 0 0.5n",
                    "let half = vecmax(v(vdd))/2",
                    f"meas tran sn_written find {storage} at={write_end + 20:.3f}n",
                    f"meas tran word_line when v(rwl{WORD})=$&half rise=1",
                    "meas tran strobe when v(sae_int)=$&half rise=2",
                    "* Take the zero's bit line as the strobe starts, before the latch kicks both inputs alike.",
                    "let strobe_start_level = 0.1*vecmax(v(vdd))",
                    f"meas tran zero_strobe when v(sae_int)=$&strobe_start_level rise=1 from={zero_start:.3f}n",
                    f"meas tran bitline_before find v(xcolumn.rbl) at={zero_start - 0.1:.3f}n",
                    "meas tran bitline_zero find v(xcolumn.rbl) at=$&zero_strobe",
                    f"meas tran zero_read find v(q0) at={zero_start + 9:.3f}n",
                    f"meas tran one_read find v(q0) at={zero_start + CYCLE_NS + 9:.3f}n",
                    "* The latch integrates its input until a drain has fallen 0.4 V, as the noise bench takes it.",
                    "let integration_end = vecmax(v(vdd)) - 0.4",
                    "meas tran drain_p_low when v(xcolumn.xlatch.drain_p)=$&integration_end fall=1 from=$&strobe",
                    "meas tran drain_n_low when v(xcolumn.xlatch.drain_n)=$&integration_end fall=1 from=$&strobe",
                    "let kick = bitline_zero - bitline_before",
                    'echo "record row $&sn_written $&word_line $&strobe $&drain_p_low $&drain_n_low $&kick '
                    '$&zero_read $&one_read $&half"',
                    "set wr_singlescale", "set wr_vecnames", f"wrdata word_line.txt v(rwl{WORD})",
                    ".endc", ".end"]


def records(log, kind):
    """Fields of every 'record KIND ...' line of a log, as floats."""
    found = []
    for line in log.splitlines():
        match = RECORD.match(line.strip())
        if match and match[1] == kind:
            found.append([float(x) for x in match[2].split()])
    return found


def table(path, names):
    """Columns of a wrdata file written with one scale and vector names, keyed by name."""
    text = Path(path).read_text().split("\n")
    header = text[0].split()
    rows = [[float(x) for x in line.split()] for line in text[1:] if line.strip()]
    if not rows:
        raise ValueError(f"{path} has no rows")
    columns = {}
    for name in names:
        if name not in header:
            raise ValueError(f"{path} has no column {name}")
        columns[name] = [row[header.index(name)] for row in rows]
    return [row[0] for row in rows], columns

