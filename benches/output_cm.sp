output common mode less vocm over the input range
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

* every input common mode in one sweep, so only its first point is solved from scratch
* vd in units of the input range: -max, 0 and +max
dc vd -1 1 1 vcm 0.6 0.8 0.1
let error = 1000 * ((v(outp) + v(outn)) / 2 - v(vocm))
let count = length(error)
if count = 9
  let point = 0
  while point < 9
    let value = error[point]
    echo "error_mv = $&value"
    let point = point + 1
  end
else
  echo "output_cm: the sweep holds $&count points, expected 9"
end
.endc
.end
