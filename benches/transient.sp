power-up, then a differential sine through the source impedance
.param gain=4
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/cusp_transit.spice

* sine of half the input range
vdd vdd 0 pwl(0 0 1u {vdd})
vcm cm 0 0.7
vsp sp cm sin(0 {vidmax / 4} 50k 20u)
vsn sn cm sin(0 {-vidmax / 4} 50k 20u)
xdut inp inn outp outn vocm iref vdd 0 sel2 sel4 sel8 pd cusp_transit

.options method=gear reltol=1e-4
.control
set num_threads=1
* steps of 100 ns at most, since 20 ns steps gave the same gain to 2 ppm and the same start-up to 3 ns
save inp inn outp outn vocm
tran 10n 80u 0 100n
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2
let vocm = v(vocm)
let nominal = 0 * vid + nominal_gain
set wr_singlescale
set wr_vecnames
wrdata tran.dat vid vod voc vocm nominal
.endc
.end
