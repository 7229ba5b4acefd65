"""Writes the latch decks: offset, offset_sixteen, trim and drift.

python3 benches/offset_decks.py [--variant NAME --output DECK] [--plant MV]
"""
import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from make_column_benches import load_blocks  # noqa: E402

OTHERS = 15
NOMINAL_STEP_MV = 2.7
# mean step over the whole code range
RANGE_STEP_MV = 2.7

# calibration strobe, and the lead of the short's opening, as SAE_INT follows SHORT in the macro
CALIBRATION_STROBE_NS = 0.5
SHORT_LEAD_NS = 0.3
# VREF pin recovered from the kick of the sixteen reference-side dummies
RESIDUAL_AFTER_NS = 1.5
# read: precharge release, bit line moved down, strobe
READ_RELEASE_NS = 0.05
READ_MOVE_NS = 0.25
READ_STROBE_NS = 0.65
# Judge each strobe 4.6 ns after it starts, within the clock cycle after which the sequencer takes Q.
# Within 0.5 mV of the flip point the latch takes up to 3 ns at ss_cold, and Q read earlier is
# still the common fall of both halves, not the decision.
CALIBRATION_STOP_NS = 5.1
READ_STOP_NS = 5.25

# searches at the read's operating point: first stride, resolution, most strobes (mV, mV, count)
SEARCHES = {"trimmed": (1.5, 0.2, 12),
            "untrimmed": (1.0, 1.0, 12),
            "range": (2.0, 0.5, 20),
            "drift": (1.0, 0.25, 20),
            "half": (1.0, 0.05, 16)}

# reference node after a one: strobe period, and the one's bit-line swing
RECOVERY_PERIOD_NS = 10.0
RECOVERY_ONE_MV = 200

# drift run: calibration temperatures, and the temperatures read with the code held
DRIFT_TEMPERATURES = {-40: (-40, 42.5, 125), 125: (125, 42.5, -40)}

HEAD = """\
.include cells/gc_column.spice

* Tie every node to ground through 1 Tohm, or the operating point finds no solution at -40 C with
* the storage nodes of the cells floating.
.option rshunt=1e12

* Skip the direct operating point, which never converges here, for gmin stepping: half the time.
.option noopiter

* supply
vdd vdd 0 {vdd}

* Move the floating bit line down through 2 fF, as the read current of a cell would, by an amount that the
* search sets. The step ends 0.3 ns before the strobe, so the offset is found at a static input.
vdrop drop_source 0 pwl(0 0 1n 0)
rdrop drop_source drop 100
cdrop drop xcolumn.rbl 2f $ about 8% of the bit line

* word lines, data and write enable held low by their drivers
vlow low_source 0 0
rlow low_source low 100
xcolumn low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low pre_n sae cal short trim4 trim3 trim2 trim1 trim0 column_vref q vdd 0 gc_column
"""

# The offset deck takes the column's unit strips one by one, as the layout draws them. Merged into
# devices of ng fingers they carry less drain charge in the kit's model, and that moves the trim.
STRIPS_INCLUDE = ".include $ROOT/build/netlists/gc_column_strips.spice"
# decoder lines from CAL, SHORT, SAE_CAL and the host's SAE to SAE_INT
STROBE_DEVICES = ("xcal_n", "xshort_n", "xstrobe", "xstrobe1", "xstrobe2", "xstrobe_drive")
STROBE_NETS = {"SAE": "sae_host", "CAL": "cal", "SHORT": "short", "SAE_CAL": "sae_cal", "SAE_INT": "sae",
               "VDD": "vdd", "VSS": "0"}
# read as the host times it: precharge off with RE, the bit line held from 0.3 ns after RE until 0.2 ns
# before SAE, SAE 1.2 ns after RE
HOLD_ON_NS = 0.3
HOLD_OFF_NS = 1.0
HOST_STROBE_NS = 1.2
HOLD_STOP_NS = 6.2


def strips_head():
    """HEAD with the column's strips in place of the netlist that signoff supplies, and the bit line held
    through an ideal switch in place of the step through 2 fF."""
    head = HEAD.replace(".include cells/gc_column.spice", STRIPS_INCLUDE + "\n.include cells/gc_decoder.spice")
    head = head.replace("column_vref q vdd 0 gc_column\n", "vref q vdd 0 gc_column_strips\n")
    drop = head[head.index("* Move the floating bit line"):head.index("* word lines")]
    hold = "\n".join([
        "* Hold the bit line at the VREF source plus the searched input through an ideal switch, and let it",
        "* float 0.2 ns before the host's SAE, as a read of the macro is measured.",
        "vhold hold_source 0 {vdd-0.06}",
        "vhold_gate hold_gate 0 pwl(0 0 1n 0)",
        "shold hold_source xcolumn.rbl hold_gate 0 hold_switch",
        ".model hold_switch sw vt={vdd/2} vh=0.1 ron=100 roff=1e13", "", ""])
    return head.replace(drop, "") + "\n" + hold


