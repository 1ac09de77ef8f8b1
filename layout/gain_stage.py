import sys

import kit
from kit import box, device, mirrored, new_layout, pin, place, via, write

layout = new_layout()
top = layout.create_cell("gain_stage")
EDGE = 26.12


# via arrays filling their box, at most three rows deep where they are also wide (V1.b1)
def vias(bottom, upper, x1, y1, x2, y2, rows=None):
    kit.vias(top, bottom, upper, x1, y1, x2, y2, rows, wide_rows=3)


def both_vias(bottom, upper, x1, y1, x2, y2, rows=None):
    vias(bottom, upper, x1, y1, x2, y2, rows)
    vias(bottom, upper, -x1, y1, -x2, y2, rows)


# ground strap and substrate tie along the bottom
box(top, "Metal1", -20, 0, 20, 2.67)
for layer in ("Metal2", "Metal3"):
    box(top, layer, -20, 0, 20, 2.2)
place(top, device(layout, "ptap1", w="38u", l="1u"), -19, 0.75)
for x in (-17.5, -7.5, 2.5, 12.5):
    vias("Metal1", "Metal3", x - 2.2, 0.2, x + 2.2, 2.0)

# degeneration branches, switch on the centre line
branches = [  # resistor w and l, switch w and fingers, gate, gate line x
    (1, 0.79, 6.5, 1, "EN", -1.5),
    (2, 1.525, 8.2, 1, "S1", -0.5),
    (2, 0.555, 17, 2, "S2", 0.5),
    (5, 0.54, 42.6, 4, "S3", 1.5),
]
resistor_x = -7.65
degeneration_bottom = y = 3.3
gates = {}
for width, length, total, fingers, gate, gate_x in reversed(branches):
    finger = total / fingers
    span = 0.3 + 0.83 * fingers
    below = max(width / 2 + 0.18, span / 2 + 0.8)
    above = max(width / 2 + 0.18, span / 2 + 0.27)
    centre = y + below
    y = centre + above + 0.5
    bottom = centre - span / 2
    half = finger / 2

    switch = device(layout, "nmosHV", w=f"{total}u", l="0.45u", ng=fingers)
    place(top, switch, half, bottom, 90)
    resistor = device(layout, "rppd", w=f"{width}u", l=f"{length}u", b=0)
    origin = resistor_x + length + 0.43
    place(top, resistor, origin, centre - width / 2, 90)
    place(top, resistor, -origin, centre - width / 2, 90, True)

    # gate poly around the fingers, contact on the bottom bar
    top_finger = bottom + 0.79 + 0.83 * (fingers - 1)
    mirrored(top, "GatPoly", half + 0.15, bottom - 0.6, half + 0.5, top_finger)
    box(top, "GatPoly", -half - 0.5, bottom - 0.6, half + 0.5, bottom - 0.15)
    via(top, "GatPoly", "Metal1", gate_x, bottom - 0.375)
    box(top, "Metal1", gate_x - 0.25, bottom - 0.6, gate_x + 0.25, bottom - 0.2)
    via(top, "Metal1", "Metal4", gate_x, bottom - 0.4)
    for layer in ("Metal2", "Metal3"):
        box(top, layer, gate_x - 0.25, bottom - 0.65, gate_x + 0.25, bottom - 0.15)
    gates[gate] = (gate_x, bottom - 0.15)

    # source and drain stripes, odd ones to the e1 side
    for k in range(fingers + 1):
        middle = bottom + 0.15 + 0.83 * k
        side = -1 if k % 2 else 1
        box(top, "Metal1", -half, middle - 0.14, half, middle + 0.14)
        box(top, "Metal1", side * half, middle - 0.14, side * (half + 0.9), middle + 0.14)
    for side, first, last in ((-1, 1, fingers - 1 + fingers % 2), (1, 0, fingers - fingers % 2)):
        low = bottom + 0.01 + 0.83 * first
        high = bottom + 0.29 + 0.83 * last
        box(top, "Metal1", side * (half + 0.5), min(low, centre - width / 2 + 0.02),
            -side * (origin + 0.13), max(high, centre + width / 2 - 0.02))

    # resistor ends onto the emitter buses
    both_vias("Metal1", "Metal2", resistor_x + 0.02, centre + width / 2 - min(width, 1) + 0.02,
              resistor_x + 0.28, centre + width / 2 - 0.02)
degeneration_top = y

# gate lines down to the bottom edge
for gate, (x, y_top) in gates.items():
    box(top, "Metal4", x - 0.25, 0, x + 0.25, y_top)

# second ground strap under the tails, fed from the bottom one at both ends
strap_y = 19.0
box(top, "Metal1", -20, strap_y, 20, strap_y + 2.67)
mirrored(top, "Metal2", -11, strap_y, -22, strap_y + 2.2)
place(top, device(layout, "ptap1", w="38u", l="1u"), -19, strap_y + 0.75)
both_vias("Metal1", "Metal2", -18.2, strap_y + 0.2, -12.2, strap_y + 2.0)
for layer in ("Metal2", "Metal3"):
    mirrored(top, layer, -19, 0, -22, strap_y + 2.2)
