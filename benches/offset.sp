input-referred offset at zero input
.param gain=4
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/cusp_transit.spice

vdd vdd 0 {vdd}
vcm cm 0 0.8
vd vd 0 0
esp sp cm vd 0 0.5
esn sn cm vd 0 -0.5
xdut inp inn outp outn vocm iref vdd 0 sel2 sel4 sel8 pd cusp_transit

* some mismatch samples land on vbn near -2e14 V without a starting point
* the outputs at vocm and the ota inputs near their common mode spare the first point gmin and source stepping
.nodeset v(xdut.vbn)=0.3 v(outp)=0.6 v(outn)=0.6 v(xdut.in_p)=0.68 v(xdut.in_n)=0.68

.control
set num_threads=1
dc vd -0.01 0.01 0.01
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let slope = (vod[2] - vod[0]) / (vid[2] - vid[0])
let vos_mv = -1000 * vod[1] / slope
echo "vos_mv = $&vos_mv"
.endc
.end
