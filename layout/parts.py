"""Devices, rows, wiring lanes and tie rings for the comparator core layouts."""

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Metal2": (10, 0),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25), "NWell": (31, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}

LANE_PITCH = 0.5
LANE_WIDTH = 0.26
RISER_WIDTH = 0.3
VIA = 0.19
PAD = 0.29
CHANNEL_MARGIN = 0.35

# Nets of a pair share a lane only with every via this far from the centre
# line, so the two halves of the lane end 0.3 um apart.
SPLIT = 0.35

# Risers run side by side for tens of um, so they keep about three times the
# Metal3 space. That took about 2% off the latency at slow.
SPACE = 0.6


def snap(value, grid=0.01):
    return round(value / grid) * grid


def um(value):
    return f"{value:.4g}u"


class Sheet:
    """One top cell and its PCell variants."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.variants = {}

    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def box(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.layer(name)).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"SG13_dev has no PCell {name}; KLAYOUT_PATH must name the kit's klayout folder")
            self.variants[key] = cell
        return self.variants[key]

    def label(self, layer, text, x, y, port):
        x, y = snap(x), snap(y)
        kind = "pin" if port else "text"
        self.cell.shapes(self.layer(f"{layer}.{kind}")).insert(pya.DText(text, x, y))
        if port:
            half = 0.1
            self.box(f"{layer}.pin", x - half, y - half, x + half, y + half)


def boxes(cell, layout, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    found = {}
    for shape in cell.each_shape(index):
        if shape.is_box() or shape.is_polygon():
            box = shape.dbbox()
            found[(box.left, box.bottom, box.right, box.top)] = box
    return sorted(found.values(), key=lambda box: (box.left, box.bottom))


class Terminal:
    def __init__(self, net, x, y, up, width):
        self.net, self.x, self.y, self.up, self.width = net, x, y, up, width


class Item:
    """Shapes, PCell instances and terminals of one placed group."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.shapes = []
        self.instances = []
        self.terminals = []
        self.blocked = []

    def add(self, name, x0, y0, x1, y1):
        self.shapes.append((name, pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def bbox(self):
        total = pya.DBox()
        for _, box in self.shapes:
            total += box
        for cell, trans in self.instances:
            total += cell.dbbox().transformed(trans)
        return total

    def transform(self, trans):
        """Moves everything; flipping a terminal's direction is left to the caller."""
        self.shapes = [(name, box.transformed(trans)) for name, box in self.shapes]
        self.instances = [(cell, trans * old) for cell, old in self.instances]
        self.blocked = [box.transformed(trans) for box in self.blocked]
        for terminal in self.terminals:
            point = trans * pya.DPoint(terminal.x, terminal.y)
            terminal.x, terminal.y = point.x, point.y

    def shift(self, dx, dy):
        self.transform(pya.DTrans(dx, dy))

    def draw(self):
        for name, box in self.shapes:
            self.sheet.box(name, box.left, box.bottom, box.right, box.top)
        for cell, trans in self.instances:
            self.sheet.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))


