import sys

from kit import box, device, mirrored, new_layout, pin, place, via, vias, write


def crossing(cell, near, far):
    """Tracks that swap at the centre line: near on the left goes to far on the right."""
    box(cell, "Metal3", -TRACK_END, near[0], -2.3, near[1])
    box(cell, "Metal3", 2.3, far[0], TRACK_END, far[1])
    low, high = min(near[0], far[0]), max(near[1], far[1])
    box(cell, "Metal4", -4.3, low, -2.3, high)
    box(cell, "Metal4", -4.3, far[0], 4.3, far[1])
    for x, track in ((-3.3, near), (3.3, far)):
        vias(cell, "Metal3", "Metal4", x - 0.9, track[0], x + 0.9, track[1])
    box(cell, "Metal3", -TRACK_END, far[0], 1.0, far[1])
    box(cell, "Metal3", -1.0, low, 1.0, high)
    box(cell, "Metal3", -1.0, near[0], TRACK_END, near[1])


layout = new_layout()
top = layout.create_cell("input_stage")

# tracks of the pair, each with a vss shield between its two nets
C1, SHIELD_C, C2 = (1.7, 3.7), (4.6, 5.0), (5.9, 7.9)
B1, SHIELD_B, B2 = (-2.5, -1.7), (-3.6, -3.2), (-5.1, -4.3)
TRACK_END = 46.5
EDGE = 49.6
Y_TAIL = -8.4
RAIL = (Y_TAIL - 6.6, Y_TAIL - 4.6)
Y_LOAD = 9.9
Y_COMMON = Y_LOAD + 5.2
Y_HEADER = Y_COMMON - 1.9

# input pair, q1a q2a | q2b q1b, the right half mirrored
pair = device(layout, "npn13G2", Nx=8)
origins = {"q1a": -44.85, "q2a": -25.2}
for x in origins.values():
    place(top, pair, x, 0)
    place(top, pair, -x, 0, 180, True)

# left half c1 OUTN, c2 OUTP, b1 INP, b2 INN; the right half the other way round,
# so both nets of a pair see the same wiring
tracks = {"q1a": (C1, B1), "q2a": (C2, B2), "q2b": (C1, B1), "q1b": (C2, B2)}
for name, x in origins.items():
    for side, (x1, x2) in ((name, (x - 0.925, x + 13.875)),
                           (name.replace("a", "b"), (-x - 13.875, -x + 0.925))):
        collector, base = tracks[side]
        box(top, "Metal2", x1, 1.02, x2, 1.46)
        vias(top, "Metal1", "Metal2", x1, 1.02, x2, 1.46)
        box(top, "Metal2", x1, -1.26, x2, -1.04)
        vias(top, "Metal1", "Metal2", x1, -1.26, x2, -1.02)
        vias(top, "Metal2", "Metal3", x1, -0.785, x2, 0.77)
        # fingers to the own track pass under the other net for 2 um at most
        for finger in (x1 + 2.4, x1 + 7.4, x1 + 12.4):
            box(top, "Metal2", finger - 0.35, 1.02, finger + 0.35, collector[1])
            vias(top, "Metal2", "Metal3", finger - 0.35, collector[0], finger + 0.35, collector[1])
            box(top, "Metal2", finger - 0.2, base[0], finger + 0.2, -1.04)
            vias(top, "Metal2", "Metal3", finger - 0.2, base[0], finger + 0.2, base[1])

# emitter bars, tracks and shields
mirrored(top, "Metal3", -45.775, -0.8, -11.325, 0.8)
crossing(top, C1, C2)
crossing(top, B1, B2)
for shield in (SHIELD_C, SHIELD_B):
    mirrored(top, "Metal3", -EDGE, shield[0], -1.4, shield[1])
    for x in (-49.2, 49.2):
        via(top, "Metal1", "Metal3", x, sum(shield) / 2)
        box(top, "Metal2", x - 0.3, shield[0], x + 0.3, shield[1])

# feedback resistors, dummy rf1 rf2 dummy
feedback = device(layout, "rppd", w="2u", l="3.2u", b=0)
for x in (-7.5, -4.5, 2.5, 5.5):
    place(top, feedback, x, -1.6)
