# Shaper and preamp layouts from the kit's PCells, sized from the schematic netlist.
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py -rd cell=shaper
#
# The devices sit in bands stacked from top to bottom, each band being two rows around a
# routing channel, in the order that PLANS gives. Every net of a band owns a horizontal
# Metal3 track in that channel, and each terminal drops a vertical strap to it: Metal2
# from the upper row, Metal4 from the lower one. A net used in more than one band runs
# its tracks out to a vertical Metal4 spine beyond the ends of the rows.

import math
import re
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]
CELL = globals().get("cell", "shaper")

ACTIV, POLY, CONT, NWELL, NBULAY = (1, 0), (5, 0), (6, 0), (31, 0), (32, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
LABEL = (30, 25)

GAP = 600  # between blocks in a row, nm
APART = 2000  # at least, between the straps of two sensitive nets in neighbouring blocks
WELL_GAP = 2500  # between n-wells on different nets, also between bands
TAP_EVERY = 15000  # LU.a and LU.b: every diffusion within 20 um of a tie (layout/latchup.py), so split wide devices
TRACK, TRACK_SPACE = 240, 360
QUIET_SPACE = 800  # beside a track that carries a sensitive net
SHIELD_FROM = 15000  # side by side for longer than this, two sensitive nets get a shield between
SPINE, SPINE_SPACE = 300, 500
WIDE = {"VDD": 1000, "VSS": 1000, "TAIL": 1000, "TS": 1000}  # tracks that carry the bias currents
RAILS = ("VSS", "VDD")  # what a shield track is tied to, in order of choice
BEND_SPACE = 0.18  # um between the stripes of a bent resistor
WIDTH_DELTA = {"rhigh": -0.04, "rppd": 0.006, "rsil": 0.0}  # the model's weff - w, um


def pair(a, b, unit=None, dummy=0, part=None):
    """Two devices split into units of `unit` fingers and laid ABBA ABBA ..., with dummy fingers at both ends.
    part = (n, count) keeps the n-th of count equal runs of units, to spread a pair over two rows."""
    return (a, b, unit, dummy, part)


def split(a, unit, part=None):
    return (a, None, unit, 0, part)


# Bands from top to bottom, each (upper row, lower row). The sensitive nets get short tracks with a
# grounded track between any two of them that run side by side. Resistors are bent into stripes of
# about `stripe` um. Devices the plan does not name go at the ends of the last band's rows.
PLANS = {
    "shaper": {
        "stripe": 32,
        "sensitive": {"VG", "OUT", "TC", "X3", "S3A", "S3B", "X4", "REFG", "T3", "T4", "Y4A", "Y4B"},
        "lean": {"VG": 99, "OUT": 98},  # both beside the switches and Cf in the upper row
        "bands": [
            (["XRG", "XCREFG", "XSGP", pair("XP2A", "XP2B"), "XSFP", "XSFN", "XCF", pair("XP3A", "XP3B"),
              "XR3A", "XR3B", "XR0", "XC1"],
             ["XSGN", pair("XM2A", "XM2B", 1, 1), pair("XK2A", "XK2B", 1), pair("XM3A", "XM3B"), "XM3T",
              pair("XM4A", "XM4B"), "XM4T", pair("XK4A", "XK4B"), pair("XP4A", "XP4B"), "XSCP", "XSCN"]),
            (["XCREF", "XPE", "XPPB", "XPPBSW", "XPC", "XPS2", "XPR2", "XPF2", "XSRP", "XS0P", "XS1P", "XS2P",
              "XI0P", "XI1P", "XI2P", "XRVC", "XR1", "XR2", "XR3"],
             [split("XM2T", 10), "XNE", "XMB", "XMBSW", "XMPB", "XNR2", "XGR2SW", "XNC", "XVCSW", "XSRN", "XS0N",
              "XS1N", "XS2N", "XI0N", "XI1N", "XI2N"]),
        ],
    },
    "preamp": {
        "stripe": 30,
        "sensitive": {"IN", "INSENSE", "GATE", "D", "OUT", "F1", "F2", "X1", "X2", "G1"},
        "bands": [
            ([split("XMPT", 42, (0, 2)), "XRTS"], [split("XMPT", 42, (1, 2))]),
            ([pair("XMP1", "XMP2", 8, 2)],
             [pair("XMPC1", "XMPC2", 8), "XMPCD", "XMPREF", "XRPS", "XMSB2", "XMSE7", "XMSE8", "XMPCB", "XRCS", "XMPFD", "XMPFS2",
              "XMSB3", "XMSE9", "XMSE10"]),
            ([pair("XMP3", "XMP4", 1), "XMPLD", "XMSBL", "XMSEL", "XMSGP", pair("XMNC1", "XMNC2", 1), "XMPRS", "XRL",
              "XMSE2", "XMSRG", "XMNF", "XMNK", "XMPFS", "XMNFS", "XMSRV", "XMSEI"],
             ["XCC", pair("XMNS1", "XMNS2", 8), "XMSGN", "XRBG"]),
            (["XCCB", "XCPC", "XCFP", "XCFPL", "XCFPF", "XCFNF", "XRFP", "XRFPF", "XRFNF", "XRFPL", "XRFCAS", "XRFPC",
              "XRPFS", "XRNFS", "XRPFD", "XRPFS2", "XRNFD", "XRB", "XRD3", "XRD4", "XRDL"],
             ["XMNIB", split("XMNP", 16), "XRNP", "XRNQ", "XMSEP", split("XMNL", 16), "XRNL", "XRNLQ", "XMSELW",
              "XMNSK", "XRSK", "XRSKQ", "XMSE1", "XMNCB", "XMSE3", "XMNWB", "XMNWC", "XMNFD", "XMSB4", "XMSE5",
              "XMSE6", "XMSBC", "XMSBP", "XMSEPC"]),
        ],
    },
}
PLAN = PLANS[CELL]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)


