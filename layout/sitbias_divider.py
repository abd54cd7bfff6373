import sys
from pathlib import Path

import gdstk

# LAYERS
NWELL = (64, 20)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_TEXT = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_TEXT = (69, 5)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)

# UNIT
WIDTH = 2.85
LENGTH = 87.165              # 66/13 body, the extracted length
HEAD = 2.08
GAP = 0.48
PITCH = WIDTH + GAP
UNITS = 18

# TAP RINGS
CLEARANCE = 0.8              # poly to n-tap
RING = 0.6
WELL_MARGIN = 0.4            # n-well past the n-tap, and on to the p-tap


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def grid(start, stop, size, pitch):
    count = int((stop - start - size) / pitch + 1e-6) + 1
    first = snap(start + (stop - start - size - (count - 1) * pitch) / 2)
    return [snap(first + k * pitch) for k in range(count)]


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def unit_x(index):
    return index * PITCH


def head_y(end):
    return (-HEAD, 0.0) if end == "b" else (LENGTH, LENGTH + HEAD)


# RESISTOR UNIT
def res_unit(cell, x):
    rect(cell, POLY, x, -HEAD, x + WIDTH, LENGTH + HEAD)
    rect(cell, POLY_RES, x, 0, x + WIDTH, LENGTH)
    rect(cell, NPC, x - 0.095, -HEAD - 0.095, x + WIDTH + 0.095, LENGTH + HEAD + 0.095)

    # heads: four licon bars, li and met1 with an mcon array
    for inner, outer in ((0.0, -HEAD), (LENGTH, LENGTH + HEAD)):
        sign = 1 if outer > inner else -1
        bar_end = inner + sign * 2.0
        for bar in (0.265, 0.975, 1.685, 2.395):
            rect(cell, LICON, x + bar, min(inner, bar_end), x + bar + 0.19, max(inner, bar_end))
        li_inner = inner - sign * 0.08
        rect(cell, LI, x, min(li_inner, outer), x + WIDTH, max(li_inner, outer))
        metal = (min(inner - sign * 0.025, outer - sign * 0.06), max(inner - sign * 0.025, outer - sign * 0.06))
        rect(cell, MET1, x + 0.02, metal[0], x + WIDTH - 0.02, metal[1])
        for mx in grid(x + 0.08, x + WIDTH - 0.08, 0.17, 0.36):
            for my in grid(metal[0] + 0.035, metal[1] - 0.035, 0.17, 0.36):
                rect(cell, MCON, mx, my, mx + 0.17, my + 0.17)


# MET1 TO MET2
def via_stack(cell, x0, y0, x1, y1):
    rect(cell, MET1, x0, y0, x1, y1)
    rect(cell, MET2, x0, y0, x1, y1)
    for vx in grid(x0 + 0.085, x1 - 0.085, 0.15, 0.32):
        for vy in grid(y0 + 0.085, y1 - 0.085, 0.15, 0.32):
            rect(cell, VIA, vx, vy, vx + 0.15, vy + 0.15)


# TAP RING
def tap_side(cell, x0, y0, x1, y1):
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, LI, x0, y0, x1, y1)
    rect(cell, MET1, x0, y0, x1, y1)
    along_x = (x1 - x0) > (y1 - y0)
    lo, hi = (x0, x1) if along_x else (y0, y1)
    lo, hi = lo + 0.2, hi - 0.2
    across = ((y0 + y1) / 2 if along_x else (x0 + x1) / 2) - 0.085
    for cut, pitch in ((LICON, 0.51), (MCON, 0.51)):
        for start in grid(lo, hi, 0.17, pitch):
            if along_x:
                rect(cell, cut, start, across, start + 0.17, across + 0.17)
            else:
                rect(cell, cut, across, start, across + 0.17, start + 0.17)


def tap_ring(cell, x0, y0, x1, y1, implant):
    tap_side(cell, x0 - RING, y0 - RING, x1 + RING, y0)
    tap_side(cell, x0 - RING, y1, x1 + RING, y1 + RING)
    tap_side(cell, x0 - RING, y0, x0, y1)
    tap_side(cell, x1, y0, x1 + RING, y1)
    grow = 0.125
    rect(cell, implant, x0 - RING - grow, y0 - RING - grow, x1 + RING + grow, y0 + grow)
    rect(cell, implant, x0 - RING - grow, y1 - grow, x1 + RING + grow, y1 + RING + grow)
    rect(cell, implant, x0 - RING - grow, y0, x0 + grow, y1)
    rect(cell, implant, x1 - grow, y0, x1 + RING + grow, y1)


# WIRING
def link(cell, left, right, end):
    y0, y1 = head_y(end)
    rect(cell, MET1, unit_x(left) + 0.02, y0 + 0.06, unit_x(right) + WIDTH - 0.02, y1 - 0.06)


