import argparse
import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "cells")

# layers
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
}
PIN = {"Metal3": (30, 2), "Metal4": (50, 2)}

# geometry, nm
VIA = 190            # Via1 to Via4
PAD = 290            # metal around a via, 50 nm each side
WIRE = 200           # Metal2 stubs, Metal3 tracks, Metal4 trunks
TRACK_PITCH = 500
TRUNK_PITCH = 600
ROW_GAP = 900        # device top pad to first track
CHANNEL_GAP = 1300   # last track to next row's active
WIDTH = 36400        # column width
HALF = WIDTH // 2
EDGE = 600

# unit strips of the trim stacks
DIFFUSION = 300        # contacted diffusion, as the kit's PCell draws it
CONTACT_TO_GATE = 70
SOURCE_REACH = 370     # last gate to its source diffusion
STRIP_PITCH = 510      # diffusion and Act.b
STACK_MARGIN = 150
PAD_Y = 580            # gate contact from the strips' edge

PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "cap_cmim": "cmim"}

# floorplan, bottom row first
# A row is one device type. Two lists are the INP and INN halves, each from the centre line
# outwards. "name*f" is the share f of a device, drawn as a part that LVS merges with the others.
# "dummy:name*f" is such a part with every terminal on VSS. "@x" moves on to x. "~name" turns a device
# about its own axis. "stack:a+b+c" draws devices in series, each of n fingers, as n unit strips of one
# diffusion each, so that every node between two of them carries the same load for each unit of weight.
LATCH_ROWS = [
    ("n", (["xlatch.xhalf_in_n", "xlatch.xhalf_out_n", "xlatch.xtrim_in0n", "xlatch.xtrim_out0n",
            "xlatch.xtrim_in1n", "xlatch.xtrim_out1n"],
           ["xlatch.xcentre_n", "xlatch.xtrim_in4n", "xlatch.xtrim_out4n", "xlatch.xtrim_in2n",
            "xlatch.xtrim_out2n", "xlatch.xtrim_in3n", "xlatch.xtrim_out3n"])),
    ("p", (["xlatch.xhalf_in_p", "xlatch.xhalf_out_p", "xlatch.xtrim_in0p", "xlatch.xtrim_out0p",
            "xlatch.xtrim_in1p", "xlatch.xtrim_out1p"],
           ["xlatch.xcentre_p", "xlatch.xtrim_in4p", "xlatch.xtrim_out4p", "xlatch.xtrim_in2p",
            "xlatch.xtrim_out2p", "xlatch.xtrim_in3p", "xlatch.xtrim_out3p"])),
    # trim, centring and dummy legs as stacks of unit strips, 31 unit legs and a half-step leg on each half
    ("n", (["stack:xlatch.xleg1+xlatch.xbit1+xlatch.xfoot1", "stack:xlatch.xleg0+xlatch.xbit0+xlatch.xfoot0",
            "stack:xlatch.xleg_half_dummy+xlatch.xseries_half_dummy+xlatch.xbit_half_dummy+xlatch.xfoot_half_dummy"],
           ["stack:xlatch.xleg_dummy1+xlatch.xbit_dummy1+xlatch.xfoot_dummy1",
            "stack:xlatch.xleg_dummy0+xlatch.xbit_dummy0+xlatch.xfoot_dummy0",
            "stack:xlatch.xleg_half+xlatch.xseries_half+xlatch.xbit_half+xlatch.xfoot_half"])),
    ("n", (["stack:xlatch.xleg4+xlatch.xbit4+xlatch.xfoot4", "stack:xlatch.xleg3+xlatch.xbit3+xlatch.xfoot3",
            "stack:xlatch.xleg2+xlatch.xbit2+xlatch.xfoot2"],
           ["stack:xlatch.xleg_centre+xlatch.xbit_centre+xlatch.xfoot_centre",
            "stack:xlatch.xleg_dummy3+xlatch.xbit_dummy3+xlatch.xfoot_dummy3",
            "stack:xlatch.xleg_dummy2+xlatch.xbit_dummy2+xlatch.xfoot_dummy2"])),
    # input pair in common centroid, A B B A between dummies, the inner pair turned so that its gates
    # face each other and not the outer pair's drains
    ("n", (["~xlatch.xinn*0.5", "xlatch.xinp*0.5", "dummy:xlatch.xinp*0.5", "xlatch.xcap_p",
            "xlatch.xcomp_p", "xlatch.xtail*0.5"],
           ["~xlatch.xinn*0.5", "xlatch.xinp*0.5", "dummy:xlatch.xinp*0.5", "xlatch.xcap_n",
            "xlatch.xcomp_n", "xlatch.xtail*0.5", "xlatch.xlocal_cap"])),
    ("n", (["xlatch.xlatch_np", "xlatch.xclear_n", "xlatch.xclear_bar_n", "xlatch.xq_down", "xlatch.xkeep_bn",
            "xlatch.xshort_in_n", "xlatch.xshort_out_n"],
           ["xlatch.xlatch_nn", "xlatch.xset_n", "xlatch.xset_bar_n", "xlatch.xqb_down", "xlatch.xkeep_qn"])),
    ("p", (["xlatch.xlatch_pp", "xlatch.xreset_op", "xlatch.xreset_dp", "xlatch.xclear_p",
            "xlatch.xclear_bar_p", "xlatch.xqb_up", "xlatch.xkeep_bp"],
           ["xlatch.xlatch_pn", "xlatch.xreset_on", "xlatch.xreset_dn", "xlatch.xset_p",
            "xlatch.xset_bar_p", "xlatch.xq_up", "xlatch.xkeep_qp"])),
    # tail reset in halves at the ends of the short row, clear of the bit line's coupling to the short's drivers
    ("p", (["xlatch.xshort", "xlatch.xshort_dummy", "xlatch.xshort_in_p", "xlatch.xshort_out_p", "xlatch.xreset_tail*0.5"],
           ["xlatch.xisolate", "xlatch.xtrack", "xlatch.xshort_dummy_ref", "xlatch.xreset_tail*0.5"])),
]
END_ROWS = [
    ("n", ["xdriver.xwe_bar_n", "xdriver.xpass_n", "xdriver.xstore_n", "xdriver.xkeep_n2",
           "xdriver.xkeep_n1", "xdriver.xnd", "xdriver.xne", "xdriver.xno", "xprecharge.xinv_n"]),
    ("p", ["xdriver.xwe_bar_p", "xdriver.xpass_p", "xdriver.xstore_p", "xdriver.xkeep_p1",
           "xdriver.xkeep_p2", "xdriver.xpd", "xdriver.xpe", "xdriver.xpo", "xprecharge.xmp",
           "xprecharge.xinv_p", "xprecharge.xdummy"]),
]

