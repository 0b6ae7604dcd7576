open-loop differential dc gain of the core into 2 pF and 100 kohm per side
.include $ROOT/circuits/bias.spice

vdd vdd 0 {vdd}
iref 0 iref 10u
.param pd=0
vpd pd 0 {pd * vdd}
xbias iref vbn pdb pd vdd 0 cusp_bias
vocm vocm 0 0.6
xdut in_p in_n outp outn vocm vcmfb vcmfb vbn pdb vdd 0 cusp_core

* ac drive through large capacitors
vac_p ac_p 0 dc 0.68 ac 0.5
vac_n ac_n 0 dc 0.68 ac -0.5
cin_p ac_p in_p 1
cin_n ac_n in_n 1

* dc bias as the amplifier sets it, open above a millihertz
* the input common mode then follows the outputs by one fifth only, so no all-off state holds
vin cm 0 0.7
rin_p cm in_p 20k
rin_n cm in_n 20k
lfb_p outn fb_p 1e6
rfb_p fb_p in_p 80k
lfb_n outp fb_n 1e6
rfb_n fb_n in_n 80k

* feedback network and adc load
vload load 0 0.7
rl_p outp load 100k
rl_n outn load 100k
cl_p outp 0 2p
cl_n outn 0 2p

* some mismatch samples land on vbn near -2e14 V without a starting point
.nodeset v(vbn)=0.3

.control
set num_threads=1
ac dec 10 1 1k
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=10
.endc
.end
