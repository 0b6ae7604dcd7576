differential loop gain by double injection at the summing nodes
.param gain=4
.param vicm=0.7
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/core.spice

vdd vdd 0 {vdd}
vcm cm 0 {vicm}
vsp sp cm 0
vsn sn cm 0
xbias iref vbn pdb pd vdd 0 cusp_bias
xnet inp inn sum_p sum_n outp outn sel2 sel4 sel8 vdd 0 cusp_pga_net
xcore in_p in_n outp outn vocm vcmfb vcmfb vbn pdb vdd 0 cusp_core

* some mismatch samples land on vbn near -2e14 V without a starting point
* the outputs at vocm and the ota inputs near their common mode spare the first point gmin and source stepping
.nodeset v(vbn)=0.3 v(outp)=0.6 v(outn)=0.6 v(in_p)=0.68 v(in_n)=0.68

* break between the feedback network and the ota inputs
vinj_p in_p sum_p dc 0 ac 1
iinj_p 0 sum_p dc 0 ac 0
vinj_n in_n sum_n dc 0 ac 1 180
iinj_n 0 sum_n dc 0 ac 0 180

.control
set num_threads=1
ac dec 40 10 1g
let tv = -(v(sum_p) - v(sum_n)) / (v(in_p) - v(in_n))
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @iinj_p[acmag] = 1
alter @iinj_n[acmag] = 1
ac dec 40 10 1g
let ti = -(2 + i(vinj_p) - i(vinj_n)) / (i(vinj_p) - i(vinj_n))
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
