import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice_run  # noqa: E402
from make_column_benches import other_column_loads  # noqa: E402

RATING_V = {"sg13_lv_nmos": 1.5, "sg13_lv_pmos": 1.5, "sg13_hv_nmos": 3.63, "sg13_hv_pmos": 3.63}
EDGE_NS = 0.1
CYCLE_NS = 10.0
PULSE_NS = 5.0
STROBE_DELAY_NS = 1.2


def logical_lines(text):
    """SPICE lines with continuations joined, comments and inline comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Port lists and bodies of every .subckt in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w]
            current = (words[1].lower(), ports, [])
        elif head == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return found


def devices(top_lines, library, path="", nets=None):
    """Every kit MOS device below the given lines, as (name, kind, drain, gate, source, bulk).

    Names follow ngspice: an inner net of instance x1 is x1.net, and a port takes its parent's net.
    """
    nets = nets or {}
    found = []
    for line in top_lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        nodes = [w.lower() for w in words[1:] if "=" not in w]
        model = nodes.pop()
        name = path + words[0].lower()
        mapped = [nets.get(n, n if n in ("0", "gnd") or not path else path + n) for n in nodes]
        if model in RATING_V:
            if len(mapped) != 4:
                raise ValueError(f"{name} has {len(mapped)} terminals")
            found.append((name, model, *mapped))
        elif model in library:
            ports, body = library[model]
            if len(ports) != len(mapped):
                raise ValueError(f"{name} gives {len(mapped)} nets to {model}, which has {len(ports)} ports")
            found += devices(body, library, name + ".", dict(zip(ports, mapped)))
    return found


def read_raw(path):
    """Node voltages from an ngspice ASCII raw file, as lists over time."""
    lines = Path(path).read_text().splitlines()
    count = next(int(l.split(":")[1]) for l in lines if l.startswith("No. Variables:"))
    start = lines.index("Variables:") + 1
    names = []
    for line in lines[start:start + count]:
        name = line.split()[1].lower()
        names.append(name[2:-1] if name.startswith("v(") else name)
    values = {name: [] for name in names}
    data = lines[lines.index("Values:") + 1:]
    numbers = [word for line in data for word in line.split()]
    step = count + 1
    if not numbers or len(numbers) % step:
        raise ValueError("raw file has a partial point")
    for k in range(0, len(numbers), step):
        for n, name in enumerate(names):
            values[name].append(float(numbers[k + 1 + n]))
    return values


def stress(found, voltages):
    """Largest gate and drain-source voltage of each device over the run."""
    def wave(net):
        if net in ("0", "gnd"):
            return None
        if net not in voltages:
            raise KeyError(f"net {net} is not in the run")
        return voltages[net]

    length = len(voltages["time"])
    zero = [0.0] * length
    rows = []
    for name, kind, *terminals in found:
        drain, gate, source, bulk = (wave(net) or zero for net in terminals)
        gate_v = max(max(abs(g - d), abs(g - s), abs(g - b)) for g, d, s, b in zip(gate, drain, source, bulk))
        drain_v = max(abs(d - s) for d, s in zip(drain, source))
        rows.append((name, kind, gate_v, drain_v))
    return rows


def host_source(name, edges, vdd):
    """A host pin through 100 ohm, edges as (time ns, level)."""
    points = ["0 0"]
    level = 0
    for t, new in edges:
        points += [f"{t:.2f}n {level * vdd:.4f}", f"{t + EDGE_NS:.2f}n {new * vdd:.4f}"]
        level = new
    return [f"v{name} {name}_source 0 pwl({' '.join(points)})", f"r{name} {name}_source {name} 100"]


def deck(header, netlist, vdd, vddh):
    """One column with its row path through calibration, two writes and two reads."""
    calibration = {"cal": [(15, 1), (60, 0)], "short": [(20, 1), (30, 0)], "sae_cal": [(30, 1), (35, 0)],
                   "precharge": [(11, 1), (18, 0)]}
    writes, reads = [(70, 0, 1), (80, 1, 0)], [(90, 0), (100, 1)]
    pins = dict(calibration)
    pins["we"] = [e for t, *_ in writes for e in ((t, 1), (t + PULSE_NS, 0))]
    pins["re"] = [e for t, _ in reads for e in ((t, 1), (t + PULSE_NS, 0))]
    pins["sae"] = [e for t, _ in reads for e in ((t + STROBE_DELAY_NS, 1), (t + PULSE_NS, 0))]
    pins["a0"] = [(writes[1][0] - 0.5, 1), (reads[0][0] - 0.5, 0), (reads[1][0] - 0.5, 1)]
    pins["d"] = [(writes[0][0] - 0.5, 1), (writes[0][0] + PULSE_NS + 0.5, 0)]
    pins["trim4"] = [(12, 1)]
    stop = reads[-1][0] + CYCLE_NS + 10

    lines = ["stress of one column with its row path", f".include {header}", f".include {netlist}", "",
             "* supplies ramp together",
             f"vvdd vdd 0 pwl(0 0 1n 0 11n {vdd})", f"vvddh vddh 0 pwl(0 0 1n 0 11n {vddh})",
             f"vvref vref_source 0 pwl(0 0 1n 0 11n {vdd - 0.06:.4f})", "rvref vref_source vref 500", ""]
    for name, edges in pins.items():
        lines += host_source(name, edges, vdd)
    for low in ("a3", "a2", "a1", "trim3", "trim2", "trim1", "trim0"):
        lines += [f"r{low} {low} 0 100"]
    rows = " ".join(f"rwl{k}" for k in range(15, -1, -1))
    words = " ".join(f"wwl{k}" for k in range(15, -1, -1))
    inputs = " ".join(f"in{k}" for k in range(15, -1, -1))
    lines += ["", f"xdecoder a3 a2 a1 a0 re we sae cal short sae_cal precharge {words} {rows} {inputs} wen pre_n sae_int vdd 0 gc_decoder"]
    lines += [f"xshifter{k} in{k} wwl{k} vdd vddh 0 wwl_shifter" for k in range(16)]
    lines += [f"xcolumn {rows} {words} d we wen pre_n sae_int cal short trim4 trim3 trim2 trim1 trim0 vref q vdd 0 gc_column",
              "cq q 0 5f", ""]
    # The loads of the other fifteen columns set the edges on the shared lines and couple each row's RWL
    # into its WWL, as in the macro.
    lines += other_column_loads() + [
              "",
              ".control", "set num_threads=1", "set filetype=ascii", "option klu",
              f"tran 20p {stop}n 0 0.2n", "write stress.raw", ".endc", ".end"]
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vddh = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDH"])
    lines = deck(header, netlist, vdd, vddh)
    try:
        spice_run.run(lines, folder, "stress", timeout=900)
    except RuntimeError as error:
        sys.exit(str(error))

    library = subcircuits(Path(netlist).read_text())
    rows = stress(devices(logical_lines("\n".join(lines)), library), read_raw(folder / "stress.raw"))
    (folder / "stress.raw").unlink()
    if not rows:
        sys.exit("no device found")
    report = ["device,kind,gate_v,drain_source_v,rating_v"]
    report += [f"{name},{kind},{gate:.3f},{drain:.3f},{RATING_V[kind]}" for name, kind, gate, drain in rows]
    (folder / "stress_report.csv").write_text("\n".join(report) + "\n")

    for oxide, kinds in (("thin", ("sg13_lv_nmos", "sg13_lv_pmos")), ("thick", ("sg13_hv_nmos", "sg13_hv_pmos"))):
        chosen = [r for r in rows if r[1] in kinds]
        worst = max(chosen, key=lambda r: max(r[2], r[3]))
        print(f"{oxide}_oxide_devices = {len(chosen)}")
        print(f"{oxide}_oxide_max_v = {max(worst[2], worst[3]):.4f}")
        print(f"{oxide}_oxide_over_rating = {sum(1 for r in chosen if max(r[2], r[3]) > RATING_V[r[1]])}")
        print(f"* worst {oxide}-oxide device {worst[0]}: gate {worst[2]:.3f} V, drain-source {worst[3]:.3f} V")


if __name__ == "__main__":
    main()
