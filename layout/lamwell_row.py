import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

# design rules, um
gate_overhang = 0.13  # poly.8
contact = 0.17  # licon.1, mcon.1
contact_to_gate = 0.10  # licon.11 is 0.055
diff_past_contact = 0.08  # licon.5c is 0.06
npc_around_contact = 0.10  # licon.15
li_past_contact = 0.10  # li.5 is 0.08
implant_around_diff = 0.125  # nsd.5a, psd.5a
nwell_to_ndiff = 0.34  # diff/tap.9
nwell_to_ptap = 0.13  # diff/tap.11
lvtn_around_gate = 0.18  # lvtn.4b
nwell_inside_dnwell = 1.03  # nwell.5a, nwell.6
nwell_outside_dnwell = 0.40  # nwell.5a
dnwell_space = 6.3  # dnwell.3
dnwell_to_nwell = 4.5  # nwell.7
metal_space = 0.14  # met1.2, met2.2
via_pad = 0.26  # via.1a with via.4a and met2.4
via = 0.15  # via.1a
track_pitch = via_pad + metal_space

GRID = 0.005
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "met1_label": (68, 5), "met2_label": (69, 5),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lamwell_row")
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))


def square(name, x, y, size=contact):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(name, text, x, y):
    top.shapes(layer[name]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# row outline: every row has its own tub, so the tub stays half a dnwell.3 space inside the row
tub_bottom, tub_top = -2.21, 3.40
row_bottom, row_top = tub_bottom - dnwell_space / 2, tub_top + dnwell_space / 2
ring_top = tub_bottom + nwell_inside_dnwell  # the p-well band starts here
pwell_top = 1.50  # the cell n-well band starts here

# horizontal wires of the cell array; each goes on as a met2 track of the same height into the drivers
lines = {"pw": (-0.99, -0.70), "wl": (-0.46, -0.17), "vss": (0.51, 0.80), "vdd": (2.215, 2.505), "nw": (2.96, 3.25)}
low_tracks = [-1.26 - track_pitch * n for n in range(10)]
free_tracks = [0.17, 1.07, 1.47, 1.87] + [3.52 + track_pitch * n for n in range(8)] + low_tracks
# p-well driver nets, each a free track away from the others and from sel, which move against them
pinned_tracks = {"p_outa": low_tracks[0], "sel": low_tracks[2], "p_outb": low_tracks[4], "p_selb": low_tracks[6], "p_loadb": low_tracks[8]}
# the vnb switch gate two tracks from the vss switch gate, whose edges kicked it past both rails
pinned_tracks["p_gatevnb"] = free_tracks[3]

straps = []  # (x, y low, y high, net): vertical met1 that meets its net's met2 track


def strap(x, low, high, net):
    straps.append((x, low, high, net))


def contact_stack(x, y, to_metal=True):
    """licon with li, and mcon on it; the caller draws the li pad."""
    square("licon", x, y)
    if to_metal:
        square("mcon", x, y)


def well_tap(x1, y1, x2, y2, kind, net=None, contacts=()):
    rect("tap", x1, y1, x2, y2)
    grow = implant_around_diff
    rect("psdm" if kind == "p" else "nsdm", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    for x in contacts:
        y = (y1 + y2) / 2
        contact_stack(x, y, to_metal=bool(net))
        rect("li", x - 0.105, y - 0.165, x + 0.105, y + 0.165)
        if net:
            strap(x, y - 0.2, y + 0.2, net)


def mos(left, kind, length, width, fingers, source, gate, drain, bottom=-0.30, lvt=False):
    """A transistor of vertical fingers, each source and drain column strapped in met1 and its gate
    contacted past its right end. Returns where the next device may start."""
    pitch = length + contact + 2 * contact_to_gate
    first = left + diff_past_contact + contact / 2
    columns = [first + n * pitch for n in range(fingers + 1)]
    right = columns[-1] + contact / 2 + diff_past_contact
    high = bottom + width
    rect("diff", left, bottom, right, high)
    grow = implant_around_diff
    rect("nsdm" if kind == "n" else "psdm", left - grow, bottom - grow, right + grow, high + grow)

    count = max(1, int((width - 0.25) / 0.5) + 1)
    rows = [bottom + width / 2 + (n - (count - 1) / 2) * 0.5 for n in range(count)]
    for n, x in enumerate(columns):
        for y in rows:
            contact_stack(x, y)
        rect("li", x - contact / 2, rows[0] - contact / 2 - li_past_contact, x + contact / 2, rows[-1] + contact / 2 + li_past_contact)
        strap(x, rows[0] - 0.2, rows[-1] + 0.2, source if n % 2 == 0 else drain)

    bar = high + 0.15
    gate_x = right + 0.45
    for x in columns[:-1]:
        rect("poly", x + contact / 2 + contact_to_gate, bottom - gate_overhang, x + contact / 2 + contact_to_gate + length, bar)
    rect("poly", columns[0] + contact / 2 + contact_to_gate, bar, gate_x + contact / 2 + 0.08, bar + 0.27)
    contact_stack(gate_x, bar + 0.135)
    rect("li", gate_x - 0.1, bar + 0.135 - 0.165, gate_x + 0.1, bar + 0.135 + 0.165)
    square("npc", gate_x, bar + 0.135, contact + 2 * npc_around_contact)
    strap(gate_x, bar - 0.07, bar + 0.34, gate)
    if lvt:
        rect("lvtn", left - lvtn_around_gate, bottom - lvtn_around_gate, right + lvtn_around_gate, high + lvtn_around_gate)
    return gate_x + 0.5


def place(x, devices, **options):
    for device in devices:
        x = mos(x, *device, **options)
    return x


# drivers: the vnb tub (isolated p-well at vnb, its n-well at vdd), the substrate, the vpb n-well,
# the substrate again, and then the row's own tub
vnb_tub_left = dnwell_space / 2
x = vnb_tub_left + nwell_inside_dnwell + nwell_to_ptap
vnb_stripe_left = x
x += 0.6

# p-well driver shifter, gate buffers and vnb switch
x = place(x, [
    ("n", 0.15, 0.84, 1, "p_mida", "sel", "p_outa"),
    ("n", 0.15, 0.84, 1, "vnb", "p_outb", "p_mida"),
    ("n", 0.15, 0.42, 1, "vnb", "p_outa", "p_outb"),
])
x = place(x, [
    ("n", 0.15, 1.0, 1, "p_fasta", "sel", "p_outa"),
    ("n", 0.15, 1.0, 1, "vss", "p_loadb", "p_fasta"),
], lvt=True)
x = place(x, [
    ("n", 0.15, 1.0, 1, "vnb", "p_outa", "p_gatevss"),
    ("n", 0.18, 1.0, 1, "vnb", "p_gatevss", "p_gatevnb"),
    ("n", 0.18, 0.84, 1, "vnb", "p_outb", "p_loadb"),
    ("n", 0.15, 2.0, 2, "vnb", "p_gatevnb", "pw"),
])
x = place(x, [("n", 0.15, 2.0, 4, "vnb", "hold", "pw")], lvt=True)
vnb_nwell_left = x - 0.3
# contacts at both ends, so no n-diff of the tub is 15 um from one (LU.2.1)
vnb_stripe_right = vnb_nwell_left - nwell_to_ptap
well_tap(vnb_stripe_left, -1.0, vnb_stripe_right, -0.59, "p", "vnb", [vnb_stripe_left + 0.25, vnb_stripe_right - 0.25])

# pmos of all three drivers with their body at vdd
x += 0.2
well_tap(x, -0.205, x + 0.41, 0.205, "n", "vdd", [x + 0.205])
x = place(x + 0.91, [
    ("p", 0.15, 1.5, 1, "vdd", "sel", "p_selb"),
    ("p", 0.15, 2.0, 1, "vdd", "sel", "p_outa"),
    ("p", 0.18, 2.0, 4, "vdd", "p_selb", "p_outb"),
    ("p", 0.2, 2.0, 2, "vdd", "p_outa", "p_gatevss"),
    ("p", 0.2, 2.0, 1, "vdd", "p_gatevss", "p_gatevnb"),
    ("p", 0.2, 2.0, 1, "vdd", "p_outb", "p_loadb"),
    ("p", 0.15, 1.5, 1, "vdd", "sel", "n_selb"),
    ("p", 0.15, 2.0, 1, "vdd", "sel", "w_wlb"),
    ("p", 0.15, 2.0, 1, "vdd", "wlen", "w_wlb"),
])
well_tap(x, -0.205, x + 0.41, 0.205, "n", "vdd", [x + 0.205])
vnb_tub_right = x + 0.41 + 0.5
rect("dnwell", vnb_tub_left, tub_bottom, vnb_tub_right, tub_top)
rect("nwell", vnb_tub_left - nwell_outside_dnwell, tub_bottom - nwell_outside_dnwell, vnb_tub_right + nwell_outside_dnwell, ring_top)
rect("nwell", vnb_tub_left - nwell_outside_dnwell, tub_top - nwell_inside_dnwell, vnb_tub_right + nwell_outside_dnwell, tub_top + nwell_outside_dnwell)
rect("nwell", vnb_tub_left - nwell_outside_dnwell, tub_bottom - nwell_outside_dnwell, vnb_tub_left + nwell_inside_dnwell, tub_top + nwell_outside_dnwell)
rect("nwell", vnb_nwell_left, tub_bottom - nwell_outside_dnwell, vnb_tub_right + nwell_outside_dnwell, tub_top + nwell_outside_dnwell)

x = vnb_tub_right + nwell_outside_dnwell + nwell_to_ptap
well_tap(x, -0.205, x + 0.41, 0.205, "p", "vss", [x + 0.205])
x += 0.41 + 0.5

# input inverters' nmos, n-well driver shifter and buffers
x = place(x, [
    ("n", 0.15, 0.84, 1, "vss", "sel", "p_selb"),
    ("n", 0.15, 0.84, 1, "vss", "sel", "n_selb"),
    ("n", 0.15, 1.0, 1, "vss", "sel", "n_outa"),
    ("n", 0.15, 1.0, 1, "vss", "n_selb", "n_outb"),
    ("n", 0.15, 1.0, 1, "vss", "n_outa", "n_gatevpb"),
    ("n", 0.15, 2.0, 1, "vss", "n_gatevpb", "n_gatevdd"),
    ("n", 0.15, 1.0, 1, "vss", "n_outb", "n_loadb"),
])
vpb_left = max(x - 0.3, vnb_tub_right + dnwell_to_nwell)
x = vpb_left + 0.5

# n-well driver pmos in vpb
well_tap(x, -0.205, x + 0.41, 0.205, "n", "vpb", [x + 0.205])
x = place(x + 0.91, [
    ("p", 0.2, 1.0, 1, "vpb", "n_outb", "n_mida"),
    ("p", 0.2, 1.0, 1, "n_mida", "sel", "n_outa"),
    ("p", 0.2, 1.0, 1, "vpb", "n_outa", "n_midb"),
    ("p", 0.2, 1.0, 1, "n_midb", "n_selb", "n_outb"),
    ("p", 0.2, 2.0, 1, "vpb", "n_outa", "n_gatevpb"),
    ("p", 0.2, 2.0, 1, "vpb", "n_gatevpb", "n_gatevdd"),
    ("p", 0.2, 2.0, 1, "vpb", "n_outb", "n_loadb"),
    ("p", 0.15, 2.0, 2, "vpb", "n_gatevpb", "nw"),
])
well_tap(x, -0.205, x + 0.41, 0.205, "n", "vpb", [x + 0.205])
vpb_right = x + 0.41 + 0.3
rect("nwell", vpb_left, -2.6, vpb_right, 3.8)

x = vpb_right + nwell_to_ptap + 0.2
well_tap(x, -0.205, x + 0.41, 0.205, "p", "vss", [x + 0.205])
x += 0.41 + 0.5

# word-line nand and pull-down
x = place(x, [
    ("n", 0.15, 2.5, 2, "vss", "wlen", "w_mid"),
    ("n", 0.15, 2.5, 2, "w_mid", "sel", "w_wlb"),
], lvt=True)
x = place(x + 0.3, [("n", 0.15, 1.5, 2, "vss", "w_wlb", "wl")])

# the row tub: first the drivers' switches and the word-line pull-up in n-well
row_tub_left = max(x - 0.3 + nwell_outside_dnwell, vpb_right + dnwell_to_nwell)
x = row_tub_left + nwell_inside_dnwell
x = place(x, [
    ("p", 0.18, 4.0, 8, "vdd", "w_wlb", "wl"),
    ("p", 0.18, 4.0, 7, "vdd", "n_gatevdd", "nw"),
], bottom=-1.9)
nwell_zone_right = x - 0.3
x = nwell_zone_right + nwell_to_ndiff + 0.1
x = place(x, [("n", 0.18, 1.2, 5, "pw", "p_gatevss", "vss")], bottom=-0.25)
interface = x + 0.5

# cell array
cell_pitch = 2.68
first_cell = interface + 1.5
strip_bottom, strip_top, pg_top = 0.0, 0.84, 0.42
pdiff_bottom, pdiff_top = 2.15, 2.57
q_poly, qb_poly = (1.03, 1.30), (1.53, 1.80)
wide_gate_bottom = 2.02
# bitlines a quarter pitch in from the cell edges, so a pair sits as far apart as from its neighbours
bitline_inset = 0.535


def cell(left, pitch, bit, flip, replica=False):
    """One bit cell between two shared vss and vdd contacts; u runs along the cell from its own left edge."""
    def at(u):
        return left + (pitch - u if flip else u)

    def box(name, u1, y1, u2, y2):
        rect(name, at(u1), y1, at(u2), y2)

    def mirror(name, u1, y1, u2, y2):
        box(name, pitch - u1, y1, pitch - u2, y2)

    for side in (box, mirror):
        side("diff", 0, strip_bottom, 0.605, strip_top)
        side("diff", 0, pdiff_bottom, 1.035, pdiff_top)
        side("licon", -0.085, 0.57, 0.085, 0.74)
        side("mcon", -0.085, 0.57, 0.085, 0.74)
        side("li", -0.085, 0.48, 0.085, 0.83)
        side("licon", -0.085, 2.275, 0.085, 2.445)
        side("mcon", -0.085, 2.275, 0.085, 2.445)
        side("li", -0.085, 2.195, 0.085, 2.525)
        side("licon", 0.435, 0.125, 0.605, 0.295)
        side("licon", 0.785, 2.275, 0.955, 2.445)
        side("poly", 0.185, -0.13, 0.335, wide_gate_bottom)
        side("poly", 0.185, wide_gate_bottom, 0.685, pdiff_top + gate_overhang)
    ends = {box: 1.205, mirror: 1.205}
    for side, end in ends.items():
        side("diff", 0.605, strip_bottom, end, pg_top)
        side("licon", end - 0.25, 0.125, end - 0.08, 0.295)
        side("li", end - 0.25, 0.045, end - 0.08, 0.375)
        side("mcon", end - 0.25, 0.125, end - 0.08, 0.295)
        side("met1", end - bitline_inset - 0.16, 0.08, end - 0.005, 0.34)
        side("via1", end - bitline_inset - via / 2, 0.135, end - bitline_inset + via / 2, 0.285)
        side("met2", end - bitline_inset - 0.13, row_bottom, end - bitline_inset + 0.13, row_top)
    box("poly", 0.705, -0.18, 0.855, pg_top + gate_overhang)
    box("licon", 0.695, -0.40, 0.865, -0.23)
    box("mcon", 0.695, -0.40, 0.865, -0.23)
    box("poly", 0.645, -0.48, 0.915, -0.15)
    box("li", 0.665, -0.48, 0.895, -0.15)
    mirror("poly", 0.705, -0.18, 0.855, pg_top + gate_overhang)
    mirror("poly", 0.645, -0.48, 0.915, -0.15)
    mirror("licon", 0.695, -0.40, 0.865, -0.23)
    mirror("mcon", 0.695, -0.40, 0.865, -0.23)
    mirror("li", 0.665, -0.48, 0.895, -0.15)

    # cross-coupling: each node's li climbs to its pull-up and takes the far gate's branch on the way
    for side, branch in ((box, q_poly), (mirror, qb_poly)):
        side("li", 0.435, 0.045, 0.605, branch[1] - 0.02)
        side("li", 0.435, branch[0] + 0.02, 0.955, branch[1] - 0.02)
        side("li", 0.785, branch[0] + 0.02, 0.955, 2.525)
        side("licon", 0.65, branch[0] + 0.05, 0.82, branch[1] - 0.05)
    box("poly", 0.57, q_poly[0], pitch - 0.185, q_poly[1])
    mirror("poly", 0.57, qb_poly[0], pitch - 0.185, qb_poly[1])
    if replica:
        mirror("mcon", 0.785, 2.275, 0.955, 2.445)  # its qb side is vdd

    # vss shield between the pair, on the cell's vss wire
    middle = (ends[box] + pitch - ends[mirror]) / 2
    box("met2", middle - 0.13, row_bottom, middle + 0.13, row_top)
    box("via1", middle - via / 2, 0.58, middle + via / 2, 0.73)

    names = ("rbl", "rblb") if replica else (f"bl{bit}", f"blb{bit}")
    for side, name, end in ((box, names[0], ends[box]), (mirror, names[1], ends[mirror])):
        u = end - bitline_inset
        label("met2_label", name, at(u) if side is box else at(pitch - u), 2 * row_top / 3)


def dummy(edge, flip):
    """Edge devices with every terminal on vss or vdd, beside a cell's outer contacts."""
    def box(name, u1, y1, u2, y2):
        sign = 1 if flip else -1
        rect(name, edge + sign * u1, y1, edge + sign * u2, y2)

    box("diff", 0, strip_bottom, 0.685, strip_top)
    box("poly", 0.185, -0.13, 0.335, q_poly[1])
    box("poly", 0.185, q_poly[0], 0.685, q_poly[1])
    box("licon", 0.435, q_poly[0] + 0.05, 0.605, q_poly[1] - 0.05)
    box("licon", 0.435, 0.57, 0.605, 0.74)
    box("mcon", 0.435, 0.57, 0.605, 0.74)
    box("li", 0.435, 0.49, 0.605, q_poly[1] + 0.03)
    box("diff", 0, pdiff_bottom, 1.035, pdiff_top)
    box("poly", 0.185, qb_poly[0], 0.685, pdiff_top + gate_overhang)
    box("poly", 0.685, qb_poly[0], 1.035, qb_poly[1])
    box("licon", 0.785, qb_poly[0] + 0.05, 0.955, qb_poly[1] - 0.05)
    box("licon", 0.785, 2.275, 0.955, 2.445)
    box("mcon", 0.785, 2.275, 0.955, 2.445)
    box("li", 0.785, qb_poly[0] - 0.03, 0.955, 2.525)


x = first_cell
for bit in range(16):
    cell(x, cell_pitch, bit, flip=bit % 2 == 1)
    x += cell_pitch
cell(x, cell_pitch, None, flip=False, replica=True)
last_cell = x + cell_pitch
dummy(first_cell, flip=False)
dummy(last_cell, flip=True)
array_left, array_right = first_cell - 1.035, last_cell + 1.035

# taps in every pair, on the shared edge contacts' columns
pair_edges = [first_cell + 2 * cell_pitch * n for n in range(9)]
for edge in pair_edges:
    for y in (-0.845, 3.105):
        contact_stack(edge, y)
        rect("li", edge - 0.105, y - 0.165, edge + 0.105, y + 0.165)

stripe_left = nwell_zone_right + nwell_to_ptap
stripe_right = last_cell + 0.685
well_tap(stripe_left, -1.05, stripe_right, -0.64, "p")
tub_stripe_left = row_tub_left + nwell_inside_dnwell
well_tap(tub_stripe_left, 2.90, stripe_right, 3.31, "n", contacts=[tub_stripe_left + 0.3 + 4 * n for n in range(3)])

# implant, threshold and nitride bands of the array
rect("nsdm", stripe_left, -0.64 + implant_around_diff, stripe_right + implant_around_diff, pwell_top)
rect("psdm", array_left - implant_around_diff, pwell_top, array_right + implant_around_diff, 2.90 - implant_around_diff)
rect("lvtn", first_cell - 0.81, -0.25, last_cell + 0.81, 1.40)
rect("npc", first_cell - 0.78, -0.50, last_cell + 0.78, -0.13)
rect("npc", first_cell - 1.11, q_poly[0] - 0.05, last_cell + 1.11, qb_poly[1] + 0.05)

# array wires in met1; each meets its met2 track past the left dummy
for net, (low, high) in lines.items():
    rect("met1", interface - 0.1, low, array_right + 0.1, high)
    strap(interface + 0.15, low, high, net)
    label("met1_label", net, array_right - 0.5, (low + high) / 2)

# row tub wells
row_tub_right = stripe_right + nwell_to_ndiff + 0.03 + nwell_inside_dnwell
rect("dnwell", row_tub_left, tub_bottom, row_tub_right, tub_top)
outer = nwell_outside_dnwell
rect("nwell", row_tub_left - outer, tub_bottom - outer, row_tub_right + outer, ring_top)
rect("nwell", row_tub_left - outer, pwell_top, row_tub_right + outer, tub_top + outer)
rect("nwell", row_tub_left - outer, tub_bottom - outer, nwell_zone_right, tub_top + outer)
rect("nwell", row_tub_right - nwell_inside_dnwell, tub_bottom - outer, row_tub_right + outer, tub_top + outer)
row_right = row_tub_right + dnwell_space / 2

# met2 tracks: the array's wires keep their heights, the other nets take free tracks left to right
spans = defaultdict(lambda: [1e9, -1e9])
for x, _, _, net in straps:
    spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
taken = {y: [] for y in free_tracks}
track_of = {}
for net, (low, high) in lines.items():
    track_of[net] = (low + high) / 2
for net, y in pinned_tracks.items():
    taken[y].append(tuple(spans[net]))
    track_of[net] = y
for net in sorted(set(spans) - set(lines) - set(pinned_tracks), key=lambda net: spans[net][0]):
    left, right = spans[net]
    for y in free_tracks:
        if all(right + 0.8 < a or left - 0.8 > b for a, b in taken[y]):
            taken[y].append((left, right))
            track_of[net] = y
            break
    else:
        sys.exit(f"no free track for {net}")

for net, (left, right) in spans.items():
    y = track_of[net]
    half = 0.145 if net in lines else via_pad / 2
    rect("met2", left - 0.215, y - half, right + 0.215, y + half)
for x, low, high, net in straps:
    y = track_of[net]
    low, high = min(low, y - 0.16), max(high, y + 0.16)
    rect("met1", x - via_pad / 2, low, x + via_pad / 2, high)
    square("via1", x, y, via)
for net in ("sel", "wlen", "vpb", "vnb", "hold"):
    label("met2_label", net, spans[net][0], track_of[net])

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lamwell_row.gds")
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
print(f"{out}: {row_right:.2f} x {row_top - row_bottom:.2f} um")

if len(sys.argv) > 2:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(out))
    view.load_layer_props(str(Path(sys.argv[3] if len(sys.argv) > 3 else "/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp")))
    view.max_hier()
    view.zoom_box(db.DBox(0, row_bottom, row_right, row_top))
    view.save_image(sys.argv[2], 2400, int(2400 * (row_top - row_bottom) / row_right) + 10)
