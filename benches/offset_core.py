import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro_run  # noqa: E402
import spice_run  # noqa: E402
import make_column_benches as column  # noqa: E402
import make_offset_core as core  # noqa: E402
import make_offset_reads as reads  # noqa: E402
from offset_reads import RecordError, flip_point, number, same_layout  # noqa: E402

RECORD = re.compile(r"^record (code|read|final|strobe|level) (.*)$")
LATCHES = range(core.BITS)


def parse(text):
    """Codes, reads as (Q level, node mV), final nodes and calibration-strobe differences, by latch."""
    codes, found, finals, strobes, half = {}, {}, {}, {}, None
    for line in text.splitlines():
        match = RECORD.match(line.strip())
        if not match:
            continue
        kind, values = match[1], match[2].split()
        if kind == "level" and len(values) == 1:
            half = number(values[0], line)
        elif kind == "code" and len(values) == 2:
            codes[int(values[0])] = int(number(values[1], line))
        elif kind == "final" and len(values) == 2:
            finals[int(values[0])] = number(values[1], line)
        elif kind == "strobe" and len(values) == 3:
            strobes.setdefault(int(values[0]), []).append(number(values[2], line))
        elif kind == "read" and len(values) == 4:
            c, n = int(values[0]), int(values[1])
            if n != len(found.get(c, [])):
                raise RecordError(f"read {n} of latch {c} out of order")
            found.setdefault(c, []).append((number(values[2], line), number(values[3], line)))
        else:
            raise RecordError(f"garbled record: {line}")
    return codes, found, finals, strobes, half


def latches(text):
    """(latch, code, trimmed offset mV, differences at the calibration strobes mV) for each latch."""
    codes, found, finals, strobes, half = parse(text)
    rows = []
    for c in LATCHES:
        if c not in codes or len(strobes.get(c, [])) != core.CALIBRATION_STROBES:
            raise RecordError(f"no code or strobe records of latch {c}")
        try:
            offset = flip_point("trimmed", found.get(c), finals.get(c), half)
        except RecordError as error:
            raise RecordError(f"latch {c}: {error}") from None
        rows.append((c, codes[c], offset, strobes[c]))
    return rows


def table(rows):
    lines = ["latch code offset_mv " + " ".join(f"strobe{k}_mv" for k in range(1, core.CALIBRATION_STROBES + 1))]
    for c, code, offset, differences in rows:
        lines.append(f"{c} {code} {offset:.3f} " + " ".join(f"{d:.3f}" for d in differences))
    return "\n".join(lines) + "\n"


def deck(lines, folder, environ=os.environ):
    """The deck with signoff's header for models, corner and seed, the kit's standard cells and the
    co-simulation wrapper from the run folder. signoff's netlist, the merged column, is only held against
    the extraction, and its decoder and shifter are the cells' own."""
    same_layout(Path(environ["SIGNOFF_NETLIST"]).read_text(), reads.EXTRACTED_FILE.read_text())
    wrapper = macro_run.cosim_wrapper(folder)
    header, pdk_root = environ["SIGNOFF_HEADER"], environ["PDK_ROOT"]
    kept = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        if line == core.COSIM_INCLUDE:
            line = f".include {wrapper}"
        kept.append(line.replace("$ROOT", str(macro_run.ROOT)))
    title, *rest = kept
    return [title, f".include {header}", f".include {Path(pdk_root) / macro_run.KIT_CELLS}", *rest, ".end"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else core.DECK
    log = spice_run.run(deck(source.read_text().splitlines(), folder), folder, "offset_core")
    found = column.figures(log)
    if "busy_fall_ns" not in found:
        raise RuntimeError("no busy_fall_ns in offset_core.log")
    try:
        rows = latches(log)
    except RecordError as error:
        raise RuntimeError(str(error)) from None
    (folder / "latches.txt").write_text(table(rows))
    offsets = [offset for _, _, offset, _ in rows]
    print(f"busy_fall_ns = {found['busy_fall_ns']:.6g}")
    print(f"offset_trimmed_mv = {max(map(abs, offsets)):.4f}")
    print(f"offset_trimmed_mean_mv = {sum(offsets) / len(offsets):.4f}")


if __name__ == "__main__":
    macro_run.run_bench("offset_core", main)
