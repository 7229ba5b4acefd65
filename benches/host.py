from dataclasses import dataclass, field

CYCLE_NS = 10.0
EDGE_NS = 0.1
STROBE_DELAY_NS = 1.2
PULSE_NS = 5.0
SETUP_NS = 0.5
HOLD_NS = 0.5
SAMPLE_NS = 9.0
WORDS = 16
BITS = 16

RAMP_START_NS = 1.0
RAMP_NS = 10.0
RESET_RELEASE_NS = 42.0
POWERED_RELEASE_NS = 2.0
CLOCK_PHASE_NS = 5.0
VREF_OFFSET_MV = 60.0


@dataclass
class Cycle:
    kind: str
    address: int = 0
    data: int = 0
    vref_mv: float = -VREF_OFFSET_MV
    check: str = "pattern"
    toggle_data: bool = False


@dataclass
class Program:
    title: str
    start_ns: float
    cycles: list = field(default_factory=list)
    early: list = field(default_factory=list)

    def write(self, address, data, **kwargs):
        self.cycles.append(Cycle("write", address, data, **kwargs))

    def read(self, address, expected, **kwargs):
        self.cycles.append(Cycle("read", address, expected, **kwargs))

    def both(self, address, data, **kwargs):
        """RE and WE together, which writes the word as a write does."""
        self.cycles.append(Cycle("both", address, data, **kwargs))

    def idle(self):
        self.cycles.append(Cycle("idle"))

    def stop_ns(self):
        return self.start_ns + CYCLE_NS * len(self.cycles)


def checkerboard(address, inverse=False):
    word = 0xAAAA if address % 2 else 0x5555
    return word ^ 0xFFFF if inverse else word


class Waveform:
    """A logic pin as a PWL list with real edges, levels 0 and {vdd}."""

    def __init__(self, level=0):
        self.points = [(0.0, level)]

    def level(self):
        return self.points[-1][1]

    def set(self, t_ns, level):
        if level == self.level():
            return
        last = self.points[-1][0]
        if t_ns < last:
            raise ValueError(f"edge at {t_ns} ns before the previous one at {last} ns")
        self.points.append((t_ns, self.level()))
        self.points.append((t_ns + EDGE_NS, level))

    def pwl(self, high="{vdd}"):
        pairs = []
        for t, v in self.points:
            pairs.append(f"{t:.3f}n {high if v else 0}")
        return " ".join(pairs)


class Analog:
    """An analog level as a PWL list of expressions, moved with the same edges."""

    def __init__(self, value):
        self.points = [(0.0, value)]

    def set(self, t_ns, value):
        if value == self.points[-1][1]:
            return
        self.points.append((t_ns, self.points[-1][1]))
        self.points.append((t_ns + EDGE_NS, value))

    def pwl(self):
        return " ".join(f"{t:.3f}n {{{v}}}" for t, v in self.points)


def vref_expression(offset_mv):
    return f"vdd{offset_mv / 1000:+.4f}"


def host_waveforms(program):
    """Pin waveforms for a program; address and data change at the setup or the hold limit."""
    pins = {name: Waveform() for name in ["RE", "WE", "SAE"]}
    for b in range(4):
        pins[f"A{b}"] = Waveform()
    for b in range(BITS):
        pins[f"D{b}"] = Waveform()
    vref = Analog(vref_expression(-VREF_OFFSET_MV))

    for start, cycle in program.early:
        drive_cycle(pins, vref, start, cycle, previous_end=None, index=0)

    previous_end = None
    for index, cycle in enumerate(program.cycles):
        start = program.start_ns + CYCLE_NS * index
        drive_cycle(pins, vref, start, cycle, previous_end, index)
        if cycle.kind != "idle":
            previous_end = start + PULSE_NS
    return pins, vref


def drive_cycle(pins, vref, start, cycle, previous_end, index):
    if cycle.kind == "idle":
        return

    # alternate the two timing limits so that both are exercised
    if previous_end is not None and index % 2:
        change = previous_end + HOLD_NS
    else:
        change = start - SETUP_NS
    for b in range(4):
        pins[f"A{b}"].set(change, (cycle.address >> b) & 1)
    if cycle.kind in ("write", "both"):
        for b in range(BITS):
            pins[f"D{b}"].set(change, (cycle.data >> b) & 1)
    vref.set(change, vref_expression(cycle.vref_mv))

    if cycle.kind in ("write", "both"):
        pins["WE"].set(start, 1)
        pins["WE"].set(start + PULSE_NS, 0)
    if cycle.kind in ("read", "both"):
        pins["RE"].set(start, 1)
        pins["SAE"].set(start + STROBE_DELAY_NS, 1)
        pins["RE"].set(start + PULSE_NS, 0)
        pins["SAE"].set(start + PULSE_NS, 0)
        if cycle.toggle_data:
            for b in range(BITS):
                pins[f"D{b}"].set(start, 1 - pins[f"D{b}"].level())


