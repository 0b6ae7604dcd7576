import os

import pya

gds = globals().get("gds", "build/gds/cusp_bias.gds")
finger = 4

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("cusp_bias")
numbers = {"poly": 5, "cont": 6, "nwell": 31, "m1": 8, "via1": 19, "m2": 10, "via2": 29, "m3": 30, "via3": 49,
           "m4": 50, "via4": 66, "m5": 67, "tm1": 126}
layer = {name: layout.layer(number, 0) for name, number in numbers.items()}
metals = ["m1", "m2", "m3", "m4", "m5"]
shift = 0.0


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2) + shift, max(x1, x2), max(y1, y2) + shift))


def place(device, x, y, rotation=pya.DTrans.R0, **params):
    cell = layout.create_cell(device, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y + shift))))


def via(level, x, y, pad=0.145):
    box(f"via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in metals[level - 1:level + 1]:
        box(metal, x - pad, y - pad, x + pad, y + pad)


def stack(low, high, x, y):
    for level in range(low, high):
        via(level, x, y, 0.2)


def label(text, number, x, y):
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y + shift))))


def gate(x, y, low, high):
    # poly from the device's end to a contact at height y
    box("poly", x - 0.065, low, x + 0.065, high)
    box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# diode in two rows of dummy, A, A, dummy at l = 8 um, gates contacted above, sources tied down to the row's ptap
# everything above the rows rises with the finger width
iref_spine, vbn_spine, vss_spine = 21.8, 25.5, 33.0
rows = [1.95, 1.95 + finger + 3.2]
rise = 2 * (finger - 4)
pitch = 8.38
x0 = 0.29
column = [x0 + index * pitch + 0.15 for index in range(5)]
centre = [x0 + index * pitch + 0.34 + 4 for index in range(4)]
for y0 in rows:
    place("ptap1", 0, y0 - 1.95, w="34.4u", l="1u")
    place("nmos", x0, y0, w=f"{4 * finger:g}u", l="8u", ng=4)
    for index in (0, 1, 3, 4):
        box("m1", column[index] - 0.08, y0 - 1.5, column[index] + 0.08, y0 + 0.1)
    high = y0 + finger + 0.375
    for first, last in [(0, 0), (1, 2), (3, 3)]:
        box("poly", centre[first] - 4, high - 0.225, centre[last] + 4, high + 0.225)
        for index in range(first, last + 1):
            box("cont", centre[index] - 0.08, high - 0.08, centre[index] + 0.08, high + 0.08)
    box("m1", centre[1] - 0.2, high - 0.13, centre[2] + 0.2, high + 0.13)
    for dummy, index in [(0, 0), (3, 4)]:
        box("m1", min(column[index] - 0.08, centre[dummy] - 0.13), high - 0.13,
            max(column[index] + 0.08, centre[dummy] + 0.13), high + 0.13)
        box("m1", column[index] - 0.08, y0 + finger - 0.3, column[index] + 0.08, high)
    via(1, column[2], high)
    box("m2", column[2] - 0.3, high - 0.2, vbn_spine + 0.3, high + 0.2)
    via(2, vbn_spine, high)
    via(1, column[2], y0 + 2.0)
    box("m2", column[2] - 0.3, y0 + 1.8, iref_spine + 0.3, y0 + 2.2)
    via(2, iref_spine, y0 + 2.0)

# the rest is drawn as for 4 um fingers and lifted by rise
shift = rise

# filter resistor, four 19 um rppd segments in series under the capacitor, iref end and vbn end on the right
for index in range(4):
    place("rppd", 20.0, 15.0 + 2 * index, pya.DTrans.R90, w="1u", l="19u")
box("m1", 0.57, 15.02, 0.87, 17.98)
box("m1", 20.13, 17.02, 20.43, 19.98)
box("m1", 0.57, 19.02, 0.87, 21.98)
box("m1", 20.13, 15.35, iref_spine, 15.65)
stack(1, 3, iref_spine, 15.5)
box("m1", 20.13, 21.35, vbn_spine, 21.65)
stack(1, 3, vbn_spine, 21.5)

# power-down devices at the edge towards the core, on one pd gate line
# xmsh, xmcl and xmin share vss, and xmip stands over xmin on the same poly so that pdb is one short strap
place("ptap1", 22.5, 14.8, w="11.5u", l="1u")
place("nmos", 22.6, 16.4, w="2u", l="0.13u", ng=1)
place("nmos", 23.9, 16.4, w="1u", l="0.13u", ng=1)
place("nmos", 26.3, 16.4, w="0.5u", l="0.13u", ng=1)
place("pmos", 26.3, 20.0, w="1u", l="0.13u", ng=1)
place("ntap1", 24.6, 20.0, w="1u", l="1u")
box("nwell", 24.2, 19.5, 27.6, 21.5)
gate(23.005, 18.8, 18.5, 18.8)
gate(24.305, 18.8, 17.5, 18.8)
gate(26.705, 18.8, 17.0, 19.9)
box("m1", 22.85, 18.67, 34.4, 18.93)

box("m1", 23.18, 15.5, 24.13, 16.62)
box("m1", 26.37, 15.5, 26.53, 16.5)
box("m1", iref_spine, 17.27, 22.83, 17.53)
stack(1, 3, iref_spine, 17.4)
box("m1", 24.48, 16.77, vbn_spine, 17.03)
stack(1, 3, vbn_spine, 16.9)

via(1, 26.96, 16.65)
via(1, 26.96, 20.25)
box("m2", 26.86, 16.65, 27.06, 20.25)
box("m2", 26.96, 20.15, 34.4, 20.35)
box("m1", 25.5, 20.35, 26.45, 20.65)
via(1, 24.9, 20.5)
box("m2", 24.8, 20.5, 25.0, 22.6)
box("m2", 24.8, 22.4, 34.4, 22.6)

# filter capacitor over the diode and the resistor, its bottom plate on the power-down devices' tie
place("cmim", 0.6, 0.6, w="26u", l="26u")
stack(1, 5, 22.9, 15.3)
place("via_stack", 30.0, 23.5, b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=2,
      vt1_rows=2)
box("tm1", 25.0, 22.45, 31.05, 24.55)

box("m3", vbn_spine - 0.2, 23.3, 34.4, 23.7)
stack(1, 3, vss_spine, 15.3)
label("vbn", 30, 34.1, 23.5)
label("vdd", 10, 34.1, 22.5)
label("pdb", 10, 34.1, 20.25)
label("pd", 8, 34.1, 18.8)

# spines from the rows up
shift = 0.0
box("m3", iref_spine - 0.2, 0.0, iref_spine + 0.2, 17.6 + rise)
box("m3", vbn_spine - 0.2, rows[0] + finger + 0.15, vbn_spine + 0.2, 23.7 + rise)
box("m3", vss_spine - 0.2, 0.0, vss_spine + 0.2, 15.5 + rise)
for y0 in rows:
    stack(1, 3, vss_spine, y0 - 1.45)
label("iref", 30, iref_spine, 0.3)
label("vss", 30, vss_spine, 0.3)

os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
layout.write(gds)
