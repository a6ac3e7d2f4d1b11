import os
import sys

import pya

TOP = "guard_ring_case"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)

CONT_SIZE = 0.16
CONT_PITCH = 0.36

# ring centre line and widths, in um
RING_LEFT = -2.3
RING_BOTTOM = -2.3
RING_RIGHT = 3.8
RING_TOP = 3.8
ACTIV_HALF_WIDTH = 0.3
METAL1_HALF_WIDTH = 0.25
PSD_ENCLOSURE = 0.18


def frame(layout, cell, spec, half_width, cut=None):
    outer = pya.DBox(RING_LEFT - half_width, RING_BOTTOM - half_width, RING_RIGHT + half_width, RING_TOP + half_width)
    inner = pya.DBox(RING_LEFT + half_width, RING_BOTTOM + half_width, RING_RIGHT - half_width, RING_TOP - half_width)
    dbu = layout.dbu
    shape = pya.Region(outer.to_itype(dbu)) - pya.Region(inner.to_itype(dbu))
    if cut is not None:
        shape -= pya.Region(cut.to_itype(dbu))
    cell.shapes(layout.layer(*spec)).insert(shape)


def run(start, end, gap_after=None, gap=None):
    positions = []
    x = start
    while x <= end + 1e-9:
        positions.append(x)
        if gap_after is not None and abs(x - gap_after) < 1e-9:
            x += CONT_SIZE + gap
        else:
            x += CONT_PITCH
    return positions


def contacts(layout, cell, skip_side=None, bottom_gap=None, skip_box=None):
    centres = set()
    gap_after = RING_LEFT + 3 * CONT_PITCH
    bottom = run(RING_LEFT, RING_RIGHT, gap_after if bottom_gap else None, bottom_gap)
    for x in bottom:
        centres.add((x, RING_BOTTOM))
    for x in run(RING_LEFT, RING_RIGHT):
        centres.add((x, RING_TOP))
    for y in run(RING_BOTTOM + CONT_PITCH, RING_TOP - CONT_PITCH):
        if skip_side != "left":
            centres.add((RING_LEFT, y))
        centres.add((RING_RIGHT, y))

    layer = layout.layer(*CONT)
    half = CONT_SIZE / 2
    for x, y in sorted(centres):
        box = pya.DBox(x - half, y - half, x + half, y + half)
        if skip_box is not None and skip_box.overlaps(box):
            continue
        cell.shapes(layer).insert(box)


def ring(layout, cell, activ_cut=None, metal_cut=None, **contact_options):
    frame(layout, cell, ACTIV, ACTIV_HALF_WIDTH, activ_cut)
    frame(layout, cell, PSD, ACTIV_HALF_WIDTH + PSD_ENCLOSURE, activ_cut)
    frame(layout, cell, METAL1, METAL1_HALF_WIDTH, metal_cut)
    contacts(layout, cell, skip_box=metal_cut, **contact_options)


def label(layout, cell, spec, name, x, y):
    cell.shapes(layout.layer(*spec)).insert(pya.DText(name, x, y))


def device(layout, cell, name, x, y):
    library = pya.Library.library_by_name("SG13_dev", "sg13g2")
    if library is None:
        raise RuntimeError("library SG13_dev not found, set KLAYOUT_PATH to the kit's klayout folder")
    declaration = library.layout().pcell_declaration(name)
    variant = layout.add_pcell_variant(library, declaration.id(), {"w": "2u", "l": "0.13u", "ng": "2"})
    cell.insert(pya.DCellInstArray(variant, pya.DTrans(x, y)))


def devices(layout, cell):
    device(layout, cell, "nmos", 0.0, 0.0)
    device(layout, cell, "pmos", 0.0, 2.0)


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(TOP)


def vss_on_ring(layout, cell):
    label(layout, cell, METAL1_TEXT, "vss", 0.5, RING_BOTTOM)


def case_clean(layout, cell):
    devices(layout, cell)
    ring(layout, cell)
    vss_on_ring(layout, cell)