# netlist
def si(text):
    number, unit = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower()).groups()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1}
    return float(number) * scale[unit]


def read_netlist(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    ports, devices = [], {}
    for line in text.splitlines():
        words = line.split()
        if re.match(r"\**\.subckt\s", line, re.I):
            ports = words[2:]
        elif words and words[0][0] in "Xx":
            bare = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if bare[-1] != "cparasitic":
                sizes = {key: si(value) for key, value in values.items() if key in ("w", "l", "ng", "m")}
                devices[words[0]] = {"model": bare[-1], "nodes": bare[:-1], **sizes}
    return ports, devices


PORTS, DEVICES = read_netlist(ROOT / "build" / "xschem" / f"{CELL}.spice")
SUBSTRATE = next(device["nodes"][3] for device in DEVICES.values() if device["model"].endswith("nmos"))
SENSITIVE = PLAN["sensitive"]


# drawing helpers
def nm(um):
    return int(round(um * 200)) * 5


def rect(cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(pya.Box(left, bottom, right, top))


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def pcell(name, **values):
    made = layout.create_cell(name, "SG13_dev", {key: f"{value:.4f}u" if isinstance(value, float) else value
                                                  for key, value in values.items()})
    if made is None:
        raise RuntimeError(f"the kit's {name} PCell is not available: set KLAYOUT_PATH to the kit's klayout folder")
    return made


def shapes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return sorted((polygon.bbox() for polygon in region.merged().each()), key=lambda box: (box.left, box.bottom))


class Block:
    """A placed unit: a cell drawn with the channel below it, and its pins (x, y, layer, role)."""

    def __init__(self, cell, pins, nets, well=None):
        self.cell, self.pins, self.nets, self.well = cell, pins, nets, well
        boxes = [cell.bbox_per_layer(index) for index in layout.layer_indexes()
                 if (layout.get_info(index).layer, layout.get_info(index).datatype) not in (NWELL, NBULAY)]
        self.box = sum(boxes, pya.Box())
        self.x, self.joined = 0, False  # joined: no tap between it and the block before
        self.device, self.fingers = None, 0


# blocks
cache = {}


def mos_cell(model, finger, length, fingers, spread=0):
    """The kit's transistor with its drains joined below it, its gates below those and its sources above it.
    spread moves the gate's strap left and the drain's right by that much, away from the source's."""
    key = (model, finger, length, fingers, spread)
    if key in cache:
        return cache[key]
    device = pcell(model[-4:], w=finger * fingers, l=length, ng=fingers)
    cell = layout.create_cell(f"{model[-4:]}_{finger:g}x{fingers}_{length:g}{'s' * bool(spread)}".replace(".", "p"))
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    strips, gates, active = shapes(device, M1), shapes(device, POLY), shapes(device, ACTIV)
    low = min(min(box.bottom for box in strips + active), min(box.bottom for box in gates) + 180)
    high = max(max(box.top for box in strips + active), max(box.top for box in gates) - 180)
    left, right = strips[0].left - 130, strips[-1].right + 130

    # drains and sources, every other strip
    rect(cell, M1, left, low - 460, right + spread, low - 200)
    rect(cell, M1, left, high + 200, right, high + 460)
    for n, strip in enumerate(strips):
        if n % 2:
            rect(cell, M1, strip.left, low - 460, strip.right, strip.bottom)
        else:
            rect(cell, M1, strip.left, strip.top, strip.right, high + 460)

    # Gates joined by a poly bar under the drain bus, with one contact at its left end: a Metal1 bar
    # would add its coupling to the drain on every finger, and a bar below the bus more poly.
    bar = min(gate.bottom for gate in gates)
    rect(cell, POLY, min(-650 - spread, gates[0].left - 150), bar - 300, gates[-1].right + 150, bar)
    rect(cell, CONT, -580 - spread, bar - 230, -420 - spread, bar - 70)
    rect(cell, M1, -750 - spread, bar - 280, -250 - spread, bar - 20)

    # a strap for each terminal, and one more every eight fingers
    pins = [(-500 - spread, bar - 150, M1, "g")]
    pins += [(strip.center().x, low - 330 if n % 2 else high + 330, M1, "sd"[n % 2])
             for n, strip in enumerate(strips) if n % 8 < 2 and not (spread and n % 2)]
    if spread:
        pins.append((right + spread - 200, low - 330, M1, "d"))
    cache[key] = cell, pins
    return cache[key]


def mos_block(model, finger, length, fingers, drain, gate, source, body):
    spread = 700 if fingers < 3 and len({drain, gate, source} & SENSITIVE) > 1 else 0
    cell, pins = mos_cell(model, finger, length, fingers, spread)
    return Block(cell, pins, {"d": drain, "g": gate, "s": source}, body)


def resistor_block(name):
    """A resistor as one PCell bent into an even number of stripes, both ends towards the channel, or
    a short one straight.

    A bend has less resistance than its centre line, and LVS holds the centre line to 1 % of the
    schematic's l, so we lengthen it by up to 0.9 % to win back what the bends lose.
    """
    device = DEVICES[name]
    model, width, length = device["model"], device["w"] * 1e6, device["l"] * 1e6
    stripes = 2 * max(1, round(length / PLAN["stripe"] / 2)) if length > PLAN["stripe"] else 1
    bends = stripes - 1
    loss = 2 * width - 2 / 1.85 * (width + WIDTH_DELTA[model])
    centre = min(length + bends * loss, length * 1.009)
    piece = nm((centre - bends * (2 * width + BEND_SPACE)) / (bends + 1)) / 1000
    key = (model, width, length)
    if key not in cache:
        cell = pcell(model, w=width, l=piece, b=bends, ps=BEND_SPACE)
        heads = sorted(shapes(cell, M1), key=lambda box: (box.bottom, box.left))
        pins = [(heads[0].center().x, heads[0].center().y, M1, "a")]
        if bends:
            pins.append((heads[1].center().x, heads[1].center().y, M1, "b"))
        else:
            # the far end comes back on a strap beside the body
            far = heads[1]
            wrapper = layout.create_cell(f"{model}_{width:g}x{length:g}".replace(".", "p"))
            wrapper.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
            rect(wrapper, M1, far.left, far.bottom, far.right + 900, far.top)
            pins.append((far.right + 600, far.center().y, M1, "b"))
            cell = wrapper
        simulated = (piece * (bends + 1) + bends * (2 / 1.85 * (width + WIDTH_DELTA[model]) + BEND_SPACE)) / length - 1
        print(f"{name}: {length:g} um as {bends + 1} stripes of {piece:g} um, simulated {100 * simulated:+.2f} %")
        cache[key] = cell, pins
    cell, pins = cache[key]
    return Block(cell, pins, dict(zip("ab", device["nodes"])))


def capacitor_block(name):
    """A MIM capacitor whose top plate leaves through a TopMetal1 tab to a Metal5 pad below the bottom plate."""
    device = DEVICES[name]
    width, length = device["w"] * 1e6, device["l"] * 1e6
    if (width, length) not in cache:
        cell = layout.create_cell(f"cmim_{width:g}x{length:g}".replace(".", "p"))
        plate = pcell("cmim", w=width, l=length)
        cell.insert(pya.CellInstArray(plate.cell_index(), pya.Trans()))
        inner = shapes(plate, TM1)[0]  # the PCell insets its TopMetal1 by a size-dependent amount
        left = inner.left
        rect(cell, TM1, left, -2900, left + 1640, inner.bottom + 1000)
        rect(cell, TV1, left + 610, -2480, left + 1030, -2060)
        rect(cell, M5, left + 510, -2580, left + 1130, -1200)
        pins = [(left + 820, -1500, M5, "top"), (max(nm(width) - 800, left + 2300), -400, M5, "bottom")]
        cache[width, length] = cell, pins
    cell, pins = cache[width, length]
    return Block(cell, pins, dict(zip(("top", "bottom"), device["nodes"])))


def tap_block(kind, net):
    if kind not in cache:
        # The PCell's nBuLay and the deck's own under a wide well leave slivers (NBL.a), so it is left out.
        cache[kind] = layout.create_cell(kind)
        cache[kind].copy_tree(pcell(kind, w=1.0, l=1.0))
        cache[kind].clear(layout.layer(*NBULAY))
    return Block(cache[kind], [(500, 500, M1, "b")], {"b": net}, net)


def transistor_units(name, unit=None):
    device = DEVICES[name]
    fingers = int(device.get("ng", 1) * device.get("m", 1))
    finger = round(device["w"] * 1e6 / device.get("ng", 1), 4)
    length = round(device["l"] * 1e6, 4)
    unit = unit or fingers
    counts = [unit] * (fingers // unit) + [fingers % unit] * bool(fingers % unit)
    units = [mos_block(device["model"], finger, length, count, *device["nodes"]) for count in counts]
    for block, count in zip(units, counts):
        block.device, block.fingers = name, count
    return units


def dummy(name, fingers):
    device = DEVICES[name]
    body = device["nodes"][3]
    finger = round(device["w"] * 1e6 / device.get("ng", 1), 4)
    return mos_block(device["model"], finger, round(device["l"] * 1e6, 4), fingers, body, body, body, body)


def blocks(item):
    """The blocks of one entry of a plan, in order."""
    a, b, unit, dummies, part = item if isinstance(item, tuple) else (item, None, None, 0, None)
    if a not in DEVICES:
        print(f"plan: {a} is not in the netlist")
        return []
    model, copies = DEVICES[a]["model"], int(DEVICES[a].get("m", 1))
    if model in ("rhigh", "rppd", "rsil"):
        return [resistor_block(a) for _ in range(copies)]
    if model == "cap_cmim":
        return [capacitor_block(a) for _ in range(copies)]
    if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
        raise RuntimeError(f"{a}: the script draws no {model}")
    first = transistor_units(a, unit)
    second = transistor_units(b, unit) if b in DEVICES else []
    if part:
        # each row takes its share of both devices, the rows starting with alternate ones
        n, count = part
        first, second = (units[len(units) * n // count:len(units) * (n + 1) // count] for units in (first, second))
        if n % 2 and second:
            first, second = second, first
    order = []
    for n in range(max(len(first), len(second))):
        both = [*first[n:n + 1], *second[n:n + 1]]
        order += both[::-1] if n % 2 else both
    for n, block in enumerate(order):
        block.joined = bool(second) and n % 2 == 1  # a tap between AB and BA leaves the centroids together
    if dummies:
        ends = [dummy(a, dummies) for _ in range(2)]
        order[0].joined = ends[1].joined = True
        return ends[:1] + order + ends[1:]
    return order


# rows
def row(items):
    """Blocks left to right, grouped by well, with taps at both ends of each group and every TAP_EVERY."""
    groups, cursor, last_tap = [], 0, 0

    def put(block):
        nonlocal cursor
        before = groups[-1][1][-1] if groups[-1][1] else None
        if before:
            # the gap that sensitive straps on either side need, from the pins nearest the joint
            ends = [(before.x + x, before.nets[role]) for x, *_, role in before.pins if before.nets[role] in SENSITIVE]
            starts = [(x - block.box.left, block.nets[role]) for x, *_, role in block.pins if block.nets[role] in SENSITIVE]
            cursor += max([0] + [APART - (cursor + x - end) for end, net in ends for x, other in starts if net != other])
        block.x = cursor - block.box.left
        cursor = block.x + block.box.right + GAP
        groups[-1][1].append(block)

    def tap():
        nonlocal last_tap
        if groups[-1][0] is not None:
            put(tap_block("ptap1" if groups[-1][0] == SUBSTRATE else "ntap1", groups[-1][0]))
            last_tap = cursor

    for block in [block for item in items for block in blocks(item)]:
        well = block.well
        if groups and well is None and groups[-1][0] in (None, SUBSTRATE):
            well = groups[-1][0]
        if not groups or groups[-1][0] != well:
            if groups:
                tap()
                cursor += WELL_GAP
            groups.append((well, []))
            tap()
        elif cursor - last_tap > TAP_EVERY and not block.joined:
            tap()
        put(block)
    if groups:
        tap()
    return groups


listed = {name for upper, lower in PLAN["bands"] for item in upper + lower
          for name in (item if isinstance(item, tuple) else (item,))[:2]}
rest = sorted((name for name in DEVICES if name not in listed), key=lambda name: (DEVICES[name]["nodes"][-1], name))
for name in rest:
    print(f"plan: {name} is not placed, so it goes at the end of the last band")


class Band:
    def __init__(self, upper, lower):
        self.wells = row(upper), row(lower)
        self.rows = [[block for _, members in groups for block in members] for groups in self.wells]
        self.pins = [(block.x + x, block.nets[role], above) for above, placed in zip((True, False), self.rows)
                     for block in placed for x, _, _, role in block.pins]
        self.nets = {net for _, net, _ in self.pins}


last = len(PLAN["bands"]) - 1
bands = [Band(upper + [name for name in rest if DEVICES[name]["model"].endswith("pmos")] * (n == last),
              lower + [name for name in rest if not DEVICES[name]["model"].endswith("pmos")] * (n == last))
         for n, (upper, lower) in enumerate(PLAN["bands"])]


# spines: the nets of more than one band, on the side nearer their pins
reach = max(block.x + block.box.right for band in bands for placed in band.rows for block in placed)
spines = {}
for side in ("left", "right"):
    nets = []
    for net in sorted({net for band in bands for net in band.nets}):
        if sum(net in band.nets for band in bands) > 1:
            middle = sum(x for band in bands for x, name, _ in band.pins if name == net) / \
                     sum(name == net for band in bands for _, name, _ in band.pins)
            if (middle < reach / 2 or net in WIDE) == (side == "left"):
                nets.append(net)
    # sensitive spines nearest the rows, each with a quiet one beyond it
    quiet = [net for net in nets if net not in SENSITIVE]
    loud = [net for net in nets if net in SENSITIVE]
    nets = [net for twins in zip(loud, quiet) for net in twins] + loud[len(quiet):] + quiet[len(loud):]
    edge = -2500 if side == "left" else reach + 2500
    for net, after in zip(nets, nets[1:] + [None]):
        width = WIDE.get(net, SPINE)
        centre = edge - width // 2 if side == "left" else edge + width // 2
        spines[net] = centre, width
        space = QUIET_SPACE * 2 if {net, after} & SENSITIVE else SPINE_SPACE
        edge = centre - width // 2 - space if side == "left" else centre + width // 2 + space


# channels
def overlap(a, b):
    return min(a[1], b[1]) - max(a[0], b[0])


def channel(band):
    spans, weight = {}, {}
    for x, net, above in band.pins:
        low, high = spans.get(net, (math.inf, -math.inf))
        spans[net] = min(low, x), max(high, x)
        weight[net] = weight.get(net, 0) + (1 if above else -1)
    for net in spans:
        if net in spines:
            low, high = spans[net]
            spans[net] = min(low, spines[net][0]), max(high, spines[net][0])
    def lean(track):
        """Its pins above less those below, which orders the tracks for the fewest crossings of straps,
        unless the plan puts a net elsewhere."""
        leans = PLAN.get("lean", {})
        return max([leans.get(net, -999) for net, *_ in track[0]] + [sum(weight[net] for net, *_ in track[0])])

    # nets packed end to end onto tracks in order of lean
    rows = []  # [[net, low, high], ...], width
    for net in sorted(spans, key=lambda net: (PLAN.get("lean", {}).get(net, weight[net]), spans[net])):
        segment, width = [net, spans[net][0] - 400, spans[net][1] + 400], WIDE.get(net, TRACK)
        free = [track for track in rows[-2:] if width == TRACK == track[1]
                and all(overlap(segment[1:], other[1:]) < -700 for other in track[0])]
        if free:
            free[0][0].append(segment)
        else:
            rows.append([[segment], width])

    def clash(one, other):
        """Where sensitive nets of two neighbouring tracks run side by side."""
        return [(max(a[1], b[1]), min(a[2], b[2])) for a in one[0] for b in other[0]
                if a[0] in SENSITIVE and b[0] in SENSITIVE and overlap(a[1:], b[1:]) > -1000]

    # Tracks go from the lower row's nets up to the upper row's, except that a track is passed over for
    # one of the next few where it would run a sensitive net beside another. What still clashes gets a
    # grounded shield between, or only a wider gap where the two run side by side for a short way.
    rows.sort(key=lean)
    stacked = []
    while rows:
        track = next((track for track in rows[:4] if not stacked or not clash(stacked[-1], track)), rows[0])
        rows.remove(track)
        clashes = clash(stacked[-1], track) if stacked else []
        if sum(high - low for low, high in clashes) > SHIELD_FROM:
            low, high = min(low for low, _ in clashes) - 1000, max(high for _, high in clashes) + 1000
            rail = next(net for net in RAILS + (None,) if net is None or net in band.nets)
            if rail is None:
                raise RuntimeError(f"band {bands.index(band)}: no rail to hold a shield")
            ties = [x for x, net, _ in band.pins if net == rail]
            if not any(low <= x <= high for x in ties):
                nearest = min(ties, key=lambda x: min(abs(x - low), abs(x - high)))
                low, high = min(low, nearest - 400), max(high, nearest + 400)
            stacked.append([[[rail, low, high]], TRACK])
        elif clashes:
            stacked.append(None)
        stacked.append(track)

    band.tracks, height, previous = {}, 0, False
    for track in stacked:
        if track is None:
            height += QUIET_SPACE
            continue
        loud = any(net in SENSITIVE for net, *_ in track[0])
        height += QUIET_SPACE if loud or previous else TRACK_SPACE
        for net, low, high in track[0]:
            band.tracks.setdefault(net, []).append((height + track[1] // 2, low, high, track[1]))
        height += track[1]
        previous = loud
    band.height = height + TRACK_SPACE


for band in bands:
    channel(band)


# rows placed, each pin stacked up or down to its strap's metal
METALS, VIAS = [M1, M2, M3, M4, M5], [V1, V2, V3, V4]


def drop(cell, x, y, metal, net, upper, tracks):
    """Vias from the pin's metal to the strap's (Metal2 above, Metal4 below), then the strap to the farthest
    track of the net over it, with a via on each of its tracks on the way."""
    reached = [track for track in tracks[net] if track[1] <= x <= track[2]]
    strap = 1 if upper else 3
    low, high = sorted((METALS.index(metal), strap))
    for n in range(low, high):
        square(cell, VIAS[n], x, y, 95)
        if n > low:
            rect(cell, METALS[n], x - 130, y - 290, x + 130, y + 290)
    end = min(track[0] for track in reached) if upper else max(track[0] for track in reached)
    bottom, up = sorted((end, y))
    rect(cell, METALS[strap], x - 100, bottom - 170, x + 100, up + 170)
    for track in reached:
        square(cell, VIAS[1 if upper else 2], x, track[0], 95)


offset = 0
for n, band in enumerate(bands):
    band.cell = layout.create_cell(f"{CELL}_band{n}")
    for net, tracks in band.tracks.items():
        for y, low, high, width in tracks:
            rect(band.cell, M3, low, y - width // 2, high, y + width // 2)
    for above, placed in zip((True, False), band.rows):
        for block in placed:
            if above:
                block.trans = pya.Trans(block.x, band.height + 800 - block.box.bottom)
            else:
                block.trans = pya.Trans(pya.Trans.M0, block.x, -800 + block.box.bottom)
            band.cell.insert(pya.CellInstArray(block.cell.cell_index(), block.trans))
            for x, y, metal, role in block.pins:
                point = block.trans * pya.Point(x, y)
                drop(band.cell, point.x, point.y, metal, block.nets[role], above, band.tracks)
    for net, members in band.wells[0] + band.wells[1]:
        if net not in (None, SUBSTRATE):
            box = sum((member.cell.bbox().transformed(member.trans) for member in members), pya.Box())
            rect(band.cell, NWELL, box.left, box.bottom, box.right, box.top)
    box = band.cell.bbox()
    offset -= box.top if n == 0 else box.top + WELL_GAP
    band.offset = offset
    top.insert(pya.CellInstArray(band.cell.cell_index(), pya.Trans(0, offset)))
    offset += box.bottom

# spines, and a label on each port's busiest band
for net, (x, width) in spines.items():
    heights = [band.offset + y for band in bands for y, low, high, _ in band.tracks.get(net, []) if low <= x <= high]
    rect(top, M4, x - width // 2, min(heights) - 300, x + width // 2, max(heights) + 300)
    for y in heights:
        square(top, V3, x, y, 95)
for net in PORTS:
    counts = [sum(name == net for _, name, _ in band.pins) for band in bands]
    if max(counts):
        band = bands[counts.index(max(counts))]
        y, low, *_ = max(band.tracks[net], key=lambda track: track[2] - track[1])
        top.shapes(layout.layer(*LABEL)).insert(pya.Text(net, low + 200, band.offset + y))

# matched pairs
placed = [block for band in bands for row_ in band.rows for block in row_]
pairs = {item[:2] for upper, lower in PLAN["bands"] for item in upper + lower if isinstance(item, tuple) and item[1]}
for a, b in sorted(pairs):
    units = [[block for block in placed if block.device == name] for name in (a, b)]
    centres = [sum((block.x + block.box.center().x) * block.fingers for block in group)
               / max(1, sum(block.fingers for block in group)) / 1000 for group in units]
    print(f"{a}/{b}: {len(units[0])} and {len(units[1])} units, centroids {abs(centres[0] - centres[1]):.2f} um apart")

missing = [port for port in PORTS if not any(port in band.nets for band in bands)]
if missing:
    print(f"ports on no device, so not drawn: {' '.join(missing)}")
out = ROOT / "build" / "layout" / f"{CELL}.gds"
out.parent.mkdir(parents=True, exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(str(out), options)
box = top.dbbox()
print(f"{out.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um, {len(placed)} blocks, "
      f"{len(bands)} bands of {', '.join(str(len({y for tracks in band.tracks.values() for y, *_ in tracks})) for band in bands)} tracks")
