.subckt cusp_bias iref vbn vdd vss
* nmos reference, 10 uA from the bench
* l=8u as the tails and sinks, so every mirror ratio is a width ratio
xmb1 iref vbn vss vss sg13_lv_nmos w=16u l=8u ng=4

* gate filter on vbn, pole near 8 MHz
xrf iref vbn vss rppd w=1u l=76u
xcf vbn vss cap_cmim w=26u l=26u
.ends cusp_bias