def mos(sheet, kind, w, l, ng, strips, gates, flip=False, mirror=False):
    """A multi-finger MOS PCell with one net a strip and one gate net a finger.

    strips has ng + 1 nets from left to right and gates has ng. Runs of
    neighbouring fingers on one gate net share a poly bar and a contact row.
    Strips leave downwards and gates upwards, unless the item is flipped.
    """
    if len(strips) != ng + 1 or len(gates) != ng:
        raise ValueError(f"{kind} with {ng} fingers needs {ng + 1} strips and {ng} gates")
    cell = sheet.pcell(kind, {"w": um(w), "l": um(l), "ng": str(ng)})
    item = Item(sheet)
    item.instances.append((cell, pya.DTrans()))
    metal = [box for box in boxes(cell, sheet.layout, "Metal1") if box.height() > 0.2]
    fingers = [box for box in boxes(cell, sheet.layout, "GatPoly")]
    contacts = boxes(cell, sheet.layout, "Cont")
    if len(metal) != ng + 1 or len(fingers) != ng or \
       any(not any(strip.contains(box.center()) for box in contacts) for strip in metal):
        # the kit's PCells draw fingers without contacts for some widths and carry on
        raise RuntimeError(f"{kind} {w}/{l} x{ng}: PCell drew {len(metal)} strips, {len(fingers)} fingers "
                           f"and {len(contacts)} contacts")
    active = pya.DBox()
    for box in boxes(cell, sheet.layout, "Activ"):
        active += box
    top = active.top

    for net, strip in zip(strips, metal):
        item.terminals.append(Terminal(net, strip.center().x, strip.bottom, False, strip.width()))

    runs = []
    for index, net in enumerate(gates):
        if runs and runs[-1][0] == net:
            runs[-1][1].append(fingers[index])
        else:
            runs.append((net, [fingers[index]]))
    bar_bottom = top + 0.25
    for net, run in runs:
        half = max(0.15, run[0].width() / 2)
        left = run[0].center().x - half
        right = run[-1].center().x + half
        for finger in run:
            item.add("GatPoly", finger.left, finger.top - 0.01, finger.right, bar_bottom + 0.01)
        item.add("GatPoly", left, bar_bottom, right, bar_bottom + 0.30)
        for finger in run:
            x = finger.center().x
            item.add("Cont", x - 0.08, bar_bottom + 0.07, x + 0.08, bar_bottom + 0.23)
        item.add("Metal1", run[0].center().x - 0.13, bar_bottom + 0.02,
                 run[-1].center().x + 0.13, bar_bottom + 0.28)
        middle = (run[0].center().x + run[-1].center().x) / 2
        item.terminals.append(Terminal(net, middle, bar_bottom + 0.28, True, 0.26))

    orient(item, flip, mirror)
    return item


def orient(item, flip, mirror):
    if mirror:
        item.transform(pya.DTrans(pya.DTrans.M90))
    if flip:
        item.transform(pya.DTrans(pya.DTrans.M0))
        for terminal in item.terminals:
            terminal.up = not terminal.up
    bbox = item.bbox()
    item.shift(-bbox.left, -bbox.bottom)


def resistors(sheet, w, l, strips, pitch):
    """Vertical rppd strips side by side; each entry is (top net, bottom net).

    A strip whose entry is a single net is a dummy: Metal1 shorts its heads
    and only its bottom head is wired.
    """
    cell = sheet.pcell("rppd", {"w": um(w), "l": um(l)})
    heads = [box for box in boxes(cell, sheet.layout, "Metal1")]
    bottom, top = heads[0], heads[-1]
    item = Item(sheet)
    for index, nets in enumerate(strips):
        x = index * pitch
        item.instances.append((cell, pya.DTrans(x, 0)))
        if isinstance(nets, str):
            item.add("Metal1", x + bottom.left, bottom.bottom, x + bottom.right, top.top)
            item.terminals.append(Terminal(nets, x + bottom.center().x, bottom.bottom, False, 0.26))
        else:
            item.terminals.append(Terminal(nets[0], x + top.center().x, top.top, True, 0.26))
            item.terminals.append(Terminal(nets[1], x + bottom.center().x, bottom.bottom, False, 0.26))
    orient(item, False, False)
    return item


def lying_resistor(sheet, w, l, left_net, right_net):
    """One rppd turned on its side, both heads wired downwards."""
    cell = sheet.pcell("rppd", {"w": um(w), "l": um(l)})
    heads = [box for box in boxes(cell, sheet.layout, "Metal1")]
    item = Item(sheet)
    trans = pya.DTrans(pya.DTrans.R90)
    item.instances.append((cell, trans))
    for net, head in zip((right_net, left_net), heads):
        box = head.transformed(trans)
        item.terminals.append(Terminal(net, box.center().x, box.bottom, False, 0.26))
    orient(item, False, False)
    return item


