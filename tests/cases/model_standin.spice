* ideal stand-ins for the model bench tests, never part of the ip:
* ota gain 3000 behind 40 kohm per side, so 2000 into rf, +1 mv input offset,
* 10 kohm of thermal noise in series with in_p;
* feedback strings of 2.22 kohm units tapped at 5, 9 and 15, the units after the gain-4 tap
* 1 % high on the p side and 1 % low on the n side (rin 20 kohm, rf 80.8 and 79.2 kohm at gain 4),
* ideal 1 kohm kelvin switches
.subckt cusp_core in_p in_n outp outn vocm vcmfb_out vcmfb_in vbn pdb vdd vss
rn in_p a 10k
vos b in_n dc 1m
ecm cm vss vocm vss 1
ep dp cm a b 1500
en dn cm a b -1500
rop dp outp 40k
ron dn outn 40k
rcmfb vcmfb_out vss 1meg
.ends cusp_core
.subckt cusp_bias iref vbn pdb pd vdd vss
rb iref vss 30k
rbn vbn vss 1meg
.ends cusp_bias
.subckt cusp_pga_net inp inn in_p in_n outp outn sel2 sel4 sel8 vdd vss
rp1 inp tp5 {20e3*5/9}
rp2 tp5 tp9 {20e3*4/9}
rp3 tp9 tp15 {20e3*6/9*1.01}
rp4 tp15 outn {20e3*30/9*1.01}
rn1 inn tn5 {20e3*5/9}
rn2 tn5 tn9 {20e3*4/9}
rn3 tn9 tn15 {20e3*6/9*0.99}
rn4 tn15 outp {20e3*30/9*0.99}
bk8p tp5 in_p i=(v(sel8) > 0.6) * (v(tp5) - v(in_p)) / 1k
bk8n tn5 in_n i=(v(sel8) > 0.6) * (v(tn5) - v(in_n)) / 1k
bk4p tp9 in_p i=(v(sel4) > 0.6) * (v(tp9) - v(in_p)) / 1k
bk4n tn9 in_n i=(v(sel4) > 0.6) * (v(tn9) - v(in_n)) / 1k
bk2p tp15 in_p i=(v(sel2) > 0.6) * (v(tp15) - v(in_p)) / 1k
bk2n tn15 in_n i=(v(sel2) > 0.6) * (v(tn15) - v(in_n)) / 1k
.ends cusp_pga_net