def decoder_strobe():
    """The decoder's strobe gate and taper, read from its netlist, into the strobe load of sixteen latches."""
    found = {}
    for line in (HERE.parent / "cells" / "gc_decoder.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in STROBE_DEVICES:
            found[words[0]] = words
    if set(found) != set(STROBE_DEVICES):
        raise ValueError(f"gc_decoder lacks {sorted(set(STROBE_DEVICES) - set(found))}")
    lines = ["* host's SAE pin, high while vsae is low, the sequencer's SAE_CAL buffer, then the decoder's own",
             "* strobe gate and taper",
             "xsae_host sae_host sae_in vdd 0 sg13g2_inv_2",
             "vsae_cal sae_cal_in 0 pwl(0 0 1n 0)",
             "xsae_cal sae_cal sae_cal_in vdd 0 sg13g2_buf_1"]
    for name in STROBE_DEVICES:
        words = found[name]
        ports = [word for word in words[1:] if "=" not in word]
        params = [word for word in words[1:] if "=" in word]
        nets = [STROBE_NETS.get(net, f"decoder_{net}") for net in ports[:-1]]
        lines.append(" ".join([f"x{name[1:]}", *nets, ports[-1], *params]))
    return "\n".join(lines) + "\n"


# the other columns' loads on the lines that this bench drives
SHARED_LOADS = ("* PRE_N", "* SAE_INT", "* CAL", "* SHORT", "* The other 15 bit lines", "* VREF")


def shared_loads():
    """The other fifteen columns on PRE_N, SAE_INT, CAL, SHORT and VREF, as the column benches lump them."""
    return "\n".join(line.replace("sae_int", "sae") for line in load_blocks(SHARED_LOADS)) + "\n"


REFERENCE = """\
* reference line shared by sixteen latches, fed through 500 ohm as in the macro
vref vref_source 0 {vdd-0.06}
rref vref_source vref 500
cref vref 0 30f $ estimated wire of the reference line

* The other fifteen latches strobe, short and trim in step with this one, so draw their current from the
* reference line as fifteen times this latch's. The sixteen-latch deck checks this against fifteen real latches.
vreference_sense vref column_vref 0
fothers vref 0 vreference_sense 15
"""


def sixteen_reference():
    lines = ["* reference line shared by sixteen latches, fed through 500 ohm as in the macro",
             "vref vref_source 0 {vdd-0.06}",
             "rref vref_source vref 500",
             "cref vref 0 30f $ estimated wire of the reference line",
             "vreference_sense vref column_vref 0",
             "",
             "* the other fifteen latches at the mid code, each with its bit line, precharge and output load"]
    for n in range(1, OTHERS + 1):
        lines += [f"xother_precharge{n} other_bitline{n} pre_n vdd 0 rbl_precharge",
                  f"cother_bitline{n} other_bitline{n} 0 25f $ estimated bit line, wire and cell junctions",
                  f"xother{n} other_bitline{n} vref sae cal short vdd 0 0 0 0 other_q{n} vdd 0 sa_strongarm",
                  f"xother_load{n} other_out{n} other_q{n} vdd 0 sg13g2_buf_1"]
    return "\n".join(lines) + "\n"


DRIVERS = """\
* precharge
vpre pre_in 0 pwl(0 0 1n 0)
xpre1 pre_mid pre_in vdd 0 sg13g2_inv_1
xpre2 pre_n pre_mid vdd 0 sg13g2_inv_4
cpre pre_n 0 {pre}

* calibration controls
vcal cal_in 0 0
xcal cal cal_in vdd 0 sg13g2_buf_4
ccal cal 0 {cal}
vshort short_in 0 pwl(0 0 1n 0)
xshort short short_in vdd 0 sg13g2_buf_4
cshort short 0 {short}

* strobe through an inverter chain
vsae sae_in 0 pwl(0 0 1n 0)
xsae1 sae_mid sae_in vdd 0 sg13g2_inv_2
xsae2 sae_b sae_mid vdd 0 sg13g2_inv_8
xsae3 sae sae_b vdd 0 sg13g2_inv_16
csae sae 0 {sae}

* trim code from the sequencer
vt4 trim4_in 0 0
vt3 trim3_in 0 0
vt2 trim2_in 0 0
vt1 trim1_in 0 0
vt0 trim0_in 0 0
xt4 trim4 trim4_in vdd 0 sg13g2_buf_1
xt3 trim3 trim3_in vdd 0 sg13g2_buf_1
xt2 trim2 trim2_in vdd 0 sg13g2_buf_1
xt1 trim1 trim1_in vdd 0 sg13g2_buf_1
xt0 trim0 trim0_in vdd 0 sg13g2_buf_1

* output load
xload q_out q vdd 0 sg13g2_buf_1
"""

MIRRORED_LOADS = {"pre": "40f $ estimated wire and the precharge gates of the other 15 columns",
                  "cal": "30f $ estimated wire and the CAL inputs of the other 15 latches",
                  "short": "65f $ estimated wire and the SHORT inputs of the other 15 latches, 3.4 fF each",
                  "sae": "380f $ estimated wire and the strobe inputs of the other 15 latches"}
SIXTEEN_LOADS = {"pre": "15f $ column shares of the precharge wire for the other 15 columns",
                 "cal": "15f $ column shares of the CAL wire for the other 15 columns",
                 "short": "15f $ column shares of the SHORT wire for the other 15 columns",
                 "sae": "30f $ column shares of the strobe wire for the other 15 columns"}

VECTORS = ("code", "trial", "weight", "decision", "resolved", "final", "bitline", "reference", "before",
           "difference", "release", "released", "released_reference", "amount", "fall",
           "bit4", "bit3", "bit2", "bit1", "bit0", "stride", "resolution", "have_low", "have_high",
           "low", "high", "runs", "done", "target", "gain", "base", "trimmed", "final_code",
           "amount_low", "amount_high",
           "decision_time", "centre")


def set_code(name):
    lines = [f"let bit4 = level*floor({name}/16)",
             f"let bit3 = level*(floor({name}/8) - 2*floor({name}/16))",
             f"let bit2 = level*(floor({name}/4) - 2*floor({name}/8))",
             f"let bit1 = level*(floor({name}/2) - 2*floor({name}/4))",
             f"let bit0 = level*({name} - 2*floor({name}/2))"]
    lines += [f"alter vt{b} dc = $&bit{b}" for b in range(4, -1, -1)]
    return lines


def strobe_result(stop_ns, kind, code, at_ns=None, reference="v(vref)"):
    """Runs one strobe and prints its record: kind, code, decision, resolved, difference and release in mV.
    The difference is RBL less the reference, the VREF pin unless given, at at_ns or else 20 ps before the
    strobe starts."""
    if at_ns is None:
        when = ["meas tran strobe_start when v(sae)=0.1 rise=1", "let before = strobe_start - 20p"]
    else:
        when = [f"let before = {at_ns:.2f}n"]
    return [f"tran 5p {stop_ns}n 0 50p"] + when + [
            "meas tran bitline find v(xcolumn.rbl) at=$&before",
            f"meas tran reference find {reference} at=$&before",
            "let difference = 1000*(bitline - reference)",
            "let final = v(q)[length(v(q)) - 1]",
            "let decision = final gt half",
            "let resolved = (final gt 0.8*level) + (final lt 0.2*level)",
            f"echo \"record {kind} $&{code} $&decision $&resolved $&difference $&release\""]


def calibration(kind="calibration"):
    short_open = CALIBRATION_STROBE_NS - SHORT_LEAD_NS
    lines = ["* calibration strobes: CAL high, precharge off, "
             f"the short open {SHORT_LEAD_NS * 1000:.0f} ps before the strobe",
             "alter @vpre[pwl] = [ 0 $&level 1n $&level ]",
             "alter vcal dc = $&level",
             f"alter @vshort[pwl] = [ 0 $&level {short_open - 0.1:.2f}n $&level {short_open:.2f}n 0 ]",
             f"alter @vsae[pwl] = [ 0 $&level {CALIBRATION_STROBE_NS - 0.1:.2f}n $&level "
             f"{CALIBRATION_STROBE_NS:.2f}n 0 ]",
             "alter @vdrop[pwl] = [ 0 0 1n 0 ]",
             "let release = 0",
             "let code = 0",
             "let weight = 16",
             "while weight gt 0.5",
             "  let trial = code + weight"]
    lines += ["  " + line for line in set_code("trial")]
    lines += ["  " + line for line in strobe_result(CALIBRATION_STOP_NS, kind, "trial")]
    lines += ["  if decision",
              "    let code = trial",
              "  end",
              "  let weight = weight/2",
              "end",
              "let final_code = code",
              "echo \"trim_code = $&final_code\""]
    return lines


def read_setup():
    return ["* read: precharge released, the bit line moved down, then the strobe",
            f"alter @vpre[pwl] = [ 0 0 {READ_RELEASE_NS:.2f}n 0 {READ_RELEASE_NS + 0.1:.2f}n $&level ]",
            "alter vcal dc = 0",
            "alter @vshort[pwl] = [ 0 0 1n 0 ]",
            f"alter @vsae[pwl] = [ 0 $&level {READ_STROBE_NS - 0.1:.2f}n $&level {READ_STROBE_NS:.2f}n 0 ]",
            "* coupling of the step to the bit line, and the difference with no step, refined by each strobe",
            "* 2 fF against about 75 fF of the drawn bit line",
            "let gain = 0.027",
            "let base = 0.06"]


def search(kind, setting, stride=None, timing=None, hold=False):
    """Finds the difference RBL - VREF at which Q flips, from the first guess in target. The first step is
    set from a linear model of the bit line's move, and the second from the model as the first strobe
    corrects it, or with hold one stride on. Then the step doubles until both decisions are seen, then
    halves, all on the step's own amount, which moves the bit line monotonically even where the model is off. Every strobe prints its record, and the figures come from the records, not from this loop.
    timing gives the move, the stop, the time of the difference (None for the strobe's start) and the reference
    node, the read's unless given."""
    first, resolution, most = setting
    move_ns, stop_ns, at_ns, reference = timing or (READ_MOVE_NS, READ_STOP_NS, READ_STROBE_NS - 0.1, "v(vref)")
    lines = [f"let stride = {stride}" if stride else f"let stride = {first / 1000}",
             f"let resolution = {resolution / 1000}",
             "let have_low = 0",
             "let have_high = 0",
             "let low = 0",
             "let high = 0",
             "let amount_low = 0",
             "let amount_high = 0",
             "let runs = 0",
             "let done = 0",
             "let amount = (base - target)/gain",
             "while done eq 0",
             "  let fall = -amount"]
    if hold:
        lines += ["  let held = level - 0.06 + fall", "  alter vhold dc = $&held"]
    else:
        lines.append(f"  alter @vdrop[pwl] = [ 0 0 {move_ns:.2f}n 0 {move_ns + 0.1:.2f}n $&fall ]")
    body = [f"tran 5p {stop_ns}n 0 50p",
            f"meas tran released find v(xcolumn.rbl) at={move_ns:.2f}n",
            f"meas tran released_reference find v(vref) at={move_ns:.2f}n",
            "let release = 1000*(released - v(vdd)[0])"]
    # a held bit line has no move to model
    if not hold:
        body.append("let base = released - released_reference")
    # Take the read's input as the strobe driver starts to switch. At the 1.08 V corners SAE has already
    # begun to rise 20 ps before it reaches 0.1 V, and its coupling through the compensator has lifted the
    # floating bit line by up to 2.3 mV against the VREF pin, which the calibration strobe sees alike.
    body += strobe_result(stop_ns, kind, "code", at_ns=at_ns, reference=reference)[1:]
    body += ["if abs(amount) gt 0.05",
             "  let gain = (base - difference/1000)/amount",
             "end",
             "if decision",
             "  let low = difference/1000",
             "  let amount_low = amount",
             "  let have_low = 1",
             "else",
             "  let high = difference/1000",
             "  let amount_high = amount",
             "  let have_high = 1",
             "end",
             "if have_low and have_high",
             "  let amount = (amount_low + amount_high)/2",
             "  if high - low le resolution",
             "    let done = 1",
             "  end",
             "else"]
    step = ["if have_low",
            "  let amount = amount - stride/gain",
            "else",
            "  let amount = amount + stride/gain",
            "end",
            "let stride = 2*stride"]
    # Step on from a held bit line's first strobe, which leaves no model of the move to correct.
    if hold:
        body += ["  " + line for line in step]
    else:
        body += ["  if runs eq 0", "    let amount = (base - target)/gain", "  else",
                 *("    " + line for line in step), "  end"]
    body += ["end",
             "let runs = runs + 1",
             f"if runs ge {most}",
             "  let done = 1",
             "end"]
    lines += ["  " + line for line in body]
    lines += ["end", "let trimmed = (low + high)/2"]
    return lines


def control_head(plant_mv, saves="v(q) v(sae) v(xcolumn.rbl) v(vref) v(vdd)"):
    lines = [".control",
             "set num_threads=1",
             "* Declare every vector before the first analysis, or it is lost with the plot of the next one.",
             f"save {saves}",
             "let level = @vdd[dc]",
             "let half = level/2"]
    lines += [f"let {name} = 0" for name in VECTORS]
    if plant_mv:
        lines += ["* deliberate threshold shift of the INP device, for the test of the measurement",
                  f"alter @n.xcolumn.xlatch.xinp.nsg13_lv_nmos[delvto] = {plant_mv / 1000:.6f}"]
    return lines + [""]


def residual():
    """Charge that the opened short leaves on the bit line: a calibration cycle at the code found, with no
    strobe, and RBL less the VREF pin once the pin has recovered from the kick of the sixteen dummies."""
    settled = CALIBRATION_STROBE_NS - SHORT_LEAD_NS + RESIDUAL_AFTER_NS
    return ["* short residual, at the code found, strobe held off",
            "alter @vsae[pwl] = [ 0 $&level 1n $&level ]",
            f"tran 5p {settled + 0.05:.2f}n 0 50p",
            f"meas tran bitline find v(xcolumn.rbl) at={settled:.2f}n",
            f"meas tran reference find v(vref) at={settled:.2f}n",
            "let difference = 1000*(bitline - reference)",
            "echo \"residual $&final_code $&difference\""]


def held_calibration():
    """The sequencer's calibration strobes, SAE_CAL rising as SHORT falls, through the decoder's gate."""
    lines = calibration()
    lines[0] = "* calibration strobes: CAL high, precharge off, SAE_CAL rising as the short opens"
    short_open = CALIBRATION_STROBE_NS - SHORT_LEAD_NS
    strobe = next(line for line in lines if line.startswith("alter @vsae[pwl]"))
    lines[lines.index(strobe)] = "\n".join([
        "alter @vsae[pwl] = [ 0 $&level 1n $&level ]",
        f"alter @vsae_cal[pwl] = [ 0 0 {short_open - 0.1:.2f}n 0 {short_open:.2f}n $&level ]",
        "alter @vhold_gate[pwl] = [ 0 0 1n 0 ]"])
    drop = next(line for line in lines if line.startswith("alter @vdrop"))
    lines.remove(drop)
    return lines


def held_read():
    return ["* read: precharge off with RE at 0, the bit line held from 0.3 ns, the host's SAE at 1.2 ns",
            "alter @vpre[pwl] = [ 0 0 0.05n 0 0.15n $&level ]",
            "alter vcal dc = 0",
            "alter @vshort[pwl] = [ 0 0 1n 0 ]",
            "alter @vsae_cal[pwl] = [ 0 0 1n 0 ]",
            f"alter @vhold_gate[pwl] = [ 0 0 {HOLD_ON_NS - 0.05:.2f}n 0 {HOLD_ON_NS:.2f}n $&level "
            f"{HOLD_OFF_NS - 0.05:.2f}n $&level {HOLD_OFF_NS:.2f}n 0 ]",
            f"alter @vsae[pwl] = [ 0 $&level {HOST_STROBE_NS - 0.05:.2f}n $&level {HOST_STROBE_NS + 0.05:.2f}n 0 ]",
            "* the held level is the input, so the model of the bit line's move is the identity",
            "let gain = 1",
            "let base = 0"]


def offset_control(plant_mv=0.0, hold=False):
    """Calibration, short residual, then the trimmed and the untrimmed offset, with the bit line moved
    through 2 fF or, with hold, held until before the strobe."""
    timing = (HOLD_OFF_NS, HOLD_STOP_NS, None, "v(vref)") if hold else None
    lines = control_head(plant_mv)
    lines += held_calibration() if hold else calibration()
    lines += set_code("final_code")
    if hold:
        lines += [line.replace("alter @vsae[pwl] = [ 0 $&level 1n $&level ]", "alter @vsae_cal[pwl] = [ 0 0 1n 0 ]")
                  for line in residual()]
    else:
        lines += residual()
    lines += [""] + (held_read() if hold else read_setup())
    lines += ["", "* trimmed offset, at the code found", "let code = final_code", "let target = 0"]
    lines += set_code("code")
    lines += search("trimmed", SEARCHES["trimmed"], timing=timing, hold=hold)
    lines += ["", "* untrimmed offset, at the mid code, searched from where the code found puts it",
              "let code = 16",
              f"let target = trimmed + (final_code - 16)*{NOMINAL_STEP_MV / 1000}"]
    lines += set_code("code")
    stride = f"{SEARCHES['untrimmed'][0] / 1000} + 0.15*abs(final_code - 16)*{NOMINAL_STEP_MV / 1000}"
    lines += search("untrimmed", SEARCHES["untrimmed"], stride=stride, timing=timing, hold=hold)
    return lines + [".endc", "", ".end"]


def trim_control():
    lines = control_head(0.0, saves="v(q) v(sae) v(xcolumn.rbl) v(vref) v(vdd) "
                                    "v(xcolumn.xlatch.out_p) v(xcolumn.xlatch.out_n)")
    lines += read_setup()
    lines += ["let release = 0"]
    lines += ["", "* offset at the mid code, then at the ends from where the mid code puts them",
              "let code = 16", "let target = 0"]
    lines += set_code("code")
    lines += search("range", SEARCHES["range"])
    lines += ["let centre = trimmed"]
    for code, steps in ((0, 16), (31, -15)):
        lines += ["", f"* offset at code {code}", f"let code = {code}",
                  f"let target = centre + {steps * RANGE_STEP_MV / 1000}"]
        lines += set_code("code")
        lines += search("range", SEARCHES["range"])
    lines += ["",
              "* Decision time at 100 mV either side of the mid code's flip point, from the strobe at half VDD to",
              "* the latch nodes 0.5 VDD apart. Both nodes start high at every strobe, so the time exists whatever",
              "* Q held before, and each strobe is a run of its own.",
              "let code = 16"]
    lines += set_code("code")
    for side, sign in (("one", -1), ("zero", 1)):
        lines += [f"let target = {sign}*0.1",
                  "let amount = (base - target)/gain",
                  "let fall = -amount",
                  f"alter @vdrop[pwl] = [ 0 0 {READ_MOVE_NS:.2f}n 0 {READ_MOVE_NS + 0.1:.2f}n $&fall ]",
                  f"tran 5p {READ_STOP_NS}n 0 50p",
                  "meas tran strobe_mid when v(sae)=$&half rise=1",
                  "let separation = abs(v(xcolumn.xlatch.out_p) - v(xcolumn.xlatch.out_n))",
                  "meas tran opened when separation=$&half rise=1",
                  f"let before = {READ_STROBE_NS - 0.1:.2f}n",
                  "meas tran bitline find v(xcolumn.rbl) at=$&before",
                  "meas tran reference find v(vref) at=$&before",
                  "let difference = 1000*(bitline - reference)",
                  "let decision_time = 1e9*(opened - strobe_mid)",
                  f"echo \"decision {side} $&difference $&decision_time\""]
    return lines + [".endc", "", ".end"]


def transfer_control():
    """Offset at every code, each search aimed from the mid code's point by the nominal step, then at the mid
    code with the half-step leg on."""
    lines = control_head(0.0)
    lines += read_setup()
    lines += ["let release = 0", "", "* offset at the mid code", "let code = 16", "let target = 0"]
    lines += set_code("code")
    lines += search("transfer", SEARCHES["range"])
    lines += ["let centre = trimmed", 'echo "transfer_point 16 $&trimmed"']
    for code in (*range(15, -1, -1), *range(17, 32)):
        lines += ["", f"* offset at code {code}", f"let code = {code}",
                  f"let target = centre + {(16 - code) * RANGE_STEP_MV / 1000}"]
        lines += set_code("code")
        lines += search("transfer", SEARCHES["range"])
        lines += [f'echo "transfer_point {code} $&trimmed"']
    lines += ["", "* offset at the mid code with the half-step leg off and on, finer than the transfer",
              "let code = 16", "let target = centre"]
    lines += set_code("code")
    lines += search("centre", SEARCHES["half"])
    lines += ['echo "centre_point 16 $&trimmed"', "alter vcal dc = $&level",
              f"let target = trimmed + {RANGE_STEP_MV / 2000}"]
    lines += search("half", SEARCHES["half"])
    lines += ['echo "half_point 16 $&trimmed"']
    return lines + [".endc", "", ".end"]


def decomposition_control(plant_mv=0.0):
    """One sample's calibration against its read: the latch's input at the last calibration strobe, the flip
    points of a calibration strobe at the code found and the next, and of the read with CAL low and high."""
    local = "v(xcolumn.xlatch.inn_local)"
    lines = control_head(plant_mv, saves=f"v(q) v(sae) v(xcolumn.rbl) v(vref) v(vdd) {local}")
    lines += calibration()
    lines += ["", "* input at a calibration strobe at the code found, against inn_local"]
    lines += set_code("final_code")
    lines += strobe_result(CALIBRATION_STOP_NS, "input", "final_code", reference=local)
    lines += ['echo "decomposition input $&final_code $&difference"']
    # the bit line moved after the short opens, against inn_local at the strobe
    timing = (CALIBRATION_STROBE_NS - SHORT_LEAD_NS, CALIBRATION_STOP_NS, None, local)
    for name, code in (("calibration", "final_code"), ("calibration_next", "final_code + 1 - floor(final_code/31)")):
        lines += ["", f"* flip point of a calibration strobe, {name.replace('_', ' ')}", f"let code = {code}",
                  "let gain = 0.027", "let base = 0", "let target = 0"]
        lines += set_code("code")
        lines += search(name, SEARCHES["trimmed"], timing=timing)
        lines += [f'echo "decomposition {name} $&code $&trimmed"']
    lines += [""] + read_setup() + ["let code = final_code", "let target = 0"] + set_code("code")
    lines += search("read", SEARCHES["trimmed"]) + ['echo "decomposition read $&code $&trimmed"']
    lines += ["alter vcal dc = $&level", "let target = trimmed"]
    lines += search("read_half", SEARCHES["trimmed"]) + ['echo "decomposition read_half $&code $&trimmed"']
    return lines + [".endc", "", ".end"]


def recovery_control():
    """The latch's reference node against the VREF pin at two strobes 10 ns apart, the first on a bit line pulled
    down as a one pulls it, the second on a zero."""
    gap = RECOVERY_PERIOD_NS
    lines = control_head(0.0, saves="v(q) v(sae) v(xcolumn.rbl) v(vref) v(vdd) v(xcolumn.xlatch.inn_local)")
    lines += ["* a one, then a zero one cycle later, the strobe high for half the cycle",
              f"let fall = -{RECOVERY_ONE_MV / 1000}/0.027",
              f"alter @vpre[pwl] = [ 0 0 {READ_RELEASE_NS:.2f}n 0 {READ_RELEASE_NS + 0.1:.2f}n $&level "
              f"{gap / 2 + 0.7:.2f}n $&level {gap / 2 + 0.8:.2f}n 0 {gap + READ_RELEASE_NS:.2f}n 0 "
              f"{gap + READ_RELEASE_NS + 0.1:.2f}n $&level ]",
              "alter vcal dc = 0",
              "alter @vshort[pwl] = [ 0 0 1n 0 ]",
              f"alter @vsae[pwl] = [ 0 $&level {READ_STROBE_NS - 0.1:.2f}n $&level {READ_STROBE_NS:.2f}n 0 "
              f"{gap / 2 + 0.6:.2f}n 0 {gap / 2 + 0.7:.2f}n $&level {gap + READ_STROBE_NS - 0.1:.2f}n $&level "
              f"{gap + READ_STROBE_NS:.2f}n 0 ]",
              f"alter @vdrop[pwl] = [ 0 0 {READ_MOVE_NS:.2f}n 0 {READ_MOVE_NS + 0.1:.2f}n $&fall "
              f"{gap / 2 + 0.7:.2f}n $&fall {gap / 2 + 0.8:.2f}n 0 ]",
              "let code = 16"]
    lines += set_code("code")
    lines += [f"tran 5p {gap + READ_STOP_NS}n 0 50p"]
    # as the strobe driver starts to switch, as the read's offset is taken
    for n, start in ((1, READ_STROBE_NS - 0.1), (2, gap + READ_STROBE_NS - 0.1)):
        lines += [f"meas tran bitline find v(xcolumn.rbl) at={start:.2f}n",
                  f"meas tran reference find v(vref) at={start:.2f}n",
                  f"meas tran released find v(xcolumn.xlatch.inn_local) at={start:.2f}n",
                  "let difference = 1000*(released - reference)",
                  "let release = 1000*(bitline - reference)",
                  f"echo \"recovery {n} $&difference $&release\""]
    return lines + [".endc", "", ".end"]


def drift_control(plant_mv=0.0):
    lines = control_head(plant_mv)
    for calibrated, reads in DRIFT_TEMPERATURES.items():
        tag = "cold" if calibrated < 0 else "hot"
        lines += ["", f"* calibrated at {calibrated} C, then read with the code held",
                  f"option temp={calibrated}"]
        lines += calibration(f"calibration_{tag}")
        lines += read_setup()
        lines += ["let code = final_code", "let target = 0"]
        lines += set_code("code")
        for temperature in reads:
            lines += [f"option temp={temperature}"]
            lines += search(f"held_{tag}_{temperature:g}", SEARCHES["drift"])
            lines += ["let target = trimmed"]
        lines += ["alter vcal dc = 0"]
    return lines + [".endc", "", ".end"]


TITLES = {"offset": "sense latch trim search as the sequencer runs it, then offset at the read's operating point",
          "sixteen": "sense latch trim search and read offset among sixteen latches on the reference line",
          "trim": "sense latch offset at trim codes 16, 0 and 31 at the read's operating point",
          "drift": "sense latch trimmed at one temperature and read at others with the code held",
          "transfer": "sense latch offset at each of the 32 trim codes at the read's operating point",
          "recovery": "sense latch reference node at a strobe that follows a read of a one by one cycle",
          "decomposition": "sense latch calibration flip point against the read's for one sample"}


def deck(variant, plant_mv=0.0):
    if variant not in TITLES:
        raise ValueError(f"unknown variant {variant}")
    if variant == "sixteen":
        reference, loads = sixteen_reference(), SIXTEEN_LOADS
    else:
        reference, loads = REFERENCE, MIRRORED_LOADS
    if variant == "trim":
        control = trim_control()
    elif variant == "transfer":
        control = transfer_control()
    elif variant == "drift":
        control = drift_control(plant_mv)
    elif variant == "recovery":
        control = recovery_control()
    elif variant == "decomposition":
        control = decomposition_control(plant_mv)
    elif variant == "offset":
        control = offset_control(plant_mv, hold=True)
    else:
        control = offset_control(plant_mv)
    head, drivers = HEAD, DRIVERS.format(**loads)
    if variant == "offset":
        head = strips_head()
        reference = "\n".join(["* reference from a 500 ohm source", "vref vref_source 0 {vdd-0.06}",
                               "rref vref_source vref 500", "", shared_loads()])
        strobe = drivers[drivers.index("* strobe through an inverter chain"):drivers.index("* trim code")]
        drivers = drivers.replace(strobe, "vsae sae_in 0 pwl(0 0 1n 0)\n" + decoder_strobe() + "\n")
        for estimated in ("cpre pre_n 0", "ccal cal 0", "cshort short 0"):
            line = next(line for line in drivers.splitlines() if line.startswith(estimated))
            drivers = drivers.replace(line + "\n", "")
    text = [TITLES[variant], "* generated by benches/offset_decks.py, do not edit", "", head, reference,
            drivers, "\n".join(control) + "\n"]
    return "\n".join(text)


# the drift, transfer, recovery and decomposition decks are written only for the runs outside CI
DECKS = {"offset": "offset.sp", "sixteen": "offset_sixteen.sp", "trim": "trim.sp"}


DRIFT_CORNERS = ["tt", "ss_cold", "ff_hot"]
DRIFT_ROWS = (("drift_cold_to_hot", "change_cold_mv", "Offset change, trimmed at -40 C and read at 125 C"),
              ("drift_hot_to_cold", "change_hot_mv", "Offset change, trimmed at 125 C and read at -40 C"),
              ("drift_cold_at_hot", "offset_cold_at_125_mv", "Offset at 125 C with the code found at -40 C"),
              ("drift_hot_at_cold", "offset_hot_at_minus40_mv", "Offset at -40 C with the code found at 125 C"),
              ("drift_span_from_cold", "span_cold_c", "Temperature rise after calibration within 3 mV"),
              ("drift_span_from_hot", "span_hot_c", "Temperature fall after calibration within 3 mV"))


def drift_configuration(models):
    """The models configuration with the drift deck and its reported rows, for the run outside CI."""
    lines = ['name = "drift"', models.rstrip(), "",
             "[[bench]]", 'name = "drift"', 'deck = "build/drift/drift.sp"',
             'post = "python3 benches/offset_figures.py drift"']
    for name, figure, about in DRIFT_ROWS:
        unit = "C" if figure.endswith("_c") else "mV"
        lines += ["", "[[spec]]", f'name = "{name}"', f'about = "{about}"', f'figure = "drift.{figure}"',
                  f'unit = "{unit}"', "samples = 40", f"corners = {DRIFT_CORNERS}".replace("'", '"'),
                  "stretch = true"]
    return "\n".join(lines) + "\n"


def transfer_configuration(models):
    """The models configuration with the transfer deck, for the run outside CI that draws the datasheet's plot."""
    return "\n".join(['name = "transfer"', models.rstrip(), "", "[[bench]]", 'name = "transfer"',
                      'deck = "build/transfer/transfer.sp"']) + "\n"


def write_outside_run(folder, variant, configuration):
    """A deck for a run outside CI and its configuration, which adds it to the models configuration."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{variant}.sp").write_text(deck(variant))
    models = (HERE.parent / "signoff" / "gaincell.toml").read_text()
    (folder / f"{variant}.toml").write_text(configuration(models))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--variant", choices=sorted(TITLES))
    parser.add_argument("--plant", type=float, default=0.0)
    parser.add_argument("--output")
    parser.add_argument("--drift", metavar="FOLDER", help="write the drift deck and its configuration there")
    parser.add_argument("--transfer", metavar="FOLDER", help="write the transfer deck and its configuration there")
    args = parser.parse_args()
    for variant, folder, configuration in (("transfer", args.transfer, transfer_configuration),
                                           ("drift", args.drift, drift_configuration)):
        if folder:
            write_outside_run(Path(folder), variant, configuration)
            return
    if args.output:
        Path(args.output).write_text(deck(args.variant or "offset", args.plant))
        return
    for variant, name in DECKS.items():
        (HERE / name).write_text(deck(variant))


if __name__ == "__main__":
    main()
