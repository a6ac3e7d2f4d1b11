import os
import sys

import pya

# Every point of the ring must lie within half this distance of a contact,
# measured separately in x and y, so a straight run of ring may have at most
# this much space between two contacts.
MAX_CONTACT_GAP_UM = 3.0

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)

# Only the text purpose is read, because the kit's LVS deck names nets from it
# and ignores text on the pin purpose.
LABEL_LAYERS = {
    "metal1": [(8, 25)],
    "metal2": [(10, 25)],
    "metal3": [(30, 25)],
}

SUPPLY_NET = "vss"


class Failure(Exception):
    pass


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return pya.Region()
    result = pya.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def top_texts(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return pya.Texts()
    shapes = cell.begin_shapes_rec(index)
    shapes.max_depth = 0
    return pya.Texts(shapes)


def um(layout, value):
    return value * layout.dbu


def point_text(layout, point):
    return "(%.3f, %.3f)" % (um(layout, point.x), um(layout, point.y))


def holes_of(polygon):
    filled = pya.Region(pya.Polygon(list(polygon.each_point_hull())))
    return filled - pya.Region(polygon)


def load(gds, cell_name):
    if not gds:
        raise Failure("no gds given (-rd gds=PATH)")
    if not cell_name:
        raise Failure("no cell given (-rd cell=NAME)")
    if not os.path.isfile(gds):
        raise Failure("gds file %s not found" % gds)
    if os.path.getsize(gds) == 0:
        raise Failure("gds file %s is empty" % gds)

    layout = pya.Layout()
    try:
        layout.read(gds)
    except Exception as error:
        raise Failure("cannot read %s: %s" % (gds, str(error).splitlines()[0]))

    cell = layout.cell(cell_name)
    if cell is None:
        raise Failure("cell %s not in %s" % (cell_name, gds))
    return layout, cell


# the corners are left out, so a contact in a corner counts for neither side
def side_strips(ring_box, hole_box):
    return {
        "left": pya.Box(ring_box.left, hole_box.bottom, hole_box.left, hole_box.top),
        "right": pya.Box(hole_box.right, hole_box.bottom, ring_box.right, hole_box.top),
        "bottom": pya.Box(hole_box.left, ring_box.bottom, hole_box.right, hole_box.bottom),
        "top": pya.Box(hole_box.left, hole_box.top, hole_box.right, ring_box.top),
    }


def judge_ring(layout, layers, ring_polygon, hole, gates):
    ring = pya.Region(ring_polygon)

    # contacts that tie ring Activ to Metal1
    contacts = layers["cont"].inside(ring) & layers["metal1"]
    if contacts.is_empty():
        raise Failure("no contacts on the ring")

    metal_over_ring = layers["metal1"] & ring
    metal_loops = [p for p in metal_over_ring.each() if p.holes() > 0]
    closed = [p for p in metal_loops if (gates - holes_of(p)).is_empty()]
    if not closed:
        raise Failure("Metal1 over the ring is not a closed loop")

    hole_box = hole.bbox()
    for side, strip in side_strips(ring.bbox(), hole_box).items():
        if (contacts & pya.Region(strip)).is_empty():
            raise Failure("no contacts on the %s side of the ring" % side)

    reach = int(round(MAX_CONTACT_GAP_UM / 2 / layout.dbu))
    uncovered = ring - contacts.sized(reach, reach, 2)
    if not uncovered.is_empty():
        worst = max(uncovered.each(), key=lambda p: max(p.bbox().width(), p.bbox().height()))
        raise Failure(
            "ring has a stretch without contact near %s (more than %.2f um between contacts)"
            % (point_text(layout, worst.bbox().center()), MAX_CONTACT_GAP_UM)
        )

    return contacts


def ring_net_labels(layout, cell, layers, ring_activ):
    metal1 = layers["metal1"]
    metal2 = layers["metal2"]
    metal3 = layers["metal3"]
    via1 = layers["via1"]
    via2 = layers["via2"]

    # every contact on the ring Activ joins its Metal1 to the ring net
    ring_contacts = layers["cont"] & ring_activ
    net1 = metal1.interacting(ring_contacts)
    net2 = pya.Region()
    net3 = pya.Region()

    while True:
        areas = (net1.area(), net2.area(), net3.area())
        net2 = metal2.interacting(via1 & net1) + metal2.interacting(via2 & net3)
        net2.merge()
        net3 = metal3.interacting(via2 & net2)
        net1 = metal1.interacting(ring_contacts) + metal1.interacting(via1 & net2)
        net1.merge()
        if (net1.area(), net2.area(), net3.area()) == areas:
            break

    names = set()
    for metal, net in (("metal1", net1), ("metal2", net2), ("metal3", net3)):
        for spec in LABEL_LAYERS[metal]:
            for text in top_texts(layout, cell, spec).interacting(net).each():
                names.add(text.string)
    return names


def all_labels(layout, cell):
    found = []
    for specs in LABEL_LAYERS.values():
        for spec in specs:
            for text in top_texts(layout, cell, spec).each():
                found.append((text.string, spec))
    return found


def check(gds, cell_name):
    layout, cell = load(gds, cell_name)

    layers = {
        "activ": region(layout, cell, ACTIV),
        "gatpoly": region(layout, cell, GATPOLY),
        "cont": region(layout, cell, CONT),
        "metal1": region(layout, cell, METAL1),
        "psd": region(layout, cell, PSD),
        "via1": region(layout, cell, VIA1),
        "metal2": region(layout, cell, METAL2),
        "via2": region(layout, cell, VIA2),
        "metal3": region(layout, cell, METAL3),
        "nwell": region(layout, cell, NWELL),
    }

    gates = layers["gatpoly"] & layers["activ"]
    if gates.is_empty():
        raise Failure("no device gates in cell %s" % cell_name)

    # substrate contact Activ
    ptap = (layers["activ"] & layers["psd"]) - layers["nwell"] - layers["gatpoly"]
    candidates = []
    for polygon in ptap.each():
        if polygon.holes() == 0:
            continue
        hole = holes_of(polygon)
        inside = gates.inside(hole).count()
        candidates.append((inside, polygon, hole))
    if not candidates:
        raise Failure("no closed p+ substrate ring (Activ in pSD outside NWell with a hole)")

    candidates.sort(key=lambda c: -c[0])
    enclosing = [c for c in candidates if (gates - c[2]).is_empty()]
    if not enclosing:
        outside = gates - candidates[0][2]
        first = min(outside.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
        raise Failure(
            "%d device gate(s) outside the ring, first at %s"
            % (outside.count(), point_text(layout, first.bbox().center()))
        )

    first_failure = None
    for _, polygon, hole in enclosing:
        try:
            contacts = judge_ring(layout, layers, polygon, hole, gates)
        except Failure as failure:
            first_failure = first_failure or failure
            continue

        names = ring_net_labels(layout, cell, layers, pya.Region(polygon))
        supply = [n for n in names if n.lower() == SUPPLY_NET]
        others = sorted(n for n in names if n.lower() != SUPPLY_NET)
        if supply and others:
            first_failure = first_failure or Failure(
                "ring metal is labelled %s and also %s" % (SUPPLY_NET, ", ".join(others))
            )
            continue
        if others:
            first_failure = first_failure or Failure(
                "ring metal is on net %s, not %s" % (", ".join(others), SUPPLY_NET)
            )
            continue
        if not supply:
            labelled = [s for s, _ in all_labels(layout, cell) if s.lower() == SUPPLY_NET]
            if labelled:
                detail = "a %s label exists but is not connected" % SUPPLY_NET
            else:
                detail = "no %s label in the top cell" % SUPPLY_NET
            first_failure = first_failure or Failure("ring metal reaches no %s label (%s)" % (SUPPLY_NET, detail))
            continue

        box = polygon.bbox().to_dtype(layout.dbu)
        return "cell %s, %d gates inside, %d contacts, ring %.2f x %.2f um, net %s, max contact gap %.1f um" % (
            cell_name, gates.count(), contacts.count(), box.width(), box.height(), SUPPLY_NET, MAX_CONTACT_GAP_UM,
        )

    raise first_failure


def main():
    try:
        summary = check(globals().get("gds"), globals().get("cell"))
    except Failure as failure:
        print("guard ring: fail %s" % failure)
        sys.stdout.flush()
        sys.exit(1)
    except Exception as error:
        message = str(error).splitlines()[0] if str(error) else ""
        print("guard ring: fail internal error %s: %s" % (type(error).__name__, message))
        sys.stdout.flush()
        sys.exit(2)
    print("guard ring: pass %s" % summary)
    sys.stdout.flush()
    sys.exit(0)


main()
