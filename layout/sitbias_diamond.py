import math
import os
import sys

import gdstk

GRID = 0.005
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
}
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17)}  # size, space

cell = gdstk.Cell("sitbias_diamond")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def cuts(layer, x0, y0, x1, y1):
    """Centre as many cuts as fit in the region."""
    size, space = CUT[layer]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    starts = []
    for low, high in ((x0, x1), (y0, y1)):
        count = int((high - low - size) / (size + space) + 1e-6) + 1
        if count < 1:
            return
        extent = count * size + (count - 1) * space
        start = math.ceil(round((low + (high - low - extent) / 2) / GRID, 6)) * GRID
        starts.append((start, count))
    (sx, nx), (sy, ny) = starts
    for i in range(nx):
        for j in range(ny):
            x = sx + i * (size + space)
            y = sy + j * (size + space)
            box(layer, x, y, x + size, y + size)


def vias(x0, y0, x1, y1):
    """Via array inside a met1 and met2 overlap."""
    cuts("via", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)


def rail(x0, y0, x1, y1):
    """met1 and met2 in parallel, stitched by a via array."""
    box("met1", x0, y0, x1, y1)
    box("met2", x0, y0, x1, y1)
    vias(x0, y0, x1, y1)


def strip(x0, y0, x1, y1, kind, metal=True):
    """Tap strip with licons, li and, optionally, met1 over it."""
    box("tap", x0, y0, x1, y1)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box("li", x0, y0, x1, y1)
    inset = 0.2
    cuts("licon", x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    if metal:
        cuts("mcon", x0 + inset, y0 + inset, x1 - inset, y1 - inset)
        box("met1", x0, y0, x1, y1)


def mos(x0, y0, w, l, nf, kind, flip=False, body=False, sides=False):
    """Fingered 5 V MOS with its diff at (x0, y0) and W along y.

    Unflipped, the source bar is above the diff, and the gate band (met2) and
    the drain bar are below it; drain stripes pass under the gate band. body
    puts a well tap between the diff and the source bar. sides runs that tap up
    both sides as well, because the latch-up rules want every point of a 35 um
    finger within 15 um of a tap. Units 1.41 apart share their side taps.
    """
    sd = 0.5
    width = nf * l + (nf + 1) * sd

    def y(local):
        return y0 + (w - local if flip else local)

    def put(layer, xa, ya, xb, yb):
        box(layer, x0 + xa, y(ya), x0 + xb, y(yb))

    def fill(layer, xa, ya, xb, yb):
        cuts(layer, x0 + xa, y(ya), x0 + xb, y(yb))

    # DEVICE
    put("diff", 0, 0, width, w)
    put("nsdm" if kind == "n" else "psdm", -0.125, -0.125, width + 0.125, w + 0.125)
    if kind == "n":
        put("hvntm", -0.185, -0.185, width + 0.185, w + 0.185)
    fingers = [sd + i * (l + sd) + l / 2 for i in range(nf)]
    for xc in fingers:
        put("poly", xc - l / 2, -0.85, xc + l / 2, w + 0.13)

    # GATE BAND
    put("poly", sd, -0.85, width - sd, -0.4)
    put("npc", fingers[0] - 0.185, -0.81, fingers[-1] + 0.185, -0.44)
    for xc in fingers:
        put("licon", xc - 0.085, -0.71, xc + 0.085, -0.54)
        put("li", xc - 0.165, -0.725, xc + 0.165, -0.525)
        put("mcon", xc - 0.085, -0.71, xc + 0.085, -0.54)
        put("met1", xc - 0.15, -0.825, xc + 0.15, -0.425)
        put("via", xc - 0.075, -0.7, xc + 0.075, -0.55)
    put("met2", 0, -0.925, width, -0.325)

    # SOURCE AND DRAIN STRIPES
    stripes = [sd / 2 + k * (l + sd) for k in range(nf + 1)]
    for k, xc in enumerate(stripes):
        fill("licon", xc - 0.085, 0.12, xc + 0.085, w - 0.12)
        put("li", xc - 0.085, 0.04, xc + 0.085, w - 0.04)
        fill("mcon", xc - 0.085, 0.1, xc + 0.085, w - 0.1)
        if k % 2 == 0:
            put("met1", xc - 0.13, 0.04, xc + 0.13, w + 1.9)
        else:
            put("met1", xc - 0.13, -1.6, xc + 0.13, w - 0.04)
    put("met1", 0, w + 1.4, width, w + 1.9)
    put("met1", 0, -1.6, width, -1.1)

    # BODY TAP
    if body:
        implant = "psdm" if kind == "n" else "nsdm"
        reach = 0.91 if sides else 0.0
        put("tap", -reach, w + 0.5, width + reach, w + 1.0)
        put(implant, -reach - 0.125, w + 0.375, width + reach + 0.125, w + 1.125)
        fill("licon", 0.12, w + 0.665, width - 0.12, w + 0.835)
        put("li", -reach + 0.04, w + 0.665, width + reach - 0.04, w + 0.835)
        for xc in stripes[::2]:
            put("mcon", xc - 0.085, w + 0.665, xc + 0.085, w + 0.835)
        if sides:
            # Side licons count from the body tap, not from the centre, so that
            # neighbours of another width keep the same licons in a shared tap.
            count = int((w + 0.11) / 0.34 + 1e-6) + 1
            for xa in (-0.91, width + 0.5):
                put("tap", xa, 0, xa + 0.41, w + 0.5)
                put(implant, xa - 0.125, -0.125, xa + 0.535, w + 0.5)
                for k in range(count):
                    top = w + 0.4 - k * 0.34
                    put("licon", xa + 0.12, top - 0.17, xa + 0.29, top)
                put("li", xa + 0.12, 0.04, xa + 0.29, w + 0.665)

    def span(a, b):
        return tuple(sorted((y(a), y(b))))

    return {
        "x": (x0, x0 + width),
        "source": span(w + 1.4, w + 1.9),
        "drain": span(-1.6, -1.1),
        "gate": span(-0.925, -0.325),
        "pads": [(x0 + xc, y(-0.625)) for xc in fingers],
    }


def label(text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=68, texttype=5))


