# Comparator core layouts: klayout -zz -r layout/core.py, with KLAYOUT_PATH set to the kit's klayout folder

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import Region, Row, Sheet, draw_region, lying_resistor, mim, mos, resistors, risers  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout")

# ptap ring to the n-well, with room for the ntap ring inside the well
REGION_GAP = 3.4

# device tables: name: (kind, drain, gate, source, w, l, ng), sizes in um as in spice/
PHASE_GEN = {
    "xa1n": ("nmos", "inverted", "clk_in", "vss", 1.2, 0.13, 1),
    "xa1p": ("pmos", "inverted", "clk_in", "vdd", 1.8, 0.13, 1),
    "xa2n": ("nmos", "clk", "inverted", "vss", 2.0, 0.13, 2),
    "xa2p": ("pmos", "clk", "inverted", "vdd", 3.0, 0.13, 2),
    "xtgn": ("nmos", "clk_in", "vdd", "passed", 0.6, 0.13, 1),
    "xtgp": ("pmos", "clk_in", "vss", "passed", 1.0, 0.13, 1),
    "xb2n": ("nmos", "clkb", "passed", "vss", 2.6, 0.13, 2),
    "xb2p": ("pmos", "clkb", "passed", "vdd", 3.0, 0.13, 2),
    "xd1n": ("nmos", "drive", "inverted", "vss", 1.0, 0.13, 1),
    "xd1p": ("pmos", "drive", "inverted", "vdd", 1.5, 0.13, 1),
    "xd2n": ("nmos", "clkb_late", "ramp", "vss", 1.0, 0.13, 1),
    "xd2p": ("pmos", "clkb_late", "ramp", "vdd", 2.0, 0.13, 1),
    "xgn1": ("nmos", "clkbnew", "clkb", "stack", 3.0, 0.13, 2),
    "xgn2": ("nmos", "stack", "clkb_late", "vss", 3.0, 0.13, 2),
    "xgp1": ("pmos", "clkbnew", "clkb", "vdd", 3.0, 0.13, 2),
    "xgp2": ("pmos", "clkbnew", "clkb_late", "vdd", 1.0, 0.13, 1),
}
PHASE_GEN_PASSIVES = {
    "xr": ("rppd", "drive", "ramp", 0.5, 11.5),
    "xc": ("cmim", "ramp", "vss", 4.0, 4.0),
}
DRIVERS = [("clk", "clkb")]
PHASE_GEN_PORTS = ["clk_in", "clk", "clkb", "clkbnew", "vdd", "vss"]
PHASE_GEN_PROBES = ["inverted", "passed", "drive", "ramp", "clkb_late"]

