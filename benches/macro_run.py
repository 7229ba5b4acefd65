import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from stress import devices, logical_lines, subcircuits  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COSIM = ROOT / "benches" / "cal_sequencer_cosim.spice"
ALTER = re.compile(r"^alter @n\.(\S*xcolumn\d+)\.xlatch\.xinp\.nsg13_lv_nmos\[delvto\] = (\S+)$")
INNER = re.compile(r"(?<=xcolumn)(\d+\.)((?:x\w+\.)+)(?=\w)")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|interrupted due to error|no such command"
                   r"|unknown subckt|could not find", re.I | re.M)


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


def body(deck_text, inputs, extracted):
    """The deck's lines with each known offset set on every INP device and inner probes named as the netlist has them."""
    lines = []
    for line in deck_text.splitlines():
        match = ALTER.match(line.strip())
        if match:
            lines += [f"alter @n.{match[1]}.{path}.nsg13_lv_nmos[delvto] = {match[2]}" for path in inputs]
            continue
        if extracted:
            line = INNER.sub(lambda m: m[1] + m[2].replace(".", "_"), line)
        lines.append(line)
    return lines


def deck(deck_text, header, netlist_path, pdk_root, folder):
    """The run's deck: the bench's own deck, the corner's header, the cells, the kit's standard cells."""
    netlist = Path(netlist_path).read_text()
    inputs = input_devices(netlist)
    extracted = is_extracted(netlist)
    # Link the sequencer into the run folder, because ngspice lowers the case of a path in sim_args.
    (folder / "sequencer.vvp").unlink(missing_ok=True)
    (folder / "sequencer.vvp").symlink_to(ROOT / "build" / "rtl" / "cal_sequencer.vvp")
    cosim = COSIM.read_text().replace('"$ROOT/build/rtl/cal_sequencer.vvp"', '"./sequencer.vvp"')
    if "./sequencer.vvp" not in cosim:
        raise ValueError(f"{COSIM} names no sequencer under $ROOT")
    (folder / "cosim.spice").write_text(cosim)
    text = deck_text.replace("$ROOT/benches/cal_sequencer_cosim.spice", str(folder / "cosim.spice"))
    text = text.replace("$ROOT", str(ROOT))
    title, *rest = body(text, inputs, extracted)
    includes = [f".include {header}", f".include {netlist_path}", f".include {Path(pdk_root) / KIT_CELLS}"]
    return [title, *includes, *[line for line in rest if line.strip().lower() != ".end"], ".end"]


def figures(log):
    """Every 'name = number' line of the log, in order."""
    return [f"{m[1]} = {m[2]}" for m in map(FIGURE.match, log.splitlines()) if m]


def main():
    source = Path(sys.argv[1])
    folder = Path(os.environ["SIGNOFF_DIR"])
    lines = deck(source.read_text(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                 os.environ["PDK_ROOT"], folder)
    name = source.stem
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    if run.returncode != 0 or ERROR.search(log):
        sys.exit(f"{name} failed: {(ERROR.search(log) or ['exit code %d' % run.returncode])[0]}; see {folder / 'run.log'}")
    found = figures(log)
    if not found:
        sys.exit(f"{name} printed no figure; see {folder / 'run.log'}")
    print("\n".join(found))


if __name__ == "__main__":
    main()