# bit cell row: write, read and read-select devices from CELL_X
CELL_X = 7200
CELL_ROW = ["@%d" % CELL_X, "xmw", "xmr", "xms"]
# bit line trunks on the drains of the write and read-select devices, the VSS shield between them
# on the read device's source, and the storage capacitor over the read devices. The write device's
# drain is SN, so that SN leaves from the top of the device and not beside its gate contact.
TRUNK_FIXED = {"WBL": CELL_X + 2330, "VSS": CELL_X + 4530, "RBL": CELL_X + 6950}
CAP_X = CELL_X + 3900
SN_X = CELL_X + 7500
# latch inputs, shielded in the latch's channels
QUIET = ["RBL", "xlatch.inn_local", "VREF"]
# the two halves' inner nodes, then the inputs, in the order of their tracks
SHIELDED = [("xlatch.drain_p", "xlatch.drain_n"), ("xlatch.out_p", "xlatch.out_n")] + [(n,) for n in QUIET]
# trunks drawn at equal distances from the centre line
PAIRS = [("xlatch.drain_p", "xlatch.drain_n"), ("xlatch.out_p", "xlatch.out_n"),
         ("xlatch.set", "xlatch.clear")]


def cell_track_rank(net):
    """Order of a cell row's tracks upwards: the storage node first, shielded by VSS from the word lines,
    and the read-select node between the word lines."""
    for rank, end in enumerate([".SN", "VSS", "WWL", ".MID", "RWL"]):
        if net.endswith(end) or net.startswith(end):
            return rank
    return 5


