common-mode loop gain by double injection between vcmfb_out and vcmfb_in
.param gain=4
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/core.spice

vdd vdd 0 {vdd}
vcm cm 0 0.7
vsp sp cm 0
vsn sn cm 0
xbias iref vbn pdb pd vdd 0 cusp_bias
xnet inp inn sum_p sum_n outp outn sel2 sel4 sel8 vdd 0 cusp_pga_net
xcore sum_p sum_n outp outn vocm vcmfb_out vcmfb_in vbn pdb vdd 0 cusp_core

* some mismatch samples land on vbn near -2e14 V without a starting point
* the outputs at vocm and the ota inputs near their common mode spare the first point gmin and source stepping
.nodeset v(vbn)=0.3 v(outp)=0.6 v(outn)=0.6 v(sum_p)=0.68 v(sum_n)=0.68

* break between the error amplifier and the load gates
vinj vcmfb_in vcmfb_out dc 0 ac 1
iinj 0 vcmfb_out dc 0 ac 0

.control
set num_threads=1
ac dec 40 10 1g
let tv = -v(vcmfb_out) / v(vcmfb_in)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
let ti = -(1 + i(vinj)) / i(vinj)
let tv = ac1.tv
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tv_re tv_im ti_re ti_im
.endc
.end
