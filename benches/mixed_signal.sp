whole amplifier with its gain-select logic, power-down out of reset, then gains 2, 8 and 4 loaded in turn
.param gain=4
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/cusp_transit.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vcm cm 0 0.7

* +-40 mV differential, turned over once in each gain window so the gain is read free of offset
vsp sp cm pwl(0 20m 18.725u 20m 18.735u -20m 22.575u -20m 22.585u 20m 26.425u 20m 26.435u -20m)
vsn sn cm pwl(0 -20m 18.725u -20m 18.735u 20m 22.575u 20m 22.585u -20m 26.425u -20m 26.435u 20m)

* the fixture's static select and power-down drive is left open, since the logic drives those pins
xdut inp inn outp outn vocm iref vdd 0 pin_sel0 pin_sel1 pin_sel2 pin_pd cusp_transit
xbuf0 pin_sel0 logic_sel0 vdd 0 sg13g2_buf_1
xbuf1 pin_sel1 logic_sel1 vdd 0 sg13g2_buf_1
xbuf2 pin_sel2 logic_sel2 vdd 0 sg13g2_buf_1
xbufpd pin_pd logic_pd vdd 0 sg13g2_buf_1

* logic stimulus, changing on falling clock edges
* reset released at 1.025 us and enable raised 2 us later, so the power-down shares the start-up wait
* gain codes 00, 10 and 01 then each loaded for one cycle, 3.85 us apart
* each window holds valid, 0.5 us of plateau before the input turns over and 1.6 us after it
* a 0.2 us supply ramp moved the first window's settling by 15 ns at slow_hot, so the 1 us ramp stays
vrun run 0 pwl(0 0 0.5n 0 0.501n {vdd})
vrst rst_n 0 pwl(0 0 1.025u 0 1.026u {vdd})
venable enable 0 pwl(0 0 3.025u 0 3.026u {vdd})
vcode1 code1 0 pwl(0 0 20.275u 0 20.276u {vdd} 24.125u {vdd} 24.126u 0)
vcode0 code0 0 pwl(0 {vdd} 16.425u {vdd} 16.426u 0 24.125u 0 24.126u {vdd})
vload load 0 pwl(0 0 16.475u 0 16.476u {vdd} 16.525u {vdd} 16.526u 0
+ 20.325u 0 20.326u {vdd} 20.375u {vdd} 20.376u 0
+ 24.175u 0 24.176u {vdd} 24.225u {vdd} 24.226u 0)

* rtl through icarus
* every bridge delay and edge is set here, since xspice defaults them all to 1 ns
ain [run rst_n code1 code0 load enable] [run_d rst_n_d code1_d code0_d load_d enable_d] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
* The clock is a digital ring, rising at 50.51 ns and every 50 ns after it. An analog
* pulse source with 1 ns edges cost four times the CPU, since it held the analog steps
* to its edges through every wait.
aclock [run_d clk_d] clk_d clock_ring
.model clock_ring d_nand rise_delay=25n fall_delay=25n

* The logic's outputs follow each clock edge by 15 ns, more than the 10 ns step limit of
* the transient, so icarus never hands back an output in the past. That would cut the
* analog step short, and a failed retry then ends in a time reversal that icarus cannot undo.
alogic [clk_d rst_n_d code1_d code0_d load_d enable_d] [sel2_d sel1_d sel0_d valid_d error_d pd_d] gain_ctrl
.model gain_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cusp_gain_ctrl.vvp"] delay=15n
aout [sel2_d sel1_d sel0_d valid_d error_d pd_d] [logic_sel2 logic_sel1 logic_sel0 valid code_error logic_pd] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=0.2n t_fall=0.2n

* some mismatch samples land on vbn near -2e14 V without a starting point
.nodeset v(xdut.vbn)=0.3

.options method=gear reltol=1e-4
.control
set num_threads=1
save inp inn outp outn vdd valid pin_sel0 pin_sel1 pin_sel2 pin_pd enable
tran 1n 28.05u 0 10n
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let supply = v(vdd)
let valid_line = v(valid)
let sel0 = v(pin_sel0)
let sel1 = v(pin_sel1)
let sel2 = v(pin_sel2)
let pd_line = v(pin_pd)
let enable_line = v(enable)
set wr_singlescale
set wr_vecnames
wrdata mixed.dat vid vod supply valid_line sel0 sel1 sel2 pd_line enable_line
.endc
.end
