saturation margin of every mos device over the input range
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
* vd in units of the input range: -max, 0 and +max
let point = 0
foreach vicm 0.6 0.8
  foreach vid -1 0 1
    alter vcm dc = $vicm
    alter vd dc = $vid
    op
    let point = point + 1
    set tag = "$&point"
    show n : vds vdss ids > headroom_$tag
    * the network's switches and inverters are never meant to be saturated, nor the bias's
    * power-down devices and inverter, whose on pmos carries its partner's leakage with no vds;
    * the rest of the bias is its diode, saturated by its own connection
    echo "switches xdut.xnet.* xdut.xbias.*" >> headroom_$tag
  end
end
.endc
.end
