input-referred offset of the ota alone, in a loop of ideal resistors
.param gain=4
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/core.spice

vdd vdd 0 {vdd}
xbias iref vbn pdb pd vdd 0 cusp_bias
xdut in_p in_n outp outn vocm vcmfb vcmfb vbn pdb vdd 0 cusp_core

* differential drive at 0.7 V common mode
vcm cm 0 0.7
vd vd 0 0
esp sp cm vd 0 0.5
esn sn cm vd 0 -0.5

* ideal feedback resistors of the gain-4 ratio, crossed as in cusp_pga_net
* they carry no mismatch, so the figure is the ota's own
rin_p inp in_p 20k
rin_n inn in_n 20k
rf_p in_p outn 80k
rf_n in_n outp 80k

* some mismatch samples land on vbn near -2e14 V without a starting point
* the outputs at vocm and the ota inputs near their common mode spare the first point gmin and source stepping
.nodeset v(vbn)=0.3 v(outp)=0.6 v(outn)=0.6 v(in_p)=0.68 v(in_n)=0.68

.control
set num_threads=1
dc vd -0.01 0.01 0.01
let vod = v(outp) - v(outn)
let vid = v(in_p) - v(in_n)

* ota input at which its output crosses zero, corrected by the open-loop gain
let gain = (vod[2] - vod[0]) / (vid[2] - vid[0])
let vos_mv = 1000 * (vid[1] - vod[1] / gain)
echo "vos_mv = $&vos_mv"
.endc
.end
