.subckt cusp_bias iref vbn pdb pd vdd vss
* nmos reference, 10 uA from the bench
* l=8u as the tails and sinks, so every mirror ratio is a width ratio
xmb1 iref vbn vss vss sg13_lv_nmos w=16u l=8u ng=4

* gate filter on vbn
* 20 kohm into the 1 pF here and about 2,100 um2 of l=8u mirror gates, near 16 pF in all,
* a pole near 0.5 MHz
xrf iref vbn vss rppd w=1u l=76u
xcf vbn vss cap_cmim w=26u l=26u

* power-down
* iref shunt, 10 uA at a few mV with pd at 1.08 V
xmsh iref pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* vbn clamp on the mirrors' side of the filter, so the sinks stop within tens of ns
xmcl vbn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* pdb for the core's pull-ups, three 0.15/0.13 um gates
xmip pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmin pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends cusp_bias
