loop_known: two-pole loop of ideal transconductors, broken by double injection

* T = gm1 r1 gm2 (r2 || rl) / ((1 + s r1 c1) (1 + s (r2 || rl) (c2 + cl)))
.param gm1=1m r1=100k c1=160p gm2=1.5m r2=10k c2=0.6p rl=30k cl=0.4p

* first stage, inverting
G1 n1 0 ld 0 {gm1}
R1 n1 0 {r1}
C1 n1 0 {c1}

* second stage, the driver, with r2 || c2 out
G2 0 drv n1 0 {gm2}
R2 drv 0 {r2}
C2 drv 0 {c2}

* load on the loop input
Rl ld 0 {rl}
Cl ld 0 {cl}

* break: series source plus on the load side, shunt current into the driving side
Vinj ld drv dc 0 ac 1
Iinj 0 drv dc 0 ac 0

.control
set num_threads=1

* voltage injection
ac dec 50 1k 1g
let tv = -v(drv)/v(ld)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1k 1g
let ti = -(1 + i(vinj))/i(vinj)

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
