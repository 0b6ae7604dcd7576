gain error from a source of 1 kohm per side against the pin-to-pin gain
.param gain=4
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/cusp_transit.spice
.csparam nominal={gain}

vdd vdd 0 {vdd}
vcm cm 0 0.6

* full input range at vd = 1, half of it at gain 8
vd vd 0 0
esp source_p cm vd 0 {gain == 8 ? 0.025 : 0.05}
esn source_n cm vd 0 {gain == 8 ? -0.025 : -0.05}

* 900 ohm in series with the fixture's 100 ohm
rsource_p source_p sp 900
rsource_n source_n sn 900
xdut inp inn outp outn vocm iref vdd 0 sel2 sel4 sel8 pd cusp_transit

* some mismatch samples land on vbn near -2e14 V without a starting point
* the outputs at vocm and the ota inputs near their common mode spare the first point gmin and source stepping
.nodeset v(xdut.vbn)=0.3 v(outp)=0.6 v(outn)=0.6 v(xdut.in_p)=0.68 v(xdut.in_n)=0.68

.control
set num_threads=1
foreach vicm 0.6 0.8
  alter vcm dc = $vicm
  dc vd -1 1 2
  let vod = v(outp) - v(outn)
  let vsource = v(source_p) - v(source_n)
  let slope = (vod[1] - vod[0]) / (vsource[1] - vsource[0])
  let error_pct = (slope / nominal - 1) * 100
  echo "error_pct = $&error_pct"
end
.endc
.end
