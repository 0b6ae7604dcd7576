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
