* sense source, 100 ohm per side
rsp sp inp 100
rsn sn inn 100

* bench references
iref 0 iref_s 10u
rref iref_s 0 10meg
viref iref_s iref 0
vvocm vocm_s 0 0.6
rvocm vocm_s vocm 10k

* adc load
cl1 outp 0 2p
cl2 outn 0 2p

* gain select, static, from the supply through the logic's drive resistance
esel2 sel2_s 0 vdd 0 {gain == 2}
esel4 sel4_s 0 vdd 0 {gain == 4}
esel8 sel8_s 0 vdd 0 {gain == 8}
rsel2 sel2_s sel2 1k
rsel4 sel4_s sel4 1k
rsel8 sel8_s sel8 1k

* power-down, from the supply through the logic's drive resistance
.param pd=0
epd pd_s 0 vdd 0 {pd}
rpd pd_s pd 1k

* differential input range, halved at gain 8 so that each output stays within 0.4 to 0.8 V
.param vidmax={gain > 4 ? 0.05 : 0.1}
.csparam nominal_gain={gain}
.csparam vidmax={vidmax}
