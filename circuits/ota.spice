.subckt cusp_ota in_p in_n outp outn vcmfb vbn vdd vss
* input pair, 10 uA each; long channel keeps vgs low for the tail at 1.08 V
xm1 n1 in_p tail vss sg13_lv_nmos w=40u l=2u ng=8
xm2 n2 in_n tail vss sg13_lv_nmos w=40u l=2u ng=8
* tail, 2x the bias unit
xm5 tail vbn vss vss sg13_lv_nmos w=16u l=4u ng=4
* loads, 6 uA on the local common mode and 4 uA on vcmfb per side
* the local part holds the first-stage common mode, so the output common mode fed back
* through rf and the tail cannot form a positive loop; it is a 0.12x replica of xm6
xm3a n1 cm1 vdd vdd sg13_lv_pmos w=28.8u l=0.5u ng=6
xm4a n2 cm1 vdd vdd sg13_lv_pmos w=28.8u l=0.5u ng=6
xrc1 n1 cm1 vss rhigh w=0.5u l=340u
xrc2 n2 cm1 vss rhigh w=0.5u l=340u
xm3b n1 vcmfb vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xm4b n2 vcmfb vdd vdd sg13_lv_pmos w=4u l=2u ng=2
* second stage, 50 uA per side; wide pmos keeps vsg near 0.4 V
xm6 outp n1 vdd vdd sg13_lv_pmos w=240u l=0.5u ng=48
xm8 outn n2 vdd vdd sg13_lv_pmos w=240u l=0.5u ng=48
xm7 outp vbn vss vss sg13_lv_nmos w=40u l=4u ng=10
xm9 outn vbn vss vss sg13_lv_nmos w=40u l=4u ng=10
* miller compensation with nulling resistor
xrz1 n1 z1 vss rppd w=1u l=9.5u
xcc1 z1 outp cap_cmim w=40u l=40u
xrz2 n2 z2 vss rppd w=1u l=9.5u
xcc2 z2 outn cap_cmim w=40u l=40u
* wire loads
xw1 n1 vss cparasitic c=15f
xw2 n2 vss cparasitic c=15f
xw3 outp vss cparasitic c=30f
xw4 outn vss cparasitic c=30f
xw5 vcmfb vss cparasitic c=10f
.ends cusp_ota
