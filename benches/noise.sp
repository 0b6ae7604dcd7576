input-referred noise, 1 khz to 1 mhz
.param gain=4
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/cusp_transit.spice

vdd vdd 0 {vdd}
vcm cm 0 0.7
vd vd 0 dc 0 ac 1
esp sp cm vd 0 0.5
esn sn cm vd 0 -0.5
xdut inp inn outp outn vocm iref vdd 0 sel2 sel4 sel8 pd cusp_transit

* some mismatch samples land on vbn near -2e14 V without a starting point
* the outputs at vocm and the ota inputs near their common mode spare the first point gmin and source stepping
.nodeset v(xdut.vbn)=0.3 v(outp)=0.6 v(outn)=0.6 v(xdut.in_p)=0.68 v(xdut.in_n)=0.68

.control
set num_threads=1
* the totals come out in volts rms, not volts squared
noise v(outp,outn) vd dec 20 1k 1meg
setplot noise2
let vn_uvrms = inoise_total * 1e6
let out_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
echo "out_uvrms = $&out_uvrms"
* density for the datasheet plot
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