for x in (-3.5, 3.5):
    via(top, "Metal1", "Metal3", x, -1.88, 3, 1)
    via(top, "Metal1", "Metal3", x, 1.88, 3, 1)
mirrored(top, "Metal1", -8.4, -2.03, -7.48, -1.73)
mirrored(top, "Metal1", -8.4, 1.73, -7.48, 2.03)
mirrored(top, "Metal1", -8.4, -4.0, -7.9, 2.03)

# substrate tie strip under the base tracks
strip = device(layout, "ptap1", w="97u", l="1u")
place(top, strip, -48.5, -4.35)
box(top, "Metal1", -EDGE, -4.32, EDGE, -3.38)
box(top, "pSD", -37.5, Y_TAIL + 3.5, 37.5, -4.0)

# tails, xre1 xt1 | xt2 xre2
tail = device(layout, "npn13G2", Nx=7)
place(top, tail, -34.1, Y_TAIL)
place(top, tail, 34.1, Y_TAIL, 180, True)
emitter = device(layout, "rppd", w="7u", l="0.89u", b=0)
place(top, emitter, -38.5, Y_TAIL - 3.8, 90)
place(top, emitter, 38.5, Y_TAIL - 3.8, 90, True)
left, right = -35.025, -22.075
for layer in ("Metal1", "Metal2"):
    mirrored(top, layer, left, Y_TAIL + 1.02, right, Y_TAIL + 3.0)
box(top, "Metal3", left, Y_TAIL + 1.02, -left, Y_TAIL + 3.0)
mirrored(top, "Metal1", left - 0.05, Y_TAIL - 3.4, right + 0.05, Y_TAIL - 1.02)
box(top, "Metal2", left - 0.05, Y_TAIL - 3.4, -left + 0.05, Y_TAIL - 2.8)
for a, b in ((left, right), (-right, -left)):
    vias(top, "Metal1", "Metal2", a, Y_TAIL + 1.02, b, Y_TAIL + 3.0)
    vias(top, "Metal2", "Metal3", a, Y_TAIL + 1.02, b, Y_TAIL + 3.0)
    vias(top, "Metal2", "Metal3", a, Y_TAIL - 0.785, b, Y_TAIL + 0.77)
    vias(top, "Metal1", "Metal2", a - 0.05, Y_TAIL - 3.4, b + 0.05, Y_TAIL - 2.8)

# tail straps up to the emitter bar
mirrored(top, "Metal4", -30.3, Y_TAIL + 1.02, -26.8, 0.8)
for x in (-28.55, 28.55):
    vias(top, "Metal3", "Metal4", x - 1.75, Y_TAIL + 1.02, x + 1.75, Y_TAIL + 3.0)
    vias(top, "Metal3", "Metal4", x - 1.75, -0.8, x + 1.75, 0.8)

# tail emitters to xre1, xre2
mirrored(top, "Metal1", -38.37, Y_TAIL - 3.78, -36.0, Y_TAIL + 3.18)
mirrored(top, "Metal2", -38.37, Y_TAIL - 3.3, -36.0, Y_TAIL + 2.9)
mirrored(top, "Metal3", -38.37, Y_TAIL - 3.3, -36.0, Y_TAIL + 2.9)
mirrored(top, "Metal3", -38.37, Y_TAIL - 2.6, right, Y_TAIL + 0.77)
for x in (-37.185, 37.185):
    vias(top, "Metal1", "Metal2", x - 1.185, Y_TAIL - 3.3, x + 1.185, Y_TAIL + 2.9)
    vias(top, "Metal2", "Metal3", x - 1.185, Y_TAIL - 3.3, x + 1.185, Y_TAIL + 2.9)
mirrored(top, "Metal1", -43.5, RAIL[1], -39.52, Y_TAIL + 3.18)