def mim(sheet, w, l, top_net, bottom_net):
    """A cmim with both plates brought down to Metal1 pads on its sides.

    The top plate leaves on TopMetal1 to a stack at the right, the bottom
    plate through a Metal5 tab to a stack at the left, both outside the MIM.
    """
    cap = sheet.pcell("cmim", {"w": um(w), "l": um(l)})
    item = Item(sheet)
    item.instances.append((cap, pya.DTrans()))
    plate = boxes(cap, sheet.layout, "Metal5")[0]
    upper = boxes(cap, sheet.layout, "TopMetal1")[0]
    middle = l / 2

    stack_top = sheet.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1",
                                          "vn_columns": 2, "vn_rows": 2,
                                          "vt1_columns": 1, "vt1_rows": 1})
    x_top = plate.right + 1.8
    item.instances.append((stack_top, pya.DTrans(x_top, middle)))
    item.add("TopMetal1", upper.right - 1.0, middle - 0.9, x_top + 0.9, middle + 0.9)

    stack_bottom = sheet.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                                             "vn_columns": 2, "vn_rows": 2})
    x_bottom = plate.left - 0.8
    item.instances.append((stack_bottom, pya.DTrans(x_bottom, middle)))
    item.add("Metal5", x_bottom - 0.4, middle - 0.6, plate.left + 0.1, middle + 0.6)

    for net, x, cell in ((top_net, x_top, stack_top), (bottom_net, x_bottom, stack_bottom)):
        pad = cell.dbbox().moved(pya.DVector(x, middle))
        item.blocked.append(pad.enlarged(0.1, 0.1))
        item.add("Metal1", x - 0.13, pad.bottom, x + 0.13, pad.top)
        item.terminals.append(Terminal(net, x, pad.bottom, False, 0.26))
    orient(item, False, False)
    return item


class Row:
    """Items left to right; the centre line falls in the gap before item anchor, or mid-row."""

    def __init__(self, items, gap=0.6, anchor=None):
        self.items = items
        self.gap = gap
        self.anchor = anchor

    def width(self):
        return sum(item.bbox().width() for item in self.items) + self.gap * (len(self.items) - 1)

    def height(self):
        return max(item.bbox().height() for item in self.items)

    def place(self, centre, y):
        if self.anchor is None:
            x = snap(centre - self.width() / 2)
        else:
            before = self.items[:self.anchor]
            x = snap(centre - sum(item.bbox().width() for item in before) - self.gap * (len(before) - 0.5))
        for item in self.items:
            item.shift(x, y)
            x += item.bbox().width() + self.gap

    def extent(self):
        total = pya.DBox()
        for item in self.items:
            total += item.bbox()
        return total


class Lane:
    def __init__(self, net, y):
        self.net, self.y = net, y
        self.left = self.right = None
        self.vias = []

    def reach(self, x):
        self.left = x if self.left is None else min(self.left, x)
        self.right = x if self.right is None else max(self.right, x)