both_vias("Metal2", "Metal3", -19.2, strap_y + 0.2, -21.8, strap_y + 2.0)

# tails in common centroid, emitter resistors below
emitter_y, tail_y = strap_y + 2.8, strap_y + 8.0
tail = device(layout, "npn13G2", Nx=3)
emitter_resistor = device(layout, "rppd", w="3u", l="0.89u", b=0)
slots = {-15: "E1", -5: "E2", 5: "E2", 15: "E1"}
for x in slots:
    place(top, tail, x - 1.85, tail_y)
    place(top, emitter_resistor, x - 1.5, emitter_y)
    box(top, "Metal2", x - 1.48, emitter_y + 1.02, x + 1.48, tail_y - 0.6)
    vias("Metal1", "Metal2", x - 1.48, emitter_y + 1.02, x + 1.48, emitter_y + 1.32)
    box(top, "Metal1", x - 2.775, tail_y + 1.02, x + 2.775, tail_y + 2.02)
    box(top, "Metal1", x - 2.825, tail_y - 1.6, x + 2.825, tail_y - 1.02)

# bias line through the bases
box(top, "Metal1", -EDGE, tail_y - 1.6, 17.825, tail_y - 1.02)

# pair, mirrored about the centre line
pair_y = tail_y + 7.45
pair = device(layout, "npn13G2", Nx=4)
place(top, pair, -8.7, pair_y)
place(top, pair, 8.7, pair_y, 180, True)
mirrored(top, "Metal1", -9.675, pair_y - 1.6, -2.175, pair_y - 1.02)
mirrored(top, "Metal1", -EDGE, pair_y - 1.6, -9.6, pair_y - 1.02)
mirrored(top, "Metal2", -EDGE, pair_y + 1.9, -2.225, pair_y + 3.2)

# e2 joins the inner tails on metal1, e1 the outer ones on a metal4 bar above
bar = (tail_y + 3.85, tail_y + 5.35)
box(top, "Metal1", -7.775, tail_y + 1.02, 10.4, tail_y + 3.02)
box(top, "Metal4", -13.725, bar[0], 13.725, bar[1])
for x in (-12.975, 12.975):
    box(top, "Metal4", x - 0.75, tail_y + 1.45, x + 0.75, bar[1])
    vias("Metal1", "Metal4", x - 0.75, tail_y + 1.45, x + 0.75, tail_y + 1.95)

# pair emitters down to the tails
box(top, "Metal2", -7.425, bar[0], -4.425, pair_y)
box(top, "Metal3", -7.425, bar[0], -4.425, bar[1])
vias("Metal2", "Metal4", -7.425, bar[0], -4.425, bar[1])
box(top, "Metal2", 4.425, tail_y + 1.45, 7.425, pair_y)
vias("Metal1", "Metal2", 4.425, tail_y + 1.45, 7.425, tail_y + 2.45)

# emitter buses to the branches, narrow as they carry no bias current
# the e2 side runs the whole column and rises wider to make up for the longer e1 bar
bus_bottom = degeneration_bottom + 0.18
box(top, "Metal2", resistor_x, bus_bottom + 4, resistor_x + 0.3, degeneration_top - 0.2)
box(top, "Metal2", -resistor_x - 0.3, bus_bottom, -resistor_x, degeneration_top - 0.2)
mirrored(top, "Metal2", -10.15, degeneration_top - 0.5, resistor_x + 0.3, degeneration_top - 0.2)
both_vias("Metal2", "Metal3", -10.15, degeneration_top - 0.5, -9.85, degeneration_top - 0.2)
box(top, "Metal3", -10.15, degeneration_top - 0.5, -9.85, bar[0] + 0.5)
vias("Metal3", "Metal4", -10.15, bar[0], -9.85, bar[0] + 0.5)
box(top, "Metal3", 9.25, degeneration_top - 0.5, 10.75, tail_y + 2.52)
box(top, "Metal2", 9.75, tail_y + 1.3, 10.25, tail_y + 2.24)
via(top, "Metal1", "Metal3", 10, tail_y + 1.77)

# loads with a dummy at each end
load_y = pair_y + 4.8
load = device(layout, "rppd", w="8u", l="4.4u", b=0)
for x in (-17.775, -5.925, 5.925, 17.775):
    place(top, load, x - 4, load_y)
mirrored(top, "Metal1", -9.625, pair_y + 1.02, -2.225, load_y - 0.13)
both_vias("Metal1", "Metal2", -9.6, pair_y + 1.9, -2.25, pair_y + 3.2)

# dummies and substrate ties onto the ground straps
mirrored(top, "Metal1", -14.0, load_y - 0.43, -12.6, load_y - 0.13)
mirrored(top, "Metal1", -14.0, load_y + 4.53, -12.6, load_y + 4.83)
mirrored(top, "Metal1", -13.6, load_y - 0.43, -12.6, load_y + 4.83)
both_vias("Metal1", "Metal4", -13.5, load_y + 1, -12.7, load_y + 4)
both_vias("Metal3", "Metal4", -14.0, 0.2, -12.6, 2.0)
both_vias("Metal2", "Metal4", -14.0, strap_y + 0.2, -12.6, strap_y + 2.0)
both_vias("Metal3", "Metal4", -20.6, strap_y + 0.2, -22.0, strap_y + 2.0)

