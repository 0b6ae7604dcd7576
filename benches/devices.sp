* sg13_lv nmos and pmos transfer sweeps for n and I_S

.param vds={vdd/2}

vgn gn 0 0
egp gp 0 gn 0 -1
vdn dn 0 {vds}
vdp dp 0 {-vds}
btemp temp_node 0 v=temper

* W = 10 L in fingers of 5 um or less, since the model strays on single fingers
* wider than about 10 um. The source current is read by its own ammeter to keep
* drain leakage out.
xn_l0u13 dn gn sn_l0u13 0 sg13_lv_nmos w=1.3u l=0.13u ng=1
vsn_l0u13 sn_l0u13 0 0
xn_l0u5 dn gn sn_l0u5 0 sg13_lv_nmos w=5u l=0.5u ng=1
vsn_l0u5 sn_l0u5 0 0
xn_l1u dn gn sn_l1u 0 sg13_lv_nmos w=10u l=1u ng=2
vsn_l1u sn_l1u 0 0
xn_l2u dn gn sn_l2u 0 sg13_lv_nmos w=20u l=2u ng=4
vsn_l2u sn_l2u 0 0
xn_l4u dn gn sn_l4u 0 sg13_lv_nmos w=40u l=4u ng=8
vsn_l4u sn_l4u 0 0
xn_l8u dn gn sn_l8u 0 sg13_lv_nmos w=80u l=8u ng=16
vsn_l8u sn_l8u 0 0

* pmos mirrored: source and bulk at 0, gate and drain negative
xp_l0u13 dp gp sp_l0u13 0 sg13_lv_pmos w=1.3u l=0.13u ng=1
vsp_l0u13 sp_l0u13 0 0
xp_l0u5 dp gp sp_l0u5 0 sg13_lv_pmos w=5u l=0.5u ng=1
vsp_l0u5 sp_l0u5 0 0
xp_l1u dp gp sp_l1u 0 sg13_lv_pmos w=10u l=1u ng=2
vsp_l1u sp_l1u 0 0
xp_l2u dp gp sp_l2u 0 sg13_lv_pmos w=20u l=2u ng=4
vsp_l2u sp_l2u 0 0
xp_l4u dp gp sp_l4u 0 sg13_lv_pmos w=40u l=4u ng=8
vsp_l4u sp_l4u 0 0
xp_l8u dp gp sp_l8u 0 sg13_lv_pmos w=80u l=8u ng=16
vsp_l8u sp_l8u 0 0

.control
set num_threads=1
set numdgt=9
dc vgn -0.6 1.2 0.005

let temp_c = v(temp_node)[0]
let vds_v = v(dn)[0]
let w_over_l = 10
print temp_c vds_v w_over_l

* one line per point and device, magnitudes in uA
let k = 0
let points = length(v(gn))
while k < points
  let vgs_v = v(gn)[k]
  print vgs_v
  foreach tag l0u13 l0u5 l1u l2u l4u l8u
    let id_ua_nmos_$tag = 1e6 * i(vsn_$tag)[k]
    let id_ua_pmos_$tag = -1e6 * i(vsp_$tag)[k]
    print id_ua_nmos_$tag id_ua_pmos_$tag
  end
  let k = k + 1
end
.endc

.end
