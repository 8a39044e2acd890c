import math
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "met2pin": (69, 16), "met2text": (69, 5), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
TRACK = 0.8
PIN = 0.26

layout = db.Layout()
layout.dbu = 0.001
layer_of = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer_of[layer]).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))


def snap(value):
    return nm(value) / 1000


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Part:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.pins = []
        self.width = 0.0
        self.height = 0.0


# devices

def mos(name, kind, w, l, drain, gate, source, fingers=1, lvt=False):
    part = Part(name)
    cell = part.cell
    width = w / fingers
    sd = 0.36
    pitch = l + sd
    tap_x, gate_x, diff_x = 0.45, 0.95, 1.2
    bar_y, diff_y = 0.85, 1.34
    top = diff_y + width
    diff_end = diff_x + fingers * pitch + sd
    part.width = diff_end + 0.5
    part.height = top + 1.55
    body = "vss" if kind == "n" else "vdd"

    # diffusion, fingers and gate bar
    rect(cell, "diff", diff_x, diff_y, diff_end, top)
    contacts = [gate_x] + [diff_x + sd + index * pitch + l / 2 for index in range(fingers)]
    rect(cell, "poly", gate_x - 0.165, bar_y, max(contacts[-1] + 0.165, diff_end - sd), bar_y + 0.33)
    for index in range(fingers):
        left = diff_x + sd + index * pitch
        rect(cell, "poly", left, bar_y, left + l, top + 0.13)
    for x in contacts:
        square(cell, "licon", x, bar_y + 0.165, 0.17)
    rect(cell, "li", gate_x - 0.165, bar_y + 0.08, contacts[-1] + 0.165, bar_y + 0.25)
    rect(cell, "npc", gate_x - 0.185, bar_y - 0.02, contacts[-1] + 0.185, bar_y + 0.35)
    square(cell, "mcon", gate_x, bar_y + 0.165, 0.17)

    # source and drain strips
    count = max(1, int((width - 0.12 - 0.17) / 0.34) + 1)
    start = snap(diff_y + (width - (2 * count - 1) * 0.17) / 2)
    mcons = max(1, int((2 * count - 1) * 0.17 / 0.36))
    middle = snap(start + (2 * count - 1) * 0.085)
    strips = [diff_x + sd / 2 + index * pitch for index in range(fingers + 1)]
    drains, sources = strips[1::2], strips[0::2]
    d_bar, s_bar = top + 0.45, top + 1.05
    for x in strips:
        for row in range(count):
            square(cell, "licon", x, start + 0.085 + row * 0.34, 0.17)
        rect(cell, "li", x - 0.085, start - 0.08, x + 0.085, start + (2 * count - 1) * 0.17 + 0.08)
        for row in range(mcons):
            square(cell, "mcon", x, middle + (row - (mcons - 1) / 2) * 0.36, 0.17)
    for group, bar, net in ((drains, d_bar, drain), (sources, s_bar, source)):
        pin = group[len(group) // 2]
        for x in group:
            end = part.height if x == pin else bar + 0.16
            rect(cell, "met1", x - PIN / 2, middle - (mcons - 1) * 0.18 - 0.145, x + PIN / 2, end)
            if len(group) > 1:
                square(cell, "via1", x, bar, 0.15)
        if len(group) > 1:
            rect(cell, "met2", group[0] - 0.2, bar - 0.15, group[-1] + 0.2, bar + 0.15)
        part.pins.append((net, pin))
    rect(cell, "met1", gate_x - PIN / 2, bar_y + 0.02, gate_x + PIN / 2, part.height)
    part.pins.append((gate, gate_x))

    # body tap
    rect(cell, "tap", 0.5, 0.3, part.width - 0.5, 0.59)
    taps = [0.75 + 0.5 * index for index in range(int((part.width - 1.5) / 0.5) + 1)]
    for x in taps:
        square(cell, "licon", x, 0.445, 0.17)
    rect(cell, "li", tap_x - 0.085, 0.36, taps[-1] + 0.165, 0.53)
    square(cell, "mcon", tap_x, 0.445, 0.17)
    rect(cell, "met1", tap_x - PIN / 2, 0.3, tap_x + PIN / 2, part.height)
    part.pins.append((body, tap_x))

    # implants and well
    device, contact = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    rect(cell, contact, 0.2, 0.175, part.width - 0.2, 0.715)
    rect(cell, device, 0.2, diff_y - 0.125, part.width - 0.2, top + 0.125)
    if kind == "p":
        rect(cell, "nwell", 0, 0.1, part.width, top + 0.3)
    if lvt:
        rect(cell, "lvtn", 0.2, diff_y - 0.3, part.width - 0.2, top + 0.3)
    return part


def resistor(name, first, second, length, segments=1):
    """High-resistance poly, 0.35 um wide, as segments in series joined at their heads."""
    part = Part(name)
    cell = part.cell
    piece = length / segments
    x0, y0, pitch = 1.2, 0.8, 0.8
    head = 2.16
    top = y0 + 2 * head + piece
    xs = [x0 + index * pitch for index in range(segments)]
    for x in xs:
        rect(cell, "poly", x, y0, x + 0.35, top)
        rect(cell, "polyres", x, y0 + head, x + 0.35, top - head)
        for low in (y0, top - head):
            rect(cell, "licon", x + 0.08, low + 0.08, x + 0.27, low + head - 0.08)
            rect(cell, "li", x + 0.08, low, x + 0.27, low + head)

    # joints between segments
    for index in range(segments - 1):
        low = top - head if index % 2 == 0 else y0
        rect(cell, "li", xs[index] + 0.08, low + 0.9, xs[index + 1] + 0.27, low + 1.26)

    # terminals: first at the bottom of segment one, second at the free head of the last
    right = xs[-1] + 0.35
    free_top = segments % 2 == 1
    part.width = right + 1.7
    part.height = top + 0.6
    centre = xs[0] + 0.175
    square(cell, "mcon", centre, y0 + 0.3, 0.17)
    rect(cell, "met1", x0 - 0.73, y0 + 0.155, centre + 0.115, y0 + 0.445)
    rect(cell, "met1", x0 - 0.73, y0 + 0.155, x0 - 0.47, part.height)
    part.pins.append((first, x0 - 0.6))
    last = xs[-1] + 0.175
    if free_top:
        square(cell, "mcon", last, top - 0.3, 0.17)
        rect(cell, "met1", last - 0.13, top - 0.445, last + 0.13, part.height)
        part.pins.append((second, last))
    else:
        square(cell, "mcon", last, y0 + 0.3, 0.17)
        rect(cell, "met1", last - 0.115, y0 + 0.155, right + 0.73, y0 + 0.445)
        rect(cell, "met1", right + 0.47, y0 + 0.155, right + 0.73, part.height)
        part.pins.append((second, right + 0.6))

    # implants
    for layer in ("rpm", "psdm", "npc"):
        rect(cell, layer, x0 - 0.5, y0 - 0.4, right + 0.5, top + 0.4)
    return part


def resistor_pair(name, first, second, length, bars=2):
    """High-resistance poly bars in parallel, two unless told, joined at both heads on local interconnect."""
    part = Part(name)
    cell = part.cell
    x0, y0, pitch = 1.2, 0.8, 0.8
    head = 2.16
    top = y0 + 2 * head + length
    xs = [x0 + index * pitch for index in range(bars)]
    for x in xs:
        rect(cell, "poly", x, y0, x + 0.35, top)
        rect(cell, "polyres", x, y0 + head, x + 0.35, top - head)
        for low in (y0, top - head):
            rect(cell, "licon", x + 0.08, low + 0.08, x + 0.27, low + head - 0.08)
            rect(cell, "li", x + 0.08, low, x + 0.27, low + head)
    if bars > 1:
        for low in (y0, top - head):
            rect(cell, "li", xs[0] + 0.08, low + 0.9, xs[-1] + 0.27, low + 1.26)
    bar_terminals(part, first, second, x0, y0, xs[-1] + 0.35, xs[0] + 0.175, xs[-1] + 0.175, top)
    return part


def bar_terminals(part, first, second, x0, y0, right, near, far, top):
    """Terminals of a bar part, first beside its bottom head and second above its top head, and its implants."""
    cell = part.cell
    part.width = right + 1.7
    part.height = top + 0.6
    square(cell, "mcon", near, y0 + 0.3, 0.17)
    rect(cell, "met1", x0 - 0.73, y0 + 0.155, near + 0.115, y0 + 0.445)
    rect(cell, "met1", x0 - 0.73, y0 + 0.155, x0 - 0.47, part.height)
    part.pins.append((first, x0 - 0.6))
    square(cell, "mcon", far, top - 0.3, 0.17)
    rect(cell, "met1", far - 0.13, top - 0.445, far + 0.13, part.height)
    part.pins.append((second, far))
    for layer in ("rpm", "psdm", "npc"):
        rect(cell, layer, x0 - 0.5, y0 - 0.4, right + 0.5, top + 0.4)


def wide_resistor(name, first, second, width, length):
    """One high-resistance poly bar of a kit width, contacted across its heads by a row of slots."""
    part = Part(name)
    cell = part.cell
    x0, y0 = 1.2, 0.8
    head = 2.16
    top = y0 + 2 * head + length
    right = x0 + width
    rect(cell, "poly", x0, y0, right, top)
    rect(cell, "polyres", x0, y0 + head, right, top - head)
    slots = int((width - 0.16 - 0.19) / 0.51) + 1
    offset = (width - (slots - 1) * 0.51 - 0.19) / 2
    for low in (y0, top - head):
        for index in range(slots):
            left = x0 + offset + index * 0.51
            rect(cell, "licon", left, low + 0.08, left + 0.19, low + head - 0.08)
        rect(cell, "li", x0 + 0.08, low, right - 0.08, low + head)

    bar_terminals(part, first, second, x0, y0, right, x0 + 0.175, right - 0.175, top)
    return part


def stack(cell, x, y, highest):
    """Pads and cuts from metal 1 up to metal 3 or metal 4."""
    square(cell, "met1", x, y, 0.4)
    square(cell, "via1", x, y, 0.15)
    square(cell, "met2", x, y, 0.4)
    square(cell, "via2", x, y, 0.2)
    square(cell, "met3", x, y, 0.5)
    if highest == "met4":
        square(cell, "via3", x, y, 0.2)
        square(cell, "met4", x, y, 0.5)


def capacitor(name, top_net, bottom_net, size):
    """MIM capacitor between metal 3 and metal 4, top plate first as the kit orders it."""
    part = Part(name)
    cell = part.cell
    low = 1.0
    high = low + size
    rect(cell, "met3", low - 0.14, low - 0.14, high + 0.14, high + 0.14)
    rect(cell, "capm", low, low, high, high)
    rect(cell, "met4", low, low, high, high)
    count = int((size - 0.8) / 0.8) + 1
    offset = (size - (count - 1) * 0.8) / 2
    for row in range(count):
        for column in range(count):
            square(cell, "via3", low + offset + column * 0.8, low + offset + row * 0.8, 0.2)

    # plate taps, bottom on the left, top on the right
    pad_y = high + 1.9
    bottom_x, top_x = low + 0.4, high - 0.4
    rect(cell, "met3", bottom_x - 0.25, high, bottom_x + 0.25, pad_y + 0.25)
    stack(cell, bottom_x, pad_y, "met3")
    rect(cell, "met4", top_x - 0.25, high, top_x + 0.25, pad_y + 0.25)
    stack(cell, top_x, pad_y, "met4")
    part.width = high + 1.0
    part.height = pad_y + 0.8
    for net, x in ((bottom_net, bottom_x), (top_net, top_x)):
        rect(cell, "met1", x - PIN / 2, pad_y, x + PIN / 2, part.height)
        part.pins.append((net, x))
    return part


# rows and their tracks

def row(name, lower, upper=(), left=(), right=(), order=(), pairs=(), open_nets=(), labels=(), through=(), through_at=0.0,
        pack=False):
    """Two rows of parts facing one channel, every net on its own metal 2 track, metal 1 drops at the pins.

    Ports in through leave as columns through a gap that starts through_at um along both rows, which the
    caller keeps clear of parts. With pack, nets
    that are neither ports nor pairs share a track with nets of their own reach whose spans they miss.
    """
    block = Part(name)
    cell = block.cell
    margin = 0.5 + len(left) * TRACK if left else 0.0

    def arrange(items):
        x, placed = margin, []
        for part, mirrored, connect, at in items:
            if at is not None:
                if margin + at < x - 1e-6:
                    sys.exit(f"{name}: {part.cell.name} placed over its neighbour")
                x = margin + at
            placed.append((part, mirrored, connect or {}, x))
            x += part.width
        return placed, x

    lower, lower_end = arrange(lower)
    upper, upper_end = arrange(upper)
    end = max(lower_end, upper_end) + 0.5
    block.width = end + len(right) * TRACK + 0.3

    # pins by net
    pins = []
    for tier, placed in (("lower", lower), ("upper", upper)):
        for part, mirrored, connect, x in placed:
            for net, pin_x in part.pins:
                pins.append((connect.get(net, net), x + part.width - pin_x if mirrored else x + pin_x, tier, part))
    for offset, nets in ((0.5, left), (end, right), (margin + through_at + 0.5, through)):
        for number, net in enumerate(nets):
            pins.append((net, offset + number * TRACK + 0.15, "port", None))
    nets = {}
    for net, x, tier, part in pins:
        nets.setdefault(net, []).append((x, tier, part))
    ports = list(left) + list(right) + list(through) + list(labels)
    for net, where in nets.items():
        if len(where) < 2 and net not in open_nets and net not in ports:
            sys.exit(f"{name}: net {net} has one pin")
    tracks = [net for net in order if net in nets] + [net for net in nets if net not in order]
    tracks = [net for net in tracks if net not in open_nets]

    # nets that reach the upper row go highest, so fewer drops cross
    def reach(net):
        tiers = {tier for _, tier, _ in nets[net]}
        return ("upper" in tiers) + ("lower" not in tiers)

    tracks.sort(key=reach)

    # channel
    base = max([part.height for part, *_ in lower] + [0.0]) + 0.5
    alone = {net for pair in pairs for net in pair} | set(ports)
    slots, slot = [], {}
    for net in tracks:
        xs = [x for x, _, _ in nets[net]]
        span = (min(xs) - 1.0, max(xs) + 1.0)
        free = [number for number, (group, shared, spans) in enumerate(slots)
                if pack and shared and net not in alone and group == reach(net)
                and all(span[1] < low or span[0] > high for low, high in spans)]
        if not free:
            slots.append((reach(net), net not in alone, []))
            free = [len(slots) - 1]
        slots[free[0]][2].append(span)
        slot[net] = free[0]
    level = {net: base + 0.4 + slot[net] * TRACK for net in tracks}
    channel = base + 0.4 + (len(slots) - 1) * TRACK + 0.6
    block.height = channel + max([part.height for part, *_ in upper] + [0.0])
    for part, mirrored, connect, x in lower:
        trans = db.Trans(db.Trans.M90, nm(x + part.width), 0) if mirrored else db.Trans(nm(x), 0)
        cell.insert(db.CellInstArray(part.cell.cell_index(), trans))
    for part, mirrored, connect, x in upper:
        if mirrored:
            trans = db.Trans(db.Trans.R180, nm(x + part.width), nm(channel + part.height))
        else:
            trans = db.Trans(db.Trans.M0, nm(x), nm(channel + part.height))
        cell.insert(db.CellInstArray(part.cell.cell_index(), trans))

    # tracks and drops
    drops = []
    block.routes = {}
    for net in tracks:
        y = level[net]
        xs = [x for x, _, _ in nets[net]]
        rect(cell, "met2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
        length = max(xs) - min(xs)
        for x, tier, part in nets[net]:
            if tier == "lower":
                low, high = part.height, y + 0.16
            elif tier == "upper":
                low, high = y - 0.16, channel
            else:
                low, high = y - 0.16, block.height
            rect(cell, "met1", x - PIN / 2, low, x + PIN / 2, high)
            square(cell, "via1", x, y, 0.15)
            drops.append((x, low, high, net))
            length += high - low
        block.routes[net] = length
        if net in left or net in right or net in through:
            block.pins.append((net, xs[-1]))
        if labels:
            middle = (min(xs) + max(xs)) / 2
            text = db.Text(net, db.Trans(nm(middle), nm(y)))
            if net in ports:
                rect(cell, "met2pin", middle - 0.15, y - 0.15, middle + 0.15, y + 0.15)
                cell.shapes(layer_of["met2pin"]).insert(text)
            else:
                cell.shapes(layer_of["met2text"]).insert(text)

    # the shorter wire of each pair runs on past its last drop to the same length
    for first, second in pairs:
        short, long = sorted((first, second), key=block.routes.get)
        extra = block.routes[long] - block.routes[short]
        xs = [x for x, _, _ in nets[short]]
        y = level[short]
        if max(xs) + extra + 0.5 < block.width or min(xs) - extra - 0.5 < 0:
            rect(cell, "met2", max(xs), y - 0.15, max(xs) + 0.2 + extra, y + 0.15)
            block.width = max(block.width, max(xs) + extra + 0.5)
        else:
            rect(cell, "met2", min(xs) - 0.2 - extra, y - 0.15, min(xs), y + 0.15)
        block.routes[short] += extra

    # drops must keep metal 1 spacing, and those of one net on one track must not half overlap
    drops.sort()
    clashes = []
    for number, (x, low, high, net) in enumerate(drops):
        for other_x, other_low, other_high, other in drops[number + 1:]:
            if other_x - x >= PIN + 0.14:
                break
            touching = other_low < high + 0.14 and low < other_high + 0.14
            if touching and (other != net or other_x - x > 0.001):
                clashes.append(f"{net} and {other} at x = {x:.3f} um")
    if clashes:
        sys.exit(f"{name}: drops meet: " + "; ".join(clashes))
    return block


def place(parts, pattern):
    """Row items from names: a trailing ~ mirrors the part, name@x places it x um along the row."""
    items = []
    for token in pattern.split():
        token, _, where = token.partition("@")
        items.append((parts[token.rstrip("~")], token.endswith("~"), None, float(where) if where else None))
    return items


# cml cells

# sizes of cells/cml23.spice: tail finger (w, l) and count, load bars a side, drop bar width (none
# where the loads hang from vdd) and the width of each switching device
CML_FIRST = {
    "tail": (4, 1, 25), "bars": 2, "drop": 5.73, "clock": 8,
    "d1a": 6, "d1c": 6, "d1d": 18, "h1": 8,
    "d2": 8, "h2": 8,
    "d3a": 4, "d3b": 4, "d3c": 12, "d3d": 12, "h3": 8,
    "d4a": 4, "d4b": 4, "d4c": 12, "h4": 8,
    "pi": 0.84, "ni": 0.42,
}
CML_SIZES = {"mmd_cml23": CML_FIRST, "mmd_cml23second": dict(CML_FIRST, drop=None, d1d=30)}

# ports that leave at the right end of the cell rather than at its middle: the outputs, whose loads
# stand at that end already, and the second cell's mod inputs, which come from the dcvsl cell above it
CML_ENDS = {"mmd_cml23": ("outp", "outn"), "mmd_cml23second": ("outp", "outn", "modinp", "modinn")}

# each latch: clocks of its data and hold pairs, data and hold devices (name, size, drain, gate), the
# nets of its two loads, and its row from the tail to the clock pair
LATCHES = {
    "1": ("clkn", "clkp",
          [("d1a", "d1a", "q1n", "outn"), ("d1c", "d1c", "q1p", "outp"), ("d1d", "d1d", "q1p", "q4p"),
           ("h1a", "h1", "q1n", "q1p"), ("h1b", "h1", "q1p", "q1n")],
          ("q1p", "q1n"), "t1 m1 r1a r1b~ h1a h1b~ d1d d1a d1c~ c1a c1b~"),
    "2": ("clkp", "clkn",
          [("d2a", "d2", "outn", "q1p"), ("d2b", "d2", "outp", "q1n"),
           ("h2a", "h2", "outn", "outp"), ("h2b", "h2", "outp", "outn")],
          ("outp", "outn"), "t2 m2 r2a r2b~ h2a h2b~ d2a d2b~ c2a c2b~"),
    "3": ("clkn", "clkp",
          [("d3a", "d3a", "modoutn", "modinp"), ("d3b", "d3b", "modoutn", "outp"),
           ("d3c", "d3c", "modoutp", "modinn"), ("d3d", "d3d", "modoutp", "outn"),
           ("h3a", "h3", "modoutn", "modoutp"), ("h3b", "h3", "modoutp", "modoutn")],
          ("modoutp", "modoutn"), "t3 m3 r3a r3b~ h3a h3b~ d3a d3b d3c~ d3d~ c3a c3b~"),
    "4": ("clkp", "clkn",
          [("d4a", "d4a", "q4n", "modoutp"), ("d4b", "d4b", "q4p", "modoutn"), ("d4c", "d4c", "q4p", "pb"),
           ("h4a", "h4", "q4n", "q4p"), ("h4b", "h4", "q4p", "q4n")],
          ("q4p", "q4n"), "t4 m4 r4a r4b~ h4a h4b~ pi ni d4c d4a d4b~ c4a c4b~"),
}


def latch_parts(name, sizes, latch):
    """Parts of one cml latch at the sizes given, keyed by their schematic names without the x."""
    data_clock, hold_clock, devices, loads, _ = LATCHES[latch]
    top = f"common{latch}" if sizes["drop"] else "vdd"
    parts = {}

    def n(part, w, drain, gate, source):
        parts[part] = mos(f"{name}_{part}", "n", w, 0.15, drain, gate, source, math.ceil(w / 6 - 1e-9), lvt=True)

    n(f"c{latch}a", sizes["clock"], f"d{latch}", data_clock, f"s{latch}")
    n(f"c{latch}b", sizes["clock"], f"h{latch}", hold_clock, f"s{latch}")
    for part, size, drain, gate in devices:
        n(part, sizes[size], drain, gate, f"{part[0]}{latch}")
    for side, net in zip("ab", loads):
        parts[f"r{latch}{side}"] = resistor_pair(f"{name}_r{latch}{side}", top, net, 1, sizes["bars"])
    if sizes["drop"]:
        parts[f"m{latch}"] = wide_resistor(f"{name}_m{latch}", "vdd", top, sizes["drop"], 1)
    if latch == "4":
        parts["pi"] = mos(f"{name}_pi", "p", sizes["pi"], 0.15, "pb", "p", top)
        parts["ni"] = mos(f"{name}_ni", "n", sizes["ni"], 0.15, "pb", "p", "vss")
    w, l, count = sizes["tail"]
    parts[f"t{latch}"] = mos(f"{name}_t{latch}", "n", w * count, l, f"s{latch}", "cbias", "vss", count)
    return parts


def half(parts, latch, drop):
    """A latch's parts as (part, mirrored) from its tail to its clock pair."""
    tokens = LATCHES[latch][4].split()
    if not drop:
        tokens = [token for token in tokens if token != f"m{latch}"]
    return [(parts[token.rstrip("~")], token.endswith("~")) for token in tokens]


def pin_places(part, mirrored, x):
    return [(net, x + part.width - pin if mirrored else x + pin) for net, pin in part.pins]


def settle(items, anchor, leftwards, fixed, shared):
    """Places parts one after another away from anchor, each moved on by the least step that keeps its
    drops off those of fixed, the other row's pins, on the nets in shared; gives (part, mirrored, x)."""
    placed, edge = [], anchor
    for part, mirrored in reversed(items) if leftwards else items:
        for step in range(80):
            x = edge - part.width - 0.05 * step if leftwards else edge + 0.05 * step
            clash = False
            for net, pin in pin_places(part, mirrored, x):
                if net not in shared:
                    continue
                for other, other_pin in fixed:
                    if other in shared and abs(other_pin - pin) < PIN + 0.15 and not (other == net and abs(other_pin - pin) < 0.001):
                        clash = True
            if not clash:
                break
        else:
            sys.exit(f"no place for {part.cell.name}")
        placed.append((part, mirrored, x))
        edge = x if leftwards else x + part.width
    return sorted(placed, key=lambda item: item[2])


def cml23(name):
    """Master and slave below, mod and swallow latches above, the clock pairs of all four at the middle of
    one channel, where most of the cell's ports leave between them; each tail at the outer end of its latch."""
    sizes = CML_SIZES[name]
    ends = CML_ENDS[name]
    parts = {}
    for latch in LATCHES:
        parts[latch] = latch_parts(name, sizes, latch)
    drop = sizes["drop"]

    def sides(left, right):
        turned = [(part, not mirrored) for part, mirrored in reversed(half(parts[right], right, drop))]
        return half(parts[left], left, drop), turned

    rows = {"lower": sides("1", "2"), "upper": sides("4", "3")}
    ports = [net for net in "clkp clkn outp outn modinp modinn modoutp modoutn p cbias vdd vss".split() if net not in ends]
    gap = 0.5 + len(ports) * TRACK

    # the lower row lies close, the upper row steps aside wherever a drop of a net of both rows would
    # meet one below, because such nets share the middle tracks; x counts from the gap's left edge
    nets = {tier: {net for items in sides for part, _ in items for net, _ in part.pins} for tier, sides in rows.items()}
    shared = nets["lower"] & nets["upper"]
    left, right = rows["lower"]
    lower = settle(left, 0.0, True, [], shared) + settle(right, gap, False, [], shared)
    fixed = [pin for part, mirrored, x in lower for pin in pin_places(part, mirrored, x)]
    left, right = rows["upper"]
    upper = settle(left, 0.0, True, fixed, shared) + settle(right, gap, False, fixed, shared)
    start = -min(x for *_, x in lower + upper)

    def items(placed):
        return [(part, mirrored, None, start + x) for part, mirrored, x in placed]

    return row(name, items(lower), items(upper), right=ends, through=ports, through_at=start,
               order=["clkp", "clkn", "outp", "outn", "q1p", "q1n", "modoutp", "modoutn", "modinp", "modinn", "q4p", "p"],
               pairs=[("clkp", "clkn"), ("outp", "outn")], pack=True)


# dcvsl latch pair cell

def dcvsl23():
    parts = {}

    def n(name, w, drain, gate, source, fingers=1):
        parts[name] = mos(f"mmd_dcvsl23_{name}", "n", w, 0.15, drain, gate, source, fingers)

    def p(name, w, drain, gate):
        parts[name] = mos(f"mmd_dcvsl23_{name}", "p", w, 0.15, drain, gate, "vdd")

    def hold(name, l, drain, gate):
        parts[name] = mos(f"mmd_dcvsl23_{name}", "n", 0.42, l, drain, gate, "vss")

    p("p1a", 1.5, "q1p", "q1n")
    p("p1b", 1.5, "q1n", "q1p")
    n("n1a", 3, "q1n", "ob", "m1")
    n("n1b", 3, "m1", "q4n", "x1")
    n("n1c", 3, "q1p", "o", "x1")
    n("n1d", 3, "q1p", "q4p", "x1")
    n("f1", 3, "x1", "clkb", "vss")

    p("p3a", 3, "mo", "q3n")
    p("p3b", 1.5, "q3n", "mo")
    n("n3a", 3, "q3n", "modin", "m3")
    n("n3b", 3, "m3", "o", "x3")
    n("n3c", 6, "mo", "ob", "x3")
    n("f3", 6, "x3", "clkb", "vss")

    p("p2a", 2, "o", "ob")
    p("p2b", 2, "ob", "o")
    n("n2a", 6, "ob", "q1p", "x2", 2)
    n("n2b", 6, "o", "q1n", "x2", 2)
    n("f2", 6, "x2", "clk", "vss", 2)

    p("p4a", 1.5, "q4p", "q4n")
    p("p4b", 1.5, "q4n", "q4p")
    n("n4a", 3, "q4n", "mo", "m4")
    n("n4b", 3, "m4", "p", "x4")
    n("n4c", 3, "q4p", "q3n", "x4")
    n("f4", 3, "x4", "clk", "vss")

    hold("k1a", 0.15, "q1p", "q1n")
    hold("k1b", 0.15, "q1n", "q1p")
    hold("k3a", 0.15, "mo", "q3n")
    hold("k3b", 0.15, "q3n", "mo")
    hold("k2a", 0.15, "o", "ob")
    hold("k2b", 0.15, "ob", "o")
    hold("k4a", 0.15, "q4p", "q4n")
    hold("k4b", 0.15, "q4n", "q4p")
    hold("a1", 0.5, "x1", "clk")
    hold("a3", 0.5, "x3", "clk")
    hold("a2", 0.5, "x2", "clkb")
    hold("a4", 0.5, "x4", "clkb")

    p("po", 4, "out", "ob")
    n("no", 1, "out", "ob", "vss")
    p("pob", 4, "outb", "o")
    n("nob", 1, "outb", "o", "vss")
    p("pmn", 4, "modoutn", "mo")
    n("nmn", 2, "modoutn", "mo", "vss")
    p("pmp", 4, "modoutp", "modoutn")
    n("nmp", 2, "modoutp", "modoutn", "vss")

    # clock feet together beside the slave, each with its hold, keepers beside their latches and each
    # output inverter beside the latch that drives it, so that only the strongly driven nets run to the ports
    lower = place(parts, "n3b n3c f3 a3 f4 a4 f1 a1 f2 a2 n2a n2b~ k2a k2b no nob n1a n1c n1b n1d k1a k1b "
                         "n3a k3a k3b nmn nmp n4a n4b n4c k4a k4b")
    upper = place(parts, "p2a@25.73 p2b~ po@36.82 pob p1b@44.47 p1a~ p3a@57.61 p3b~ pmn@67.18 pmp p4a@75.70 p4b~")
    return row("mmd_dcvsl23", lower, upper, left="modin modoutp modoutn p clk vdd clkb out vss outb".split(),
               order=["out", "vss", "outb", "clk", "vdd", "clkb", "o", "x2", "ob", "q1p", "x1", "q1n", "mo", "q3n", "modoutn", "modoutp", "q4p", "x4", "q4n"],
               pairs=[("clk", "clkb")])


# level shifter

def cml2cmos():
    parts = {
        "ca": capacitor("mmd_cml2cmos_ca", "inp", "ta", 10),
        "cb": capacitor("mmd_cml2cmos_cb", "inn", "tc", 10),
        "ra": resistor("mmd_cml2cmos_ra", "ta", "tr", 200, 10),
        "rb": resistor("mmd_cml2cmos_rb", "tc", "tr", 200, 10),
        "pr": mos("mmd_cml2cmos_pr", "p", 4, 0.35, "tr", "tr", "vdd", lvt=True),
        "nr": mos("mmd_cml2cmos_nr", "n", 1, 0.15, "tr", "tr", "vss", lvt=True),
        "pa1": mos("mmd_cml2cmos_pa1", "p", 4, 0.35, "tb", "ta", "vdd", lvt=True),
        "na1": mos("mmd_cml2cmos_na1", "n", 1, 0.15, "tb", "ta", "vss", lvt=True),
        "pa2": mos("mmd_cml2cmos_pa2", "p", 4, 0.15, "clk", "tb", "vdd"),
        "na2": mos("mmd_cml2cmos_na2", "n", 2, 0.15, "clk", "tb", "vss"),
        "pb1": mos("mmd_cml2cmos_pb1", "p", 4, 0.35, "td", "tc", "vdd", lvt=True),
        "nb1": mos("mmd_cml2cmos_nb1", "n", 1, 0.15, "td", "tc", "vss", lvt=True),
        "pb2": mos("mmd_cml2cmos_pb2", "p", 4, 0.15, "clkb", "td", "vdd"),
        "nb2": mos("mmd_cml2cmos_nb2", "n", 2, 0.15, "clkb", "td", "vss"),
    }
    lower = place(parts, "na1@9 pa1 na2 pa2 nr pr pb2~ nb2~ pb1~ nb1~")
    upper = place(parts, "ra ca cb~ rb~")
    return row("mmd_cml2cmos", lower, upper, left="inp inn clk clkb".split(), right=["vdd", "vss"],
               order=["inp", "inn", "clk", "clkb", "ta", "tc", "tb", "td", "tr"], pairs=[("inp", "inn")])


# divider

def mmd():
    cml = cml23("mmd_cml23")
    second = cml23("mmd_cml23second")
    dcvsl = dcvsl23()
    parts = {
        "ci1": capacitor("mmd_ci1", "inp", "clk1p", 16),
        "ci2": capacitor("mmd_ci2", "inn", "clk1n", 16),
        "rc1": resistor("mmd_rc1", "clk1p", "center", 20, 2),
        "rc2": resistor("mmd_rc2", "clk1n", "center", 20, 2),
        "rd1": resistor("mmd_rd1", "vdd", "center", 10),
        "rd2": resistor("mmd_rd2", "center", "vss", 27, 3),
        "cd": capacitor("mmd_cd", "center", "vss", 10),
        "ci3": capacitor("mmd_ci3", "out1p", "clk2p", 16),
        "ci4": capacitor("mmd_ci4", "out1n", "clk2n", 16),
        "rc3": resistor("mmd_rc3", "clk2p", "center", 20, 2),
        "rc4": resistor("mmd_rc4", "clk2n", "center", 20, 2),
        "po": mos("mmd_po", "p", 2, 0.15, "div", "out4b", "vdd"),
        "no": mos("mmd_no", "n", 1, 0.15, "div", "out4b", "vss"),
    }
    shifter = cml2cmos()

    def named(block, ports, nets, at=None, mirrored=False):
        return (block, mirrored, dict(zip(ports.split(), nets.split())), at)

    cml_ports = "clkp clkn modinp modinn p outp outn modoutp modoutn cbias vdd vss"
    dcvsl_ports = "clk clkb modin p out outb modoutp modoutn vdd vss"
    lower = [
        named(cml, cml_ports, "clk1p clk1n mod2p mod2n p0 out1p out1n mod1p mod1n cbias vdd vss"),
        named(second, cml_ports, "clk2p clk2n mod3p mod3n p1 out2p out2n mod2p mod2n cbias vdd vss", cml.width + 2),
        named(shifter, "inp inn clk clkb vdd vss", "out2p out2n clk3 clk3b vdd vss", cml.width + second.width + 3),
    ]

    # each group of coupling capacitors above the ports that it joins, the centre divider beside the first
    # group and the dcvsl cells above the shifter
    first = dict(cml.pins)["clkp"]
    second_clock = cml.width + 2 + dict(second.pins)["clkp"]
    first_out = dict(cml.pins)["outp"]

    def centred(pattern, x):
        group = place(parts, pattern)
        width = sum(part.width for part, *_ in group)
        group[0] = group[0][:3] + (x - width / 2,)
        return group

    upper = place(parts, "rd1@2 rd2 cd") + centred("ci1 ci2~ rc1 rc2~", first) + centred(
        "ci3 ci4~ rc3 rc4~", (first_out + second_clock) / 2) + [
        named(dcvsl, dcvsl_ports, "out3 out3b vdd p3 out4 out4b mod4 mod4n vdd vss", cml.width + second.width - dcvsl.width - 3, True),
    ] + place(parts, "no po") + [
        named(dcvsl, dcvsl_ports, "clk3 clk3b mod4 p2 out3 out3b mod3p mod3n vdd vss", cml.width + second.width + 6),
    ]
    order = ["inp", "inn", "clk1p", "clk1n", "out1p", "out1n", "clk2p", "clk2n", "out2p", "out2n",
             "mod2p", "mod2n", "mod3p", "mod3n", "clk3", "vss", "clk3b", "out3", "vdd", "out3b"]
    ports = "inp inn p0 p1 p2 p3 div cbias vdd vss".split()
    pairs = [("inp", "inn"), ("clk1p", "clk1n"), ("out1p", "out1n"), ("clk2p", "clk2n"), ("out2p", "out2n"),
             ("clk3", "clk3b")]
    return row("mmd", lower, upper, order=order, pairs=pairs, open_nets=("mod1p", "mod1n", "out4", "mod4n"), labels=ports)


if __name__ == "__main__":
    top = mmd()
    layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/mmd.gds")
    print(f"mmd: {top.width:.1f} x {top.height:.1f} um")
    for first, second in (("inp", "inn"), ("clk1p", "clk1n"), ("out1p", "out1n"), ("clk2p", "clk2n"),
                          ("out2p", "out2n"), ("clk3", "clk3b")):
        print(f"{first}/{second}: {top.routes[first]:.1f} and {top.routes[second]:.1f} um")
