import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice_run  # noqa: E402
from stress import devices, subcircuits  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COSIM = ROOT / "benches" / "cal_sequencer_cosim.spice"
COSIM_INCLUDE = ".include $ROOT/benches/cal_sequencer_cosim.spice"
SEQUENCER = '"$ROOT/build/rtl/cal_sequencer.vvp"'
# cells that signoff's netlist brings
LIBRARY = ("gc_column", "gc_decoder", "wwl_shifter")
ALTER = re.compile(r"^alter @n\.(\S*xcolumn\d+)\.xlatch\.xinp\.nsg13_lv_nmos\[delvto\] = (\S+)$")
# xcolumn3.xlatch.trim_gate0 in the macro, xcolumn.xcell5.sn in the column benches
INNER = re.compile(r"(?<=xcolumn)(\d*\.)((?:x\w+\.)+)(?=\w)")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def input_devices(netlist):
    """Paths inside gc_column of the devices that make the latch's INP input, in the schematic or extracted."""
    library = subcircuits(netlist)
    if "gc_column" not in library:
        raise ValueError("the netlist has no gc_column")
    ports, _ = library["gc_column"]
    found = devices([f"xcolumn {' '.join(ports)} gc_column"], library)
    flat = lambda net: net.removeprefix("xcolumn.").replace(".", "_")
    # a mirrored finger is listed source first
    inputs = [name.removeprefix("xcolumn.") for name, _, drain, gate, source, _ in found
              if flat(gate) == "rbl" and {flat(drain), flat(source)} == {"xlatch_drain_p", "xlatch_tail"}]
    if not inputs:
        raise ValueError("no INP device of the latch found in gc_column")
    return inputs


def is_extracted(netlist):
    """An extracted gc_column is flat, with no sa_strongarm below it."""
    return "sa_strongarm" not in subcircuits(netlist)


def body(lines, inputs, extracted):
    """The deck's lines with each known offset set on every INP device and inner probes named as the netlist has them."""
    out = []
    for line in lines:
        match = ALTER.match(line.strip())
        if match:
            out += [f"alter @n.{match[1]}.{path}.nsg13_lv_nmos[delvto] = {match[2]}" for path in inputs]
            continue
        if extracted:
            line = INNER.sub(lambda m: m[1] + m[2].replace(".", "_"), line)
        out.append(line)
    return out


def cosim_wrapper(folder):
    """Write the co-simulation wrapper into the run folder, with the compiled sequencer linked beside it."""
    # Link the sequencer under a lower-case name, because ngspice lowers the case of a path in sim_args.
    link = Path(folder) / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "rtl" / "cal_sequencer.vvp")
    wrapper = COSIM.read_text().replace(SEQUENCER, '"./sequencer.vvp"')
    if "./sequencer.vvp" not in wrapper:
        raise ValueError(f"{COSIM} names no sequencer under $ROOT")
    (Path(folder) / COSIM.name).write_text(wrapper)
    return COSIM.name


def deck(lines, folder, environ=os.environ):
    """A bench's deck as a command runs it in folder: signoff's header and netlist in place of the cell files,
    the kit's standard cells, the co-simulation wrapper from the run folder."""
    header, netlist_path, pdk_root = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], environ["PDK_ROOT"]
    netlist = Path(netlist_path).read_text()
    inputs = input_devices(netlist) if any(ALTER.match(line.strip()) for line in lines) else []
    cell_files = {f".include $ROOT/cells/{cell}.spice" for cell in LIBRARY}
    kept = []
    for line in lines:
        if line in cell_files or line.strip().lower() == ".end":
            continue
        if line == COSIM_INCLUDE:
            line = f".include {cosim_wrapper(folder)}"
        kept.append(line.replace("$ROOT", str(ROOT)))
    title, *rest = body(kept, inputs, is_extracted(netlist))
    includes = [f".include {header}", f".include {netlist_path}", f".include {Path(pdk_root) / KIT_CELLS}"]
    return [title, *includes, *rest, ".end"]


def figures(log):
    """Every 'name = number' line of the log, in order."""
    return [f"{m[1]} = {m[2]}" for m in map(FIGURE.match, log.splitlines()) if m]


def main():
    source = Path(sys.argv[1])
    folder = Path(os.environ["SIGNOFF_DIR"])
    lines = deck(source.read_text().splitlines(), folder)
    try:
        log = spice_run.run(lines, folder, source.stem, "run.log")
    except RuntimeError as error:
        sys.exit(str(error))
    found = figures(log)
    if not found:
        sys.exit(f"{source.stem} printed no figure; see {folder / 'run.log'}")
    print("\n".join(found))


def run_bench(name, main):
    """Run a command bench's main; an error it raises prints one line naming the bench and exits 1."""
    try:
        main()
    except (RuntimeError, KeyError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
