from pathlib import Path

q = [f"Q{i}" for i in range(15, -1, -1)]
trim = [f"TRIM{i}" for i in range(79, -1, -1)]
inputs = ["CLK", "RST_N"] + q
outputs = ["CAL", "SHORT", "SAE_CAL", "PRECHARGE"] + trim + ["BUSY"]
# Put the supplies first. ngspice renames a node that has the name of a parameter, such as
# vdd, when it stands beyond the 99th node of an instance, and this subcircuit has 105.
ports = ["VDD", "VSS"] + inputs + outputs


def wrap(head, words, width=96):
    lines, line = [], head
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def low(name):
    return name.lower()


out = ["* typed out by benches/make_cosim_wrapper.py; edit that, not this file"]
out += wrap(".subckt cal_sequencer", ports)
out += ["", "* input buffers"]
for name in inputs:
    out.append(f"x{low(name)}_buffer {low(name)}_buffered {name} VDD VSS sg13g2_buf_1  $ one bridge input")
out += ["", "* sequencer RTL in Icarus"]
out += wrap("ainput [", [f"{low(n)}_buffered" for n in inputs] + ["]", "["] + [f"{low(n)}_digital_in" for n in inputs] + ["]", "input_bridge"])
out += wrap("asequencer [", [f"{low(n)}_digital_in" for n in inputs] + ["]", "["] + [f"{low(n)}_digital" for n in outputs] + ["]", "sequencer"])
out += wrap("aoutput [", [f"{low(n)}_digital" for n in outputs] + ["]", "["] + [f"{low(n)}_bridge" for n in outputs] + ["]", "output_bridge"])
out += ["", "* output buffers"]
for name in outputs:
    size = 4 if name in ("CAL", "SHORT") else 1
    note = "  $ " + ("16 latches" if size == 4 else "one decoder gate" if name in ("SAE_CAL", "PRECHARGE") else "macro pin" if name == "BUSY" else "trim gates of one column")
    out.append(f"x{low(name)}_buffer {name} {low(name)}_bridge VDD VSS sg13g2_buf_{size}{note}")
out += ["", ".ends cal_sequencer", "",
        "* bridges",
        "* Set every delay and edge, because XSPICE defaults to 1 ns. The DAC levels are",
        "* referred to node 0, so VSS must be the bench's ground. The ADC has one threshold",
        "* because an unknown level would reach the flip-flops as a clock edge.",
        ".model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        ".model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}",
        "+ input_load=1f t_rise=100p t_fall=100p",
        "",
        "* Name the compiled RTL from $ROOT. signoff replaces it in included files too, and",
        "* links the file into the run folder because ngspice lowers the case of sim_args.",
        '.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sequencer.vvp"]',
        "+ delay=100p"]
(Path(__file__).resolve().parent / "cal_sequencer_cosim.spice").open("w").write("\n".join(out) + "\n")
