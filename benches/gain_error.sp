closed-loop dc gain against the selected gain, pin to pin
.param gain=4
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/cusp_transit.spice

vdd vdd 0 {vdd}
vcm cm 0 0.6
vd vd 0 0
esp sp cm vd 0 {vidmax / 2}
esn sn cm vd 0 {-vidmax / 2}
xdut inp inn outp outn vocm iref vdd 0 sel2 sel4 sel8 pd cusp_transit

* some mismatch samples land on vbn near -2e14 V without a starting point
* the outputs at vocm and the ota inputs near their common mode spare the first point gmin and source stepping
.nodeset v(xdut.vbn)=0.3 v(outp)=0.6 v(outn)=0.6 v(xdut.in_p)=0.68 v(xdut.in_n)=0.68

.control
set num_threads=1

* both input common modes in one sweep, so only its first point is solved from scratch
* vd in units of the input range, so the slope spans it at every gain
dc vd -1 1 2 vcm 0.6 0.8 0.2
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let count = length(vod)
if count = 4
  let point = 0
  while point < 4
    let slope = (vod[point + 1] - vod[point]) / (vid[point + 1] - vid[point])
    let error_pct = (slope / nominal_gain - 1) * 100
    echo "error_pct = $&error_pct"
    let point = point + 2
  end
else
  echo "gain_error: the sweep holds $&count points, expected 4"
end
.endc
.end
