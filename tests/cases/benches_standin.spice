* ideal stand-in for the bench tests, never part of the ip:
* gain 1.025 times the selected gain (4.1 at gain 4), one pole at 1.5 mhz, 2 mv offset,
* +7 mv output common mode, 100 ua from vdd, 10 kohm of thermal noise in series with inp
.subckt cusp_transit inp inn outp outn vocm iref vdd vss sel2 sel4 sel8 pd
rn inp a 10k
rleak a vss 1g
vos b inn dc 2m
bd d vss v=1.025 * (2 * v(sel2) + 4 * v(sel4) + 8 * v(sel8)) / v(vdd) * (v(a) - v(b))
rsel2 sel2 vss 1g
rsel4 sel4 vss 1g
rsel8 sel8 vss 1g
rp d dp 1k
cp dp vss 106.1p
ecm cmx vss vocm vss 1
vcme cmo cmx dc 7m
ep outp cmo dp vss 0.5
en outn cmo dp vss -0.5
isup vdd vss 100u
riref iref vss 40k
.ends cusp_transit
