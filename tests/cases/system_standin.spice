* ideal stand-ins for the rejection, hysteresis and source bench tests, never part of the ip
* pin-to-pin gain of 2, 4 or 8 from the select lines, 20 kohm per side into 0.65 V, and vdd
* reaching the output common mode at 0.25 and the differential output at 0.001
.subckt cusp_transit inp inn outp outn vocm iref vdd vss sel2 sel4 sel8 pd
rin_p inp ota_p 20k
rin_n inn ota_n 20k
vota_p ota_p vss 0.65
vota_n ota_n vss 0.65
vfb vcmfb vss 0.75
rbn vbn vss 1k
riref iref vss 40k
bop outp vss v = v(vocm) + 0.25 * v(vdd) + 0.0005 * v(vdd)
+ + (v(sel2) + 2 * v(sel4) + 4 * v(sel8)) / v(vdd) * (v(inp) - v(inn))
bon outn vss v = v(vocm) + 0.25 * v(vdd) - 0.0005 * v(vdd)
+ - (v(sel2) + 2 * v(sel4) + 4 * v(sel8)) / v(vdd) * (v(inp) - v(inn))
.ends cusp_transit

* a latch whose state y follows tanh(a vid + b y), b = 2 at the closed-loop load gate of 0.75 V
* it switches at +-0.5 mV, so its hysteresis is 1 mV
.subckt cusp_core in_p in_n outp outn vocm vcmfb_out vcmfb_in vbn pdb vdd vss
by vss y i = tanh(1065.68 * (v(in_p) - v(in_n)) + 2 * v(vcmfb_in) / 0.75 * v(y))
ry y vss 1
eop outp vocm y vss 0.1
eon outn vocm y vss -0.1
ecm vcmfb_out vss vdd vss 0.5
.ends cusp_core

.subckt cusp_bias iref vbn pdb pd vdd vss
rb iref vss 30k
eb vbn vss iref vss 1
.ends cusp_bias
