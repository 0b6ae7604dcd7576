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


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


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


def track(net, x1, x2, y1, y2):
    box("m2", x1, y1, x2, y2)
    tracks.append((net, x1, x2, (y1 + y2) / 2))


def spine(net, x, *reach):
    levels = sorted(y for name, x1, x2, y in tracks if name == net and x1 < x < x2)
    ends = sorted(levels + list(reach))
    box("m3", x - 0.25, ends[0] - 0.3, x + 0.25, ends[-1] + 0.3)
    for y in levels:
        via(2, x, y)


def fingers(source, drains, gate, dummies=False):
    columns, gates = [source], []
    for drain in drains:
        columns += [drain, source]
        gates += [gate[drain]] * 2
    if dummies:
        columns, gates = [source] + columns + [source], [source] + gates + [source]
    return columns, gates


def mos(device, y0, width, length, columns, gates, levels, over, under=None, reach=0.0, half=0.3):
    count, pitch = len(gates), length + 0.38
    x0 = -(count * pitch + 0.3) / 2
    left, right = min(x0, -reach), max(-x0, reach)
    place(device, x0, y0, w=f"{width * count:g}u", l=f"{length:g}u", ng=count)

    # source and drain tracks
    for net, level in levels.items():
        track(net, left, right, y0 + level - half, y0 + level + half)
    for index, net in enumerate(columns):
        via(1, x0 + index * pitch + 0.15, y0 + levels[net])

    # gates, the over net above the row and the under net below it
    track(over, left, right, y0 + width + 0.2, y0 + width + 0.55)
    if under:
        track(under, left, right, y0 - 0.55, y0 - 0.2)
    start = 0
    for finger in range(1, count + 1):
        if finger < count and gates[finger] == gates[start]:
            continue
        net, first, last = gates[start], start, finger - 1
        centres = [x0 + index * pitch + 0.34 + length / 2 for index in range(first, last + 1)]
        y = y0 - 0.375 if net == under else y0 + width + 0.375
        box("poly", centres[0] - length / 2, y - 0.225, centres[-1] + length / 2, y + 0.225)
        for x in centres:
            box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        if net in (over, under):
            box("m1", centres[0] - 0.2, y - 0.13, centres[-1] + 0.2, y + 0.13)
            via(1, (centres[0] + centres[-1]) / 2, y)
        else:
            # a dummy finger at the end of the row, tied to its outer column
            x = x0 + 0.15 if first == 0 else x0 + count * pitch + 0.15
            box("m1", min(x - 0.08, centres[0] - 0.13), y - 0.13, max(x + 0.08, centres[0] + 0.13), y + 0.13)
            box("m1", x - 0.08, y0 + width - 0.3, x + 0.08, y)
        start = finger


