loop_differential: two halves of the loop_known loop, coupled at the drivers, broken on both sides

* the differential half circuit sees r2 || rl || rx/2 at the driver
.param gm1=1m r1=100k c1=160p gm2=1.5m r2=10k c2=0.6p rl=30k cl=0.4p rx=20k

* p half
G1p n1p 0 ld_p 0 {gm1}
R1p n1p 0 {r1}
C1p n1p 0 {c1}
G2p 0 drv_p n1p 0 {gm2}
R2p drv_p 0 {r2}
C2p drv_p 0 {c2}
Rlp ld_p 0 {rl}
Clp ld_p 0 {cl}

* n half
G1n n1n 0 ld_n 0 {gm1}
R1n n1n 0 {r1}
C1n n1n 0 {c1}
G2n 0 drv_n n1n 0 {gm2}
R2n drv_n 0 {r2}
C2n drv_n 0 {c2}
Rln ld_n 0 {rl}
Cln ld_n 0 {cl}

* coupling seen by the differential mode alone
Rx drv_p drv_n {rx}

* break on both sides, the n pair in antiphase
Vinj_p ld_p drv_p dc 0 ac 1
Iinj_p 0 drv_p dc 0 ac 0
Vinj_n ld_n drv_n dc 0 ac 1 180
Iinj_n 0 drv_n dc 0 ac 0 180

.control
set num_threads=1

* voltage injection
ac dec 50 1k 1g
let tv = -(v(drv_p) - v(drv_n))/(v(ld_p) - v(ld_n))

* current injection
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @iinj_p[acmag] = 1
alter @iinj_n[acmag] = 1
ac dec 50 1k 1g
let ti = -(2 + i(vinj_p) - i(vinj_n))/(i(vinj_p) - i(vinj_n))

let tv = ac1.tv
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tv_re tv_im ti_re ti_im
.endc

.end
