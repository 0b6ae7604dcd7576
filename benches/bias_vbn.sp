vbn of cusp_bias alone at 10 uA with pd low
.param iref_ua=10
vdd vdd 0 pwl(0 0 1u {vdd})
iref 0 iref pwl(0 0 1u {iref_ua * 1e-6})
.param pd=0
vpd pd 0 {pd * vdd}
xbias iref vbn pdb pd vdd 0 cusp_bias

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 10n 4u 0 50n
meas tran vbn_end find v(vbn) at=4u
let vbn_mv = vbn_end * 1000
echo "vbn_mv = $&vbn_mv"
.endc
.end
