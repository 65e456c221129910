import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(kit, "python"),
             os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# device sizes, named as in cells/ (w and l in um)
SIZES = {
    "msw": dict(w=96, l=0.13, ng=48),
    "mcp": dict(w=192, l=0.13, ng=96),
    "mxc": dict(w=4, l=0.13, ng=2),
    "mtail": dict(w=320, l=0.4, ng=64),
    "var": dict(w=48, l=0.5, ng=48),
    "mpd": dict(w=1, l=0.13, ng=1),
    "mfeed": dict(w=0.5, l=0.13, ng=1),
    "bank_switch": dict(w=32, l=0.13, ng=16),
    "rcp": dict(w=6, l=0.5),
    "rdiv": dict(w=0.5, l=132),
    "rbank": dict(w=0.5, l=190),
    "cc": dict(w=31, l=31),
    "cfix": dict(w=7.4, l=7.4),  # as in cells/oscillator.spice, sized for the drawn wiring
    "cbank": dict(w=8, l=8),
}
BANK_UNITS = [0, 1, 1, 2, 2, 2, 2]

output = sys.argv[1] if len(sys.argv) > 1 else "build/qvco.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0), "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def um(value):
    return 5 * int(round(value * 200))


def fmt(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)),
                                           um(max(x1, x2)), um(max(y1, y2))))


def hwire(cell, name, x1, x2, y, width=0.26):
    box(cell, name, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, name, x, y1, y2, width=0.26):
    box(cell, name, x - width / 2, y1, x + width / 2, y2)


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    return pcells[key]


def place(cell, child, x, y, rotation=0):
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, False, um(x), um(y))))


def via(cell, x, y, bottom, top, cuts=1):
    # end pads follow the wire direction (odd metals vertical, even horizontal), inner pads
    # are 0.39 um square for the minimum area; several cuts stand in a column 0.45 um apart
    low, high = METALS.index(bottom), METALS.index(top)
    reach = 0.225 * (cuts - 1)
    for index in range(low, high):
        for cut in range(cuts):
            cy = y - reach + 0.45 * cut
            box(cell, CUTS[index], x - 0.095, cy - 0.095, x + 0.095, cy + 0.095)
    for index in range(low, high + 1):
        if index in (low, high):
            half_x, half_y = (0.105, 0.145) if index % 2 == 0 else (0.145, 0.105)
        else:
            half_x = half_y = 0.195
        box(cell, METALS[index], x - half_x, y - reach - half_y, x + half_x, y + reach + half_y)


def cut_array(cell, cut, x1, y1, x2, y2, pitch_x=0.41, pitch_y=0.48):
    # centres on the 5 nm grid keep every cut 0.19 um; 0.48 um rows give the 0.29 um array space
    columns = int((x2 - x1 - 0.19) / pitch_x) + 1
    rows = int((y2 - y1 - 0.19) / pitch_y) + 1
    left = (x1 + x2 - (columns - 1) * pitch_x) / 2
    bottom = (y1 + y2 - (rows - 1) * pitch_y) / 2
    for column in range(columns):
        for row in range(rows):
            cx = round((left + column * pitch_x) * 200) / 200
            cy = round((bottom + row * pitch_y) * 200) / 200
            box(cell, cut, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def top_via(cell, x, y, bottom, top):
    stack = pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=2, vn_rows=2,
                  vt1_columns=2, vt1_rows=2, vt2_columns=2, vt2_rows=1)
    place(cell, stack, x, y)


# transistor rows

