import os

import pya

gds = globals().get("gds", "build/gds/cusp_core.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("cusp_core")
numbers = {"poly": 5, "cont": 6, "nwell": 31, "m1": 8, "via1": 19, "m2": 10, "via2": 29, "m3": 30, "via3": 49, "m4": 50,
           "via4": 66, "m5": 67, "tm1": 126}
layer = {name: layout.layer(number, 0) for name, number in numbers.items()}
metals = ["m1", "m2", "m3", "m4", "m5"]
tracks = []

# metal3 spines, each differential pair mirrored about x = 0 with its neighbours
spines = {"vcg": [-24.0], "pb": [-22.8], "ring": [-21.6, 21.6], "outp": [-20.4], "outn": [20.4], "n1": [-19.2],
          "n2": [19.2], "in_p": [-18.0], "in_n": [18.0], "x1": [-16.8], "x2": [16.8], "vcmfb_out": [-15.6],
          "dref": [15.6], "vss": [-14.4, 14.4], "vdd": [-13.2, 13.2], "tail": [-12.0], "etail": [12.0],
          "scm": [-10.8, 10.8], "vbn": [-9.6, 9.6], "vcmfb_in": [-8.4], "vocm": [8.4]}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(device, x, y, **params):
    cell = layout.create_cell(device, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def via(level, x, y, pad=0.145):
    box(f"via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in metals[level - 1:level + 1]:
        box(metal, x - pad, y - pad, x + pad, y + pad)


def stack(low, high, x, y):
    # pads of 0.4 um hold the minimum metal area where nothing else is drawn
    for level in range(low, high):
        via(level, x, y, 0.2)


def lane(net, xs, y, half, reach=None):
    # a metal2 track over its contacts, drawn out to the given points or else to the net's nearest spine
    ends = list(xs) + list(reach or [])
    if reach is None and not any(min(xs) - 0.3 < x < max(xs) + 0.3 for x in spines.get(net, [])):
        gaps = {x: min(abs(x - point) for point in xs) for x in spines.get(net, [])}
        ends += [x for x, gap in gaps.items() if gap < min(gaps.values()) + 0.01]
    x1, x2 = min(ends) - 0.3, max(ends) + 0.3
    box("m2", x1, y - half, x2, y + half)
    tracks.append((net, x1, x2, y))


def spine(net, x, *reach):
    levels = sorted(y for name, x1, x2, y in tracks if name == net and x1 < x < x2)
    ends = levels + list(reach)
    box("m3", x - 0.25, min(ends) - 0.3, x + 0.25, max(ends) + 0.3)
    for y in levels:
        via(2, x, y)


def jump(net, x, y, to, height):
    # metal4 across a row, from a track end at (x, y) to the net's spine at x = to
    via(2, x, y, 0.2)
    box("m3", x - 0.2, min(y, height) - 0.2, x + 0.2, max(y, height) + 0.2)
    via(3, x, height, 0.2)
    box("m4", min(x, to) - 0.2, height - 0.2, max(x, to) + 0.2, height + 0.2)
    via(3, to, height, 0.2)


def fingers(source, drains, gate):
    # two fingers on each drain, and a dummy finger tied to the source at each end
    columns, gates = [source, source], [source]
    for drain in drains:
        columns += [drain, source]
        gates += [gate[drain]] * 2
    return columns + [source], gates + [source]


def mos(device, x, y0, width, length, columns, gates, levels, over=None, under=None, reach=None, straps=None, half=0.3):
    count, pitch, reach, straps = len(gates), length + 0.38, reach or {}, straps or {}
    x0 = x - (count * pitch + 0.3) / 2
    place(device, x0, y0, w=f"{width * count:g}u", l=f"{length:g}u", ng=count)
    column = [x0 + index * pitch + 0.15 for index in range(count + 1)]

    # source and drain tracks, or metal1 straps down to the tie
    for net, level in levels.items():
        xs = [point for point, name in zip(column, columns) if name == net]
        lane(net, xs, y0 + level, half, reach.get(net))
        for point in xs:
            via(1, point, y0 + level)
    for point, net in zip(column, columns):
        if straps.get(net) == "tie":
            box("m1", point - 0.08, y0 - 1.5, point + 0.08, y0 + 0.1)

    # gates, the over net above the row and the under net below it
    contacts = {}
    start = 0
    for finger in range(1, count + 1):
        if finger < count and gates[finger] == gates[start]:
            continue
        net, first, last = gates[start], start, finger - 1
        centres = [x0 + index * pitch + 0.34 + length / 2 for index in range(first, last + 1)]
        sides = [side for side, name in [(-1, under), (1, over)] if name == net] or [1 if over else -1]
        for side in sides:
            y = y0 - 0.375 if side < 0 else y0 + width + 0.375
            box("poly", centres[0] - length / 2, y - 0.225, centres[-1] + length / 2, y + 0.225)
            for centre in centres:
                box("cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
            box("m1", centres[0] - 0.2, y - 0.13, centres[-1] + 0.2, y + 0.13)
            if net in (over, under):
                via(1, (centres[0] + centres[-1]) / 2, y)
                contacts.setdefault(side, []).append((centres[0] + centres[-1]) / 2)
            else:
                # a dummy finger or a diode, its gate tied to the outer column
                point = column[0] if first == 0 else column[-1]
                box("m1", min(point - 0.08, centres[0] - 0.13), y - 0.13, max(point + 0.08, centres[0] + 0.13),
                    y + 0.13)
                box("m1", point - 0.08, y0 + width - 0.3, point + 0.08, y)
        start = finger
    for index, net in enumerate(columns):
        if straps.get(net) in ("under", "over"):
            y = y0 - 0.375 if straps[net] == "under" else y0 + width + 0.375
            finger = min((one for one in range(count) if gates[one] == net), key=lambda one: abs(one + 0.5 - index))
            centre, point = x0 + finger * pitch + 0.34 + length / 2, column[index]
            box("m1", min(point - 0.08, centre), y - 0.13, max(point + 0.08, centre), y + 0.13)
            box("m1", point - 0.08, min(y, y0 + 0.1), point + 0.08, max(y, y0 + width - 0.1))
    for side, net in [(-1, under), (1, over)]:
        if side in contacts:
            lane(net, contacts[side], y0 - 0.375 if side < 0 else y0 + width + 0.375, 0.175, reach.get(net))


def ends(device, x, y0, width, length, count, rail):
    # dummies in diffusions of their own, for rows that end on a drain or whose source is a signal net
    # a gap of 0.35 um lets the pSD of row and dummy merge, where 0.6 um left a gap under pSD.b
    pitch = length + 0.38
    half = (count * pitch + 0.3) / 2
    for side in (-1, 1):
        centre = x + side * (half + 0.35 + (pitch + 0.3) / 2)
        mos(device, centre, y0, width, length, [rail, rail], [rail], {}, straps={rail: "tie"})


def tap(device, x1, x2, y, net, reach=None):
    place(device, x1, y, w=f"{x2 - x1:g}u", l="1u")
    points = [x1 + 2 + 4 * index for index in range(int((x2 - x1) // 4))]
    lane(net, [x1 + 0.3, x2 - 0.3], y + 0.5, 0.3, reach)
    for point in points:
        via(1, point, y + 0.5)


def pullup(x, y, side, gate, drop):
    # a 0.15/0.13 um pmos at (x, y), or turned half a turn about that corner's image for side -1, with its gate
    # taken in poly to a contact at height gate and on to metal4 a further drop below or above
    if side > 0:
        place("pmos", x, y, w="0.15u", l="0.13u", ng=1)
    else:
        cell = layout.create_cell("pmos", "SG13_dev", {"w": "0.15u", "l": "0.13u", "ng": 1})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R180, pya.DVector(x, y))))
    centre = x + 0.435 * side
    edge = y + 0.405 * side
    box("poly", centre - 0.065, min(edge, gate), centre + 0.065, max(edge, gate))
    box("poly", centre - 0.15, gate - 0.15, centre + 0.15, gate + 0.15)
    box("cont", centre - 0.08, gate - 0.08, centre + 0.08, gate + 0.08)
    stack(1, 3, centre, gate)
    box("m3", centre - 0.2, min(gate, gate + drop) - 0.2, centre + 0.2, max(gate, gate + drop) + 0.2)
    via(3, centre, gate + drop, 0.2)


def serpentine(device, x, y, count, step, width, length):
    for index in range(count):
        place(device, x + step * index, y, w=f"{width:g}u", l=f"{length:g}u")
    for index in range(count - 1):
        end = y + length + 0.28 if index % 2 == 0 else y - 0.28
        box("m1", x + step * index + 0.02, end - 0.13, x + step * (index + 1) + width - 0.02, end + 0.13)
    last = y - 0.28 if count % 2 == 0 else y + length + 0.28
    return (x + width / 2, y - 0.28), (x + step * (count - 1) + width / 2, last)


# sinks and tails on vbn in rows of 4 um fingers, gates contacted below
y, rows = 2.75, {}
bias = {"outp": "vbn", "outn": "vbn", "tail": "vbn", "etail": "vbn"}

# the middle sink row has outp on the left and outn on the right, and the two rows of B A B A around it pull
# the centroids back to the centre
rows["sinks"] = y
full, split = {"outp": [-41.5, 41.5], "outn": [-41.5, 41.5]}, {"outp": [-41.5], "outn": [41.5]}
for drains, levels, reach in [(["outp", "outn", "outn", "outp"], {"outp": 0.6, "outn": 3.4}, full),
                              (["outn", "outp", "outn", "outp"], {"outn": 0.6, "outp": 3.4}, full),
                              (["outp", "outp", "outn", "outn"], {"outp": 0.6, "outn": 0.6}, split),
                              (["outn", "outp", "outn", "outp"], {"outp": 0.6, "outn": 3.4}, full),
                              (["outn", "outp", "outp", "outn"], {"outn": 0.6, "outp": 3.4}, full)]:
    tap("ptap1", -42.05, 42.05, y - 1.95, "vss")
    mos("nmos", 0, y, 4, 8, *fingers("vss", drains, bias), {**levels, "vss": 2.0}, None, "vbn", reach=reach)
    y += 6.6
for drains in (["tail", "etail", "etail", "tail"], ["etail", "tail", "tail", "etail"]):
    tap("ptap1", -42.05, 42.05, y - 1.95, "vss")
    mos("nmos", 0, y, 4, 8, *fingers("vss", drains, bias), {drains[0]: 0.6, "vss": 2.0, drains[1]: 3.4}, None, "vbn")
    y += 6.6

# buffer sinks and common-gate buffers, crossed over two rows
# both have a signal net at the row end, so their dummies stand apart on vss
for side, name in [(1, "a"), (-1, "b")]:
    rows[name] = y
    tap("ptap1", -39, 39, y - 1.95, "vss")
    near, far = ("x1", "x2")[::side], ("n1", "n2")[::side]
    cross = {"vbn": [-31, 31]} if side > 0 else {near[0]: [-7], near[1]: [7], far[0]: [-6], far[1]: [6]}
    mos("nmos", 0, y, 4, 8, [near[0], "vss", near[1]], ["vbn", "vbn"], {near[0]: 0.6, near[1]: 0.6, "vss": 2.0}, "vbn",
        reach=cross)
    ends("nmos", 0, y, 4, 8, 2, "vss")
    for x, source, drain in [(-22.22, near[0], far[0]), (22.22, near[1], far[1])]:
        mos("nmos", x, y, 4, 1, [source, drain, source], ["vcg", "vcg"], {source: 0.6, drain: 3.4}, under="vcg",
            reach={net: cross[net] for net in (source, drain) if net in cross})
        ends("nmos", x, y, 4, 1, 2, "vss")
    y += 7.2

# buffer bias leg at the left end, ycg joined on metal1 from xmda to xmdb
mos("nmos", -31, rows["a"], 4, 8, ["vss", "pb"], ["vbn"], {"pb": 2.0}, "vbn", straps={"vss": "tie"})
mos("nmos", -31, rows["b"], 4, 8, ["ycg", "vss"], ["ycg"], {}, straps={"vss": "tie"})
mos("nmos", -37.6, rows["b"], 2, 1, ["vcg", "ycg"], ["vcg"], {"vcg": 1.5})
box("m1", -36.99, rows["b"] + 0.9, -35.11, rows["b"] + 1.1)

# metal4 jumps carry the lower row's buffer nodes across to their spines, stacked n1 x1 x2 n2 so that
# each net of a pair has the mirror of the other's neighbours
jump("n1", 6, rows["b"] + 3.4, -19.2, rows["b"] + 0.8)
jump("x1", 7, rows["b"] + 0.6, -16.8, rows["b"] + 1.9)
jump("x2", -7, rows["b"] + 0.6, 16.8, rows["b"] + 3.0)
jump("n2", -6, rows["b"] + 3.4, 19.2, rows["b"] + 4.1)

# error pair, halves crossed over two rows
error = {"vcmfb_out": "scm", "dref": "vocm"}
for name, drains, over, under in [("error1", ["vcmfb_out", "dref"], "scm", "vocm"),
                                  ("error2", ["dref", "vcmfb_out"], "vocm", "scm")]:
    rows[name] = y
    tap("ptap1", -22.05, 22.05, y - 1.95, "vss")
    mos("nmos", 0, y, 5, 4, *fingers("etail", [drains[0]] * 2 + [drains[1]] * 2, error),
        {drains[0]: 0.8, "etail": 2.5, drains[1]: 4.2}, over, under,
        reach={"scm": [-10.8, 10.8], "vocm": [-10.8, 10.8]})
    y += 8.2

# the input pair in four rows, A B B A from bottom to top, in a ptap ring tied to vss by its own straps
pair = {"n1": "in_p", "n2": "in_n"}
halves = [(["n1", "n2"], "in_p", "in_n"), (["n2", "n1"], "in_n", "in_p")]
for index, (drains, over, under) in enumerate([halves[0], halves[1], halves[1], halves[0]]):
    rows[f"pair{index + 1}"] = y
    tap("ptap1", -22.85 if index else -23.85, 22.85 if index else 23.85, y - 1.95, "ring")
    mos("nmos", 0, y, 5, 4, *fingers("tail", [drains[0]] * 2 + [drains[1]] * 2, pair),
        {drains[0]: 0.8, "tail": 2.5, drains[1]: 4.2}, over, under, reach={"in_p": [-18, 18], "in_n": [-18, 18]})
    y += 8.2
tap("ptap1", -23.85, 23.85, y - 1.95, "ring")
for x in (-23.85, 22.85):
    place("ptap1", x, rows["pair1"] - 0.95, w="1u", l=f"{y - 1.95 - rows['pair1'] + 0.95:g}u")
    box("m1", x + 0.08, rows["pair1"] - 1.92, x + 0.92, y - 0.98)

# pmos rows in one n-well with the cm1 resistors
y += 2.45
well = y - 2.65
rows["loads_cm"] = y
tap("ntap1", -32.5, 32.5, y - 1.95, "vdd")

# local loads with odd finger counts, so each half ends the row on a drain
# cm1 runs out to the resistor ends between this row's vdd track and the next tie's, to keep it off vss
columns = ["vdd" if index % 2 else ("n1", "n2")[index // 2 % 2] for index in range(19)]
mos("pmos", 0, y, 4.8, 1, columns, ["cm1"] * 18, {"n1": 0.6, "n2": 2.4, "vdd": 4.2}, "cm1",
    reach={"cm1": [-20, 20], "vdd": [-20.3, 20.3]})
ends("pmos", 0, y, 4.8, 1, 18, "vdd")
mos("pmos", -30, y, 4, 1, ["pb", "vdd", "vcg"], ["pb", "pb"], {"pb": 0.6, "vcg": 3.4}, "pb", straps={"vdd": "tie"})
pullup(-35.2, y, 1, y + 1.4, 7.35)
box("m1", -35.13, y - 1.6, -32.3, y - 1.3)
box("m1", -35.13, y - 1.6, -34.97, y + 0.1)
box("m1", -34.56, y + 0.1, -34.4, y + 0.6)
via(1, -34.48, y + 0.6)
box("m2", -34.78, y + 0.3, -31.5, y + 0.9)
y += 8.0

# cross-coupled pair, one finger each, drains strapped to the gate contact of their own net
# the row leaves room on both sides for the power-down pull-ups on n1 and n2
tap("ntap1", -18.5, 18.5, y - 1.95, "vdd", reach=[-20.3, 20.3])
mos("pmos", 0, y, 1.5, 1, ["n1", "vdd", "n2"], ["n2", "n1"], {"vdd": 0.75}, "n2", "n1",
    reach={"n1": [-19.2, 4.14], "n2": [-4.14, 19.2]}, straps={"n1": "under", "n2": "over"}, half=0.15)
ends("pmos", 0, y, 1.5, 1, 2, "vdd")

# power-down pull-ups on n1 and n2, each the other turned half a turn about the row centre as the row's own
# n1 and n2 tracks are, with pdb on a metal4 strap across the whole block
rows["cross"] = y
for side in (1, -1):
    pullup(-8.0 * side, y + 0.75 - 0.75 * side, side, y + 0.75 + 1.125 * side, -1.125 * side)
    box("m1", -7.93 * side, y + 0.75 - 1.125 * side, -7.77 * side, y + 0.75 - 0.6 * side)
    via(1, -7.85 * side, y + 0.75 - 1.125 * side)
    box("m1", -7.36 * side, y + 0.75, -7.2 * side, y + 0.75 - 0.6 * side)
    via(1, -7.28 * side, y + 0.75)
box("m4", -43.3, y + 0.55, 43.3, y + 0.95)
y += 4.7

# cmfb diodes and vcmfb loads, two rows each with the halves swapped
diodes = {"vcmfb_out": "vcmfb_out", "dref": "dref"}
for first, second in [("vcmfb_out", "dref"), ("dref", "vcmfb_out")]:
    tap("ntap1", -18.5, 18.5, y - 1.95, "vdd")
    mos("pmos", 0, y, 4.8, 1, *fingers("vdd", [first, second, second, first] * 2 + [first, second], diodes),
        {first: 0.6, "vdd": 2.4, second: 4.2}, first, second,
        reach={"vcmfb_out": [-16, 16], "dref": [-16, 16]})
    y += 8.0
loads = {"n1": "vcmfb_in", "n2": "vcmfb_in"}
for first, second in [("n2", "n1"), ("n1", "n2")]:
    tap("ntap1", -18.5, 18.5, y - 1.95, "vdd")
    mos("pmos", 0, y, 4.8, 1, *fingers("vdd", [first, second, second, first] * 3, loads),
        {first: 0.6, "vdd": 2.4, second: 4.2}, None, "vcmfb_in")
    y += 7.4

# second stage in five rows of 60 fingers, each row's halves the mirror image of the one below
# its ties sit 0.15 um lower than the other rows' so that the n1 and n2 gate tracks above and below a row lie
# equally far from vdd, since n1 has its gates below in three rows of the five
drive = {"outp": "n1", "outn": "n2"}
for index in range(5):
    first, other = ("outp", "outn") if index % 2 == 0 else ("outn", "outp")
    rows[f"second{index + 1}"] = y
    tap("ntap1", -42.5, 42.5, y - 2.1, "vdd")
    mos("pmos", 0, y, 4.8, 1, *fingers("vdd", [first, other, other, first] * 7 + [first, other], drive),
        {first: 0.6, "vdd": 2.4, other: 4.2}, drive[other], drive[first])
    y += 8.0
tap("ntap1", -42.5, 42.5, y - 2.1, "vdd")
box("nwell", -43.3, well, 43.3, y - 0.85)

# cm1 resistors beside the central rows in 16 segments of 31.25 um, cm1 ends inside next to the load gates,
# n1 and n2 ends outside on metal4
base = rows["loads_cm"] + 5.175
for side, first in [(-1, "n1"), (1, "n2")]:
    near, far = serpentine("rhigh", side * 20.0 - 0.25, base + 0.28, 16, side * 1.5, 0.5, 31.25)
    via(1, *near)
    stack(1, 2, *far)
    jump(first, far[0], far[1], spines[first][0], far[1])

# cmfb sense resistors beside the input pair, each under its sense capacitor
# xcs1 outp scm: the top plate is outp
low = rows["error1"] - 0.28
for side, output in [(-1, "outp"), (1, "outn")]:
    near, far = serpentine("rhigh", side * 25.85 - 0.25, low + 0.28, 10, side * 1.5, 0.5, 35)
    stack(1, 2, *near)
    jump(output, near[0], near[1], spines[output][0], near[1])
    via(1, *far)
    box("m2", far[0] - 0.2, low - 1.7, far[0] + 0.2, low + 0.2)
    jump("scm", far[0], low - 1.5, side * spines["scm"][1], low - 1.5)
    place("cmim", -38.9 if side < 0 else 27.4, low + 13, w="11.5u", l="11.5u")
    box("m5", side * 38.9, low - 1.9, side * 38.1, low + 13)
    via(4, side * 38.5, low - 1.5, 0.2)
    place("via_stack", side * 23.0, low, b_layer="Metal4", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
          vt1_columns=2, vt1_rows=2)
    box("tm1", side * 21.95, low - 1.05, side * 24.05, low + 20.0)
    box("tm1", side * 21.95, low + 17.9, side * 28.5, low + 20.0)

# miller capacitors over the second stage, mirrored
# xcc1 x1 outp: the top plate is x1, the bottom plate outp
caps = rows["second1"] + 3.0
for side, node, output in [(-1, "x1", "outp"), (1, "x2", "outn")]:
    place("cmim", -26.9 if side < 0 else 0.9, caps, w="26u", l="26u")
    stack(3, 5, spines[output][0], caps + 13)
    x = spines[node][0]
    place("via_stack", x, caps - 2.0, b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=2,
          vt1_rows=2)
    box("tm1", x - 1.05, caps - 3.05, x + 1.05, caps + 2.0)

# spines, each pair's two drawn over the same length
ends = {"outp": [caps + 13], "outn": [caps + 13], "x1": [caps - 2.0], "x2": [caps - 2.0], "scm": [low - 1.5],
        "ring": [rows["sinks"] + 2.0]}
pairs = [("outp", "outn"), ("n1", "n2"), ("in_p", "in_n"), ("x1", "x2"), ("vcmfb_out", "dref")]
partner = dict(pairs + [(other, one) for one, other in pairs])
for net, xs in spines.items():
    for x in xs:
        reach = ends.get(net, [])
        if net in partner:
            reach = reach + [y for name, x1, x2, y in tracks if name == partner[net] and x1 < -x < x2]
        spine(net, x, *reach)
# the ring's own straps land on the vss track of the lowest sink row
for x in spines["ring"]:
    via(2, x, rows["sinks"] + 2.0)

# port labels on the metal2 tracks
for net in ["in_p", "in_n", "outp", "outn", "vocm", "vcmfb_out", "vcmfb_in", "vbn", "vdd", "vss"]:
    name, x1, x2, level = next(one for one in tracks if one[0] == net)
    top.shapes(layout.layer(10, 25)).insert(pya.DText(net, pya.DTrans(pya.DVector((x1 + x2) / 2, level))))
top.shapes(layout.layer(50, 25)).insert(pya.DText("pdb", pya.DTrans(pya.DVector(-42.9, rows["cross"] + 0.75))))

os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
layout.write(gds)
