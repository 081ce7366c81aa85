import math
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
sys.path[:0] = [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402, F401

ROOT = Path(__file__).resolve().parents[1]
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "Metal3.label": (30, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
PORTS = ["avdd", "avss", "vamp", "vg", "va", "vb", "iref", "ibias", "holdb"]

# vg, vamp, the filtered mirror gate and the amplifier's avdd-referenced nodes follow every step of avdd.
# A step that reaches va or vb unevenly from these nets moves vref's mean, and one that reaches them from
# avss-referenced wiring moves the mirror current, so they run beside avdd and the inputs apart from them.
STEPPED = ["avdd", "vg", "vamp", "bandgap.vg3", "erramp.vbp2", "erramp.vbp", "erramp.o1", "erramp.db"]
INPUTS = ["va", "vb"]

WIRE = 300
TRACK_PITCH = 800
SPINE_PITCH = 1000
SPINE_WIDTH = 500
GAP = 4500


# netlists

def read_subckt(path, name):
    text = path.read_text().replace("\n+", " ")
    body = re.search(rf"(?ims)^\.subckt {name} ([^\n]*)\n(.*?)^\.ends", text)
    ports, devices = body[1].split(), {}
    for line in body[2].split("\n"):
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=") for word in words[1:] if "=" in word)
        devices[words[0].lower()] = {"nets": nets[:-1], "model": nets[-1], **values}
    return ports, devices


def microns(text):
    scale = {"u": 1, "n": 1e-3, "p": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def core_devices():
    """Every device of bgcore, on the nets of bgcore. Inner nets carry their block's name."""
    found = {}
    blocks = [("bandgap.spice", "bandgap", ["avdd", "avss", "vg", "va", "vb", "iref", "ibias", "iamp"]),
              ("erramp.spice", "erramp", ["avdd", "avss", "vb", "va", "vamp", "iamp", "holdb"]),
              ("bandgap_array.spice", "bandgap_array", ["va", "vb", "avss"])]
    for file, name, outer in blocks:
        ports, devices = read_subckt(ROOT / "circuits" / file, name)
        rename = dict(zip(ports, outer))
        for device, entry in devices.items():
            if entry["model"] == "bandgap_array":
                continue
            entry["nets"] = [rename.get(net, f"{name}.{net}") for net in entry["nets"]]
            found[f"{name}.{device}"] = entry
    return found


# drawing

class Sheet:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.target = self.layout.create_cell("bgcore")
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.variants = {}

    def begin(self, name):
        self.target = self.layout.create_cell(name)
        return self.target

    def end(self):
        self.target = self.top

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = map(round, (x1, y1, x2, y2))
        self.target.shapes(self.layers[layer]).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pad(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vias(self, x, y, low, high, cuts=1):
        """Cuts from metal low to metal high (Metal1 is 1), side by side where there are two, and a pad on each metal."""
        half = 200 + (cuts - 1) * 205
        for level in range(low, high):
            for cut in range(cuts):
                self.pad(CUTS[level - 1], x + (cut - (cuts - 1) / 2) * 410, y, 190)
        for level in range(low, high + 1):
            self.box(METALS[level - 1], x - half, y - 200, x + half, y + 200)

    def place(self, cell, x, y):
        self.target.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(round(x), round(y))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        return self.variants[key]

    def kit_cell(self, name):
        if name not in self.variants:
            library = pya.Layout()
            library.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
            self.variants[name] = self.layout.create_cell(name)
            self.variants[name].copy_tree(library.cell(name))
        return self.variants[name]

    def boxes(self, cell, layer):
        region = pya.Region()
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) == LAYERS[layer]:
                region.insert(cell.begin_shapes_rec(index))
        region.merge()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))

    def ring(self, x1, y1, x2, y2, kind):
        """A guard ring of contacted Activ, p+ in the substrate or n+ in a well."""
        for a, b, c, d in ((x1, y1, x2, y1 + 600), (x1, y2 - 600, x2, y2), (x1, y1, x1 + 600, y2), (x2 - 600, y1, x2, y2)):
            self.box("Activ", a, b, c, d)
            self.box("Metal1", a + 50, b + 50, c - 50, d - 50)
            if kind == "p":
                self.box("pSD", a - 200, b - 200, c + 200, d + 200)
        for x in range(x1 + 300, x2 - 299, 400):
            self.pad("Cont", x, y1 + 300, 160)
            self.pad("Cont", x, y2 - 300, 160)
        for y in range(y1 + 700, y2 - 699, 400):
            self.pad("Cont", x1 + 300, y, 160)
            self.pad("Cont", x2 - 300, y, 160)


class Block:
    """A group's devices in a cell of their own, with the pins that its channels must reach."""

    def __init__(self, cell, width, height, pins, drawn, ring=None, well=None, thick=False):
        self.cell, self.width, self.height = cell, width, height
        self.pins = pins  # (net, x, y, side), side "below" or "above"
        self.drawn = drawn
        self.ring, self.well, self.thick = ring, well, thick  # ring "p" or "n", and the net that it is tied to


# bandgap transistors

def hbt_array(sheet, devices):
    """3 by 3 sites of 6 by 6 npn13G2, Q1 in the centre site, with a ring of dummies."""
    npn = sheet.kit_cell("npn13G2")
    cell = sheet.begin("hbt_array")
    pitch_x, pitch_y, units = 6700, 7110, 6
    count = 3 * units + 2
    bottom = 2600

    def centre(i, j):
        return 3350 + i * pitch_x, bottom + 3330 + j * pitch_y

    def site_of(i, j):
        if min(i, j) < 1 or max(i, j) > 3 * units:
            return None
        return ("sw", "s", "se", "w", "c", "e", "nw", "n", "ne")[(j - 1) // units * 3 + (i - 1) // units]

    hbts = [name for name in devices if devices[name]["model"].lower() == "npn13g2"]
    q1 = sum(name.startswith("bandgap_array.xq1_") for name in hbts)
    assert q1 == units * units and len(hbts) == 9 * q1, "the array expects 36 npn13G2 a site"
    # dummies tie all three terminals to avdd, not avss: signoff's extracted npn13G2 lose selft=0,
    # and a self-heating HBT at exactly zero bias stalls ngspice at ff, 85 C
    for i in range(count):
        for j in range(count):
            x, y = centre(i, j)
            sheet.place(npn, x, y)
            sheet.box("Metal1", x + 900, y + 1010, x + 1500, y + 1250)
            sheet.box("Metal1", x + 950, y - 1260, x + 1500, y - 1020)
            if site_of(i, j) is None:
                sheet.box("Metal1", x + 1200, y - 1260, x + 1500, y + 1250)
                sheet.vias(x + 1350, y, 1, 2)
                sheet.box("Metal2", x, y - 200, x + 1550, y + 200)
                if j in (0, count - 1):
                    sheet.vias(x + 1350, y, 2, 3)
            else:
                sheet.vias(x + 1350, y + 2300, 1, 3)
    for j in (0, count - 1):
        sheet.box("Metal3", centre(0, 0)[0] + 1150, centre(0, j)[1] - 200, centre(count - 1, 0)[0] + 1550, centre(0, j)[1] + 200)
    top = centre(0, count - 1)[1] + 4300
    pins = []
    for i in (0, count - 1):
        x = centre(i, 0)[0]
        sheet.box("Metal2", x - 300, centre(0, 0)[1] - 785, x + 300, top)
        sheet.vias(x, top, 1, 2)
        pins.append(("avdd", x, top + 200, "above"))

    # collector and base of each site, one column bar and one strap a row
    for site_row in range(3):
        for site_column in range(3):
            first, last = 1 + site_column * units, site_column * units + units
            low, high = 1 + site_row * units, site_row * units + units
            for i in range(first, last + 1):
                x = centre(i, 0)[0]
                sheet.box("Metal1", x + 1200, centre(0, low)[1] - 1260, x + 1500, centre(0, high)[1] + 2500)
            for j in range(low, high + 1):
                y = centre(0, j)[1] + 2300
                sheet.box("Metal3", centre(first, 0)[0] - 2600, y - 200, centre(last, 0)[0] + 1600, y + 200)

    # emitters to the avss bus, stepping aside through the dummy row
    for i in range(1, count - 1):
        x = centre(i, 0)[0]
        step = centre(0, 1)[1] - 2500
        sheet.box("Metal2", x - 300, step - 200, x + 300, centre(0, count - 2)[1] + 770)
        sheet.box("Metal2", x - 2750, step - 200, x + 300, step + 200)
        sheet.box("Metal2", x - 2750, 1500, x - 2350, step + 200)
    sheet.box("Metal2", 0, 1500, count * pitch_x, 2200)

    # one feed a site on Metal4, from a qe line over each column of sites, and va over the centre
    lines = {"qe_west": centre(1, 0)[0] - 2000, "qe_middle": centre(units + 1, 0)[0] - 2000,
             "va": centre(units + 2, 0)[0] - 2000, "qe_east": centre(2 * units + 1, 0)[0] - 2000}
    reach = dict.fromkeys(lines, 0)
    for row, names in enumerate((("sw", "s", "se"), ("w", "c", "e"), ("nw", "n", "ne"))):
        y = centre(0, row * units + units // 2)[1] + 2300
        for column, site in enumerate(names):
            line = "va" if site == "c" else ("qe_west", "qe_middle", "qe_east")[column]
            sheet.vias(lines[line], y, 3, 4, cuts=2)
            reach[line] = max(reach[line], y)
    for line, x in lines.items():
        sheet.box("Metal4", x - 250, 400, x + 250, reach[line] + 500)
        sheet.vias(x, 600, 1, 4)
        pins.append(("va" if line == "va" else "bandgap_array.qe", x, 400, "below"))
    x = centre(units + 3, 0)[0] - 2000
    sheet.vias(x, 1850, 1, 2)
    sheet.box("Metal1", x - WIRE / 2, 400, x + WIRE / 2, 1850)
    pins.append(("avss", x, 400, "below"))
    sheet.end()
    return Block(cell, count * pitch_x, top + 500, pins, hbts, ring="p", well="avss")


# passives

def oriented(devices, names):
    """Which end of each two-terminal device goes up, so that a node between two of them stays in one channel."""
    side, found = {}, {}
    for name in names:
        a, b = devices[name]["nets"][:2]
        flip = side.get(a) == "below" if a in side else side.get(b) == "above"
        upper, lower = (b, a) if flip else (a, b)
        for net, where in ((upper, "above"), (lower, "below")):
            if net not in PORTS:
                side.setdefault(net, where)
        found[name] = (upper, lower)
    return found


def resistors(sheet, devices):
    """R1a and R1b interleaved about R0 in the centre, then the nulling resistor, dummies at the ends of each."""
    def string(pattern):
        return [name for name in devices if re.fullmatch(pattern, name)]

    r0, r1a, r1b = (string(rf"bandgap_array\.x{name}_\w+") for name in ("r0", "r1a", "r1b"))
    rz = string(r"erramp\.xrz\d+")
    for name in r0 + r1a + r1b + rz:
        entry = devices[name]
        assert entry["model"] == "rppd" and microns(entry["w"]) == 2 and microns(entry["l"]) == 92, name
    split = len(r1a) // 2
    core = [one for pair in zip(r1a[:split], r1b[:split]) for one in pair] + r0
    core += [one for pair in zip(r1b[split:], r1a[split:]) for one in pair]
    order = [None, None] + core + [None, None] + rz + [None, None]
    ends = oriented(devices, r0 + r1a + r1b + rz)

    unit = sheet.pcell("rppd", w="2u", l="92u", b=0)
    cell = sheet.begin("resistors")
    pins = []
    for k, name in enumerate(order):
        x = 600 + k * 3000
        sheet.place(unit, x, 700)
        upper, lower = ends.get(name, ("avss", "avss"))
        pins += [(lower, x + 1000, 270, "below"), (upper, x + 1000, 93130, "above")]
    sheet.end()
    return Block(cell, 600 + len(order) * 3000, 93400, pins, r0 + r1a + r1b + rz, ring="p", well="avss")


def filter_resistors(sheet, devices):
    """The mirror-gate filter resistors, folded so that both ends leave downward, in an avdd well."""
    names = [name for name in devices if re.fullmatch(r"bandgap\.xrf\w*", name)]
    cell = sheet.begin("filter")
    pins, x, width = [], 600, 0
    for name in names:
        entry = devices[name]
        unit = sheet.pcell(entry["model"].lower(), w=entry["w"], l=entry["l"], b=entry.get("b", "0"))
        sheet.place(unit, x, 700)
        ends = sheet.boxes(unit, "Metal1")
        assert len(ends) == 2 and all(box.top < unit.bbox().center().y for box in ends), f"{name}: both ends must leave downward"
        first, second = entry["nets"][:2]
        for net, box in zip((first, second), sorted(ends, key=lambda box: box.left)):
            pins.append((net, x + box.center().x, 700 + box.bottom, "below"))
        width = x + unit.bbox().right
        x = width + 2400
    sheet.end()
    return Block(cell, width + 600, 93400, pins, names, ring="n", well="avdd")


def capacitors(sheet, devices):
    """MIM capacitors side by side. The top plate leaves upward on TopMetal1, the bottom plate downward on Metal5."""
    names = [name for name in devices if devices[name]["model"].lower() == "cap_cmim"]
    cell = sheet.begin("capacitors")
    pins, x, height = [], 3600, 0
    for name in names:
        entry = devices[name]
        width, length = (round(microns(entry[key]) * 1000) for key in ("w", "l"))
        sheet.place(sheet.pcell("cmim", w=entry["w"], l=entry["l"]), x, 4000)
        middle = x + width // 20 * 10
        sheet.box("Metal5", middle - 700, 1000, middle + 700, 3410)
        sheet.vias(middle, 1400, 1, 5)
        pins.append((entry["nets"][1], middle, 1200, "below"))
        up = 4000 + length + 3000
        sheet.box("TopMetal1", middle - 1000, 4000 + length - 1000, middle + 1000, up + 1000)
        sheet.pad("TopVia1", middle, up, 420)
        sheet.pad("Metal5", middle, up, 900)
        sheet.vias(middle, up, 1, 5)
        pins.append((entry["nets"][0], middle, up + 200, "above"))

        # a capacitor from avdd sits in an avdd well tied to its top plate, so that its bottom plate (vg on
        # the hold capacitor) faces avdd and not the substrate. The Miller capacitor stays over the
        # substrate, because o1 coupled to avdd lowered the supply rejection from 10 kHz up.
        if entry["nets"][0] == "avdd":
            left, right, top = x - 1600, x + width + 1600, 4000 + length + 1600
            sheet.ring(left, 1900, right, top, "n")
            sheet.box("NWell", left - 1000, 900, right + 1000, top + 1000)
            sheet.box("Metal1", middle - 200, top - 300, middle + 200, up)
        x, height = x + width + 6000, max(height, up + 1500)
    sheet.end()
    return Block(cell, x - 5000, height, pins, names)


# transistor rows

def mos_row(sheet, name, entries, kind, well):
    """One row of hv transistors, gates tied above the channel, sources below and drains above.

    entries are (device, nets) with nets (drain, gate, source, bulk, w, l, ng); a device of None is a dummy."""
    cell = sheet.begin(name)
    x, base, pins, height, side = 1300, 1000, [], 0, {}
    for device, (drain, gate, source, bulk, width, length, fingers) in entries:
        if device is None:
            drain = gate = source = bulk
        elif side.get(drain) == "below" or side.get(source) == "above":
            drain, source = source, drain
        for net, where in ((drain, "above"), (source, "below")):
            if net not in PORTS and net != bulk:
                side.setdefault(net, where)
        mos = sheet.pcell("pmosHV" if kind == "p" else "nmosHV", w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
        sheet.place(mos, x, base)
        active = sheet.boxes(mos, "Activ")[0].moved(x, base)
        strips = [box.moved(x, base) for box in sheet.boxes(mos, "Metal1")]
        gates = [box.moved(x, base) for box in sheet.boxes(mos, "GatPoly")]
        top = active.top

        # gate bar and contact
        for poly in gates:
            sheet.box("GatPoly", poly.left, top, poly.right, top + 700)
        sheet.box("GatPoly", x - 950, top + 300, gates[-1].right, top + 700)
        sheet.pad("Cont", x - 720, top + 500, 160)
        sheet.box("Metal1", x - 900, top + 320, x - 540, top + 680)
        pins.append((gate, x - 720, top + 680, "above"))

        # sources down, drains up
        sources, drains = strips[0::2], strips[1::2]
        for strip in sources:
            sheet.box("Metal1", strip.left, base - 600, strip.right, base)
        sheet.box("Metal1", sources[0].left, base - 900, sources[-1].right, base - 600)
        pins.append((source, sources[len(sources) // 2].center().x, base - 900, "below"))
        for strip in drains:
            sheet.box("Metal1", strip.left, top, strip.right, top + 900)
        sheet.box("Metal1", drains[0].left, top + 900, drains[-1].right, top + 1200)
        pins.append((drain, drains[len(drains) // 2].center().x, top + 1200, "above"))
        height = max(height, top + 1500)
        x = active.right + 2800
    sheet.end()
    return Block(cell, x - 1500, height, pins, [device for device, _ in entries if device], ring="n" if kind == "p" else "p", well=well, thick=True)


# channels, rings and spines

INSET = 1600


def tracks_for(spans, shared):
    """Track numbers by the left-edge rule. A net that goes on to its spine keeps a track of its own.

    The stepped nets take the first tracks and the inputs the last, each set apart from the rest by a spare track."""
    tracks, ends = {}, []

    def own(nets):
        for net in nets:
            tracks[net] = len(ends)
            ends.append(math.inf)

    stepped = [net for net in STEPPED if net in spans]
    inputs = [net for net in INPUTS if net in spans]
    rest = [net for net in spans if net not in stepped + inputs]
    own(stepped)
    if stepped and rest + inputs:
        ends.append(math.inf)
    for net in sorted(rest, key=lambda net: (net not in shared, spans[net][0], net)):
        low, high = spans[net]
        free = next((k for k, end in enumerate(ends) if net not in shared and end + 1500 < low), None)
        if free is None:
            free, ends = len(ends), ends + [None]
        ends[free] = high
        tracks[net] = free
    if inputs and rest:
        ends.append(math.inf)
    own(inputs)
    return tracks, len(ends)


class Group:
    def __init__(self, block, column):
        self.block, self.column = block, column
        self.below = [pin for pin in block.pins if pin[3] == "below"]
        self.above = [pin for pin in block.pins if pin[3] == "above"]
        self.width = block.width + 2 * INSET


def assemble(sheet, left, right):
    groups = [Group(block, 0) for block in left] + [Group(block, 1) for block in right]
    channels = [{pin[0] for pin in group.below} | ({group.block.well} if group.block.ring else set()) for group in groups]
    channels += [{pin[0] for pin in group.above} for group in groups]
    seen = [net for channel in channels for net in channel]
    shared = sorted({net for net in seen if seen.count(net) > 1 or net in PORTS}, key=lambda net: (net not in PORTS, net))
    column_width = max(group.width for group in groups if group.column == 0)

    # spine order: each input between avss lines, the stepped nets between avdd lines, then the rest
    lanes = [("avss", False)]
    for net in INPUTS:
        lanes += [(net, False), ("avss", True)]
    lanes += [("avdd", True)] + [(net, False) for net in STEPPED if net != "avdd"] + [("avdd", False)]
    lanes += [(net, False) for net in shared if net not in [lane for lane, _ in lanes]]
    lane_x = [column_width + GAP + k * SPINE_PITCH + SPINE_PITCH // 2 for k in range(len(lanes))]
    spine_x = {net: x for (net, shield), x in zip(lanes, lane_x) if not shield}
    shields = [(net, x, k) for k, ((net, shield), x) in enumerate(zip(lanes, lane_x)) if shield]
    right_x = column_width + 2 * GAP + len(lanes) * SPINE_PITCH
    reach, crossings = {}, []

    def channel(pins, y, origin, extra):
        spans = {}
        for net, x, _, _ in pins:
            spans.setdefault(net, []).append(origin + x)
        for net, x in extra.items():
            spans.setdefault(net, []).append(x)
        for net, xs in spans.items():
            xs += [spine_x[net]] if net in spine_x else []
        spans = {net: (min(xs), max(xs)) for net, xs in spans.items()}
        tracks, count = tracks_for(spans, spine_x)
        xs = sorted(origin + pin[1] for pin in pins)
        assert all(b - a >= 700 for a, b in zip(xs, xs[1:])), f"pins closer than 0.7 um in the channel at y={y}"
        levels = {net: y + (track + 1) * TRACK_PITCH for net, track in tracks.items()}
        return (count + 1) * TRACK_PITCH if spans else 0, spans, levels

    def draw(spans, levels, pins, origin, lift, column):
        for net, (low, high) in spans.items():
            y = levels[net]
            if net in spine_x and column == 1:
                # the right column crosses to its spines on Metal4, over the left column's tracks
                turn = right_x - 1000
                sheet.box("Metal2", turn, y - WIRE // 2, high + 200, y + WIRE // 2)
                sheet.vias(turn, y, 2, 4)
                sheet.box("Metal4", spine_x[net], y - WIRE // 2, turn, y + WIRE // 2)
                crossings.append((net, y, spine_x[net], turn, column))
            else:
                sheet.box("Metal2", low - 200, y - WIRE // 2, high + 200, y + WIRE // 2)
                crossings.append((net, y, low, high, column))
            if net in spine_x:
                sheet.vias(spine_x[net], y, 2 + column, 3 + column)
                lowest, highest = reach.get(net, (y, y))
                reach[net] = (min(lowest, y), max(highest, y))
        for net, x, y, _ in pins:
            sheet.box("Metal1", origin + x - WIRE // 2, lift + y, origin + x + WIRE // 2, levels[net])
            sheet.vias(origin + x, levels[net], 1, 2)

    heights = [0, 0]
    for group in groups:
        block = group.block
        x0 = column_width - group.width if group.column == 0 else right_x
        y0 = heights[group.column]
        origin = x0 + INSET
        near = x0 + group.width - 300 if group.column == 0 else x0 + 300
        extra = {block.well: near} if block.ring else {}
        below, spans_below, levels_below = channel(group.below, y0 + INSET - TRACK_PITCH, origin, extra)
        lift = y0 + INSET + below
        above, spans_above, levels_above = channel(group.above, lift + block.height, origin, {})
        draw(spans_below, levels_below, group.below, origin, lift, group.column)
        draw(spans_above, levels_above, group.above, origin, lift, group.column)
        sheet.place(block.cell, origin, lift)
        height = INSET + below + block.height + above + INSET
        if block.ring:
            sheet.ring(x0, y0, x0 + group.width, y0 + height, block.ring)
            sheet.vias(near, levels_below[block.well], 1, 2)
        if block.ring == "n":
            sheet.box("NWell", x0 - 1000, y0 - 1000, x0 + group.width + 1000, y0 + height + 1000)
        if block.thick:
            sheet.box("ThickGateOx", x0 - 1500, y0 - 1500, x0 + group.width + 1500, y0 + height + 1500)
        heights[group.column] += height + GAP

    # both inputs over the same length, so that they see the same rails
    low = min(reach[net][0] for net in INPUTS)
    high = max(reach[net][1] for net in INPUTS)
    reach.update(dict.fromkeys(INPUTS, (low, high)))
    for net, (low, high) in reach.items():
        x = spine_x[net]
        sheet.box("Metal3", x - SPINE_WIDTH // 2, low - 300, x + SPINE_WIDTH // 2, high + 300)
        if net in PORTS:
            sheet.top.shapes(sheet.layers["Metal3.label"]).insert(pya.Text(net, x, high))

    # shield lines, tied where a track of their rail passes under or over them
    for net, x, k in shields:
        beside = [lanes[j][0] for j in (k - 1, k + 1) if 0 <= j < len(lanes) and not lanes[j][1] and lanes[j][0] in reach]
        low, high = min(reach[one][0] for one in beside), max(reach[one][1] for one in beside)
        ties = [(y, column) for one, y, start, end, column in crossings if one == net and start < x < end]
        assert ties, f"no {net} track crosses the shield line at x={x}"
        low, high = min([low] + [y for y, _ in ties]), max([high] + [y for y, _ in ties])
        sheet.box("Metal3", x - SPINE_WIDTH // 2, low - 300, x + SPINE_WIDTH // 2, high + 300)
        for y, column in ties:
            sheet.vias(x, y, 2 + column, 3 + column)

    # avdd on Metal1 under the stepped spines, so that they face avdd and not the substrate
    signals = [net for net in STEPPED if net != "avdd"]
    xs = [x for x, (net, shield) in zip(lane_x, lanes) if net in signals or (net == "avdd" and shield)]
    low, high = min(reach[net][0] for net in signals), max(reach[net][1] for net in signals)
    sheet.box("Metal1", min(xs) - SPINE_PITCH // 2, low - 300, max(xs) + SPINE_PITCH // 2, high + 300)
    ties = [y for net, y, start, end, column in crossings if net == "avdd" and column == 0 and start < min(xs) < end and low <= y <= high]
    assert ties, "no avdd track crosses the stepped spines"
    for y in ties:
        sheet.vias(min(xs), y, 1, 2)
    return [name for group in groups for name in group.block.drawn]


# groups

def transistor(devices, name):
    entry = devices[name]
    drain, gate, source, bulk = entry["nets"]
    return name, (drain, gate, source, bulk, microns(entry["w"]), microns(entry["l"]), int(entry.get("ng", 1)))


def dummy(entry):
    _, (*_, bulk, width, length, fingers) = entry
    return None, (None, None, None, bulk, width / fingers, length, 1)


def units(devices, block, base):
    """A device, or the units of its series stack from the source end."""
    stack = sorted((name for name in devices if re.fullmatch(rf"{block}\.{base}_\d+", name)), key=lambda name: int(name.rsplit("_", 1)[1]))
    return stack or [f"{block}.{base}"]


def pieces(devices, name, count):
    """One device cut into parallel pieces of whole fingers, for interleaving."""
    _, (drain, gate, source, bulk, width, length, fingers) = transistor(devices, name)
    shares = [fingers // count + (k < fingers % count) for k in range(count)]
    return [(name, (drain, gate, source, bulk, width * share / fingers, length, share)) for share in shares if share]


def interleaved(first, second):
    """ABBA order: a pair of each at every step, turned about at every other step."""
    order = []
    for k, pair in enumerate(zip(first, second)):
        order += pair if k % 2 == 0 else pair[::-1]
    return order


def transistor_rows(sheet, devices):
    bandgap, erramp = (lambda base: units(devices, "bandgap", base)), (lambda base: units(devices, "erramp", base))
    rows = []

    def row(name, names, kind, well):
        entries = [transistor(devices, one) if isinstance(one, str) else one for one in names]
        if entries:
            rows.append(mos_row(sheet, name, [dummy(entries[0])] + entries + [dummy(entries[-1])], kind, well))

    # mirror legs: M1, M2 and M3 about one centre, then their cascodes
    # the drain-side units sit nearest the spines, because the cascode sources do not follow avdd
    # and should cross as little of the avdd well as they can
    legs = [bandgap(base) for base in ("xm1", "xm2", "xm3")]
    mirror = [leg[-1] for leg in legs] + [leg[0] for leg in legs][::-1] if all(len(leg) == 2 for leg in legs) else sum(legs, [])
    row("mirror", mirror, "p", "avdd")
    row("cascodes", [name for base in ("xm1c", "xm2c", "xm3c") for name in bandgap(base)], "p", "avdd")
    # the tail source first, nearest the spines, because a supply step coupled into tail moves vref's mean
    legs = [name for base in ("xmb", "xmbc", "xma", "xmac", "xmv") for name in bandgap(base)]
    row("bias_legs", [name for base in ("xmtail", "xmbcn", "xmbp", "xmbp2") for name in erramp(base)] + legs, "p", "avdd")

    # amplifier input pair, four pieces a side in its own well, over two rows
    first, second = (pieces(devices, name, 4) for name in erramp("xmina") + erramp("xminb"))
    well = devices[erramp("xmina")[0]]["nets"][3]
    row("input_pair_a", interleaved(first[:2], second[:2]), "p", well)
    row("input_pair_b", interleaved(second[2:], first[2:]), "p", well)

    # mirror load, cascodes, output stage and hold switch
    loads = interleaved(erramp("xmla"), erramp("xmlb"))
    rest = [name for base in ("xmcpa", "xmcpb", "xmout", "xmhold", "xmhc") for name in erramp(base)]
    row("loads", loads + rest, "p", "avdd")

    # folding sinks, ABBA over their stacks, and the remaining nmos
    first, second = erramp("xmfa"), erramp("xmfb")
    half = len(first) // 2
    row("folding_sinks_a", interleaved(first[:half], second[:half]), "n", "avss")
    row("folding_sinks_b", interleaved(second[half:], first[half:]), "n", "avss")
    row("output_sink", [name for base in ("xmsk", "xmskc", "xmcna", "xmcnb") for name in erramp(base)], "n", "avss")
    row("nmos_bias", [name for base in ("xmbn", "xmnb", "xmbc") for name in erramp(base)] + bandgap("xmvd"), "n", "avss")
    return rows


def main():
    sheet = Sheet()
    devices = core_devices()
    left = [hbt_array(sheet, devices), resistors(sheet, devices), filter_resistors(sheet, devices), capacitors(sheet, devices)]
    right = transistor_rows(sheet, devices)
    drawn = assemble(sheet, left, right)
    missing = sorted(set(devices) - set(drawn))
    assert not missing, f"not drawn: {' '.join(missing)}"
    target = Path(sys.argv[1])
    target.parent.mkdir(parents=True, exist_ok=True)
    sheet.layout.write(str(target))


if __name__ == "__main__":
    main()