# the ground lines step out past the tails to keep clear of the e1 bar
mirrored(top, "Metal4", -14.0, 0, -12.6, strap_y + 2.2)
mirrored(top, "Metal4", -20.6, strap_y, -22.0, pair_y + 1.25)
mirrored(top, "Metal4", -22.0, pair_y - 0.35, -12.6, pair_y + 1.25)
mirrored(top, "Metal4", -14.0, pair_y - 0.35, -12.6, load_y + 4.83)
branch_tie = device(layout, "ptap1", w="1u", l=f"{degeneration_top - degeneration_bottom - 0.5:.2f}u")
pair_tie = device(layout, "ptap1", w="1u", l="2.3u")
for x in (-14.0, 13.0):
    place(top, branch_tie, x, degeneration_bottom)
    place(top, pair_tie, x, pair_y - 0.7)
for height in (degeneration_bottom + 1.5, degeneration_top - 2.0, pair_y + 0.45):
    both_vias("Metal1", "Metal4", -13.9, height - 0.8, -13.1, height + 0.8)

# rail and the common-mode resistor
rcm_y = load_y + 6.0
place(top, device(layout, "rppd", w="20u", l="3.2u", b=0), -10, rcm_y)
box(top, "Metal1", -9.905, load_y + 4.53, 9.905, rcm_y - 0.13)

# headers, gates joined along the bottom
header_y = rcm_y + 5.3
header = device(layout, "pmosHV", w="300u", l="0.45u", ng=30)
place(top, header, -25.5, header_y)
place(top, header, 0.3, header_y)
# one pSD over both headers: the gap between their own is below pSD.b
box(top, "pSD", -25.68, header_y - 0.4, 25.68, header_y + 10.4)
box(top, "NWell", -EDGE, header_y - 0.62, EDGE, header_y + 12.3)
place(top, device(layout, "ntap1", w="50.4u", l="1u"), -25.2, header_y + 11)
box(top, "GatPoly", -25.16, header_y - 0.6, 25.16, header_y - 0.15)
box(top, "Metal1", -EDGE, header_y - 0.7, 25.2, header_y - 0.22)
for x in (-12.9, 12.9):
    via(top, "GatPoly", "Metal1", x, header_y - 0.375, 60, 1)

# header drains onto the lower bar, sources onto the upper one, stripes widened for the current
for origin in (-25.5, 0.3):
    for k in range(31):
        x = origin + 0.15 + 0.83 * k
        box(top, "Metal1", x - 0.15, header_y, x + 0.15, header_y + 10)
        via(top, "Metal1", "Metal2", x, header_y + (2.4 if k % 2 else 7.6), 1, 10)
box(top, "Metal2", -25.6, header_y + 0.2, 25.6, header_y + 4.6)
box(top, "Metal2", -25.6, header_y + 5.4, 25.6, header_y + 12.0)
box(top, "Metal3", -25.6, header_y + 5.4, 25.6, header_y + 12.0)
vias("Metal1", "Metal2", -25.0, header_y + 11.1, 25.0, header_y + 11.9)
for x in range(-21, 22, 6):
    vias("Metal2", "Metal3", x - 2.5, header_y + 5.6, x + 2.5, header_y + 11.8)

# switched supply down to the common-mode resistor
box(top, "Metal2", -9.98, rcm_y + 3.33, 9.98, header_y + 0.2)
box(top, "Metal1", -9.98, rcm_y + 3.33, 9.98, rcm_y + 4.1)
vias("Metal1", "Metal2", -9.9, rcm_y + 3.35, 9.9, rcm_y + 4.1, 2)

# ports
ports = [
    ("INP", "Metal1", -EDGE, pair_y - 1.6, -EDGE + 1, pair_y - 1.02),
    ("INN", "Metal1", EDGE - 1, pair_y - 1.6, EDGE, pair_y - 1.02),
    ("OUTP", "Metal2", EDGE - 1, pair_y + 1.9, EDGE, pair_y + 3.2),
    ("OUTN", "Metal2", -EDGE, pair_y + 1.9, -EDGE + 1, pair_y + 3.2),
]
ports += [(gate, "Metal4", x - 0.25, 0, x + 0.25, 1) for gate, (x, _) in gates.items()]
ports += [
    ("BIAS", "Metal1", -EDGE, tail_y - 1.6, -EDGE + 1, tail_y - 1.02),
    ("EN_B", "Metal1", -EDGE, header_y - 0.7, -EDGE + 1, header_y - 0.22),
    ("VDD", "Metal3", -25.6, header_y + 5.4, 25.6, header_y + 12.0),
    ("VSS", "Metal3", -20, 0, 20, 2.2),
]
order = "INP INN OUTP OUTN S1 S2 S3 EN BIAS EN_B VDD VSS".split()
for name, *shape in sorted(ports, key=lambda port: order.index(port[0])):
    pin(top, shape[0], name, *shape[1:])

write(top, sys.argv[1])