def parse_spice(path):
    """Return {subckt: (ports, [(name, nets, model, params)])} of a SPICE file and its includes."""
    subckts = {}
    lines = []
    with open(path) as f:
        for raw in f:
            raw = raw.split("$")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".include":
            subckts.update(parse_spice(os.path.join(os.path.dirname(path), words[1].strip("'\""))))
        elif key == ".subckt":
            current = words[1]
            subckts[current] = ([w for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            current = None
        elif current and key.startswith("x"):
            params = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            subckts[current][1].append((words[0], plain[:-1], plain[-1], params))
    return subckts


def microns(value):
    match = re.fullmatch(r"([0-9.eE+-]+)([umn]?)", value)
    if not match:
        raise ValueError("size not understood: " + value)
    scale = {"u": 1.0, "m": 1e3, "n": 1e-3, "": 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def flatten(subckts):
    """Devices of gc_column as {qualified name: (model, {terminal: column net}, w, l, ng)}."""
    ports, instances = subckts["gc_column"]
    devices = {}
    for name, nets, model, params in instances:
        if model in PCELL:
            raise ValueError("device at the column level: " + name)
        child_ports, child_devices = subckts[model]
        local = dict(zip(child_ports, nets))
        for dname, dnets, dmodel, dparams in child_devices:
            mapped = [local.get(n, name + "." + n) for n in dnets]
            devices[name + "." + dname] = (dmodel, mapped, dparams)
    return ports, devices


class Column:
    def __init__(self, subckts):
        self.ports, self.devices = flatten(subckts)
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("gc_column")
        self.layer = {k: self.layout.layer(*v) for k, v in LAYER.items()}
        self.pcells = {}
        self.placed = set()
        self.channels = []    # {net: [x of its stubs]} for each row
        self.stubs = []       # (x, y0, net, channel index)
        self.taps = []

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layer[layer]).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError("PCell not made: %s %s" % (name, params))
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes_of(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layer[layer]))
        return sorted((b.bbox() for b in region.merged().each()), key=lambda b: b.left)

    # devices

    def mos_size(self, model, params, share):
        w = microns(params["w"])
        l = microns(params["l"])
        ng = int(params.get("ng", "1"))
        if share < 1:
            parts = max(1, round(ng * share))
            w = w * parts / ng if ng > 1 else w * share
            ng = parts
        return w, l, ng

    def mos_cell(self, model, w, l, ng):
        return self.pcell(PCELL[model], {"w": "%gu" % round(w, 4), "l": "%gu" % l, "ng": str(ng)})

    def mos_width(self, model, w, l, ng):
        active = self.shapes_of(self.mos_cell(model, w, l, ng), "Activ")[0]
        margin = 1100 if model == "sg13_hv_nmos" else 300
        return 800 + active.width() + margin, active

    def place_mos(self, x, y, model, nets, w, l, ng, channel, mirrored=None):
        """Place a transistor with its active's lower left at (x, y); return the top of its drain strap.

        With mirrored set to the device's footprint width, the device and its straps are drawn mirrored
        within that footprint, as the right half of the latch is."""
        cell = self.mos_cell(model, w, l, ng)
        if mirrored is None:
            at = lambda local: x + local
            self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))
        else:
            at = lambda local: x - 1600 + mirrored - local
            self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Trans.M90, at(0), y)))
        active = self.shapes_of(cell, "Activ")[0]
        strips = self.shapes_of(cell, "Metal1")
        gates = self.shapes_of(cell, "GatPoly")
        drain, gate, source = nets[0], nets[1], nets[2]
        gate_bottom = min(g.bottom for g in gates)
        strip_bottom = min(s.bottom for s in strips)
        strip_top = max(s.top for s in strips)
        # gate strap and contact under the active
        self.box("GatPoly", at(-700), y + gate_bottom - 390, at(gates[-1].right), y + gate_bottom + 10)
        gy = y + gate_bottom - 190
        self.square("Cont", at(-520), gy, 160)
        self.square("Metal1", at(-520), gy, 320)
        self.port(at(-520), gy, gate, channel)
        # sources join below, drains above
        sources = strips[0::2]
        drains = strips[1::2]
        sy = y + strip_bottom - 370
        dy = y + strip_top + 370
        for s in sources:
            self.box("Metal1", at(s.left), sy - 110, at(s.right), y + s.top)
        self.box("Metal1", at(sources[0].left), sy - 110, at(sources[-1].right), sy + 110)
        for d in drains:
            self.box("Metal1", at(d.left), y + d.bottom, at(d.right), dy + 110)
        self.box("Metal1", at(drains[0].left), dy - 110, at(drains[-1].right), dy + 110)
        sx = at(sources[0].center().x)
        dx = at(drains[-1].center().x)
        self.square("Metal1", sx, sy, PAD)
        self.square("Metal1", dx, dy, PAD)
        self.port(sx, sy, source, channel)
        self.port(dx, dy, drain, channel)
        if model == "sg13_hv_nmos":
            self.box("ThickGateOx", at(-900), sy - 500, at(active.right + 500), dy + 500)
        return strip_top + 515

    def entry_width(self, entry):
        if entry[0] == "stack":
            return self.stack_plan(entry[2])[2]
        return self.mos_width(entry[2], *entry[4:7])[0]

    def stack_plan(self, parts):
        """Unit strips of a chain of devices: ([(left, right, unit width, device)] of the gates,
        [left of each contact's diffusion], footprint width, strips)."""
        fingers = {int(p[3].get("ng", "1")) for p in parts}
        if len(fingers) != 1:
            raise ValueError("stack of unequal finger counts: " + " ".join(p[0] for p in parts))
        for a, b in zip(parts, parts[1:]):
            if a[2][2] != b[2][0]:
                raise ValueError("%s does not feed %s" % (a[0], b[0]))
        strips = fingers.pop()
        gates, contacts = [], [STACK_MARGIN]
        for i, (name, model, nets, params) in enumerate(parts):
            left = contacts[-1] + DIFFUSION + CONTACT_TO_GATE
            right = left + round(microns(params["l"]) * 1000)
            unit = round(microns(params["w"]) * 1000 / strips)
            gates.append((left, right, unit, (name, model, nets)))
            # the source diffusion is lengthened so that its via clears the strobe stub
            contacts.append(right + (CONTACT_TO_GATE if i < len(parts) - 1 else SOURCE_REACH))
        return gates, contacts, contacts[-1] + DIFFUSION + STACK_MARGIN, strips

    def place_stack(self, x, y, parts, channel, mirrored=None):
        """Draw a chain of devices as unit strips, one above the other, which share each gate and join
        each diffusion in a Metal1 column. Return the height used above y.

        The strips run along x, each a diffusion from the first device's drain to the last one's source
        with a contact between every two gates. Gates take their contacts above the strips, the last one
        below, whose stub then rises over the strips between the other pads."""
        gates, contacts, _, strips = self.stack_plan(parts)
        at = (lambda local: x + local) if mirrored is None else (lambda local: x + mirrored - local)
        centres = [y + DIFFUSION // 2 + i * STRIP_PITCH for i in range(strips)]
        top = centres[-1] + DIFFUSION // 2
        for yc in centres:
            for c in contacts:
                self.box("Activ", at(c), yc - DIFFUSION // 2, at(c + DIFFUSION), yc + DIFFUSION // 2)
                self.square("Cont", at(c + DIFFUSION // 2), yc, 160)
            for (left, right, unit, _), c0, c1 in zip(gates, contacts, contacts[1:]):
                self.box("Activ", at(c0 + DIFFUSION // 2), yc - unit // 2, at(c1 + DIFFUSION // 2), yc + unit // 2)
        nets = [gates[0][3][2][0]] + [g[3][2][2] for g in gates]
        for i, c in enumerate(contacts):
            cx = c + DIFFUSION // 2
            # inner columns at least as long as M1.d asks
            end = max(130, 300 - (centres[-1] - centres[0]) // 2)
            reach = top + PAD_Y if i in (0, len(contacts) - 1) else centres[-1] + end
            self.box("Metal1", at(cx - 80), centres[0] - end, at(cx + 80), reach)
            if i in (0, len(contacts) - 1):
                self.square("Metal1", at(cx), top + PAD_Y, PAD)
                self.port(at(cx), top + PAD_Y, nets[i], channel)
        for i, (left, right, unit, (_, _, dnets)) in enumerate(gates):
            gx = (left + right) // 2
            half = max(right - left, 360) // 2
            low = y + DIFFUSION // 2 - unit // 2 - 180
            high = centres[-1] + unit // 2 + 180
            if i < len(gates) - 1:
                pad_y = top + PAD_Y
                self.box("GatPoly", at(left), low, at(right), pad_y - 180)
            else:
                pad_y = y - PAD_Y
                self.box("GatPoly", at(left), pad_y + 180, at(right), high)
            self.box("GatPoly", at(gx - half), pad_y - 180, at(gx + half), pad_y + 180)
            self.square("Cont", at(gx), pad_y, 160)
            self.square("Metal1", at(gx), pad_y, 320)
            self.port(at(gx), pad_y, dnets[1], channel)
        return top - y + PAD_Y + 200

    def tap_cell(self, kind):
        if kind == "p":
            return self.pcell("ptap1", {}), "VSS"
        return self.pcell("ntap1", {"w": "1u", "l": "1u"}), "VDD"

    def tap_width(self, kind):
        return self.shapes_of(self.tap_cell(kind)[0], "Activ")[0].width()

    def place_tap(self, x, y, kind, channel):
        cell, net = self.tap_cell(kind)
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))
        active = self.shapes_of(cell, "Activ")[0]
        cx, cy = x + active.center().x, y + active.center().y
        self.port(cx, cy, net, channel)
        self.taps.append((kind, cx, cy))

    def port(self, x, y, net, channel):
        """A Via1 at (x, y) and a Metal2 stub up to the net's track in the channel above the row."""
        self.square("Via1", x, y, VIA)
        self.square("Metal2", x, y, PAD)
        self.stubs.append((x, y, net, channel))
        self.channels[channel].setdefault(net, []).append(x)

    def row_items(self, items):
        """Expand a row list into (kind, name, model, nets, w, l, ng) entries and half-row marks."""
        out = []
        for i, item in enumerate(items):
            if item.startswith("@"):
                out.append(("at", int(item[1:])))
                continue
            if item.startswith("stack:"):
                names = item[6:].split("+")
                out.append(("stack", names, [(n,) + tuple(self.devices[n]) for n in names]))
                self.placed.update(names)
                continue
            if item.startswith("dummy:"):
                name, share = item[6:].split("*") if "*" in item else (item[6:], "1")
                model, nets, params = self.devices[name]
                w, l, ng = self.mos_size(model, params, float(share))
                bulk = "VSS" if model != "sg13_lv_pmos" else "VDD"
                out.append(("mos", "dummy", model, [bulk, bulk, bulk], w, l, ng, False))
                continue
            flipped = item.startswith("~")
            name, share = item.lstrip("~").split("*") if "*" in item else (item.lstrip("~"), "1")
            if name not in self.devices:
                print("note: %s is not in the schematic, left out" % name)
                continue
            model, nets, params = self.devices[name]
            w, l, ng = self.mos_size(model, params, float(share))
            out.append(("mos", name, model, nets, w, l, ng, flipped))
            self.placed.add(name)
        return out

    def place_row(self, y, kind, items, extra=(), substrate_ties=True):
        """Place one row of devices with its bottom active edge at y; return its channel and top.

        A row given as two lists is placed about the column's centre line, the first list leftwards
        and the second rightwards, each from the centre outwards. Each row has a tie at both ends,
        a well tie in a pMOS row and a substrate tie in an nMOS row."""
        channel = len(self.channels)
        self.channels.append({})
        tie = "p" if kind == "n" else "n"
        tied = kind == "p" or substrate_ties
        start = EDGE + self.tap_width(tie) + 900
        if tied:
            self.place_tap(EDGE, y, tie, channel)
        end = WIDTH - EDGE - 1700
        if isinstance(items, tuple):
            left = self.row_items(list(reversed(items[0])))
            right = self.row_items(items[1])
            widths = [self.entry_width(e) for e in left]
            placed = [(HALF - 150 - sum(widths), left, False), (HALF + 150, right, True)]
        else:
            placed = [(start, self.row_items(items), False)]
        top = y
        for x, entries, mirror in placed:
            for entry in entries:
                if entry[0] == "at":
                    x = max(x, entry[1])
                    continue
                width = self.entry_width(entry)
                if x < start or x + width > end:
                    raise RuntimeError("row too wide at " + str(entry[1]))
                if entry[0] == "stack":
                    top = max(top, y + self.place_stack(x, y, entry[2], channel, width if mirror else None))
                    x += width
                    continue
                _, name, model, nets, w, l, ng, flipped = entry
                top = max(top, y + self.place_mos(x + 800, y, model, nets, w, l, ng, channel,
                                                  width if mirror != flipped else None))
                x += width
        if tied:
            self.place_tap(WIDTH - EDGE - 1000, y, tie, channel)
        for net, xs in extra:
            self.channels[channel].setdefault(net, []).extend(xs)
        if kind == "p":
            self.box("NWell", EDGE - 400, y - 900, WIDTH - EDGE + 400, top + 400)
        return channel, top

    # wiring

    def pack(self, channel, base):
        """Put the channel's nets on Metal3 tracks from y = base; return {net: y} and the top track."""
        spans = []
        for net, xs in self.channels[channel].items():
            xs = list(xs)
            if net in self.trunk_x:
                xs.append(self.trunk_x[net])
            if net in self.full_width:
                xs += [0, WIDTH]
            left, right = min(xs), max(xs)
            if right - left < 600:
                middle = (left + right) // 10 * 5
                left, right = middle - 300, middle + 300
            spans.append((left, right, net))
        shielded = {n for group in SHIELDED for n in group}
        special = [s for s in spans if s[2] in shielded] if channel < len(LATCH_ROWS) else []
        spans = [s for s in spans if s not in special]
        if any(net in self.full_width for _, _, net in spans):
            spans.sort(key=lambda s: (cell_track_rank(s[2]), s[0], s[2]))
        else:
            spans.sort(key=lambda s: (s[0], s[2]))
        ends = []
        where = {}
        for left, right, net in spans:
            for i, end in enumerate(ends):
                if end + 600 <= left:
                    ends[i] = right
                    where[net] = base + i * TRACK_PITCH
                    break
            else:
                ends.append(right)
                where[net] = base + (len(ends) - 1) * TRACK_PITCH
            lo, hi = (0, WIDTH) if net in self.full_width else (left - 150, right + 150)
            self.box("Metal3", lo, where[net] - WIRE // 2, hi, where[net] + WIRE // 2)
            self.track_y.setdefault(net, []).append(where[net])
        top = base + (len(ends) - 1) * TRACK_PITCH
        if special:
            top = self.shielded_tracks(special, top, where)
        for x, y, net, ch in self.stubs:
            if ch == channel:
                self.box("Metal2", x - WIRE // 2, y, x + WIRE // 2, where[net] + 145)
                self.square("Via2", x, where[net], VIA)
        return where, top

    def shielded_tracks(self, special, top, where):
        """Put the latch's inputs and its two halves' inner nodes above the channel's other tracks.

        Each pair of halves gets mirrored tracks of one length between VSS shields, because 1 fF more on one
        drain node moves the offset by about 4 mV. The inputs get one common length, each between shields.
        The shields reach the VSS trunk for their via."""
        span = {net: (left, right) for left, right, net in special}
        rows = []
        for group in SHIELDED:
            if not any(net in span for net in group):
                continue
            if len(group) == 2:
                # as if both halves were drawn on the left
                mirrored = [span[group[0]]] if group[0] in span else []
                if group[1] in span:
                    mirrored.append((2 * HALF - span[group[1]][1], 2 * HALF - span[group[1]][0]))
                left = min(l for l, _ in mirrored) - 150
                inner = max(r for _, r in mirrored) + 150
                if inner < HALF - 300:
                    rows.append([(group[0], left, inner), (group[1], 2 * HALF - inner, 2 * HALF - left)])
                else:
                    left = min(left, 2 * HALF - inner)
                    rows.append([(group[0], left, 2 * HALF - left)])
                    rows.append([(group[1], left, 2 * HALF - left)])
            else:
                rows.append([(group[0], None, None)])
        inputs = [span[n] for g in SHIELDED if len(g) == 1 for n in g if n in span]
        vss = TRUNK_FIXED["VSS"]
        lefts = [l for row in rows for _, l, _ in row if l is not None] + [l for l, _ in inputs]
        rights = [r for row in rows for _, _, r in row if r is not None] + [r for _, r in inputs]
        reach = max(HALF - min(lefts + [vss - 150]), max(rights) - HALF) + 150
        shield = (HALF - reach, HALF + reach)
        y = top
        previous = None
        for row in rows:
            # a pair of halves on one row needs no shield from its neighbouring pair
            if not (previous and len(row) == 2 and len(previous) == 2):
                if previous and len(previous) == 2:
                    y += TRACK_PITCH
                y += TRACK_PITCH
                self.box("Metal3", shield[0], y - WIRE // 2, shield[1], y + WIRE // 2)
                self.track_y["VSS"].append(y)
                if len(row) == 2:
                    y += TRACK_PITCH
            y += TRACK_PITCH
            for net, left, right in row:
                if left is None:
                    left = min(l for l, _ in inputs) - 150
                    right = max(r for _, r in inputs) + 150
                where[net] = y
                self.box("Metal3", left, y - WIRE // 2, right, y + WIRE // 2)
                self.track_y.setdefault(net, []).append(y)
            previous = row
        y += TRACK_PITCH * len(previous)
        self.box("Metal3", shield[0], y - WIRE // 2, shield[1], y + WIRE // 2)
        self.track_y["VSS"].append(y)
        return y

    def trunks(self):
        for net, x in self.trunk_x.items():
            ys = self.track_y[net]
            reach = ys + self.trunk_reach.get(net, [])
            self.box("Metal4", x - WIRE // 2, min(reach) - 145, x + WIRE // 2, max(reach) + 145)
            for y in ys:
                self.square("Via3", x, y, VIA)

    def capacitor(self, model_params, sn_y):
        """Storage capacitor over the bit line trunks, its top plate taken up from the SN track."""
        w = microns(model_params["w"])
        l = microns(model_params["l"])
        cell = self.pcell("cmim", {"w": "%gu" % w, "l": "%gu" % l})
        mim = self.shapes_of(cell, "MIM")[0]
        plate = self.shapes_of(cell, "TopMetal1")[0]
        x0 = CAP_X
        y0 = sn_y - mim.height() // 2
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x0, y0)))
        # bottom plate on the VSS trunk, which reaches the top cell's plate without a via to its SN track
        vx = TRUNK_FIXED["VSS"]
        self.trunk_reach.setdefault("VSS", []).append(sn_y)
        self.box("Metal4", vx - 200, sn_y - 800, vx + 200, sn_y + 800)
        for dy in (-600, 0, 600):
            self.square("Via4", vx, sn_y + dy, VIA)
        # top plate through a stack beside the bottom plate
        sx = SN_X
        self.square("Via3", sx, sn_y, VIA)
        self.square("Metal4", sx, sn_y, 400)
        self.square("Via4", sx, sn_y, VIA)
        self.square("Metal5", sx, sn_y, 620)
        self.square("TopVia1", sx, sn_y, 420)
        self.box("TopMetal1", x0 + plate.left, sn_y - 820, sx + 630, sn_y + 820)
        return sx

    def label(self, layer, net, x, y):
        self.box_layer(PIN[layer], x - 100, y - 100, x + 100, y + 100)
        text = pya.Text(net, pya.Trans(x, y))
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(text)

    def box_layer(self, spec, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*spec)).insert(pya.Box(x0, y0, x1, y1))

    def labels(self):
        for net in self.ports + ["RBL", "WBL"]:
            if net in self.trunk_x:
                ys = self.track_y[net]
                self.label("Metal4", net, self.trunk_x[net], (min(ys) + max(ys)) // 2 // 10 * 10)
            elif net in self.track_y:
                x = 100 if net in self.full_width else self.channel_x[net]
                self.label("Metal3", net, x, self.track_y[net][0])
            else:
                raise RuntimeError("port not drawn: " + net)


def draw(subckts, trunk_x):
    col = Column(subckts)
    col.trunk_x = trunk_x
    col.track_y = {}
    col.trunk_reach = {}
    col.channel_x = {}
    col.full_width = {p for p in col.ports if re.fullmatch(r"[RW]WL\d+", p)}
    rows = LATCH_ROWS + END_ROWS
    leftover = {"n": [], "p": []}
    listed = set()
    for _, items in rows:
        for item in (items[0] + items[1] if isinstance(items, tuple) else items):
            for part in item.split(":")[-1].split("+"):
                listed.add(part.split("*")[0].lstrip("~"))
    for name, (model, nets, params) in col.devices.items():
        if name.startswith("xcell"):
            continue
        if name not in listed:
            leftover["p" if model == "sg13_lv_pmos" else "n"].append(name)
    extra_rows = []
    for kind in ("n", "p"):
        if leftover[kind]:
            print("note: placed in an extra row: " + " ".join(leftover[kind]))
            extra_rows.append((kind, leftover[kind]))
    cells = sorted({n.split(".")[0] for n in col.devices if n.startswith("xcell")},
                   key=lambda s: int(s[5:]))
    y = 2000
    # The latch rows are the only ones within LU.b of the latch's lower half.
    for kind, items in LATCH_ROWS:
        channel, top = col.place_row(y, kind, items, substrate_ties=True)
        where, last = col.pack(channel, top + ROW_GAP)
        y = last + CHANNEL_GAP
    for kind, items in END_ROWS + extra_rows:
        channel, top = col.place_row(y, kind, items)
        where, last = col.pack(channel, top + ROW_GAP)
        y = last + CHANNEL_GAP
    for cell in cells:
        items = [d if d.startswith("@") else cell + "." + d for d in CELL_ROW]
        sn = cell + ".SN"
        extra = [(sn, [SN_X])]
        channel, top = col.place_row(y, "n", items, extra)
        for net, drain in (("WBL", sn), ("RBL", "RBL")):
            if TRUNK_FIXED[net] not in col.channels[channel][drain]:
                raise RuntimeError(net + " trunk is not over its device's drain")
        where, last = col.pack(channel, top + ROW_GAP)
        col.capacitor(col.devices[cell + ".xcs"][2], where[sn])
        y = max(last, where[sn] + 1500) + CHANNEL_GAP
    for ch in col.channels:
        for net, xs in ch.items():
            col.channel_x.setdefault(net, min(xs))
    col.trunks()
    col.height = y
    return col


def trunk_plan(col):
    """Give each net that spans more than one channel a Metal4 trunk, sharing slots between nets
    whose channels do not overlap."""
    span = {}
    for i, ch in enumerate(col.channels):
        for net in ch:
            lo, hi = span.get(net, (i, i))
            span[net] = (min(lo, i), max(hi, i))
    slots = [HALF + k * TRUNK_PITCH for k in range(-(HALF - 1500) // TRUNK_PITCH, (HALF - 1500) // TRUNK_PITCH + 1)]
    slots = [x for x in slots if all(abs(x - f) >= TRUNK_PITCH for f in TRUNK_FIXED.values())]
    used = {x: [] for x in slots}

    def free(x, lo, hi):
        return x in used and all(h < lo or l > hi for l, h in used[x])

    def keep_clear(x, lo, hi):
        for slot in slots:
            if 0 < abs(slot - x) < 3 * TRUNK_PITCH:
                used[slot].append((lo, hi))

    plan = dict(TRUNK_FIXED)
    # strobe on the centre line, equally far from both drain trunks
    plan["SAE"] = HALF
    used[HALF].append(span["SAE"])
    if "RBL" in span:
        keep_clear(TRUNK_FIXED["RBL"], *span["RBL"])
    for a, b in PAIRS:
        lo = min(span[a][0], span[b][0])
        hi = max(span[a][1], span[b][1])
        for k in range(1, len(slots)):
            left, right = HALF - k * TRUNK_PITCH, HALF + k * TRUNK_PITCH
            if free(left, lo, hi) and free(right, lo, hi):
                used[left].append((lo, hi))
                used[right].append((lo, hi))
                plan[a], plan[b] = left, right
                break
        else:
            raise RuntimeError("no trunk pair for " + a)
    # no other net beside the drain trunks, where 1 fF on one side moves the offset by 4 mV
    for net in PAIRS[0]:
        for slot in (plan[net] - TRUNK_PITCH, plan[net] + TRUNK_PITCH):
            if slot in used and slot != HALF:
                used[slot].append(span[net])
    # latch inputs first, with the slots beside them left empty
    multi = sorted((net not in QUIET, lo, hi, net) for net, (lo, hi) in span.items() if hi > lo and net not in plan)
    for _, lo, hi, net in multi:
        # nearest free slot to the net's ports
        xs = [x for ch in col.channels for n, xl in ch.items() if n == net for x in xl]
        centre = sum(xs) / len(xs)
        for x in sorted(slots, key=lambda s: abs(s - centre)):
            if free(x, lo, hi):
                used[x].append((lo, hi))
                plan[net] = x
                if net in QUIET:
                    keep_clear(x, lo, hi)
                break
        else:
            raise RuntimeError("no trunk slot for " + net)
    return plan


def build():
    subckts = parse_spice(os.path.join(CELLS, "gc_column.spice"))
    first = draw(subckts, dict(TRUNK_FIXED))
    col = draw(subckts, trunk_plan(first))
    col.labels()
    col.box_layer((189, 4), 0, 0, WIDTH, col.height)  # prBoundary
    return col


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--png")
    args = parser.parse_args()
    col = build()
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    # keep only the top cell and what it uses
    col.layout.cleanup()
    col.layout.write(args.gds)
    print("gc_column: %.1f x %.1f um" % (WIDTH / 1000, col.height / 1000))
    if args.png:
        picture(args.gds, args.png)


def picture(gds, png):
    """Render the whole column at about 6 pixels a micron with the kit's layer colours."""
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 240, 1360)


if __name__ == "__main__":
    main()