COMPARATOR = {
    "xbias": ("nmos", "ibias", "ibias", "vss", 4.0, 1.0, 1),
    "xtail": ("nmos", "tail", "ibias", "vss", 36.0, 1.0, 6),
    "xsink1": ("nmos", "level1", "ibias", "vss", 12.0, 1.0, 1),
    "xsink2": ("nmos", "level2", "ibias", "vss", 12.0, 1.0, 1),
    "xleg": ("nmos", "pbias", "ibias", "vss", 6.3, 1.0, 2),
    "xpbias": ("pmos", "pbias", "pbias", "vdd", 4.8, 0.3, 2),
    "xbleed1": ("pmos", "drain1", "pbias", "vdd", 9.6, 0.3, 4),
    "xbleed2": ("pmos", "drain2", "pbias", "vdd", 9.6, 0.3, 4),
    "xin1": ("nmos", "drain1", "inp", "tail", 12.0, 0.35, 4),
    "xin2": ("nmos", "drain2", "inn", "tail", 12.0, 0.35, 4),
    "xshift1": ("nmos", "vdd", "drain1", "level1", 2.8, 0.7, 1),
    "xshift2": ("nmos", "vdd", "drain2", "level2", 2.8, 0.7, 1),
    "xswitch2": ("pmos", "common2", "clk", "vdd", 4.0, 0.13, 1),
    "xpa1": ("pmos", "charge1", "level1", "common2", 1.0, 0.3, 1),
    "xpa2": ("pmos", "charge2", "level2", "common2", 1.0, 0.3, 1),
    "xclear1": ("nmos", "charge1", "clk", "vss", 0.3, 0.5, 1),
    "xclear2": ("nmos", "charge2", "clk", "vss", 0.3, 0.5, 1),
    "xcopy1": ("pmos", "reuse1", "level1", "common2", 1.0, 0.3, 1),
    "xcopy2": ("pmos", "reuse2", "level2", "common2", 1.0, 0.3, 1),
    "xreuse1": ("pmos", "charge1", "clkbnew", "reuse1", 0.3, 0.13, 1),
    "xreuse2": ("pmos", "charge2", "clkbnew", "reuse2", 0.3, 0.13, 1),
    "xlin1": ("nmos", "foot1", "charge1", "vss", 2.0, 0.13, 1),
    "xlin2": ("nmos", "foot2", "charge2", "vss", 2.0, 0.13, 1),
    "xln1": ("nmos", "node1", "node2", "foot1", 1.0, 0.13, 1),
    "xln2": ("nmos", "node2", "node1", "foot2", 1.0, 0.13, 1),
    "xlp1": ("pmos", "node1", "node2", "vdd", 1.0, 0.13, 1),
    "xlp2": ("pmos", "node2", "node1", "vdd", 1.0, 0.13, 1),
    "xset1": ("pmos", "node1", "clkb", "vdd", 0.5, 0.13, 1),
    "xset2": ("pmos", "node2", "clkb", "vdd", 0.5, 0.13, 1),
    "xon1": ("nmos", "outp", "node1", "vss", 0.5, 0.13, 1),
    "xop1": ("pmos", "outp", "node1", "vdd", 1.0, 0.13, 1),
    "xon2": ("nmos", "outn", "node2", "vss", 0.5, 0.13, 1),
    "xop2": ("pmos", "outn", "node2", "vdd", 1.0, 0.13, 1),
}
COMPARATOR_LOADS = {
    "xload1": ("rppd", "vdd", "drain1", 0.5, 18.7),
    "xload2": ("rppd", "vdd", "drain2", 0.5, 18.7),
}

# Nets wired as mirror images about the centre line. A net paired with itself
# gets two risers, so neither side runs beside a lone supply or tail riser.
MIRRORED = [("vdd", "vdd"), ("tail", "tail"), ("node1", "node2"), ("charge1", "charge2"),
            ("level1", "level2"), ("drain1", "drain2"), ("foot1", "foot2"), ("reuse1", "reuse2"),
            ("outp", "outn"), ("inp", "inn"), ("ibias", "ibias"), ("pbias", "pbias"), ("vss", "vss")]
COMPARATOR_PORTS = ["inp", "inn", "clk", "clkb", "clkbnew", "ibias", "outp", "outn", "vdd", "vss"]
COMPARATOR_PROBES = ["tail", "drain1", "drain2", "level1", "level2", "common2", "charge1", "charge2", "node1", "node2",
                     "pbias"]


def device(sheet, table, name, flip=False, mirror=False):
    kind, drain, gate, source, w, l, ng = table[name]
    strips = [drain if index % 2 else source for index in range(ng + 1)]
    return mos(sheet, kind, w, l, ng, strips, [gate] * ng, flip=flip, mirror=mirror)


def finish(sheet, regions, ports, probes, prefer=None, widths=None, pairs=()):
    blocked = [box for region in regions for row in region.rows for item in row.items for box in item.blocked]
    placed = risers(sheet, regions, prefer, widths, blocked, pairs)
    for region in regions:
        draw_region(sheet, region)
    for net in ports + probes:
        label(sheet, regions, placed, net, net in ports)


def label(sheet, regions, placed, net, port):
    if net in placed:
        riser = placed[net]
        sheet.label("Metal3", net, riser.x, (riser.bottom + riser.top) / 2, port)
        return
    for region in regions:
        for lane in region.lanes:
            if lane.net == net:
                sheet.label("Metal2", net, (lane.left + lane.right) / 2, lane.y, port)
                return
    raise RuntimeError(f"net {net} has no wire to label")


