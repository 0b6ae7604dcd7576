saturation margins of the tail at 0.6 v and of the input pair at 0.8 v input common mode
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/cusp_transit.spice

vdd vdd 0 {vdd}
vcm cm 0 0.6
vsp sp cm 0
vsn sn cm 0
xdut inp inn outp outn vocm iref vdd 0 cusp_transit

.control
set num_threads=1
op
let tail_vds = v(xdut.xcore.xota.tail)
let tail_vdsat = @n.xdut.xcore.xota.xm5.nsg13_lv_nmos[vdss]
let tail_margin_mv = 1000 * (tail_vds - tail_vdsat)
echo "tail_vds = $&tail_vds"
echo "tail_vdsat = $&tail_vdsat"
echo "tail_margin_mv = $&tail_margin_mv"

alter vcm dc = 0.8
op
let pair_vds = v(xdut.xcore.xota.n1) - v(xdut.xcore.xota.tail)
let pair_vdsat = @n.xdut.xcore.xota.xm1.nsg13_lv_nmos[vdss]
let pair_margin_mv = 1000 * (pair_vds - pair_vdsat)
echo "pair_vds = $&pair_vds"
echo "pair_vdsat = $&pair_vdsat"
echo "pair_margin_mv = $&pair_margin_mv"
.endc
.end
