closed-loop bandwidth of the differential gain
.param gain=4
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/cusp_transit.spice

vdd vdd 0 {vdd}
vcm cm 0 0.7
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
xdut inp inn outp outn vocm iref vdd 0 sel2 sel4 sel8 pd cusp_transit

* some mismatch samples land on vbn near -2e14 V without a starting point
* the outputs at vocm and the ota inputs near their common mode spare the first point gmin and source stepping
.nodeset v(xdut.vbn)=0.3 v(outp)=0.6 v(outn)=0.6 v(xdut.in_p)=0.68 v(xdut.in_n)=0.68

.control
set num_threads=1
ac dec 40 1k 100meg
let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac g_low find gain at=1k
let g_3db = g_low/sqrt(2)
meas ac f_3db when gain=g_3db fall=1
meas ac g_peak max gain
let bw_mhz = f_3db/1e6
let peaking_db = db(g_peak/g_low)
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
* curve for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata closed_loop.dat gain
.endc
.end
