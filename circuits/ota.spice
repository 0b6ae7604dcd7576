.subckt cusp_ota in_p in_n outp outn vcmfb vbn pdb vdd vss
* input pair, 10 uA each
xm1 n1 in_p tail vss sg13_lv_nmos w=80u l=4u ng=16
xm2 n2 in_n tail vss sg13_lv_nmos w=80u l=4u ng=16

* tail, 2x the bias unit
xm5 tail vbn vss vss sg13_lv_nmos w=32u l=8u ng=8

* loads, 3 uA on the local common mode and 12 uA on vcmfb per side
* the local part holds the first-stage common mode, so the output common mode fed back
* through rf and the tail cannot form a positive loop
xm3a n1 cm1 vdd vdd sg13_lv_pmos w=43.2u l=1u ng=9
xm4a n2 cm1 vdd vdd sg13_lv_pmos w=43.2u l=1u ng=9

* the resistor bodies sit in an n-well on vdd, so cm1 follows the supply and the loads
* on cm1 pass no supply ripple to n1 and n2 above the local loop's bandwidth
xrc1 n1 cm1 vdd rhigh w=0.5u l=500u
xrc2 n2 cm1 vdd rhigh w=0.5u l=500u

* cross-coupled pair, 0.2 uA each
* below the latch threshold, since n1 and n2 now carry 15 uA of load each
xm3c n1 n2 vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1
xm4c n2 n1 vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1

* vcmfb loads, 1.2x the cmfb diode
xm3b n1 vcmfb vdd vdd sg13_lv_pmos w=115.2u l=1u ng=24
xm4b n2 vcmfb vdd vdd sg13_lv_pmos w=115.2u l=1u ng=24

* second stage, 50 uA per side
* 720 um keeps vsg low, so n1 sits high enough to leave the input pair 50 mV of
* saturation at the gain-8 tap (0.78 V) with 1.08 V and 105 C
xm6 outp n1 vdd vdd sg13_lv_pmos w=720u l=1u ng=150
xm8 outn n2 vdd vdd sg13_lv_pmos w=720u l=1u ng=150

* sinks, 5x the bias unit
* the bias diode sits near 0.36 V and the sinks near 0.6 V, so the cmfb absorbs the
* few percent of ratio error that the unequal vds leaves
xm7 outp vbn vss vss sg13_lv_nmos w=80u l=8u ng=20
xm9 outn vbn vss vss sg13_lv_nmos w=80u l=8u ng=20

* buffer gate bias, 2.5 uA
* vcg is two gate-source drops above vss, so x1 and x2 sit one sink vgs up
xmbn pb vbn vss vss sg13_lv_nmos w=4u l=8u ng=1
xmbp pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmbq vcg pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmda vcg vcg ycg vss sg13_lv_nmos w=2u l=1u ng=1
xmdb ycg ycg vss vss sg13_lv_nmos w=4u l=8u ng=1

* common-gate buffers, 5 uA each
xmg1 n1 vcg x1 vss sg13_lv_nmos w=16u l=1u ng=4
xmg2 n2 vcg x2 vss sg13_lv_nmos w=16u l=1u ng=4
xms1 x1 vbn vss vss sg13_lv_nmos w=8u l=8u ng=2
xms2 x2 vbn vss vss sg13_lv_nmos w=8u l=8u ng=2

* power-down pull-ups, on while pdb is low
* n1 and n2 at vdd hold the second-stage pmos off; 0.15/0.13 um leaks 0.7 nA off at
* fast_hot and adds about 0.2 fF, under 2 % of cc
xmpu1 n1 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xmpu2 n2 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
* pb at vdd turns xmbp and xmbq off, so vcg falls through its diodes and the buffers stop
xmpu3 pb pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* miller compensation through the buffers, 1 pF
* each capacitor ends on a low-impedance node held from vss, so supply ripple on n1 and n2
* no longer reaches the outputs through it, and no right-half-plane zero is left to null
xcc1 x1 outp cap_cmim w=26u l=26u
xcc2 x2 outn cap_cmim w=26u l=26u
.ends cusp_ota