def phase_gen(layout):
    sheet = Sheet(layout, "phase_gen")
    table = PHASE_GEN
    _, r_first, r_second, r_w, r_l = PHASE_GEN_PASSIVES["xr"]
    _, c_top, c_bottom, c_w, c_l = PHASE_GEN_PASSIVES["xc"]

    # clk and clkb drivers mirrored about the centre line, the delay stage to
    # their left and the clkbnew gate to their right
    nmos_row = Row([
        device(sheet, table, "xd2n"),
        mim(sheet, c_w, c_l, c_top, c_bottom),
        lying_resistor(sheet, r_w, r_l, r_second, r_first),
        device(sheet, table, "xd1n", mirror=True), device(sheet, table, "xa1n"),
        device(sheet, table, "xa2n", mirror=True),
        device(sheet, table, "xb2n"), device(sheet, table, "xtgn", mirror=True),
        device(sheet, table, "xgn1"), device(sheet, table, "xgn2", mirror=True),
    ], anchor=6)
    pmos_row = Row([
        device(sheet, table, "xd2p", flip=True), device(sheet, table, "xd1p", flip=True, mirror=True),
        device(sheet, table, "xa1p", flip=True), device(sheet, table, "xa2p", flip=True, mirror=True),
        device(sheet, table, "xb2p", flip=True), device(sheet, table, "xtgp", flip=True, mirror=True),
        device(sheet, table, "xgp1", flip=True), device(sheet, table, "xgp2", flip=True, mirror=True),
    ], gap=0.3, anchor=4)

    lower = Region([nmos_row], well=False, ring_net="vss", pairs=DRIVERS)
    upper = Region([pmos_row], well=True, ring_net="vdd", pairs=DRIVERS)
    centre = 0.0
    inner = lower.place(centre, 0.0)
    upper.place(centre, inner.top + REGION_GAP)
    finish(sheet, [lower, upper], PHASE_GEN_PORTS, PHASE_GEN_PROBES, widths={"vdd": 0.6, "vss": 0.6},
           pairs=DRIVERS)
    return sheet


def split(sheet, table, name, parts, flip=False):
    """A device drawn as equal PCells side by side, the later ones mirrored."""
    kind, drain, gate, source, w, l, ng = table[name]
    fingers = ng // parts
    strips = [drain if index % 2 else source for index in range(fingers + 1)]
    return [mos(sheet, kind, w / parts, l, fingers, strips, [gate] * fingers, flip=flip, mirror=index > 0)
            for index in range(parts)]


def input_pair(sheet, table, flip):
    """PA1 pair as D | A B B A | B A A B | D, each half one diffusion.

    Neighbouring fingers of the two devices share a tail strip, so each half
    ends on drain strips. The dummies are separate diffusions tied to vss.
    """
    kind, drain_a, gate_a, tail, w, l, ng = table["xin1"]
    _, drain_b, gate_b, tail_b, w_b, l_b, ng_b = table["xin2"]
    if (tail, w, l, ng) != (tail_b, w_b, l_b, ng_b) or ng != 4:
        raise ValueError("the common-centroid pattern is drawn for two equal 4-finger devices on one tail")
    finger = w / ng
    halves = []
    for a, b, mirror in ((drain_a, drain_b, False), (drain_b, drain_a, True)):
        gate_of = {drain_a: gate_a, drain_b: gate_b}
        strips = [a, tail, b, tail, a]
        gates = [gate_of[a], gate_of[b], gate_of[b], gate_of[a]]
        halves.append(mos(sheet, kind, finger * 4, l, 4, strips, gates, flip=flip, mirror=mirror))
    return halves