# power-down switches, xpd1 xtlpd xpd2
switch = device(layout, "nmosHV", w="1u", l="0.45u", ng=1)
for x, sign, drain_top in ((-4.5, 1, 0.6), (0.5, 1, 2.5), (4.5, -1, 0.6)):
    place(top, switch, x, Y_TAIL - 1.0, 90, sign < 0)
    gate = x + sign * 0.6
    box(top, "GatPoly", x + sign * 0.18, Y_TAIL - 0.66, x + sign * 0.85, Y_TAIL - 0.21)
    via(top, "GatPoly", "Metal1", gate, Y_TAIL - 0.435)
    box(top, "Metal1", gate - 0.13, Y_TAIL - 4.3, gate + 0.13, Y_TAIL - 0.355)
    via(top, "Metal1", "Metal2", gate, Y_TAIL - 4.1)
    drain = x - sign * 0.5
    box(top, "Metal1", drain - 0.5, RAIL[1], drain + 0.5, Y_TAIL - 0.77)
    box(top, "Metal1", drain - 0.5, Y_TAIL - 0.1, drain + 0.5, Y_TAIL + drain_top)
for x in (-5.0, 5.0):
    via(top, "Metal1", "Metal2", x, Y_TAIL + 0.35)
    box(top, "Metal2", x - 0.3, Y_TAIL + 0.1, x + 0.3, B1[0] + 0.7)
    via(top, "Metal2", "Metal3", x, B1[0] + 0.5)
via(top, "Metal1", "Metal3", 0.0, Y_TAIL + 2.0)
box(top, "Metal2", -0.3, Y_TAIL + 1.7, 0.3, Y_TAIL + 2.3)

# en_b along the bottom and up both sides to the headers
box(top, "Metal2", -50.6, Y_TAIL - 4.3, 50.6, Y_TAIL - 3.9)
mirrored(top, "Metal2", -50.6, Y_TAIL - 4.3, -50.0, Y_HEADER - 0.33)

# vss spines and rail
mirrored(top, "Metal1", -EDGE, RAIL[0], -48.8, SHIELD_C[1])
rail = device(layout, "ptap1", w="99u", l="1u")
place(top, rail, -49.5, RAIL[0] + 0.5)
for layer in ("Metal1", "Metal2"):
    box(top, layer, -EDGE, RAIL[0], EDGE, RAIL[1])
vias(top, "Metal1", "Metal2", -EDGE, RAIL[0], EDGE, RAIL[1])

# collector loads, dummy rc1 rc2 dummy
load = device(layout, "rppd", w="10u", l="3.03u", b=0)
for x in (-21.5, -10.5, 0.5, 11.5):
    place(top, load, x, Y_LOAD)
for layer in ("Metal1", "Metal2"):
    mirrored(top, layer, -10.48, Y_LOAD - 1.6, -0.52, Y_LOAD - 0.13)
# the straps cross the other output's track on metal5, where they couple least
mirrored(top, "Metal3", -9.5, Y_LOAD - 1.6, -5.5, Y_LOAD - 0.13)
mirrored(top, "Metal4", -9.5, C1[0], -5.5, C1[1])
mirrored(top, "Metal4", -9.5, Y_LOAD - 1.6, -5.5, Y_LOAD - 0.13)
mirrored(top, "Metal5", -9.5, C1[0], -5.5, Y_LOAD - 0.13)
for x in (-5.5, 5.5):
    vias(top, "Metal1", "Metal2", x - 4.98, Y_LOAD - 1.6, x + 4.98, Y_LOAD - 0.13)
for x in (-7.5, 7.5):
    vias(top, "Metal2", "Metal3", x - 2, Y_LOAD - 1.6, x + 2, Y_LOAD - 0.13)
    vias(top, "Metal3", "Metal4", x - 2, Y_LOAD - 1.6, x + 2, Y_LOAD - 0.13)
    vias(top, "Metal3", "Metal4", x - 2, C1[0], x + 2, C1[1])
    vias(top, "Metal4", "Metal5", x - 2, Y_LOAD - 1.6, x + 2, Y_LOAD - 0.13)
    vias(top, "Metal4", "Metal5", x - 2, C1[0], x + 2, C1[1])