class Row:
    def __init__(self, cell, kind, length, finger, y, tracks, gate_tracks, x1, x2, gate_pitch=0.55, gate_x1=None,
                 starts=None, cuts=None, gate_offset=1.0, gate_width=0.26, gate_step=None, gate_cuts=1, gate_x2=None):
        self.cell, self.kind, self.length, self.finger, self.y = cell, kind, length, finger, y
        self.pitch = 0.51 if length < 0.2 else length + 0.38
        self.tracks = {net: y + finger * (i + 0.5) / len(tracks) for i, net in enumerate(tracks)}
        self.track_width = min(1.6, max(0.26, int((finger / len(tracks) - 0.30) * 100) / 100))
        self.cuts = cuts or max(1, int((self.track_width - 0.05) / 0.45))
        self.gate_tracks = {net: y - gate_offset - gate_pitch * i for i, net in enumerate(gate_tracks)}
        self.x1, self.x2 = x1, x2
        self.gate_x1 = x1 if gate_x1 is None else gate_x1
        self.gate_x2 = x2 if gate_x2 is None else gate_x2
        self.gate_width, self.gate_step, self.gate_cuts = gate_width, gate_step, gate_cuts
        self.starts = starts or {}

    def width(self, fingers):
        return fingers * self.pitch + 0.30

    def add(self, x, fingers, drain, source, gate, kind=None, finger=None, tracks=None):
        cell, y = self.cell, self.y
        finger, tracks = finger or self.finger, tracks or self.tracks
        device = pcell(kind or self.kind, w=fmt(finger * fingers), l=fmt(self.length), ng=str(fingers))
        place(cell, device, x, y)
        for stripe in range(fingers + 1):
            net = source if stripe % 2 == 0 else drain
            sx = x + 0.15 + stripe * self.pitch
            via(cell, sx, tracks[net], "Metal1", "Metal2", self.cuts)

        # gate bar, contacted poly below the active
        first = x + 0.34 + self.length / 2
        last = first + (fingers - 1) * self.pitch
        for finger in range(fingers):
            gx = first + finger * self.pitch
            box(cell, "GatPoly", gx - self.length / 2, y - 0.30, gx + self.length / 2, y - 0.18)
            box(cell, "Cont", gx - 0.08, y - 0.59, gx + 0.08, y - 0.43)
        box(cell, "GatPoly", first - 0.15, y - 0.72, last + 0.15, y - 0.30)
        box(cell, "Metal1", first - 0.13, y - 0.61, last + 0.13, y - 0.41)
        ty = self.gate_tracks[gate]
        step = self.gate_step or (8 if self.length < 0.2 else 4)
        reach = 0.225 * (self.gate_cuts - 1)
        for finger in sorted(set(range(0, fingers, step)) | {fingers - 1}):
            gx = first + finger * self.pitch
            vwire(cell, "Metal1", gx, ty - reach - 0.145, y - 0.41, 0.21)
            via(cell, gx, ty, "Metal1", "Metal2", self.gate_cuts)

    def finish(self):
        for net, ty in self.tracks.items():
            hwire(self.cell, "Metal2", self.starts.get(net, self.x1), self.x2, ty, self.track_width)
        for ty in self.gate_tracks.values():
            hwire(self.cell, "Metal2", self.gate_x1, self.gate_x2, ty, self.gate_width)


def ptap_strip(cell, x, y, length, vertical=True):
    strip = pcell("ptap1", w=fmt(0.78), l=fmt(length))
    if vertical:
        place(cell, strip, x, y)
    else:
        place(cell, strip, x + length, y, 1)


def abba(row, centre, fingers, gap, a, b, order="ABBA"):
    width = row.width(fingers)
    span = 4 * width + 3 * gap
    x = centre - span / 2
    centres = []
    for drain, source, gate in (a if side == "A" else b for side in order):
        row.add(x, fingers, drain, source, gate)
        centres.append(x + width / 2)
        x += width + gap
    return centres


# oscillator, inner edge at x = 0, mirrored for core q

osc = layout.create_cell("oscillator")
msw, mcp, mxc, tail = SIZES["msw"], SIZES["mcp"], SIZES["mxc"], SIZES["mtail"]
core_x = 46.0
half_span = 27.5
x1, x2 = core_x - half_span, core_x + half_span
tail_y = 4.0
mcp_y = tail_y + tail["w"] / tail["ng"] + 2.6
mcp_upper_y = mcp_y + mcp["w"] / mcp["ng"] + 2.6
mxc_y = mcp_upper_y + mcp["w"] / mcp["ng"] + 2.6
msw_y = mxc_y + mxc["w"] / mxc["ng"] + 3.0
core_top = msw_y + msw["w"] / msw["ng"] + 2.0
tank_y = {"tp": 36.0, "tn": 40.0}

# tp and tn tracks kept apart, because their coupling adds straight to the tank
row_msw = Row(osc, "nmos", msw["l"], msw["w"] / msw["ng"], msw_y, ["tp", "sp", "sn", "tn"], ["tn", "tp"], x1, x2, 1.2)
row_mxc = Row(osc, "nmos", mxc["l"], mxc["w"] / mxc["ng"], mxc_y, ["tp", "tail", "tn"], ["tn", "tp"],
              core_x - 3.6, core_x + 3.6, 1.2)
row_mcp = Row(osc, "nmos", mcp["l"], mcp["w"] / mcp["ng"], mcp_y, ["sp", "sn", "tail"], ["cpg", "cng"], x1 - 15, x2)
row_mcp_upper = Row(osc, "nmos", mcp["l"], mcp["w"] / mcp["ng"], mcp_upper_y, ["sp", "sn", "tail"], ["cpg", "cng"],
                    x1 - 2.0, x2)