def tied_dummy(sheet, kind, w, l, net):
    """One dummy finger with drain, gate and source joined on Met1, so it needs no lane.

    Magic gives the whole diffusion of a net to a device whose terminals are
    all on that net, so a dummy on a signal net loads it with several square
    microns of junction that are not there. On the ring net that costs nothing.
    """
    item = mos(sheet, kind, w, l, 1, [net, net], [net])
    (left, right), gate = item.terminals[:2], item.terminals[2]
    width = left.width
    top = gate.y
    middle = left.y + w / 2
    item.add("Metal1", left.x - width / 2, left.y, left.x + width / 2, top)
    item.add("Metal1", left.x - width / 2, top - 0.26, gate.x + 0.13, top)
    item.add("Metal1", left.x - width / 2, middle - 0.15, right.x + width / 2, middle + 0.15)
    item.terminals = []
    origin = item.bbox()
    item.tie = (left.x - origin.left, right.x - origin.left, middle - origin.bottom)
    return item


def tie_to_ring(item, region, outward):
    """Metal1 strap from a placed dummy's outer strip to the ring side beside it."""
    origin = item.bbox()
    left, right, middle = (origin.left + item.tie[0], origin.left + item.tie[1], origin.bottom + item.tie[2])
    if outward < 0:
        item.add("Metal1", region.inner.left - region.thick / 2, middle - 0.15, left, middle + 0.15)
    else:
        item.add("Metal1", right, middle - 0.15, region.inner.right + region.thick / 2, middle + 0.15)


def bleeds(sheet, table):
    """PA1 bleeds and their diode as one diffusion: D 1 1 1 1 P P 2 2 2 2 D.

    The bleeds sit side by side like the loads, so each drain keeps to its own
    side of the centre line and both share one lane cut in the middle. The end
    dummies have source, drain and gate on vdd, so they stay off and LVS drops them.
    """
    kind, drain_a, gate, source, w, l, ng = table["xbleed1"]
    _, drain_b, gate_b, source_b, w_b, l_b, ng_b = table["xbleed2"]
    _, diode, diode_gate, diode_source, w_d, l_d, ng_d = table["xpbias"]
    finger = w / ng
    same_bleeds = (gate_b, source_b, w_b, l_b, ng_b) == (gate, source, w, l, ng)
    same_diode = (diode_gate, diode_source, l_d, w_d / max(ng_d, 1)) == (gate, source, l, finger)
    if not (same_bleeds and same_diode and ng == 4 and ng_d == 2):
        raise ValueError("the bleed row is drawn for two equal 4-finger bleeds around a 2-finger diode "
                         "of the same finger")
    drains = [drain_a, drain_a, diode, drain_b, drain_b]
    strips = [source, source]
    for drain in drains:
        strips += [drain, source]
    strips.append(source)
    gates = [source] + [gate] * 10 + [source]
    return mos(sheet, kind, finger * 12, l, 12, strips, gates)


