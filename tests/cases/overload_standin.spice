* ideal stand-in for the overload bench test, never part of the ip
* pin-to-pin gain of 2, 4 or 8 from the select lines, clipped at +-0.4 V and settling with
* 100 ns, plus a drift of 1 mV per unit of node d, which charges with 10 us while the
* differential input exceeds 0.1 V
.subckt cusp_transit inp inn outp outn vocm iref vdd vss sel2 sel4 sel8 pd
rbn vbn vss 1k
riref iref vss 40k
bx x vss v = max(-0.4, min(0.4, (v(sel2) + 2 * v(sel4) + 4 * v(sel8)) / v(vdd) * 2 * (v(inp) - v(inn))))
rx x y 1k
cy y vss 100p
bq q vss v = abs(v(inp) - v(inn)) > 0.1 ? 1 : 0
rq q d 10k
cd d vss 1n
bop outp vss v = v(vocm) + (v(y) + 1m * v(d)) / 2
bon outn vss v = v(vocm) - (v(y) + 1m * v(d)) / 2
.ends cusp_transit