# the wide tail tracks stop short of the lag resistors, to keep vss away from the cp and cn leads
# vss on the lower track, so that the tail columns stop above it and the return plates stay clear
row_tail = Row(osc, "nmos", tail["l"], tail["w"] / tail["ng"], tail_y, ["vss", "tail"], ["vbn"], x1 - 0.5, x2 + 2,
               gate_x1=0.5)

# common-centroid pairs, side p is A and side n is B, mcp in two rows
centres = abba(row_msw, core_x, msw["ng"] // 2, 1.0, ("tp", "sp", "tn"), ("tn", "sn", "tp"))
abba(row_mxc, core_x, mxc["ng"] // 2, 1.0, ("tp", "tail", "tn"), ("tn", "tail", "tp"))
abba(row_mcp, core_x, mcp["ng"] // 4, 1.0, ("sp", "tail", "cpg"), ("sn", "tail", "cng"))
abba(row_mcp_upper, core_x, mcp["ng"] // 4, 1.0, ("sp", "tail", "cpg"), ("sn", "tail", "cng"), "BAAB")
row_tail.add(core_x - row_tail.width(tail["ng"]) / 2, tail["ng"], "tail", "vss", "vbn")
for row in (row_msw, row_mxc, row_mcp, row_mcp_upper, row_tail):
    row.finish()


def column(cell, x, drops, y_top=None, width=0.26):
    ys = [drop[0] for drop in drops] + ([y_top] if y_top is not None else [])
    vwire(cell, "Metal3", x, min(ys) - 0.145, max(ys) + 0.145, width)
    for y, bottom, *cuts in drops:
        if bottom:
            via(cell, x, y, bottom, "Metal3", *cuts)


def on_tracks(net, rows):
    return [(row.tracks[net], "Metal2", row.cuts) for row in rows]


def tank_tap(x, tank):
    place(osc, pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=4, vn_rows=4,
                     vt1_columns=2, vt1_rows=2), x, tank_y[tank])


def strap(cell, x, width, drops, y_top=None):
    # a Metal3 column with a Via2 array on every Metal2 track it serves
    ys = [y for y, _ in drops] + ([y_top] if y_top is not None else [])
    low = min(y - track / 2 for y, track in drops)
    high = max([y + track / 2 for y, track in drops] + ([y_top + 0.8] if y_top is not None else []))
    box(cell, "Metal3", x - width / 2, low, x + width / 2, high)
    for y, track in drops:
        cut_array(cell, "Via2", x - width / 2 + 0.05, y - track / 2 + 0.035, x + width / 2 - 0.05, y + track / 2 - 0.035)


def tracks_of(net, rows):
    return [(row.tracks[net], row.track_width) for row in rows]


# two sets of the four core columns over each msw and mcp pcell, so that no drain track carries
# more than three stripes' current; a pcell right of the centre line takes the mirrored order
core_column = 0.8
column_pitch = 1.5
tank_taps = {"tp": [], "tn": []}
for centre, tank in zip(centres, ("tp", "tn", "tn", "tp")):
    sign = 1 if centre > core_x else -1
    own, other = ("sp", "sn") if tank == "tp" else ("sn", "sp")
    for index, net in enumerate(["tank", own, other, "tail"] * 2):
        x = centre + sign * (0.35 - column_pitch * (index - 3.5))
        if net == "tank":
            strap(osc, x, core_column, tracks_of(tank, (row_msw,)) + [(row_msw.gate_tracks[tank], 0.26)],
                  tank_y[tank])
            tank_tap(x, tank)
            tank_taps[tank].append(x)
        elif net == "tail":
            strap(osc, x, core_column, tracks_of("tail", (row_tail, row_mcp, row_mcp_upper)))
        else:
            strap(osc, x, core_column, tracks_of(net, (row_msw, row_mcp_upper, row_mcp)))

# mxc columns
mxc_column = 0.5
for offset, tank in ((-0.75, "tp"), (0.75, "tn")):
    drops = tracks_of(tank, (row_msw, row_mxc)) + [(row.gate_tracks[tank], 0.26) for row in (row_msw, row_mxc)]
    strap(osc, core_x + offset, mxc_column, drops, tank_y[tank])
    tank_tap(core_x + offset, tank)
    tank_taps[tank].append(core_x + offset)
strap(osc, core_x, mxc_column, tracks_of("tail", (row_tail, row_mcp, row_mcp_upper, row_mxc)))
for offset, gate in ((0.6, "cpg"), (1.2, "cng")):
    column(osc, x1 - offset, [(row.gate_tracks[gate], "Metal2") for row in (row_mcp, row_mcp_upper)])

# coupling lag resistors, top heads on the mcp gate tracks
rcp = SIZES["rcp"]
lag = pcell("rppd", w=fmt(rcp["w"]), l=fmt(rcp["l"]))
coupling_y = {}
for index, (gate, name) in enumerate((("cpg", "cp"), ("cng", "cn"))):
    rx = x1 - 14.5 + index * (rcp["w"] + 1.0)
    ry = row_mcp.gate_tracks[gate] - rcp["l"] - 0.28
    place(osc, lag, rx, ry)
    for hx in (rx + 1.0, rx + rcp["w"] - 1.0):
        via(osc, hx, row_mcp.gate_tracks[gate], "Metal1", "Metal2")
    coupling_y[name] = ry - 0.28
    via(osc, rx + 1.0, coupling_y[name], "Metal1", "Metal2")
    hwire(osc, "Metal2", 0.0, rx + 1.0, coupling_y[name])

# guard ring, vss from the tail source
ring_x1, ring_x2 = x1 - 16.0, x2 + 1.4
ring_y1, ring_y2 = row_tail.gate_tracks["vbn"] - 1.5, core_top
ptap_strip(osc, ring_x1, ring_y1 + 1.3, ring_y2 - ring_y1 - 2.6)
ptap_strip(osc, ring_x2, ring_y1 + 1.3, ring_y2 - ring_y1 - 2.6)
ptap_strip(osc, ring_x1, ring_y1, ring_x2 - ring_x1 + 0.78, vertical=False)
ptap_strip(osc, ring_x1, ring_y2 - 0.78, ring_x2 - ring_x1 + 0.78, vertical=False)
for rx in (ring_x1, ring_x2):
    box(osc, "Metal1", rx + 0.14, ring_y1 + 0.14, rx + 0.64, ring_y2 - 0.14)
via(osc, ring_x2 + 0.39, row_tail.tracks["vss"], "Metal1", "Metal2", row_tail.cuts)

# tail return, Metal3 and Metal4 plates under the core with the pin of each half
vss_track, vss_half = row_tail.tracks["vss"], row_tail.track_width / 2
return_x1, return_x2 = row_tail.x1, row_tail.x2
return_y1, return_y2 = ring_y1 + 0.14, vss_track + vss_half
cut_array(osc, "Via2", return_x1, vss_track - vss_half + 0.05, return_x2, vss_track + vss_half - 0.05)
for name in ("Metal3", "Metal4"):
    box(osc, name, return_x1, return_y1, return_x2, return_y2)
# the Via3 cuts start above the spine, whose via stack stands on the ring's bottom strip
cut_array(osc, "Via3", return_x1, ring_y1 + 0.8, return_x2, return_y2)
vss_pin = (core_x, (return_y1 + return_y2) / 2)

# right side: tp column, bundle, tn column
cc, cfix, cbank = SIZES["cc"], SIZES["cfix"], SIZES["cbank"]
tp_x = ring_x2 + 6.0
tp_centre = tp_x + cc["w"] / 2
resistor_pitch = 1.5
resistor_count = 6 + 3 + 2 * len(BANK_UNITS)
bundle_x = tp_x + cc["w"] + 3.0
bundle_end = bundle_x + resistor_count * resistor_pitch
tn_x = bundle_end + 5.0
tn_centre = tn_x + cc["w"] / 2
rail_width = 4.0


def mim(cell, x, y, size):
    place(cell, pcell("cmim", w=fmt(size["w"]), l=fmt(size["l"])), x, y)


def to_top(cell, x, y, bottom):
    if bottom != "Metal5":
        via(cell, x, y, bottom, "Metal5")
    top_via(cell, x, y, "Metal5", "TopMetal2")


def top_plate_up(cell, x, y):
    top_via(cell, x, y, "TopMetal1", "TopMetal2")


# coupling caps and varactors
cc_y = 2.0
mim(osc, tp_x, cc_y, cc)
mim(osc, tn_x, cc_y, cc)
top_plate_up(osc, tp_centre, cc_y + cc["l"] / 2)
top_plate_up(osc, tn_centre, cc_y + cc["l"] / 2)
gate_y = cc_y + cc["l"] / 2 + 4.0
# one lane a resistor, and a lane for each bit's bias riser
names = ["rg_p", "rm1_p", "rm2_p", "rg_n", "rm1_n", "rm2_n", "bias0", "bias1", "bias2"]
for unit in range(len(BANK_UNITS)):
    names += [f"ra{unit}", f"rb{unit}"]
lane = {name: bundle_x + 0.6 + index * resistor_pitch for index, name in enumerate(names)}
slot = {name: x for name, x in lane.items() if not name.startswith("bias")}
box(osc, "Metal5", tp_x + cc["w"], gate_y - 0.5, slot["rg_p"] + 0.2, gate_y + 0.5)
box(osc, "Metal5", slot["rg_n"] - 0.2, gate_y - 0.5, tn_x, gate_y + 0.5)
via(osc, slot["rg_p"], gate_y, "Metal3", "Metal5")
via(osc, slot["rg_n"], gate_y, "Metal3", "Metal5")

var = SIZES["var"]
var_fingers = var["ng"] // 2
var_rows = []
var_x = bundle_x + (bundle_end - bundle_x - (var_fingers * (var["l"] + 0.38) + 0.3)) / 2
# the two gates' rows in common centroid, so tp and tn see the same varactor; each gate track is
# 0.9 um wide with a via on every finger, and runs out to a riser beside its coupling capacitor
riser = {"gp": (tp_x + cc["w"] + 0.7, bundle_x - 0.5), "gn": (bundle_end + 1.4, tn_x - 1.2)}
for index, gate in enumerate(["gp", "gn", "gn", "gp"]):
    row = Row(osc, "pmos", var["l"], var["w"] / var["ng"], cc_y + 3.0 + 3.6 * index, ["vss"], [gate],
              bundle_x - 1.0, bundle_end + 1.0, gate_offset=1.6, gate_width=0.9, gate_step=1, gate_cuts=2,
              gate_x1=min(bundle_x - 1.0, riser[gate][0]), gate_x2=max(bundle_end + 1.0, riser[gate][1]))
    row.add(var_x, var_fingers, "vss", "vss", gate)
    row.finish()
    var_rows.append(row)

# risers from the gate tracks to the bottom plate of each coupling capacitor
for gate, plate_edge in (("gp", tp_x + cc["w"] + 0.6), ("gn", tn_x - 0.6)):
    rx1, rx2 = riser[gate]
    tracks = [row.gate_tracks[gate] for row in var_rows if gate in row.gate_tracks]
    ry1, ry2 = min(tracks) - 0.45, max(tracks) + 0.45
    for ty in tracks:
        cut_array(osc, "Via2", rx1 + 0.05, ty - 0.41, rx2 - 0.05, ty + 0.41)
    for name in ("Metal3", "Metal4"):
        box(osc, name, rx1, ry1, rx2, ry2)
    cut_array(osc, "Via3", rx1 + 0.05, ry1 + 0.05, rx2 - 0.05, ry2 - 0.05)
    cut_array(osc, "Via4", rx1 + 0.05, ry1 + 0.05, rx2 - 0.05, ry2 - 0.05)
    box(osc, "Metal5", min(rx1, plate_edge), ry1, max(rx2, plate_edge), ry2)
well_y1, well_y2 = cc_y + 3.0 - 0.31, var_rows[-1].y + 1.31
box(osc, "NWell", bundle_x - 1.6, well_y1 - 1.7, bundle_end + 1.6, well_y2)
for wx in (bundle_x - 1.4, bundle_end + 0.4):
    place(osc, pcell("ntap1", w=fmt(1.0), l=fmt(well_y2 - well_y1 - 0.4)), wx, well_y1)
    for row in var_rows:
        via(osc, wx + 0.5, row.tracks["vss"], "Metal1", "Metal2")

# well ties to the substrate ties, so that the wells sit on vss
tie_x = bundle_end + 2.0
ptap_strip(osc, tie_x, ring_y1, well_y2 - ring_y1)
for row in var_rows:
    box(osc, "Metal1", bundle_end + 1.0, row.tracks["vss"] - 0.3, tie_x + 0.6, row.tracks["vss"] + 0.3)

# fixed tank capacitor
fix_y = tank_y["tn"] + 3.0
mim(osc, tp_centre - cfix["w"] / 2, fix_y, cfix)
top_plate_up(osc, tp_centre, fix_y + cfix["l"] / 2)
fix_tn_y = fix_y + cfix["l"] / 2
box(osc, "Metal5", tp_centre + cfix["w"] / 2, fix_tn_y - 1.6, tn_centre + 1.0, fix_tn_y + 1.6)
to_top(osc, tn_centre, fix_tn_y, "Metal5")

# tank lines from the core to the rails, on TopMetal1 for low resistance and capacitance
for tank, centre in (("tp", tp_centre), ("tn", tn_centre)):
    first = min(tank_taps[tank])
    hwire(osc, "Metal4", 0.0, first, tank_y[tank], 1.0)
    hwire(osc, "TopMetal1", first - 1.0, centre + 1.0, tank_y[tank], 2.0)
    top_plate_up(osc, centre, tank_y[tank])

# band bank units
switch = SIZES["bank_switch"]
unit_pitch = cbank["l"] + 5.0
bank_y = fix_y + cfix["l"] + 4.0
switch_fingers = switch["ng"]
switch_width = switch_fingers * 0.51 + 0.30
switch_x = (bundle_x + bundle_end) / 2 - switch_width / 2
bank_a_x = tp_centre + cbank["w"] / 2 + 4.1
bank_b_x = bundle_end + 6.6
unit_rows = []
for unit, bit in enumerate(BANK_UNITS):
    y = bank_y + unit * unit_pitch
    mim(osc, tp_centre - cbank["w"] / 2, y, cbank)
    top_plate_up(osc, tp_centre, y + cbank["l"] / 2)
    mim(osc, tn_centre - cbank["w"] / 2, y, cbank)
    row = Row(osc, "nmos", switch["l"], switch["w"] / switch["ng"], y + 4.0,
              [f"a{unit}", f"b{unit}"], [f"band{bit}"], switch_x, switch_x + switch_width, cuts=2,
              gate_x1=tp_x + cc["w"] + 1.0, gate_x2=tn_x - 1.5)
    row.add(switch_x, switch_fingers, f"a{unit}", f"b{unit}", f"band{bit}")
    row.finish()
    unit_rows.append(row)

    # a leaves the switch to the left and b to the right, each on a wide Metal2 strap to a cut
    # array stack, since the plates' single cuts and thin tracks cost 32 ohm; the resistor heads
    # reach their tracks on thin extensions
    a_y, b_y = row.tracks[f"a{unit}"], row.tracks[f"b{unit}"]
    strap_y1, strap_y2 = row.y - 0.6, row.y + 3.0
    hwire(osc, "Metal2", switch_x - 0.5, switch_x, a_y, row.track_width)
    box(osc, "Metal2", bank_a_x - 1.345, strap_y1, switch_x - 0.3, strap_y2)
    if lane[f"ra{unit}"] > switch_x + switch_width:
        hwire(osc, "Metal2", switch_x + switch_width, lane[f"ra{unit}"] + 0.2, a_y)
    place(osc, pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=6, vn_rows=6),
          bank_a_x, (strap_y1 + strap_y2) / 2)
    box(osc, "Metal5", tp_centre + cbank["w"] / 2, strap_y1, bank_a_x + 1.345, strap_y2)

    b_x1, b_y1, b_y2 = switch_x + switch_width + 0.3, row.y + 0.9, row.y + 3.5
    hwire(osc, "Metal2", switch_x + switch_width, b_x1 + 0.2, b_y, row.track_width)
    box(osc, "Metal2", b_x1, b_y1, bank_b_x + 1.345, b_y2)
    place(osc, pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=6, vn_rows=6,
                     vt1_columns=3, vt1_rows=3), bank_b_x, (b_y1 + b_y2) / 2)
    box(osc, "TopMetal1", bank_b_x - 1.47, (b_y1 + b_y2) / 2 - 1.47, tn_centre, (b_y1 + b_y2) / 2 + 1.47)

    # bottom plate of cb to the tn rail, between units
    top = y + cbank["l"]
    box(osc, "Metal5", tn_centre - 1.0, top, tn_centre + 1.0, top + 2.5)
    to_top(osc, tn_centre, top + 2.5, "Metal5")

# substrate ties beside the switches and pull-downs
bank_top = bank_y + len(BANK_UNITS) * unit_pitch
tie_columns = (switch_x - 2.0, switch_x + switch_width + 1.2)
for sx in tie_columns:
    ptap_strip(osc, sx, var_rows[-1].y + 3.0, bank_top + 3.6 * 3 - var_rows[-1].y - 3.0)

# bit bias, a row a bit: the pmos feed from vref at the left, in one n-well on vref, and the
# nmos pull-down between the ties; the feed's source and drain sit on one track, split between them
mpd, mfeed = SIZES["mpd"], SIZES["mfeed"]
vref_x = slot["rm1_n"] + resistor_pitch / 2
feed_x = vref_x + 0.4
ntap_x = slot["rg_n"] + resistor_pitch / 2 - 0.5
mpd_rows = []
for bit in range(3):
    y = bank_top + 2.0 + 3.6 * bit
    row = Row(osc, "nmos", mpd["l"], mpd["w"], y, [f"bias{bit}", "vss"], [f"band{bit}"],
              bundle_x, bundle_end, starts={f"bias{bit}": feed_x + 0.56, "vss": tie_columns[0] - 0.5})
    row.add(switch_x + switch_width / 2 - 0.4, 1, f"bias{bit}", "vss", f"band{bit}")
    feed_track = row.tracks[f"bias{bit}"]
    row.add(feed_x, 1, f"bias{bit}", "vref", f"band{bit}", kind="pmos", finger=mfeed["w"],
            tracks={"vref": feed_track, f"bias{bit}": feed_track})
    hwire(osc, "Metal2", ntap_x + 0.5, feed_x + 0.15, feed_track)
    via(osc, ntap_x + 0.5, feed_track, "Metal1", "Metal2")
    row.finish()
    mpd_rows.append(row)
    for sx in tie_columns:
        via(osc, sx + 0.39, row.tracks["vss"], "Metal1", "Metal2")
feed_y1, feed_y2 = mpd_rows[0].y - 1.2, mpd_rows[-1].y + 1.0
box(osc, "NWell", ntap_x - 0.3, feed_y1, feed_x + 1.4, feed_y2)
place(osc, pcell("ntap1", w=fmt(1.0), l=fmt(feed_y2 - feed_y1 - 0.6)), ntap_x, feed_y1 + 0.3)

# vss spines joining the ties
# the lower spine runs along the ring's bottom strip, clear of the wide tail tracks
spine_y = ring_y1 + 0.39
for y, points in ((spine_y, (ring_x1 + 2.0, ring_x2 - 2.0, tie_x)), (20.0, (ring_x2,) + tie_columns)):
    hwire(osc, "Metal4", 0.0 if y < 10 else ring_x2, max(points) + 0.39, y, 0.5)
    for px in points:
        via(osc, px + 0.39, y, "Metal1", "Metal4")

# resistor field
field_y = mpd_rows[-1].y + 4.0
# each gate's divider in units: one to vtune, and two in series to vref, joined at their heads
lengths, targets, heads = {}, {}, {}
for side, gate in (("p", "gp"), ("n", "gn")):
    lengths.update({f"rg_{side}": "rdiv", f"rm1_{side}": "rdiv", f"rm2_{side}": "rdiv"})
    targets.update({f"rg_{side}": gate, f"rm1_{side}": "vref", f"rm2_{side}": gate})
    heads.update({f"rg_{side}": "vtune", f"rm1_{side}": f"mid_{side}", f"rm2_{side}": f"mid_{side}"})
for unit, bit in enumerate(BANK_UNITS):
    for side in "ab":
        lengths[f"r{side}{unit}"] = "rbank"
        targets[f"r{side}{unit}"] = f"{side}{unit}"
        heads[f"r{side}{unit}"] = f"bias{bit}"
longest = max(SIZES[kind]["l"] for kind in lengths.values())
bus_y = {net: field_y + longest + 1.5 + 0.6 * index
         for index, net in enumerate(["vtune", "bias0", "bias1", "bias2"])}
track_of = {}
for row in var_rows:
    track_of.update(row.gate_tracks)
for row in unit_rows + mpd_rows:
    track_of.update(row.tracks)
# the vref ends of the dividers sit on a bus just below the field
vref_bus_y = field_y - 1.2
for name, x in slot.items():
    size = SIZES[lengths[name]]
    place(osc, pcell("rppd", w=fmt(size["w"]), l=fmt(size["l"])), x - 0.25, field_y)
    if targets[name] == "vref":
        vwire(osc, "Metal1", x, vref_bus_y, field_y - 0.28, 0.3)
        via(osc, x, vref_bus_y, "Metal1", "Metal2")
    else:
        drops = [(field_y - 0.28, "Metal1"), (track_of[targets[name]], "Metal2")]
        drops += [(row.gate_tracks[targets[name]], "Metal2") for row in var_rows
                  if targets[name] in row.gate_tracks]
        column(osc, x, drops)
    head_y = field_y + size["l"] + 0.28
    if heads[name] in bus_y:
        vwire(osc, "Metal1", x, head_y, bus_y[heads[name]], 0.3)
        via(osc, x, bus_y[heads[name]], "Metal1", "Metal2")
    elif name.startswith("rm2"):
        hwire(osc, "Metal1", slot[name.replace("rm2", "rm1")], x, head_y, 0.3)
hwire(osc, "Metal2", slot["rm1_p"] - 0.3, slot["rm1_n"] + resistor_pitch / 2 + 0.3, vref_bus_y)
for net, y in bus_y.items():
    hwire(osc, "Metal2", bundle_x, bundle_end, y)

# bias nodes up to their buses
for bit, row in enumerate(mpd_rows):
    x = lane[f"bias{bit}"] + resistor_pitch / 2
    column(osc, x, [(row.tracks[f"bias{bit}"], "Metal2"), (bus_y[f"bias{bit}"], "Metal2")])

# shared nets, risers to the top buses
top_bus_y = {net: bus_y["bias2"] + 2.0 + 0.8 * index
             for index, net in enumerate(["vtune", "vref", "band0", "band1", "band2"])}
for bit in range(3):
    x = slot[f"ra{[u for u, b in enumerate(BANK_UNITS) if b == bit][0]}"] + resistor_pitch / 2
    drops = [(row.gate_tracks[f"band{bit}"], "Metal2") for row in unit_rows + mpd_rows
             if f"band{bit}" in row.gate_tracks]
    column(osc, x, drops + [(top_bus_y[f"band{bit}"], None)])
    via(osc, x, top_bus_y[f"band{bit}"], "Metal3", "Metal4")
# vref runs down to the divider bus and the feeds as well
feed_drops = [(row.tracks[f"bias{bit}"], "Metal2") for bit, row in enumerate(mpd_rows)]
for net, name, more in (("vtune", "rg_n", [(bus_y["vtune"], "Metal2")]),
                        ("vref", "rm1_n", feed_drops + [(vref_bus_y, "Metal2")])):
    x = slot[name] + resistor_pitch / 2
    column(osc, x, more + [(top_bus_y[net], None)])
    via(osc, x, top_bus_y[net], "Metal3", "Metal4")

# tank rails
rail_y2 = bank_top
for centre in (tp_centre, tn_centre):
    box(osc, "TopMetal2", centre - rail_width / 2, cc_y, centre + rail_width / 2, rail_y2)

# top cell
top = layout.create_cell("qvco")
gap = 6.0
top.insert(db.CellInstArray(osc.cell_index(), db.Trans(0, False, um(gap), 0)))
top.insert(db.CellInstArray(osc.cell_index(), db.Trans(2, True, um(-gap), 0)))
for net, y in top_bus_y.items():
    hwire(top, "Metal4", -gap - bundle_end - 1.0, gap + bundle_end + 1.0, y)
hwire(top, "Metal4", -gap, gap, spine_y, 0.5)

# cross lines
# Every pin crosses every line and the metal is mirror-symmetric, so the swap into core q
# lives only in where the vias sit. That gives the straight pair the same crossovers.
pin_x = {"tp": 4.0, "tn": 3.0, "cp": 2.0, "cn": 1.0}
stub = {"tp": (tank_y["tp"], "Metal4", 1.0), "tn": (tank_y["tn"], "Metal4", 1.0),
        "cp": (coupling_y["cp"], "Metal2", 0.26), "cn": (coupling_y["cn"], "Metal2", 0.26)}
line_pitch = 0.8
line_y = {net: 22.0 + line_pitch * index for index, net in enumerate(["q_tn", "i_tp", "q_tp", "i_tn"])}
band = (min(line_y.values()), max(line_y.values()))
for y in [band[0] - line_pitch, band[1] + line_pitch] + list(line_y.values()):
    hwire(top, "Metal4", -4.5, 4.5, y, 0.3)
links = {1: {"tp": "i_tp", "tn": "i_tn", "cp": "q_tp", "cn": "q_tn"},
         -1: {"tp": "q_tp", "tn": "q_tn", "cp": "i_tn", "cn": "i_tp"}}
for side, nets in links.items():
    for pin, x in pin_x.items():
        y, kind, width = stub[pin]
        x = side * x
        vwire(top, "Metal3", x, min(y, band[0]) - 0.145, max(y, band[1]) + 0.145)
        hwire(top, kind, min(x, side * gap), max(x, side * gap), y, width)
        via(top, x, y, kind if kind == "Metal2" else "Metal3", "Metal3" if kind == "Metal2" else "Metal4")
        via(top, x, line_y[nets[pin]], "Metal3", "Metal4")

# port labels
labels = [("i_tp", "TopMetal2", gap + tp_centre, 20.0), ("i_tn", "TopMetal2", gap + tn_centre, 20.0),
          ("q_tp", "TopMetal2", -gap - tp_centre, 20.0), ("q_tn", "TopMetal2", -gap - tn_centre, 20.0),
          ("vbn_i", "Metal2", gap + 1.0, row_tail.gate_tracks["vbn"]),
          ("vbn_q", "Metal2", -gap - 1.0, row_tail.gate_tracks["vbn"]),
          ("vss", "Metal4", gap + vss_pin[0], vss_pin[1]), ("vss", "Metal4", -gap - vss_pin[0], vss_pin[1])]
labels += [(net, "Metal4", 0.0, y) for net, y in top_bus_y.items()]
for text, name, x, y in labels:
    number = LAYERS[name][0]
    top.shapes(layout.layer(number, 25)).insert(db.Text(text, db.Trans(um(x), um(y))))

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
print(f"qvco {top.bbox().width() / 1000:.1f} x {top.bbox().height() / 1000:.1f} um")