def tap(device, y, length):
    place(device, -length / 2, y, w=f"{length:g}u", l="1u")
    track("vss" if device == "ptap1" else "vdd", -length / 2, length / 2, y + 0.2, y + 0.8)
    for index in range(int(length // 4)):
        via(1, -length / 2 + 2 + 4 * index, y + 0.5)


def row(device, y0, width, length, columns, gates, levels, over, under=None, reach=0.0, **options):
    tap("ptap1" if device == "nmos" else "ntap1", y0 - 2.25, max(len(gates) * (length + 0.38) + 0.3, 2 * reach))
    mos(device, y0, width, length, columns, gates, levels, over, under, reach, **options)
    return y0 + width + 3.5


def serpentine(device, x, y, count, step, width, length):
    for index in range(count):
        place(device, x + step * index, y, w=f"{width:g}u", l=f"{length:g}u")
    for index in range(count - 1):
        end = y + length + 0.28 if index % 2 == 0 else y - 0.28
        box("m1", x + step * index + 0.02, end - 0.13, x + step * (index + 1) + width - 0.02, end + 0.13)
    last = y - 0.28 if count % 2 == 0 else y + length + 0.28
    return (x + width / 2, y - 0.28), (x + step * (count - 1) + width / 2, last)


def jog(x, y1, y2):
    box("m2", x - 0.25, min(y1, y2) - 0.15, x + 0.25, max(y1, y2) + 0.15)


# nmos rows: sinks and tails on vbn
y, rows = 2.75, {}
bias = {"outp": "vbn", "outn": "vbn", "tail": "vbn", "etail": "vbn"}
sinks = {"vss": 0.6, "outp": 1.9, "outn": 3.2}
tails = {"vss": 0.6, "tail": 1.9, "etail": 3.2}
for name, drains, levels in [("sink1", ["outp", "outn"] * 2 + ["outp"], sinks),
                             ("sink2", ["outn", "outp"] * 2 + ["outn"], sinks),
                             ("tail1", ["tail", "etail", "etail", "tail"], tails),
                             ("tail2", ["etail", "tail", "tail", "etail"], tails),
                             ("sink3", ["outp", "outn"] * 2 + ["outp"], sinks),
                             ("sink4", ["outn", "outp"] * 2 + ["outn"], sinks)]:
    rows[name], y = y, row("nmos", y, 4, 8, *fingers("vss", drains, bias), levels, "vbn")

# error pair and input pair: halves crossed over two rows, a dummy finger at each end
error = {"vcmfb_out": "scm", "dref": "vocm"}
for name, drains in [("error1", ["vcmfb_out"] * 2 + ["dref"] * 2), ("error2", ["dref"] * 2 + ["vcmfb_out"] * 2)]:
    rows[name], y = y, row("nmos", y, 5, 4, *fingers("etail", drains, error, True),
                           {"vcmfb_out": 0.8, "etail": 2.5, "dref": 4.2}, "scm", "vocm")

pair = {"n1": "in_p", "n2": "in_n"}
for name, drains in [("pair1", ["n1"] * 4 + ["n2"] * 4), ("pair2", ["n2"] * 4 + ["n1"] * 4)]:
    rows[name], y = y, row("nmos", y, 5, 4, *fingers("tail", drains, pair, True), {"n1": 0.8, "tail": 2.5, "n2": 4.2},
                           "in_p", "in_n")

# pmos rows: cmfb diodes, first-stage loads, cross-coupled pair, second stage
y += 1.5
well = y - 3.25
diodes = {"vcmfb_out": "vcmfb_out", "dref": "dref"}
y = row("pmos", y, 4.8, 1, *fingers("vdd", ["vcmfb_out"] * 5 + ["dref"] * 10 + ["vcmfb_out"] * 5, diodes),
        {"vcmfb_out": 0.8, "vdd": 2.4, "dref": 4.0}, "vcmfb_out", "dref")

loads = ["n1", "n2"] * 10
gate = ["vcmfb_in"] * 7 + ["cm1"] * 6 + ["vcmfb_in"] * 7
rows["loads"], y = y, row("pmos", y, 4.8, 1, ["vdd"] + sum(([drain, "vdd"] for drain in loads), []),
                          sum(([net] * 2 for net in gate), []), {"n1": 0.8, "vdd": 2.4, "n2": 4.0}, "cm1", "vcmfb_in")

# the cross-coupled pair is one instance, its tracks drawn out to the spines
y = row("pmos", y, 1.5, 1, ["n1", "vdd", "n2"], ["n2", "n1"], {"n1": 0.17, "vdd": 0.75, "n2": 1.33}, "n2", "n1",
        reach=21, half=0.15)

second = {"outp": "n1", "outn": "n2"}
for index in range(4):
    drains = (["outp", "outn"] if index % 2 == 0 else ["outn", "outp"]) * 12
    y = row("pmos", y, 5, 1, *fingers("vdd", drains, second), {"outp": 0.8, "vdd": 2.5, "outn": 4.2}, "n1", "n2")
box("nwell", -35, well, 35, y - 2.0)
caps = y + 0.5

# miller capacitors side by side, each with its nulling resistor on the outer side
# xcc1 z1 outp: the top plate is z1, the bottom plate outp
for side, first in [(-1, "n1"), (1, "n2")]:
    place("cmim", -27.5 if side < 0 else 1.5, caps, w="26u", l="26u")
    stack(3, 5, side * 20.4, caps + 10)
    x = side * 30.5 - 0.5
    low, high = serpentine("rppd", x, caps + 2.5, 1, 0, 1, 19)
    start = max(level for name, x1, x2, level in tracks if name == first and x1 < side * 30.5 < x2)
    via(2, side * 30.5, start)
    box("m3", side * 30.5 - 0.25, start - 0.15, side * 30.5 + 0.25, low[1] + 0.15)
    stack(1, 3, *low)
    place("via_stack", *high, b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)
    box("tm1", min(side * 30.5, side * 26), high[1] - 1.0, max(side * 30.5, side * 26), high[1] + 1.0)

# cmfb sense capacitors side by side below the sinks, bottom plates joined on scm
# xcs1 outp scm: the top plate is outp
for side in (-1, 1):
    place("cmim", -13 if side < 0 else 1.5, -16.5, w="11.5u", l="11.5u")
    place("via_stack", side * 20.4, -10.75, b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
          vt1_columns=2, vt1_rows=2)
    box("tm1", min(side * 20.4, side * 12), -11.75, max(side * 20.4, side * 12), -9.75)
box("m5", -1.0, -12.0, 1.0, -9.5)
stack(3, 5, -1.2, -10.75)

# rhigh resistors as 50 um segments in series, which lvs merges into one resistor
# xrc1 and xrc2 of 500 um beside the loads, xrs1 and xrs2 of 350 um beside the sinks
base = rows["loads"]
for side, first, output, level in [(-1, "n1", "outp", 0.8), (1, "n2", "outn", 4.0)]:
    near, far = serpentine("rhigh", side * 37.25 - 0.25, base - 2.5, 10, side * 1.5, 0.5, 50)
    track(first, min(side * 27.75, near[0]), max(side * 27.75, near[0]), base + level - 0.3, base + level + 0.3)
    jog(near[0], near[1], base + level)
    track("cm1", min(side * 27.75, far[0]), max(side * 27.75, far[0]), base + 5.0, base + 5.35)
    jog(far[0], far[1], base + 5.2)
    for end in (near, far):
        via(1, *end)

    near, far = serpentine("rhigh", side * 44.75 - 0.25, 4.0, 7, side * 1.5, 0.5, 50)
    level = rows["sink1"] + (1.9 if output == "outp" else 3.2)
    track(output, min(side * 42.05, near[0]), max(side * 42.05, near[0]), level - 0.3, level + 0.3)
    jog(near[0], near[1], level)
    track("scm", min(side * 22.05, far[0]), max(side * 22.05, far[0]), rows["error1"] + 5.2, rows["error1"] + 5.55)
    jog(far[0], far[1], rows["error1"] + 5.35)
    for end in (near, far):
        via(1, *end)

# spines
for net, x, *reach in [("outp", -20.4, caps + 10, -10.75), ("n1", -19.2), ("in_p", -18.0), ("vcmfb_out", -16.8),
                       ("cm1", -14.4), ("tail", -13.2), ("vss", -12.0), ("scm", -1.2, -10.75), ("vbn", 0.0),
                       ("vdd", 12.0), ("etail", 13.2), ("vcmfb_in", 14.4), ("vocm", 15.6), ("dref", 16.8),
                       ("in_n", 18.0), ("n2", 19.2), ("outn", 20.4, caps + 10, -10.75)]:
    spine(net, x, *reach)

# port labels on the metal2 tracks
for net in ["in_p", "in_n", "outp", "outn", "vocm", "vcmfb_out", "vcmfb_in", "vbn", "vdd", "vss"]:
    name, x1, x2, level = next(one for one in tracks if one[0] == net)
    top.shapes(layout.layer(10, 25)).insert(pya.DText(net, pya.DTrans(pya.DVector((x1 + x2) / 2, level))))

os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
layout.write(gds)