class Region:
    """Rows stacked over wiring channels inside one tie ring.

    There is a channel below every row and one above the last. Terminals leave
    their row on Metal1 and land with a Via1 on a Metal2 lane of their net in
    the next channel, and the lanes of one net are joined by a Metal3 riser.
    Metal2 only runs across and Metal3 only runs up, so nets cross without a
    short. The ring net's lanes run out to the ring sides and land on it.
    """

    def __init__(self, rows, well, ring_net, pairs=(), order=None, direct=(), balanced=(), inrow=None):
        self.rows = rows
        self.well = well
        self.ring_net = ring_net
        self.pairs = list(pairs)
        self.order = order or {}
        # ring net terminals in these channels (first or last) drop straight onto the ring on Metal1
        self.direct = set(direct)
        # In these channels each drop of a paired net runs on to its partner's lane,
        # so both nets of the pair carry the same Metal1 whichever lane is nearer.
        self.balanced = set(balanced)
        # row index: (net, height) puts that net's lane across the row itself, at
        # that height above its terminals, in place of a lane in a channel
        self.inrow = dict(inrow or {})
        self.stubs = []
        self.drops = []
        self.lanes = []
        # An ntap1 under 1 um wide breaks NBL.a with the nBuLay it draws.
        self.thick = 1.0 if well else 0.6

    def channel_nets(self):
        """Lane groups of every channel, bottom up; nets in one group share a lane."""
        channels = []
        for index in range(len(self.rows) + 1):
            below = self.spots(self.rows[index - 1], True) if index > 0 else {}
            above = self.spots(self.rows[index], False) if index < len(self.rows) else {}
            if index in self.direct:
                below.pop(self.ring_net, None)
                above.pop(self.ring_net, None)
            if index - 1 in self.inrow:
                below.pop(self.inrow[index - 1][0], None)
            if index in self.inrow:
                above.pop(self.inrow[index][0], None)
            shared = {net: below[net] + above[net] for net in below if net in above}
            lower = {net: xs for net, xs in below.items() if net not in shared}
            upper = {net: xs for net, xs in above.items() if net not in shared}
            nets = self.groups(lower) + self.groups(shared) + self.groups(upper)
            if index in self.order:
                nets = [tuple(group) for group in self.order[index]]
                found = sorted(net for group in nets for net in group)
                if found != sorted(set(below) | set(above)):
                    raise RuntimeError(f"lane order of channel {index} names {found}, "
                                       f"the channel has {sorted(set(below) | set(above))}")
            channels.append(nets)
        return channels

    @staticmethod
    def spots(row, up):
        where = {}
        for item in row.items:
            for terminal in item.terminals:
                if terminal.up == up:
                    where.setdefault(terminal.net, []).append(terminal.x)
        return where

    def groups(self, where):
        """Lane order for one half of a channel.

        The first net of a pair is wired left of the centre line. Where both
        nets of a pair stay on their own sides here they share one lane, cut
        in the middle. Other pairs are nested around the unpaired nets
        (a2 a1 x y b1 b2), so both nets of a pair have neighbours that mirror
        each other.
        """
        found = sorted(where, key=lambda net: (round(abs(sum(where[net]) / len(where[net]) - self.centre), 1), net))
        partner = {first: second for first, second in self.pairs
                   if first != second and first in where and second in where}
        seconds = set(partner.values())

        def apart(net):
            return all(x < self.centre - SPLIT for x in where[net]) and \
                all(x > self.centre + SPLIT for x in where[partner[net]])

        split = [(net, partner[net]) for net in found if net in partner and apart(net)]
        nested = [net for net in found if net in partner and not apart(net)]
        singles = [(net,) for net in found if net not in partner and net not in seconds]
        return split + [(net,) for net in nested[::-1]] + singles + [(partner[net],) for net in nested]

    def place(self, centre, bottom):
        """Places rows and lanes from bottom up and returns the ring's inner box."""
        self.centre = centre
        for row in self.rows:
            row.place(centre, 0.0)
        y = bottom
        channels = self.channel_nets()
        self.lanes = []
        lanes_by_channel = []
        for index, nets in enumerate(channels):
            y = snap(y + CHANNEL_MARGIN)
            here = {}
            for group in nets:
                for net in group:
                    lane = Lane(net, y + LANE_WIDTH / 2)
                    here[net] = lane
                    self.lanes.append(lane)
                y += LANE_PITCH
            if not nets:
                y += LANE_PITCH
            y += CHANNEL_MARGIN - (LANE_PITCH - LANE_WIDTH)
            lanes_by_channel.append(here)
            if index < len(self.rows):
                row = self.rows[index]
                y = snap(y)
                for item in row.items:
                    item.shift(0.0, y)
                y += row.height()
        left = min(row.extent().left for row in self.rows)
        right = max(row.extent().right for row in self.rows)
        y = snap(y)
        self.inner = pya.DBox(snap(left - 1.4), bottom, snap(right + 1.4), y)

        for index, row in enumerate(self.rows):
            inner = None
            if index in self.inrow:
                net, height = self.inrow[index]
                first = next(t for item in row.items for t in item.terminals if t.net == net)
                inner = Lane(net, snap(first.y + (-height if first.up else height)))
                self.lanes.append(inner)
            for item in row.items:
                for terminal in item.terminals:
                    channel = index + 1 if terminal.up else index
                    if inner is not None and terminal.net == inner.net:
                        inner.vias.append(terminal)
                        inner.reach(terminal.x)
                        continue
                    if channel in self.direct and terminal.net == self.ring_net:
                        self.drops.append(terminal)
                        continue
                    lane = lanes_by_channel[channel][terminal.net]
                    lane.vias.append(terminal)
                    lane.reach(terminal.x)
                    partner = {a: b for a, b in self.pairs + [(b, a) for a, b in self.pairs]}.get(terminal.net)
                    if channel in self.balanced and partner in lanes_by_channel[channel] and partner != terminal.net:
                        far = lanes_by_channel[channel][partner].y
                        if (far - lane.y) * (lane.y - terminal.y) > 0:
                            self.stubs.append((terminal, far))
        for lane in self.lanes:
            if lane.net == self.ring_net:
                lane.reach(self.inner.left - self.thick / 2)
                lane.reach(self.inner.right + self.thick / 2)
        return self.inner


