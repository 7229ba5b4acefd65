import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro_run  # noqa: E402
import spice_run  # noqa: E402
import make_column_benches as column  # noqa: E402
import make_offset_reads as reads  # noqa: E402

RECORD = re.compile(r"^record (\w+) (\S+) ?(.*)$")
# the search node may miss the level that the decisions call for by this part of the search's last step
NODE_TOLERANCE = 0.2
NEEDED = ("busy_fall_ns", "final_code")


class RecordError(Exception):
    pass


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise RecordError(f"garbled record: {line}") from None


def parse(text):
    """Each search's reads as (Q level, node mV) in order, each search's final node in mV, and the level of half VDD."""
    found, finals, half = {}, {}, None
    for line in text.splitlines():
        match = RECORD.match(line.strip())
        if not match:
            continue
        kind, index, rest = match.groups()
        values = rest.split()
        if kind == "level" and index:
            half = number(index, line)
        elif kind in reads.SEARCHES and index == "final" and len(values) == 1:
            finals[kind] = number(values[0], line)
        elif kind in reads.SEARCHES and index.isdigit() and len(values) == 2:
            if int(index) != len(found.get(kind, [])):
                raise RecordError(f"read {index} of the {kind} search out of order")
            found.setdefault(kind, []).append((number(values[0], line), number(values[1], line)))
        else:
            raise RecordError(f"garbled record: {line}")
    return found, finals, half


def flip_point(name, records, final_mv, half):
    """Input offset of one search in mV, the bit line's hold level less the VREF source at which Q flips.
    Q = 1 means that the latch judged the bit line below the reference, so a one steps the hold level up.
    A flip point beyond the searched range gives the range's end."""
    span, count = reads.SEARCHES[name]
    if records is None or len(records) != reads.PLAIN_READS + count:
        raise RecordError(f"{0 if records is None else len(records)} reads in the {name} search, not "
                          f"{reads.PLAIN_READS + count}")
    if final_mv is None:
        raise RecordError(f"no final level of the {name} search")
    if half is None:
        raise RecordError("no level of half VDD")
    decisions = []
    for n, (level, _) in enumerate(records):
        if abs(level - half) < 0.6 * half:
            raise RecordError(f"Q of read {n} of the {name} search between the rails ({level:.3f} V)")
        decisions.append(int(level > half))
    if any(decisions[:reads.PLAIN_READS]):
        raise RecordError(f"a plain read of zeros before the {name} search read a one")
    steps = reads.steps(name)
    tolerance = NODE_TOLERANCE * steps[-1]
    expected = 0.0
    for n, (decision, step) in enumerate(zip(decisions[reads.PLAIN_READS:], steps)):
        held = records[reads.PLAIN_READS + n][1]
        if abs(held - expected) > tolerance:
            raise RecordError(f"{name} read {n} held {held:.4f} mV where the decisions call for {expected:.4f} mV")
        expected += step if decision else -step
    if abs(final_mv - expected) > tolerance:
        raise RecordError(f"{name} search ended at {final_mv:.4f} mV where the decisions call for {expected:.4f} mV")
    # the middle of the last bracket, or the range's end where every read fell on one side
    searched = decisions[reads.PLAIN_READS:]
    if all(searched):
        return span
    if not any(searched):
        return -span
    return expected


def offset_figures(text):
    found, finals, half = parse(text)
    trimmed = flip_point("trimmed", found.get("trimmed"), finals.get("trimmed"), half)
    untrimmed = flip_point("untrimmed", found.get("untrimmed"), finals.get("untrimmed"), half)
    return {"offset_trimmed_mv": abs(trimmed), "offset_trimmed_signed_mv": trimmed, "offset_untrimmed_mv": untrimmed}


def column_nets(netlist):
    """Ports of gc_column and the nets of its devices, from a netlist's text."""
    ports, nets, inside = None, set(), False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "gc_column"]:
            ports, inside = words[2:], True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "Xx":
            nets.update(words[1:5])
    if ports is None or not nets:
        raise RuntimeError("no gc_column with devices in the netlist")
    return ports, nets


def same_layout(netlist, extracted):
    """The extracted column must be the layout that signoff's merged netlist comes from: the same ports and the
    same nets on its devices."""
    if column_nets(netlist) != column_nets(extracted):
        raise RuntimeError(f"{reads.EXTRACTED_FILE} is not the layout of signoff's netlist; run make layout")


def link_sequencer(folder):
    """Link the compiled sequencer into the run folder under a lower-case name, which ngspice's sim_args keeps."""
    link = Path(folder) / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(macro_run.ROOT / "build" / "rtl" / "cal_sequencer.vvp")


def deck(lines, folder, environ=os.environ):
    """The deck as the bench runs it: signoff's header for models, corner and seed, the kit's standard cells,
    the column as extracted from the deck's own include. signoff's netlist, the merged column, is only held
    against the extraction."""
    same_layout(Path(environ["SIGNOFF_NETLIST"]).read_text(), reads.EXTRACTED_FILE.read_text())
    link_sequencer(folder)
    header, pdk_root = environ["SIGNOFF_HEADER"], environ["PDK_ROOT"]
    title, *rest = [line.replace("$ROOT", str(macro_run.ROOT)) for line in lines if line.strip().lower() != ".end"]
    return [title, f".include {header}", f".include {Path(pdk_root) / macro_run.KIT_CELLS}", *rest, ".end"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else reads.DECK
    log = spice_run.run(deck(source.read_text().splitlines(), folder), folder, "offset_reads")
    found = column.figures(log)
    for name in NEEDED:
        if name not in found:
            raise RuntimeError(f"no {name} in offset_reads.log")
    try:
        values = offset_figures(log)
    except RecordError as error:
        raise RuntimeError(str(error)) from None
    print(f"busy_fall_ns = {found['busy_fall_ns']:.6g}")
    print(f"final_code = {found['final_code']:.0f}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    macro_run.run_bench("offset_sequence", main)