# FLOORPLAN
# Bottom row: sink and pulls in their tap ring, the source units, then n2 and
# n1 in the deep n-well. Top row: p2 and p1. out runs between the rows, vdd
# along the bottom and vss along the top.
YB = 4.0                      # bottom row diff
WN, WP = 28.75, 35.0          # n2 and p2 finger widths
YT = YB + WN + 9.5            # top row diff, 4.5 um of deep n-well spacing to the p2 well
YL = YB + 0.75                # sink and pulls
SHARED = 1.41                 # unit spacing that shares a side tap
P_UNIT = 8 * 1.0 + 9 * 0.5
N_UNIT = 2 * 1.0 + 3 * 0.5
SENSE_UNIT = 2 * 1.0 + 3 * 0.5  # either sense device

# P2 ROW AND P1
# The sink sense device takes the row's first place, with its source end on the out rail
# like the units, so that it shares their well edge, taps and rail.
sense_p = mos(0.0, YT, 22.4, 1.0, 2, "p", flip=True, body=True, sides=True)
p2_left = sense_p["x"][1] + SHARED
p2 = [mos(p2_left + i * (P_UNIT + SHARED), YT, WP, 1.0, 8, "p", flip=True, body=True, sides=True)
      for i in range(8)]
p2_right = p2[-1]["x"][1]
p2_well = (-1.5, YT - 1.5, p2_right + 1.5, YT + WP + 1.0)
box("nwell", *p2_well)
p1_left = p2_right + 1.5 + 2.0 + 1.5
p1 = mos(p1_left, YT, WP, 1.0, 8, "p", flip=True, body=True, sides=True)
box("nwell", p1_left - 1.5, YT - 1.5, p1["x"][1] + 1.5, YT + WP + 1.0)
pg_band = p2[0]["gate"]
pg_x = p2_right + 1.9                                                  # pg riser between the wells
pg_left = -4.6                                                         # pg riser to the sink
box("met2", pg_left, pg_band[0], pg_x + 0.8, pg_band[1])

# N2 ROW AND N1 IN THE DEEP N-WELL
# n2 ends under the end of p2 so that both sources land on the out rail; n1 sits
# beyond the riser of ng. The source sense device heads the row in n2's pocket, its
# diff at the top so that its source, body tap and side taps line up with the units'.
n2_left = p2_right - 8 * N_UNIT - 7 * SHARED
n2 = [mos(n2_left + i * (N_UNIT + SHARED), YB, WN, 1.0, 2, "n", body=True, sides=True)
      for i in range(8)]
