.subckt cusp_pga_net inp inn in_p in_n outp outn sel2 sel4 sel8 vdd vss
* strings, crossed for a positive gain
xstr_p inp tp5 tp9 tp15 outn vss cusp_pga_string
xstr_n inn tn5 tn9 tn15 outp vss cusp_pga_string

* select inverters
xinv2 sel2 selb2 vdd vss cusp_pga_inv
xinv4 sel4 selb4 vdd vss cusp_pga_inv
xinv8 sel8 selb8 vdd vss cusp_pga_inv

* kelvin switches, carrying only the ota gate current
xk8_p tp5 in_p sel8 selb8 vdd vss cusp_pga_switch
xk8_n tn5 in_n sel8 selb8 vdd vss cusp_pga_switch
xk4_p tp9 in_p sel4 selb4 vdd vss cusp_pga_switch
xk4_n tn9 in_n sel4 selb4 vdd vss cusp_pga_switch
xk2_p tp15 in_p sel2 selb2 vdd vss cusp_pga_switch
xk2_n tn15 in_n sel2 selb2 vdd vss cusp_pga_switch

* feedback capacitors, one per gain
xcf2_p in_p outn sel2 selb2 vdd vss cusp_pga_cf2
xcf2_n in_n outp sel2 selb2 vdd vss cusp_pga_cf2
xcf4_p in_p outn sel4 selb4 vdd vss cusp_pga_cf4
xcf4_n in_n outp sel4 selb4 vdd vss cusp_pga_cf4
xcf8_p in_p outn sel8 selb8 vdd vss cusp_pga_cf8
xcf8_n in_n outp sel8 selb8 vdd vss cusp_pga_cf8

* gain 2 noise-gain shaping
* 20 kohm and 1.2 pF across the ota inputs lower gain 2's loop gain near its crossover,
* which falls from 10.9 to 7.6 MHz at fast_cold, next to gain 4's 7.3 MHz
* one switch on each side, so that the select line's coupling reaches both inputs alike
xsh_sw_p in_p sh_a sel2 selb2 vdd vss cusp_pga_switch
xsh_r sh_a sh_b vss rppd w=1u l=76.6u
xsh_c sh_b sh_c cap_cmim w=28u l=28u
xsh_sw_n sh_c in_n sel2 selb2 vdd vss cusp_pga_switch
* off, the tie shorts the network on itself, so that the switches' charge leaves it at once,
* and each end is held at its own input through a weak device (1 to 3 Mohm at tt, up to
* 100 Mohm at slow_cold), so that no node floats while both inputs see the same coupling;
* the resistance that this leaves across the inputs costs under 0.2 dB of loop gain
* the tie is a transmission gate, because at slow_cold its nmos sits below threshold with
* the inputs near 0.7 V, and charge left on the network by an overdrive then drained through
* the holds into in_p and in_n as a differential error for about 15 us
xsh_tie sh_a selb2 sh_c vss sg13_lv_nmos w=0.5u l=0.13u
* 1 um keeps it under 80 kohm at slow_cold over inputs of 0.6 to 0.78 V, so the network
* shares an overdrive's charge within about 0.1 us
xsh_tie_p sh_a sel2 sh_c vdd sg13_lv_pmos w=1u l=0.13u
* the holds stay nmos, since with the tie closed what drains through them is common mode
xsh_hold_p sh_a selb2 in_p vss sg13_lv_nmos w=0.15u l=20u
xsh_hold_n sh_c selb2 in_n vss sg13_lv_nmos w=0.15u l=20u

* end dummies, one string unit each
xrd1 vss vss vss rppd w=2u l=16.825u
xrd2 vss vss vss rppd w=2u l=16.825u

* wire loads until the block is drawn
* ota inputs: a bus past seven switches and the run to the core, about 300 um of 0.5 um metal2
* at 0.08 fF/um to substrate (magic extraction rules of the kit) plus its neighbours
xw1 in_p vss cparasitic c=30f
xw2 in_n vss cparasitic c=30f
* taps: about 40 um from the string to the switch beside it
xw3 tp9 vss cparasitic c=5f
xw4 tn9 vss cparasitic c=5f
xw5 tp5 vss cparasitic c=5f
xw6 tn5 vss cparasitic c=5f
xw7 tp15 vss cparasitic c=5f
xw8 tn15 vss cparasitic c=5f
.ends cusp_pga_net

* transmission gate for every switch of the network
* l=0.3u conducts best for its width at slow_cold, where the lv thresholds are still low,
* and 28 um holds 0.82 kohm at the worst tap voltage there. a kelvin switch then adds
* 3.7 nV/rtHz to the gain-4 tap's 16, and a cf switch is 4 % of gain 2's cf reactance
* at its crossover, so more width would only load the ota input
.subckt cusp_pga_switch a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=28u l=0.3u ng=4
xp a onb b vdd sg13_lv_pmos w=28u l=0.3u ng=4
.ends cusp_pga_switch