def comparator(layout):
    sheet = Sheet(layout, "comparator")
    table = COMPARATOR
    _, load_top, load1_bottom, load_w, load_l = COMPARATOR_LOADS["xload1"]
    _, _, load2_bottom, _, _ = COMPARATOR_LOADS["xload2"]

    # loads at the bottom with their drain heads up, next to the pair's drain strips
    load_row = Row([resistors(sheet, load_w, load_l,
                              ["vss", (load1_bottom, load_top), (load2_bottom, load_top), "vss"], 1.4)])

    kind, _, _, _, pair_w, pair_l, pair_ng = table["xin1"]
    first_half, second_half = input_pair(sheet, table, flip=False)
    dummies = [tied_dummy(sheet, kind, pair_w / pair_ng, pair_l, "vss") for _ in range(2)]
    pair_row = Row([dummies[0], first_half, second_half, dummies[1]], gap=0.8)

    # The drains of the pair cross the centre line, so each needs its own lane, and
    # every drop runs on to the far lane to keep both drains alike. The tail strips
    # are joined on Metal2 across the pair itself, so no tail lane runs beside the drains.
    pair_region = Region([load_row, pair_row], well=False, ring_net="vss", pairs=MIRRORED,
                         order={1: [["drain1"], [], ["drain2"]]}, balanced={1: ["drain1", "drain2"]},
                         inrow={1: ("tail", pair_w / pair_ng / 2)})

    # bleeds and their diode in a small n-well just above the pair
    bleed_region = Region([Row([bleeds(sheet, table)])], well=True, ring_net="vdd", pairs=MIRRORED, direct=[0],
                          order={0: [["drain1", "drain2"], [], ["pbias"]]})

    # Diode in the middle between the bleed leg halves, then the followers and
    # sinks either side, the tail halves outside. The followers sit here, just
    # above the bleeds, so each drain reaches its follower gate on a short riser.
    tail_left, tail_right = split(sheet, table, "xtail", 2)
    leg_left, leg_right = split(sheet, table, "xleg", 2, flip=True)
    bias_row = Row([tail_left, device(sheet, table, "xsink1", flip=True), device(sheet, table, "xshift1", flip=True),
                    leg_left, device(sheet, table, "xbias", flip=True), leg_right,
                    device(sheet, table, "xshift2", flip=True, mirror=True),
                    device(sheet, table, "xsink2", flip=True, mirror=True), tail_right])

    # Latch, clear and output devices are mirrored about the centre line, and their
    # drains face the n-well to keep the latch node risers short.
    left = ["xon1", "xlin1", "xln1", "xclear1"]
    right = ["xclear2", "xln2", "xlin2", "xon2"]
    nmos_row = Row([device(sheet, table, name, flip=True) for name in left]
                   + [device(sheet, table, name, flip=True, mirror=True) for name in right])

    pa2_row = Row([device(sheet, table, "xreuse1"), device(sheet, table, "xcopy1"),
                   device(sheet, table, "xpa1"), device(sheet, table, "xswitch2"),
                   device(sheet, table, "xpa2", mirror=True), device(sheet, table, "xcopy2", mirror=True),
                   device(sheet, table, "xreuse2", mirror=True)], gap=0.3)
    latch_row = Row([device(sheet, table, name) for name in ("xop1", "xset1", "xlp1")]
                    + [device(sheet, table, name, mirror=True) for name in ("xlp2", "xset2", "xop2")], gap=0.3)

    lower = Region([bias_row, nmos_row], well=False, ring_net="vss", pairs=MIRRORED, direct=[0],
                   order={0: [["drain1", "drain2"], [], ["ibias"], [], ["tail"]],
                          1: [["level1", "level2"], ["pbias"], ["vdd"], ["vss"], ["ibias"], [],
                              ["node2"], ["charge1", "clk", "charge2"], ["node1"]]},
                   balanced={1: ["node1", "node2", "charge1", "charge2"]})
    upper = Region([pa2_row, latch_row], well=True, ring_net="vdd", pairs=MIRRORED,
                   order={2: [["node1"], ["clkb"], ["node2"], []]}, balanced={2: ["node1", "node2"]})
    centre = 0.0
    top = pair_region.place(centre, 0.0).top
    top = bleed_region.place(centre, top + REGION_GAP).top
    top = lower.place(centre, top + REGION_GAP).top
    upper.place(centre, top + REGION_GAP)
    tie_to_ring(dummies[0], pair_region, -1)
    tie_to_ring(dummies[1], pair_region, 1)
    finish(sheet, [pair_region, bleed_region, lower, upper], COMPARATOR_PORTS, COMPARATOR_PROBES,
           widths={"vdd": 0.6, "vss": 0.6},
           prefer={"vdd": -6.0, "vss": -8.0, "tail": -4.0, "clk": 0.0, "clkb": 0.0, "clkbnew": 0.0, "common2": 0.0, "pbias": -5.0},
           pairs=MIRRORED)
    return sheet


def write(sheet, name):
    os.makedirs(OUTPUT, exist_ok=True)
    path = os.path.join(OUTPUT, f"{name}.gds")
    options = pya.SaveLayoutOptions()
    options.select_cell(sheet.cell.cell_index())
    sheet.layout.write(path, options)
    print(f"wrote {path}")


def main():
    for name, build in (("phase_gen", phase_gen), ("comparator", comparator)):
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        sheet = build(layout)
        write(sheet, name)


main()