sense_n = mos(n2_left - SHARED - SENSE_UNIT, YB + WN - 4.6, 4.6, 1.0, 2, "n", body=True, sides=True)
ng_x = pg_x + 1.4                                                      # ng riser
n1_left = ng_x + 0.8 + 0.35
n1 = mos(n1_left, YB, WN, 1.0, 2, "n", body=True, sides=True)
ring_inner = (sense_n["x"][0] - 0.91 - 0.6, YB - 1.0, n1["x"][1] + 0.91 + 0.6, YB + WN + 1.6)
separator = (n2[-1]["x"][1] + 0.91 + 0.6, n1_left - 0.91 - 0.6)
deep = (ring_inner[0] - 1.6, YB - 2.6, ring_inner[2] + 1.6, ring_inner[3] + 1.6)
box("dnwell", *deep)
box("nwell", deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, ring_inner[1])
box("nwell", deep[0] - 0.4, ring_inner[3], deep[2] + 0.4, deep[3] + 0.4)
box("nwell", deep[0] - 0.4, deep[1] - 0.4, ring_inner[0], deep[3] + 0.4)
box("nwell", ring_inner[2], deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4)
box("nwell", separator[0], deep[1] - 0.4, separator[1], deep[3] + 0.4)
strip(deep[0] + 0.2, YB - 2.3, deep[2] - 0.2, YB - 1.8, "n")

# SOURCE UNITS
source_right = deep[0] - 4.5 - 1.0
sources = [mos(source_right - 14.0 + 3.0 * i, YB, 10.0, 1.0, 1, "p", flip=True, body=True)
           for i in range(5)]
box("nwell", sources[0]["x"][0] - 1.0, YB - 1.5, source_right + 1.0, YB + 11.0)
source_gate = sources[0]["gate"]
box("met2", sources[0]["x"][0], source_gate[0], source_right, source_gate[1])

# SINK AND PULLS IN THE SUBSTRATE
sink = mos(-2.5, YL, 20.0, 1.0, 4, "n")
pull_pglv = mos(6.0, YL, 10.0, 0.5, 1, "n")
pull_pg = mos(9.5, YL, 10.0, 0.5, 1, "n")
pull_pd = mos(13.0, YL, 5.0, 0.5, 1, "n")
pull_lv = mos(16.5, YL, 5.0, 0.5, 1, "n")
ring = (-6.0, YL - 3.6, 20.6, YL + 23.35)
strip(ring[0], ring[1], ring[2], ring[1] + 0.6, "p")
strip(ring[0], ring[3] - 0.6, ring[2], ring[3], "p")
strip(ring[0], ring[1] + 0.6, ring[0] + 0.6, ring[3] - 0.6, "p")
strip(ring[2] - 0.6, ring[1] + 0.6, ring[2], ring[3] - 0.6, "p")

# VDD, VSS AND OUT
vdd = (sources[0]["x"][0] - 0.5, YB - 3.6, deep[2] + 0.4, YB - 1.1)
vss = (-7.5, YT + WP + 1.1, p1["x"][1], YT + WP + 3.6)
out = (0.0, YB + WN + 1.4, p2_right + 0.1, YT - 1.4)
rail(*vdd)
rail(*vss)
rail(*out)
rail(-7.5, ring[3] - 0.6, -5.4, vss[1])                                 # vss down to the tap ring

# NG
ng_band = n2[0]["gate"]
box("met2", 18.2, ng_band[0], ng_x + 0.8, ng_band[1])                  # n2 gates, sources and pulls
box("met1", ng_x, ng_band[0], ng_x + 0.8, p1["source"][1])             # up to p1's source
box("met1", ng_x, p1["source"][0], p1_left, p1["source"][1])
vias(ng_x, ng_band[0], ng_x + 0.8, ng_band[1])
source_ng = source_right + 1.7
box("met1", sources[0]["x"][0], sources[0]["drain"][0], source_ng + 0.8, sources[0]["drain"][1])
box("met1", source_ng, ng_band[0], source_ng + 0.8, sources[0]["drain"][1])
vias(source_ng, ng_band[0], source_ng + 0.8, ng_band[1])
box("met1", pull_pd["x"][0], pull_pd["drain"][0], 19.0, pull_pd["drain"][1])
vias(18.2, pull_pd["drain"][0], 19.0, pull_pd["drain"][1])