def via_pad(sheet, x, y, lower, cut, upper):
    """A Via1 with a square pad below and a pad no taller than the lane above."""
    half = PAD / 2
    sheet.box(lower, x - half, y - half, x + half, y + half)
    sheet.box(cut, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    sheet.box(upper, x - half, y - LANE_WIDTH / 2, x + half, y + LANE_WIDTH / 2)


def draw_region(sheet, region):
    for row in region.rows:
        for item in row.items:
            item.draw()
    for lane in region.lanes:
        placed = []
        for terminal in sorted(lane.vias, key=lambda t: t.x):
            half = terminal.width / 2
            sheet.box("Metal1", terminal.x - half, terminal.y, terminal.x + half, lane.y)
            near = [x for x in placed if abs(x - terminal.x) < PAD + 0.2]
            if near:
                # a via this close would merge with its neighbour, so share it
                sheet.box("Metal1", min(near[0], terminal.x) - PAD / 2, lane.y - PAD / 2,
                          max(near[0], terminal.x) + PAD / 2, lane.y + PAD / 2)
                continue
            placed.append(terminal.x)
            via_pad(sheet, terminal.x, lane.y, "Metal1", "Via1", "Metal2")
        if lane.right - lane.left < 0.4:
            toward = 1 if (lane.left + lane.right) / 2 < region.centre else -1
            lane.reach(lane.right - 0.4 if toward > 0 else lane.left + 0.4)
        if lane.net == region.ring_net:
            for x in (region.inner.left - region.thick / 2, region.inner.right + region.thick / 2):
                via_pad(sheet, x, lane.y, "Metal1", "Via1", "Metal2")
        sheet.box("Metal2", lane.left - 0.2, lane.y - LANE_WIDTH / 2, lane.right + 0.2, lane.y + LANE_WIDTH / 2)
    for terminal, far in region.stubs:
        half = terminal.width / 2
        sheet.box("Metal1", terminal.x - half, terminal.y, terminal.x + half, far)
        sheet.box("Metal1", terminal.x - PAD / 2, far - PAD / 2, terminal.x + PAD / 2, far + PAD / 2)
    for terminal in region.drops:
        half = terminal.width / 2
        edge = region.inner.top + region.thick / 2 if terminal.up else region.inner.bottom - region.thick / 2
        sheet.box("Metal1", terminal.x - half, terminal.y, terminal.x + half, edge)
    ring(sheet, region)


def ring(sheet, region):
    """Four tap strips around the region, bridged on Metal1 at the corners."""
    inner = region.inner
    kind = "ntap1" if region.well else "ptap1"
    thick = region.thick
    gap = 0.3
    outer = inner.enlarged(thick, thick)
    height = outer.height()
    width = inner.width() - 2 * gap
    side = sheet.pcell(kind, {"w": um(thick), "l": um(height)})
    across = sheet.pcell(kind, {"w": um(width), "l": um(thick)})
    side_metal = boxes(side, sheet.layout, "Metal1")[0]
    across_metal = boxes(across, sheet.layout, "Metal1")[0]
    for x in (outer.left, inner.right):
        sheet.cell.insert(pya.DCellInstArray(side.cell_index(), pya.DTrans(x, outer.bottom)))
    for y in (outer.bottom, inner.top):
        sheet.cell.insert(pya.DCellInstArray(across.cell_index(), pya.DTrans(inner.left + gap, y)))
        bottom, top = y + across_metal.bottom, y + across_metal.top
        left_join = (outer.left + side_metal.left, inner.left + gap + across_metal.left + 0.1)
        right_join = (inner.left + gap + across_metal.right - 0.1, inner.right + side_metal.right)
        for x0, x1 in (left_join, right_join):
            sheet.box("Metal1", x0, bottom, x1, top)
        if not region.well:
            for x0, x1 in ((inner.left - 0.1, inner.left + gap + 0.1), (inner.right - gap - 0.1, inner.right + 0.1)):
                sheet.box("pSD", x0, y - 0.03, x1, y + thick + 0.03)
    if region.well:
        well = outer.enlarged(0.3, 0.3)
        sheet.box("NWell", well.left, well.bottom, well.right, well.top)
    region.outer = outer


class Riser:
    def __init__(self, net, x, bottom, top, width):
        self.net, self.x, self.bottom, self.top, self.width = net, x, bottom, top, width


def risers(sheet, regions, prefer=None, widths=None, blocked=(), pairs=(), centre=0.0):
    """Joins the lanes of every net that has more than one on a Metal3 riser.

    A net whose lanes all sit in one region and land on its ring needs none.
    Each pair of nets gets risers mirrored about the centre line, placed
    first, and a net paired with itself gets two. Other risers go where prefer says, or above the mean of the net's
    vias, and are moved sideways until they clear every riser beside them.
    """
    prefer = prefer or {}
    widths = widths or {}
    lanes = {}
    for region in regions:
        for lane in region.lanes:
            lanes.setdefault(lane.net, []).append((region, lane))

    def needed(net):
        found = lanes.get(net, [])
        if len(found) < 2:
            return False
        return not (len({id(region) for region, _ in found}) == 1 and found[0][0].ring_net == net)

    def span(net):
        found = lanes[net]
        return min(lane.y for _, lane in found) - 0.25, max(lane.y for _, lane in found) + 0.25

    def natural(net):
        xs = [t.x for _, lane in lanes[net] for t in lane.vias] or [lane.left for _, lane in lanes[net]]
        return snap(sum(xs) / len(xs), 0.05)

    placed = []

    def put(net, x, extent=None):
        bottom, top = extent or span(net)
        width = widths.get(net, RISER_WIDTH)
        riser = Riser(net, x, bottom, top, width)
        placed.append(riser)
        for _, lane in lanes[net]:
            lane.reach(x)
            sheet.box("Via2", x - VIA / 2, lane.y - VIA / 2, x + VIA / 2, lane.y + VIA / 2)
        sheet.box("Metal3", x - width / 2, bottom, x + width / 2, top)

    for first, second in pairs:
        if not (needed(first) and needed(second)):
            continue
        start = min(prefer.get(first, natural(first)) - centre, -SPLIT)
        for step in range(400):
            offset = start + 0.05 * ((step + 1) // 2) * (1 if step % 2 else -1)
            left, right = centre + offset, centre - offset
            if offset > -SPLIT:
                continue
            if abs(offset) > widths.get(first, RISER_WIDTH) / 2 + SPACE / 2 and \
               free(left, widths.get(first, RISER_WIDTH), *span(first), placed, blocked) and \
               free(right, widths.get(second, RISER_WIDTH), *span(second), placed, blocked):
                # both risers of a pair take the span of the two, so they stay mirror images
                extent = (min(span(first)[0], span(second)[0]), max(span(first)[1], span(second)[1]))
                if free(left, widths.get(first, RISER_WIDTH), *extent, placed, blocked) and \
                   free(right, widths.get(second, RISER_WIDTH), *extent, placed, blocked):
                    put(first, left, extent)
                    put(second, right, extent)
                    break
        else:
            raise RuntimeError(f"no mirrored room for {first} and {second}")

    paired = {net for pair in pairs for net in pair}
    for net in sorted(lanes, key=lambda net: (net not in prefer, net)):
        if net in paired and any(riser.net == net for riser in placed) or not needed(net):
            continue
        start = prefer.get(net, natural(net))
        width = widths.get(net, RISER_WIDTH)
        for step in range(800):
            x = start + 0.05 * ((step + 1) // 2) * (1 if step % 2 else -1)
            if free(x, width, *span(net), placed, blocked):
                put(net, x)
                break
        else:
            raise RuntimeError(f"no room for the riser of {net} near x = {start:.2f}")
    return {riser.net: riser for riser in placed}


def free(x, width, bottom, top, placed, blocked):
    return all(abs(x - other.x) >= (width + other.width) / 2 + SPACE
               or top + SPACE < other.bottom or other.top + SPACE < bottom
               for other in placed) and \
        all(x + width / 2 + SPACE < box.left or x - width / 2 - SPACE > box.right
            or top < box.bottom or bottom > box.top for box in blocked)
