from pathlib import Path

TRANSISTORS = {"sg13_lv_nmos": "n", "sg13_hv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_pmos": "p"}
SUPPLIES = ("VDD", "VSS")
ROWS = 16


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        # Net names are case-blind in ngspice, so precharge inside a subcircuit is its PRECHARGE port.
        if keyword == ".subckt":
            ports = [token.upper() for token in tokens[2:] if "=" not in token]
            current = subcircuits[tokens[1]] = {"ports": ports, "instances": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [token for token in tokens[1:] if "=" not in token]
            current["instances"].append((tokens[0], [node.upper() for node in nodes[:-1]], nodes[-1]))
    return subcircuits


def flatten(subcircuits, top):
    """Every transistor of top as (type, drain, gate, source), with nets named by path."""
    if top not in subcircuits:
        raise ValueError(f"no subcircuit {top} in the netlist")
    devices = []

    def walk(name, mapping, prefix):
        for instance, nodes, model in subcircuits[name]["instances"]:
            nets = [mapping.get(node, node if node in SUPPLIES else prefix + node) for node in nodes]
            if model in TRANSISTORS:
                if len(nets) != 4:
                    raise ValueError(f"{prefix}{instance} has {len(nets)} nodes, not four")
                devices.append((TRANSISTORS[model], nets[0], nets[1], nets[2]))
            elif model in subcircuits:
                ports = subcircuits[model]["ports"]
                if len(ports) != len(nets):
                    raise ValueError(f"{prefix}{instance} gives {len(nets)} nodes to {model} of {len(ports)} ports")
                walk(model, dict(zip(ports, nets)), f"{prefix}{instance}.")
            else:
                raise ValueError(f"{prefix}{instance} is of unknown model {model}")

    walk(top, {port: port for port in subcircuits[top]["ports"]}, "")
    return devices


class Decoder:
    """Values of the decoder's nets for given pin levels, 1, 0 or None (unknown or floating).

    Nets are grouped where sources and drains join them, and each group is solved from its
    gate levels once per set of levels. A transistor whose gate is tied to the rail that holds
    it on is a ratioed load (the write-enable sense load), which any conducting path to the
    other rail overrides.
    """

    def __init__(self, netlist, top="gc_decoder"):
        text = Path(netlist).read_text()
        subcircuits = read_subcircuits(text)
        self.ports = subcircuits[top]["ports"] if top in subcircuits else []
        self.devices = flatten(subcircuits, top)
        if not self.devices:
            raise ValueError(f"{top} holds no transistor")
        self.inputs = [port for port in self.ports if port in self.input_names()]
        self._group_nets()
        self._cache = {}

    @staticmethod
    def input_names():
        return {"A3", "A2", "A1", "A0", "RE", "WE", "SAE", "CAL", "SHORT", "SAE_CAL", "PRECHARGE"} | {f"WWL{row}" for row in range(ROWS)}

    def _group_nets(self):
        parent = {}

        def find(net):
            parent.setdefault(net, net)
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        for _, drain, _, source in self.devices:
            for net in (drain, source):
                if net not in SUPPLIES:
                    find(net)
            if drain not in SUPPLIES and source not in SUPPLIES:
                parent[find(drain)] = find(source)

        groups = {}
        for net in parent:
            groups.setdefault(find(net), {"nets": set(), "devices": []})["nets"].add(net)
        for device in self.devices:
            _, drain, _, source = device
            channel = drain if drain not in SUPPLIES else source
            if channel in SUPPLIES:
                raise ValueError(f"a transistor has both ends on the supplies, at gate {device[2]}")
            groups[find(channel)]["devices"].append(device)

        driven_inputs = sorted(self.input_names() & set(parent))
        if driven_inputs:
            raise ValueError(f"inputs {driven_inputs} are driven inside the decoder")
        known = set(self.input_names()) | set(SUPPLIES) | set(parent)
        undriven = sorted({gate for _, _, gate, _ in self.devices} - known)
        if undriven:
            raise ValueError(f"gates {undriven[:4]} are driven by nothing")

        order, placed = [], set(self.input_names()) | set(SUPPLIES)
        pending = list(groups.values())
        for group in pending:
            group["gates"] = sorted({gate for _, _, gate, _ in group["devices"]})
        while pending:
            ready = [group for group in pending if all(gate in placed or gate in group["nets"] for gate in group["gates"])]
            if not ready:
                raise ValueError("the decoder's gates form a loop")
            for group in ready:
                order.append(group)
                placed |= group["nets"]
                pending.remove(group)
        self.groups = order

    @staticmethod
    def _solve(group, levels):
        def conducts(kind, gate):
            level = levels.get(gate)
            if level is None:
                return None
            return level == (1 if kind == "n" else 0)

        def reach(rail, strong_only, sure):
            reached, frontier = {rail}, [rail]
            while frontier:
                net = frontier.pop()
                for kind, drain, gate, source in group["devices"]:
                    if net not in (drain, source):
                        continue
                    other = source if net == drain else drain
                    if other in reached or other in SUPPLIES:
                        continue
                    on = conducts(kind, gate)
                    load = gate == ("VSS" if kind == "p" else "VDD")
                    if strong_only and load:
                        continue
                    if on or (on is None and not sure):
                        reached.add(other)
                        frontier.append(other)
            return reached

        up_sure, up_maybe = reach("VDD", False, True), reach("VDD", False, False)
        strong_up_maybe = reach("VDD", True, False)
        down_sure, down_maybe = reach("VSS", False, True), reach("VSS", False, False)
        values = {}
        for net in group["nets"]:
            if net in down_sure and net not in strong_up_maybe:
                values[net] = 0
            elif net in up_sure and net not in down_maybe:
                values[net] = 1
            else:
                values[net] = None
        return values

    def evaluate(self, pins):
        missing = sorted(set(self.inputs) - set(pins))
        if missing:
            raise ValueError(f"no level for decoder inputs {missing}")
        levels = {"VDD": 1, "VSS": 0}
        for name, value in pins.items():
            if value not in (0, 1, None):
                raise ValueError(f"level {value!r} of {name} is not 0, 1 or None")
            levels[name] = value
        for index, group in enumerate(self.groups):
            key = (index, tuple(levels.get(gate) for gate in group["gates"]))
            values = self._cache.get(key)
            if values is None:
                values = self._cache[key] = self._solve(group, levels)
            levels.update(values)
        return {port: levels.get(port) for port in self.ports if port not in SUPPLIES}