# PG
pg_link = (YB + WN + 1.25, YB + WN + 2.05)                             # from n1's source
box("met2", pg_x, pg_link[0], n1_left + 1.0, pg_link[1])
vias(n1_left, n1["source"][0], n1_left + 1.0, n1["source"][1])
box("met2", pg_x, pg_link[0], pg_x + 0.8, pg_band[1])
box("met2", pg_left, sink["drain"][0], pg_left + 0.8, pg_band[1])
box("met1", pg_left, sink["drain"][0], pull_pg["x"][1], sink["drain"][1])
vias(pg_left, sink["drain"][0], pg_left + 0.8, sink["drain"][1])

# SENSE DEVICES
# The gate risers run in met2 under the drain bars, which carry isrc and isnk.
sense_n_riser = sum(sense_n["x"]) / 2 - 0.4
box("met2", sense_n_riser, ng_band[0], sense_n_riser + 0.8, sense_n["gate"][1])
sense_p_riser = sum(sense_p["x"]) / 2 - 0.4
box("met2", sense_p_riser, sense_p["gate"][0], sense_p_riser + 0.8, pg_band[1])

# IN
in_x = p1["x"][1] + 2.6
box("met2", p1["x"][1], p1["gate"][0], in_x + 1.0, p1["gate"][1])
box("met2", n1["x"][1], n1["gate"][0], in_x + 1.0, n1["gate"][1])
box("met2", in_x, n1["gate"][0], in_x + 1.0, p1["gate"][1])

# PULL AND SINK WIRING
box("met1", sink["x"][0], sink["source"][0], sink["x"][1], ring[3])              # sink to vss
box("met1", pull_pglv["x"][0], pull_pglv["source"][0], pull_pg["x"][1], pull_pglv["source"][1])
box("met2", 8.0, pull_pglv["source"][0], 9.0, out[1] + 0.5)                      # out branch
vias(8.0, pull_pglv["source"][0], 9.0, pull_pglv["source"][1])
box("met1", pull_pd["x"][0], pull_pd["source"][0], ring[2], pull_pd["source"][1])  # to the ring
box("met2", pull_pg["x"][1], pull_pg["gate"][0], pull_pd["x"][0], pull_pg["gate"][1])  # pd
pd_lv_line = (YL - 2.6, YL - 2.0)
box("met2", pull_pglv["x"][0], pd_lv_line[0], pull_lv["x"][0] + 0.6, pd_lv_line[1])
box("met2", pull_pglv["x"][0], pd_lv_line[0], pull_pglv["x"][0] + 0.6, pull_pglv["gate"][1])
box("met2", pull_lv["x"][0], pd_lv_line[0], pull_lv["x"][0] + 0.6, pull_lv["gate"][1])

# THICK OXIDE
xmin, ymin = cell.bounding_box()[0]
xmax, ymax = cell.bounding_box()[1]
box("hvi", xmin - 0.5, ymin - 0.5, xmax + 0.5, ymax + 0.5)

# LABELS
label("vdd", (vdd[0] + vdd[2]) / 2, (vdd[1] + vdd[3]) / 2)
label("vss", 60.0, (vss[1] + vss[3]) / 2)
label("out", 50.0, (out[1] + out[3]) / 2)
label("in", *p1["pads"][0])
label("bp", *sources[0]["pads"][0])
label("bn", *sink["pads"][0])
label("pd", *pull_pg["pads"][0])
label("pd_lv", *pull_pglv["pads"][0])
label("pg", n1["x"][1] - 0.5, sum(n1["source"]) / 2)
label("ng", p1["x"][1] - 1.0, sum(p1["source"]) / 2)
label("isrc", sense_n["x"][0] + 0.5, sum(sense_n["drain"]) / 2)
label("isnk", sense_p["x"][0] + 0.5, sum(sense_p["drain"]) / 2)

# JUNCTION ESTIMATES
pockets = {
    "pocket_n1": (separator[1], ring_inner[1], ring_inner[2], ring_inner[3]),
    "pocket_n2": (ring_inner[0], ring_inner[1], separator[0], ring_inner[3]),
    "deep_nwell": deep,
    "p2_well": p2_well,
}
for name, (x0, y0, x1, y1) in pockets.items():
    print(f"junction estimate {name} area_um2={(x1 - x0) * (y1 - y0):.1f} "
          f"perim_um={2 * (x1 - x0 + y1 - y0):.1f}")

path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sitbias_diamond.gds"
os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
library = gdstk.Library(unit=1e-6, precision=5e-9)
library.add(cell)
library.write_gds(path)
