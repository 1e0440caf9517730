"""python3 layout/rules.py LAYOUT.gds [--top CELL] [--tie-net NET]; exits 1 on a violation, 2 on an unreadable file."""

import argparse
import math
import sys

import klayout.db as db

# layer numbers from the kit's map, libs.tech/klayout/tech/sg13g2.lyp
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
CONT = (6, 0)
METALS = [
    ("Metal1", (8, 0)),
    ("Metal2", (10, 0)),
    ("Metal3", (30, 0)),
    ("Metal4", (50, 0)),
    ("Metal5", (67, 0)),
    ("TopMetal1", (126, 0)),
    ("TopMetal2", (134, 0)),
]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
# labels sit on the drawing, pin or text purpose of a metal
LABEL_PURPOSES = (0, 2, 25)

TIE_REACH = 20.0

# rule, layer, wider than, parallel run above, least space (um)
WIDE_SPACING = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class Unreadable(Exception):
    pass


def read(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path}: {str(error).splitlines()[0]}") from None
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise Unreadable(f"{path}: no cell {top_name}")
        return layout, top
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise Unreadable(f"{path}: {len(tops)} top cells, name one with --top")
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def tie_region(layout, top, tie_net):
    """P+ active outside NWell that is wired to the tie net."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(layer, name):
        index = layout.find_layer(*layer)
        if index is None:
            return extractor.make_layer(name)
        return extractor.make_layer(index, name)

    activ = drawn(ACTIV, "activ")
    psd = drawn(PSD, "psd")
    nwell = drawn(NWELL, "nwell")
    tie = (activ & psd) - nwell
    extractor.register(tie, "tie")
    chain = [tie, drawn(CONT, "cont")]
    for number, (name, layer) in enumerate(METALS):
        metal = drawn(layer, name)
        chain.append(metal)
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(layer[0], purpose)
            if index is not None:
                labels = extractor.make_text_layer(index, f"{name}_{purpose}_labels")
                extractor.connect(metal, labels)
        if number < len(VIAS):
            chain.append(drawn(VIAS[number], f"via{number + 1}"))
    for conductor in chain:
        extractor.connect(conductor)
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(lower, upper)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    ties = db.Region()
    if circuit is None:
        return ties
    for net in circuit.each_net():
        if net.name == tie_net:
            ties += extractor.shapes_of_net(net, tie, True)
    return ties


def reach_of(ties, dbu):
    """Everything within TIE_REACH of a tie; the circle is inscribed, so never more."""
    radius = TIE_REACH / dbu
    corners = 64
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / corners)),
                                  round(radius * math.sin(2 * math.pi * k / corners)))
                         for k in range(corners)])
    reach = db.Region()
    for tie in ties.merged().each():
        reach.insert(tie.minkowski_sum(circle, False))
    return reach.merged()


def latch_up(layout, top, tie_net):
    n_active = flat(layout, top, ACTIV) - flat(layout, top, PSD) - flat(layout, top, NSD_BLOCK) \
        - flat(layout, top, NWELL)
    if n_active.is_empty():
        return 0
    far = n_active - reach_of(tie_region(layout, top, tie_net), layout.dbu)
    return far.merged().count()


def wide_spacing(layout, top, layer, width, run, space):
    metal = flat(layout, top, layer).merged()
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0
    # KLayout's separation check skips pairs whose shapes overlap the other layer, so take
    # every space on the layer and keep the gaps that border a wide part
    pairs = metal.space_check(round(space / layout.dbu), False, db.Metrics.Euclidian,
                              None, round(run / layout.dbu) + 1)
    return pairs.polygons().merged().interacting(wide).count()


def main(arguments):
    parser = argparse.ArgumentParser(description="LU.b and the wide-line spacing rules on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file has more than one")
    parser.add_argument("--tie-net", default="vss", help="net of the substrate ties (vss)")
    options = parser.parse_args(arguments)
    try:
        layout, top = read(options.gds, options.top)
    except Unreadable as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    counts = [("LU.b", latch_up(layout, top, options.tie_net))]
    for rule, layer, width, run, space in WIDE_SPACING:
        counts.append((rule, wide_spacing(layout, top, layer, width, run, space)))
    for rule, count in counts:
        print(f"{rule:7s} {count}")
    return 1 if any(count for _, count in counts) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