def strap(cell, left, right, end):
    y0, y1 = head_y(end)
    ym = (y0 + y1) / 2
    for index in (left, right):
        via_stack(cell, unit_x(index) + 0.4, ym - 0.6, unit_x(index) + WIDTH - 0.4, ym + 0.6)
    rect(cell, MET2, unit_x(left) + 0.4, ym - 0.6, unit_x(right) + WIDTH - 0.4, ym + 0.6)


def riser(cell, index, top, name):
    x0, x1 = unit_x(index) + 0.4, unit_x(index) + WIDTH - 0.4
    ym = LENGTH + HEAD / 2
    via_stack(cell, x0, ym - 0.6, x1, ym + 0.6)
    rect(cell, MET2, x0, ym - 0.6, x1, top)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, top - 0.3), layer=MET2_TEXT[0], texttype=MET2_TEXT[1]))


def kelvin_riser(cell, index, top, name):
    # The fb strap crosses this head in met2, so the head's met1 is carried past it first.
    x0, x1 = unit_x(index) + 0.4, unit_x(index) + WIDTH - 0.4
    y0, y1 = LENGTH + HEAD + 0.2, LENGTH + HEAD + 1.1
    rect(cell, MET1, unit_x(index) + 0.02, LENGTH + HEAD - 0.5, unit_x(index) + WIDTH - 0.02, y1)
    via_stack(cell, x0, y0, x1, y1)
    rect(cell, MET2, x0, y0, x1, top)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, top - 0.3), layer=MET2_TEXT[0], texttype=MET2_TEXT[1]))


def to_ring(cell, index, end, ring_edge):
    y0, y1 = head_y(end)
    ends = (ring_edge, y1 - 0.06) if end == "b" else (y0 + 0.06, ring_edge)
    rect(cell, MET1, unit_x(index) + 0.02, ends[0], unit_x(index) + WIDTH - 0.02, ends[1])


def build():
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("sitbias_divider")

    # ROW
    # dummy, seven upper units, the two lower units, seven upper units, dummy
    for index in range(UNITS):
        res_unit(cell, unit_x(index))
    row_right = unit_x(UNITS - 1) + WIDTH
    rect(cell, RPM, -0.2, -HEAD - 0.2, row_right + 0.2, LENGTH + HEAD + 0.2)
    rect(cell, PSDM, -0.11, -HEAD - 0.11, row_right + 0.11, LENGTH + HEAD + 0.11)

    # N-WELL AT REF
    # The well sits at ref, near 0 V, so it is a low-voltage well with no hvi, and every 5 V
    # n-well of the macro must keep 2.0 um from it. Its margin over the n-tap is kept above the
    # 5 V value, so the taps stay legal if the macro's hvi is drawn over the whole well.
    well_ring = (-CLEARANCE, -HEAD - CLEARANCE, row_right + CLEARANCE, LENGTH + HEAD + CLEARANCE)
    tap_ring(cell, *well_ring, NSDM)
    well = (well_ring[0] - RING - WELL_MARGIN, well_ring[1] - RING - WELL_MARGIN,
            well_ring[2] + RING + WELL_MARGIN, well_ring[3] + RING + WELL_MARGIN)
    rect(cell, NWELL, *well)

    # SUBSTRATE TAP RING
    inner = (well[0] - WELL_MARGIN, well[1] - WELL_MARGIN, well[2] + WELL_MARGIN, well[3] + WELL_MARGIN)
    tap_ring(cell, *inner, PSDM)

    # UPPER LEG, LEFT HALF
    for left in range(1, 7):
        link(cell, left, left + 1, "b" if left % 2 else "t")

    # The chain crosses the lower leg's low1 heads in met2, so that it cannot short to them.
    strap(cell, 7, 10, "b")

    # UPPER LEG, RIGHT HALF
    for left in range(10, 16):
        link(cell, left, left + 1, "t" if left % 2 == 0 else "b")

    # The last upper unit returns to fb at unit 8 in met2, over the chain heads and unit 9's ref head.
    strap(cell, 8, 16, "t")

    # LOWER LEG
    link(cell, 8, 9, "b")

    # DUMMIES AND WELL TIE
    for index in (0, UNITS - 1):
        to_ring(cell, index, "b", well_ring[1])
        to_ring(cell, index, "t", well_ring[3])
    to_ring(cell, 9, "t", well_ring[3])

    # PORTS
    edge = inner[3] + RING + 0.5
    riser(cell, 1, edge, "out")
    riser(cell, 8, edge, "fb")
    kelvin_riser(cell, 9, edge, "ref")
    cell.add(gdstk.Label("vss", (unit_x(13), inner[3] + RING / 2), layer=MET1_TEXT[0], texttype=MET1_TEXT[1]))

    return lib, cell


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sitbias_divider.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    lib, cell = build()
    lib.write_gds(str(target))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{target}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    well = next(p for p in cell.polygons if (p.layer, p.datatype) == NWELL)
    print(f"junction estimate nwell area_um2={well.area():.1f} perim_um={well.perimeter():.1f}")
