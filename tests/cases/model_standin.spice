* ideal stand-ins for the model bench tests, never part of the ip:
* ota gain 3000 behind 40 kohm per side, so 2000 into rf, +1 mv input offset,
* 10 kohm of thermal noise in series with in_p;
* feedback network rin 20 kohm, rf 80.8 kohm on the p side and 79.2 kohm on the n side
.subckt cusp_core in_p in_n outp outn vocm vcmfb_out vcmfb_in vbn vdd vss
rn in_p a 10k
vos b in_n dc 1m
ecm cm vss vocm vss 1
ep dp cm a b 1500
en dn cm a b -1500
rop dp outp 40k
ron dn outn 40k
rcmfb vcmfb_out vss 1meg
.ends cusp_core
.subckt cusp_bias iref vbn vdd vss
rb iref vss 30k
rbn vbn vss 1meg
.ends cusp_bias
.subckt cusp_fbnet inp inn sum_p sum_n outp outn vss
rin_p inp sum_p 20k
rin_n inn sum_n 20k
rf_p sum_p outn 80.8k
rf_n sum_n outp 79.2k
.ends cusp_fbnet