def bus(prefix, count):
    return " ".join(f"{prefix}{i}" for i in range(count - 1, -1, -1))


def supply_lines(powered=False):
    if powered:
        return [
            "* supplies already up, as after slow ramps of VDDH then VDD, through 0.5 ohm with 100 pF of decoupling",
            "vvdd vdd_source 0 {vdd}",
            "rvdd vdd_source vdd 0.5",
            "cvdd vdd 0 100p",
            "vvddh vddh_source 0 {vddh}",
            "rvddh vddh_source vddh 0.5",
            "cvddh vddh 0 100p",
        ]
    return [
        "* supplies ramp up together through a 0.5 ohm source with 100 pF of decoupling",
        f"vvdd vdd_source 0 pwl(0 0 {RAMP_START_NS}n 0 {RAMP_START_NS + RAMP_NS}n {{vdd}})",
        "rvdd vdd_source vdd 0.5",
        "cvdd vdd 0 100p",
        f"vvddh vddh_source 0 pwl(0 0 {RAMP_START_NS}n 0 {RAMP_START_NS + RAMP_NS}n {{vddh}})",
        "rvddh vddh_source vddh 0.5",
        "cvddh vddh 0 100p",
    ]


def reference_lines(vref):
    return ["* reference from a 500 ohm source", f"vvref vref_source 0 pwl({vref.pwl()})", "rvref vref_source vref 500"]


def reset_lines(release_ns=RESET_RELEASE_NS):
    return [f"vrst rst_source 0 pwl(0 0 {release_ns}n 0 {release_ns + EDGE_NS}n {{vdd}})",
            "rrst rst_source rst_n 100"]


def pin_lines(sources):
    """Each pin from its PWL list through 100 ohm, keyed by the pin's lower-case name."""
    lines = ["* host pins through 100 ohm"]
    for name, pwl in sources.items():
        lines += [f"v{name} {name}_source 0 pwl({pwl})", f"r{name} {name}_source {name} 100"]
    return lines


def pin_sources(pins):
    return {name.lower(): wave.pwl() for name, wave in pins.items()}


def host_lines(vref, clock_comment, clock_card, sources, release_ns=RESET_RELEASE_NS):
    """Reference, sequencer clock and reset, and host pins, long cards wrapped."""
    lines = [*reference_lines(vref), "", clock_comment, clock_card, "rclk clk_source clk 100", *reset_lines(release_ns), "",
             *pin_lines(sources)]
    return [wrapped for line in lines for wrapped in wrap(line)]


def netlist(program, sequencer_file, stop_ns=None, powered=False):
    """The deck's circuit part: supplies, clock, reset, host pins and loads.

    A powered deck starts with the supplies up and releases reset at once, for a start from the
    state that slow supply ramps leave.
    """
    pins, vref = host_waveforms(program)
    stop_ns = stop_ns or program.stop_ns()
    lines = [
        program.title,
        f"* typed out by benches/make_benches.py from benches/host.py; edit those, not this deck",
        ".include $ROOT/cells/gc_macro.spice",
        f".include {sequencer_file}",
        "",
        *supply_lines(powered),
        "",
        *host_lines(vref, "* sequencer clock and reset",
                    f"vclk clk_source 0 pulse(0 {{vdd}} {CLOCK_PHASE_NS}n {EDGE_NS}n {EDGE_NS}n "
                    f"{CYCLE_NS / 2 - EDGE_NS}n {CYCLE_NS}n)", pin_sources(pins),
                    POWERED_RELEASE_NS if powered else RESET_RELEASE_NS),
        "",
        "* macro",
        f"xdut clk rst_n busy a3 a2 a1 a0 re we sae {bus('d', BITS).lower()} {bus('q', BITS).lower()} "
        "vref vdd vddh 0 gc_macro",
        "",
        "* outputs into one gate each, on a supply of their own",
        "vload vdd_load 0 {vdd}",
    ]
    for b in range(BITS):
        lines.append(f"xload{b} load{b} q{b} vdd_load 0 sg13g2_buf_1")
    lines.append("xloadbusy loadbusy busy vdd_load 0 sg13g2_buf_1")
    return lines, stop_ns


def wrap(line, width=100):
    """Continuation lines for long PWL cards."""
    if len(line) <= width:
        return [line]
    words, out, current = line.split(" "), [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    out.append(current)
    return out


def read_checks(program):
    """(time, column, expected bit, check name) for every read of the program."""
    checks = []
    for index, cycle in enumerate(program.cycles):
        if cycle.kind != "read":
            continue
        start = program.start_ns + CYCLE_NS * index
        for b in range(BITS):
            checks.append((start + SAMPLE_NS, b, (cycle.data >> b) & 1, cycle.check))
    return checks
