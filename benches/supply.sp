supply current after power-up, reference excluded
.param gain=4
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/cusp_transit.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vcm cm 0 0.7
vsp sp cm 0
vsn sn cm 0
xdut inp inn outp outn vocm iref vdd 0 sel2 sel4 sel8 pd cusp_transit

.options method=gear reltol=1e-4
.control
set num_threads=1
* steps of 100 ns at most, since the figure is an average over a settled 5 us
tran 10n 20u 0 100n
meas tran idd avg i(vdd) from=15u to=20u
let idd_ua = abs(idd) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