def case_clean_gap_at_limit(layout, cell):
    devices(layout, cell)
    ring(layout, cell, bottom_gap=2.98)
    vss_on_ring(layout, cell)


def case_clean_vss_on_metal2(layout, cell):
    devices(layout, cell)
    ring(layout, cell)
    via = pya.DBox(0.405, RING_BOTTOM - 0.095, 0.595, RING_BOTTOM + 0.095)
    cell.shapes(layout.layer(*VIA1)).insert(via)
    cell.shapes(layout.layer(*METAL2)).insert(pya.DBox(0.3, -5.0, 0.7, RING_BOTTOM + 0.2))
    label(layout, cell, METAL2_TEXT, "vss", 0.5, -4.8)


def case_gap_past_limit(layout, cell):
    devices(layout, cell)
    ring(layout, cell, bottom_gap=3.02)
    vss_on_ring(layout, cell)


def case_side_without_contacts(layout, cell):
    devices(layout, cell)
    ring(layout, cell, skip_side="left")
    vss_on_ring(layout, cell)


def case_activ_break(layout, cell):
    devices(layout, cell)
    ring(layout, cell, activ_cut=pya.DBox(RING_RIGHT - 1.0, 1.0, RING_RIGHT + 1.0, 1.2))
    vss_on_ring(layout, cell)


def case_metal_break(layout, cell):
    devices(layout, cell)
    ring(layout, cell, metal_cut=pya.DBox(1.0, RING_TOP - 1.0, 1.2, RING_TOP + 1.0))
    vss_on_ring(layout, cell)


def case_other_net(layout, cell):
    devices(layout, cell)
    ring(layout, cell)
    label(layout, cell, METAL1_TEXT, "vdd", 0.5, RING_BOTTOM)
    cell.shapes(layout.layer(*METAL1)).insert(pya.DBox(-1.0, -5.0, 1.0, -4.5))
    label(layout, cell, METAL1_TEXT, "vss", 0.0, -4.75)


def case_vss_not_connected(layout, cell):
    devices(layout, cell)
    ring(layout, cell)
    cell.shapes(layout.layer(*METAL2)).insert(pya.DBox(0.3, -5.0, 0.7, RING_BOTTOM + 0.2))
    label(layout, cell, METAL2_TEXT, "vss", 0.5, -4.8)


def case_device_outside(layout, cell):
    devices(layout, cell)
    ring(layout, cell)
    vss_on_ring(layout, cell)
    device(layout, cell, "nmos", RING_RIGHT + ACTIV_HALF_WIDTH + 0.3, 0.0)


def case_no_ring(layout, cell):
    devices(layout, cell)
    label(layout, cell, METAL1_TEXT, "vss", 0.2, 0.5)


CASES = [
    case_clean,
    case_clean_gap_at_limit,
    case_clean_vss_on_metal2,
    case_gap_past_limit,
    case_side_without_contacts,
    case_activ_break,
    case_metal_break,
    case_other_net,
    case_vss_not_connected,
    case_device_outside,
    case_no_ring,
]


def main():
    out = globals().get("out")
    if not out:
        print("guard_ring_cases: no output folder given (-rd out=DIR)")
        sys.exit(1)
    os.makedirs(out, exist_ok=True)

    for draw in CASES:
        layout, cell = new_layout()
        draw(layout, cell)
        layout.write(os.path.join(out, draw.__name__[len("case_"):] + ".gds"))

    # unreadable inputs
    open(os.path.join(out, "empty.gds"), "wb").close()
    with open(os.path.join(out, "garbled.gds"), "wb") as stream:
        stream.write(b"\x00\x06\x00\x02\x02\x58 this is not a stream file\n" * 8)

    print("guard_ring_cases: %d layouts and 2 unreadable files in %s" % (len(CASES), out))
    sys.exit(0)


try:
    main()
except SystemExit:
    raise
except Exception as error:
    print("guard_ring_cases: error %s: %s" % (type(error).__name__, error))
    sys.exit(1)
