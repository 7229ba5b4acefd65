import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro_run  # noqa: E402
import spice_run  # noqa: E402
import make_column_benches as column  # noqa: E402

HERE = Path(__file__).resolve().parent
CELLS = column.BITS * column.WORDS
SRAM_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_sram/cdl/RM_IHPSG13_1P_64x64_c2_bm_bist.cdl"
PARTS = ("vdd", "vddh", "vref", "sequencer")


def sram_cell_lines(cdl, name=column.SRAM_CELL):
    """The kit's SRAM bit cell from its CDL netlist as ngspice lines: devices as subcircuit instances,
    the LVS resistors as shorts."""
    lines, inside = [], False
    for raw in cdl.splitlines():
        words = raw.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == name:
            inside = True
            lines.append(raw)
            continue
        if not inside:
            continue
        if words[0] == "+":
            lines.append(raw)
        elif words[0].upper() == ".ENDS":
            lines.append(".ends")
            return lines
        elif words[0][0] in "Mm":
            kept = [word for word in words[1:] if not re.match(r"(?i)^(m|nrd|nrs)=", word)]
            if len(kept) < 5 or not kept[4].startswith("sg13_"):
                raise ValueError(f"cannot read the device line {raw!r}")
            lines.append(" ".join([f"x{words[0].lower()}", *kept]))
        elif words[0][0] in "Rr" and len(words) > 3 and words[3] == "lvsres":
            lines.append(f"{words[0]} {words[1]} {words[2]} 1m")
        else:
            raise ValueError(f"cannot read the line {raw!r} of {name}")
    raise ValueError(f"no subcircuit {name} in the SRAM netlist" if not inside else f"{name} does not end")


def per_bit_na(found, name):
    """Current of both supplies, the VREF pin and the sequencer over the 256 cells, in nA."""
    return 1e3 * sum(found[f"{part}_{name}_ua"] for part in PARTS) / CELLS


def run_deck(name, run_dir):
    lines = (HERE / f"{name}.sp").read_text().splitlines()
    return column.figures(spice_run.run(macro_run.deck(lines, run_dir), run_dir, name))


def needed(found, name, deck):
    if name not in found:
        raise RuntimeError(f"{deck}: no {name} in {deck}.log")
    return found[name]


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    cdl = Path(os.environ["PDK_ROOT"]) / SRAM_NETLIST
    (run_dir / column.SRAM_FILE).write_text("\n".join(sram_cell_lines(cdl.read_text())) + "\n")
    parts = run_deck("standby_parts", run_dir)
    sequencer = needed(parts, "sequencer_ua", "standby_parts")
    print(f"sequencer_ua = {sequencer:.6g}")
    for name in ("ones", "zeros"):
        deck = f"standby_{name}"
        found = run_deck(deck, run_dir)
        for part in PARTS[:-1]:
            print(f"{part}_{name}_ua = {needed(found, f'{part}_{name}_ua', deck):.6g}")
        found[f"sequencer_{name}_ua"] = sequencer
        print(f"per_bit_{name}_na = {per_bit_na(found, name):.6g}")
    print(f"sram_bit_na = {needed(parts, 'sram_cell_na', 'standby_parts'):.6g}")


if __name__ == "__main__":
    macro_run.run_bench("standby", main)