* static, so minimum size
.subckt cusp_pga_inv in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends cusp_pga_inv

* cf with its switch on the ota side, sized for phase margin at the fast corners against
* bandwidth at slow_hot (gain 4: 20 um gives 68 deg and 2.3 MHz, 22 um 69 deg and 1.9 MHz)
* the tie shorts an off cf to its output rather than to vss, because a vss tie left the off
* switch's nmos at vgs 0 with 0.57 V across it, which leaked 0.93 uA at fast_hot
.subckt cusp_pga_cf2 ota out on onb vdd vss
xsw ota mid on onb vdd vss cusp_pga_switch
xc mid out cap_cmim w=26u l=26u
* minimum size, it only holds the node
xtie mid onb out vss sg13_lv_nmos w=0.5u l=0.13u
.ends cusp_pga_cf2

.subckt cusp_pga_cf4 ota out on onb vdd vss
xsw ota mid on onb vdd vss cusp_pga_switch
xc mid out cap_cmim w=20u l=20u
xtie mid onb out vss sg13_lv_nmos w=0.5u l=0.13u
.ends cusp_pga_cf4

.subckt cusp_pga_cf8 ota out on onb vdd vss
xsw ota mid on onb vdd vss cusp_pga_switch
xc mid out cap_cmim w=14u l=14u
xtie mid onb out vss sg13_lv_nmos w=0.5u l=0.13u
.ends cusp_pga_cf8

* 45 units of 2.22 kohm, taps at 5, 9 and 15 units from the input pin
* every ratio is whole units, so heads and contacts cancel
.subckt cusp_pga_string in t5 t9 t15 out vss
xr1 in u1 vss rppd w=2u l=16.825u
xr2 u1 u2 vss rppd w=2u l=16.825u
xr3 u2 u3 vss rppd w=2u l=16.825u
xr4 u3 u4 vss rppd w=2u l=16.825u
xr5 u4 t5 vss rppd w=2u l=16.825u
xr6 t5 u6 vss rppd w=2u l=16.825u
xr7 u6 u7 vss rppd w=2u l=16.825u
xr8 u7 u8 vss rppd w=2u l=16.825u
xr9 u8 t9 vss rppd w=2u l=16.825u
xr10 t9 u10 vss rppd w=2u l=16.825u
xr11 u10 u11 vss rppd w=2u l=16.825u
xr12 u11 u12 vss rppd w=2u l=16.825u
xr13 u12 u13 vss rppd w=2u l=16.825u
xr14 u13 u14 vss rppd w=2u l=16.825u
xr15 u14 t15 vss rppd w=2u l=16.825u
xr16 t15 u16 vss rppd w=2u l=16.825u
xr17 u16 u17 vss rppd w=2u l=16.825u
xr18 u17 u18 vss rppd w=2u l=16.825u
xr19 u18 u19 vss rppd w=2u l=16.825u
xr20 u19 u20 vss rppd w=2u l=16.825u
xr21 u20 u21 vss rppd w=2u l=16.825u
xr22 u21 u22 vss rppd w=2u l=16.825u
xr23 u22 u23 vss rppd w=2u l=16.825u
xr24 u23 u24 vss rppd w=2u l=16.825u
xr25 u24 u25 vss rppd w=2u l=16.825u
xr26 u25 u26 vss rppd w=2u l=16.825u
xr27 u26 u27 vss rppd w=2u l=16.825u
xr28 u27 u28 vss rppd w=2u l=16.825u
xr29 u28 u29 vss rppd w=2u l=16.825u
xr30 u29 u30 vss rppd w=2u l=16.825u
xr31 u30 u31 vss rppd w=2u l=16.825u
xr32 u31 u32 vss rppd w=2u l=16.825u
xr33 u32 u33 vss rppd w=2u l=16.825u
xr34 u33 u34 vss rppd w=2u l=16.825u
xr35 u34 u35 vss rppd w=2u l=16.825u
xr36 u35 u36 vss rppd w=2u l=16.825u
xr37 u36 u37 vss rppd w=2u l=16.825u
xr38 u37 u38 vss rppd w=2u l=16.825u
xr39 u38 u39 vss rppd w=2u l=16.825u
xr40 u39 u40 vss rppd w=2u l=16.825u
xr41 u40 u41 vss rppd w=2u l=16.825u
xr42 u41 u42 vss rppd w=2u l=16.825u
xr43 u42 u43 vss rppd w=2u l=16.825u
xr44 u43 u44 vss rppd w=2u l=16.825u
xr45 u44 out vss rppd w=2u l=16.825u
.ends cusp_pga_string
