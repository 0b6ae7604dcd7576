settling of a 400 mv differential output step
.param gain=4
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/cusp_transit.spice

vdd vdd 0 {vdd}
vcm cm 0 0.7
vsp sp cm pwl(0 {-0.1 / gain} 0.2u {-0.1 / gain} 0.21u {0.1 / gain})
vsn sn cm pwl(0 {0.1 / gain} 0.2u {0.1 / gain} 0.21u {-0.1 / gain})
xdut inp inn outp outn vocm iref vdd 0 sel2 sel4 sel8 pd cusp_transit

.options method=gear reltol=1e-5
.control
set num_threads=1
* the step starts from the operating point, so 0.2 us before it is enough, and 2 us after it
* leave room to report up to 1.8 us of settling, beyond the 1.5 us limit
save outp outn
tran 1n 2.2u 0 3n
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vod
.endc
.end
