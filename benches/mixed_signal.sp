whole amplifier with its gain-select logic, gains 2, 8 and 4 loaded in turn after reset
.param gain=4
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/cusp_transit.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vcm cm 0 0.7

* +-40 mV differential, turned over once in each gain window so the gain is read free of offset
vsp sp cm pwl(0 20m 16.675u 20m 16.685u -20m 20.525u -20m 20.535u 20m 24.375u 20m 24.385u -20m)
vsn sn cm pwl(0 -20m 16.675u -20m 16.685u 20m 20.525u 20m 20.535u -20m 24.375u -20m 24.385u 20m)

* the fixture's static select drive is left open, since the logic drives the select pins
xdut inp inn outp outn vocm iref vdd 0 pin_sel0 pin_sel1 pin_sel2 pd cusp_transit
xbuf0 pin_sel0 logic_sel0 vdd 0 sg13g2_buf_1
xbuf1 pin_sel1 logic_sel1 vdd 0 sg13g2_buf_1
xbuf2 pin_sel2 logic_sel2 vdd 0 sg13g2_buf_1

* logic stimulus, changing on falling clock edges
* reset released at 1.025 us, then gain codes 00, 10 and 01 each loaded for one cycle, 3.85 us apart
* each window holds valid, 0.5 us of plateau before the input turns over and 1.6 us after it
* a 0.2 us supply ramp moved the first window's settling by 15 ns at slow_hot, so the 1 us ramp stays
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vrst rst_n 0 pwl(0 0 1.025u 0 1.026u {vdd})
vcode1 code1 0 pwl(0 0 18.225u 0 18.226u {vdd} 22.075u {vdd} 22.076u 0)
vcode0 code0 0 pwl(0 {vdd} 14.375u {vdd} 14.376u 0 22.075u 0 22.076u {vdd})
vload load 0 pwl(0 0 14.425u 0 14.426u {vdd} 14.475u {vdd} 14.476u 0
+ 18.275u 0 18.276u {vdd} 18.325u {vdd} 18.326u 0
+ 22.125u 0 22.126u {vdd} 22.175u {vdd} 22.176u 0)

* rtl through icarus
* every bridge delay and edge is set here, since xspice defaults them all to 1 ns
ain [clk rst_n code1 code0 load] [clk_d rst_n_d code1_d code0_d load_d] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
alogic [clk_d rst_n_d code1_d code0_d load_d] [sel2_d sel1_d sel0_d valid_d error_d] gain_ctrl
.model gain_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cusp_gain_ctrl.vvp"] delay=0.2n
aout [sel2_d sel1_d sel0_d valid_d error_d] [logic_sel2 logic_sel1 logic_sel0 valid code_error] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=0.2n t_fall=0.2n

* some mismatch samples land on vbn near -2e14 V without a starting point
.nodeset v(xdut.vbn)=0.3

.options method=gear reltol=1e-4
.control
set num_threads=1
save inp inn outp outn vdd valid pin_sel0 pin_sel1 pin_sel2
tran 1n 26u 0 10n
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let supply = v(vdd)
let valid_line = v(valid)
let sel0 = v(pin_sel0)
let sel1 = v(pin_sel1)
let sel2 = v(pin_sel2)
set wr_singlescale
set wr_vecnames
wrdata mixed.dat vid vod supply valid_line sel0 sel1 sel2
.endc
.end