# load dummies tied down to the collector shield
mirrored(top, "Metal1", -22.5, Y_LOAD - 0.43, -21.48, Y_LOAD - 0.13)
mirrored(top, "Metal1", -22.5, Y_LOAD + 3.16, -21.48, Y_LOAD + 3.46)
mirrored(top, "Metal1", -22.5, Y_LOAD - 0.43, -21.9, Y_LOAD + 3.46)
mirrored(top, "Metal2", -22.5, SHIELD_C[0], -21.9, Y_LOAD - 0.05)
for x in (-22.2, 22.2):
    via(top, "Metal1", "Metal2", x, Y_LOAD - 0.28)
    via(top, "Metal2", "Metal3", x, sum(SHIELD_C) / 2)

# common-mode resistor, rail and switched nodes
common = device(layout, "rppd", w="16u", l="1.27u", b=0)
place(top, common, -8.0, Y_COMMON)
for layer in ("Metal1", "Metal2"):
    box(top, layer, -10.48, Y_LOAD + 3.16, 10.48, Y_COMMON - 0.13)
vias(top, "Metal1", "Metal2", -10.48, Y_LOAD + 3.16, 10.48, Y_COMMON - 0.13)
box(top, "Metal1", -7.98, Y_COMMON + 1.4, 7.98, Y_COMMON + 2.6)
vias(top, "Metal1", "Metal2", -7.98, Y_COMMON + 1.4, 7.98, Y_COMMON + 2.6)
box(top, "Metal2", -23.4, Y_COMMON + 0.5, 23.4, Y_HEADER + 8.0)

# headers, hdr1 and hdr2 at the sides
header = device(layout, "pmosHV", w="300u", l="0.45u", ng=30)
place(top, header, -49.2, Y_HEADER)
place(top, header, 49.2, Y_HEADER, 180, True)
for k in range(31):
    x = -49.2 + 0.15 + 0.83 * k
    y = Y_HEADER + (7.75 if k % 2 == 0 else 2.25)
    via(top, "Metal1", "Metal2", x, y, 1, 10)
    via(top, "Metal1", "Metal2", -x, y, 1, 10)
mirrored(top, "Metal2", -49.2, Y_HEADER, -11.1, Y_HEADER + 4.5)
mirrored(top, "GatPoly", -48.86, Y_HEADER - 0.9, -24.34, Y_HEADER - 0.18)
for x in (-45.0, -36.6, -28.2, 28.2, 36.6, 45.0):
    via(top, "GatPoly", "Metal1", x, Y_HEADER - 0.54, 4, 1)
mirrored(top, "Metal1", -50.6, Y_HEADER - 0.75, -24.34, Y_HEADER - 0.33)
for x in (-50.3, 50.3):
    via(top, "Metal1", "Metal2", x, Y_HEADER - 0.54)

# nwell tap and vdd rail
tap = device(layout, "ntap1", w="98u", l="1u")
place(top, tap, -49.0, Y_HEADER + 11.0)
box(top, "NWell", -49.82, Y_HEADER + 10.0, 49.82, Y_HEADER + 12.24)
box(top, "Metal1", -EDGE, Y_HEADER + 11.0, EDGE, Y_HEADER + 12.8)
mirrored(top, "Metal2", -49.2, Y_HEADER + 5.5, -24.0, Y_HEADER + 11.0)
box(top, "Metal2", -EDGE, Y_HEADER + 11.0, EDGE, Y_HEADER + 12.8)
vias(top, "Metal1", "Metal2", -EDGE, Y_HEADER + 11.0, EDGE, Y_HEADER + 12.8)

# ports
pin(top, "Metal3", "INP", -TRACK_END, B1[0], -45.9, B1[1])
pin(top, "Metal3", "INN", 45.9, B1[0], TRACK_END, B1[1])
pin(top, "Metal3", "OUTP", 45.9, C1[0], TRACK_END, C1[1])
pin(top, "Metal3", "OUTN", -TRACK_END, C1[0], -45.9, C1[1])
pin(top, "Metal2", "BIAS", -1.0, Y_TAIL - 3.4, 1.0, Y_TAIL - 2.8)
pin(top, "Metal2", "EN_B", -50.6, Y_TAIL - 0.5, -50.0, Y_TAIL + 1.5)
pin(top, "Metal2", "VDD", -2.0, Y_HEADER + 11.0, 2.0, Y_HEADER + 12.8)
pin(top, "Metal2", "VSS", -2.0, RAIL[0], 2.0, RAIL[1])

write(top, sys.argv[1])
