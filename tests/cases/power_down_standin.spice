* ideal stand-in for the power-down bench test, never part of the ip
* every net that the bench reads sits at 0 V through 1 Mohm, the core's under its extracted names, and the test replaces a resistor
* by a source to move one. pd (above vdd/2) turns the differential output to zero with
* 100 ns and drops the output common mode by 80 mV; the supply draws 100 uA running and
* 0.25 uA in power-down. iref sees 300 ohm of shunt beside 30 kohm
.subckt cusp_transit inp inn outp outn vocm iref vdd vss sel2 sel4 sel8 pd
xbias iref vbn pdb pd vdd vss standin_bias
xcore vss standin_core
xnet vss standin_net
rvcmfb vcmfb vss 1meg
rin_p in_p vss 1meg
rin_n in_n vss 1meg
bx x vss v = v(pd) > v(vdd) / 2 ? 0 : (v(sel2) + 2 * v(sel4) + 4 * v(sel8)) / v(vdd) * 2 * (v(inp) - v(inn))
rx x y 1k
cy y vss 100p
bop outp vss v = v(vocm) - (v(pd) > v(vdd) / 2 ? 0.08 : 0) + v(y) / 2
bon outn vss v = v(vocm) - (v(pd) > v(vdd) / 2 ? 0.08 : 0) - v(y) / 2
bdd vdd vss i = v(pd) > v(vdd) / 2 ? 0.25u : 100u
.ends cusp_transit

.subckt standin_bias iref vbn pdb pd vdd vss
rrest iref vss 30k
rvbn vbn vss 1meg
bpdb pdb vss v = v(vdd) - v(pd)
rshunt iref vss 300
.ends standin_bias

.subckt standin_core vss
rn1 xota_n1 vss 1meg
rn2 xota_n2 vss 1meg
rcm1 xota_cm1 vss 1meg
rtail xota_tail vss 1meg
rpb xota_pb vss 1meg
rvcg xota_vcg vss 1meg
rycg xota_ycg vss 1meg
rx1 xota_x1 vss 1meg
rx2 xota_x2 vss 1meg
rscm xcmfb_scm vss 1meg
retail xcmfb_etail vss 1meg
rdref xcmfb_dref vss 1meg
.ends standin_core

.subckt standin_net vss
rtp5 tp5 vss 1meg
rtp9 tp9 vss 1meg
rtp15 tp15 vss 1meg
rtn5 tn5 vss 1meg
rtn9 tn9 vss 1meg
rtn15 tn15 vss 1meg
rsh_a sh_a vss 1meg
rsh_b sh_b vss 1meg
rsh_c sh_c vss 1meg
rselb2 selb2 vss 1meg
rselb4 selb4 vss 1meg
rselb8 selb8 vss 1meg
xcf2_p vss standin_cf
xcf2_n vss standin_cf
xcf4_p vss standin_cf
xcf4_n vss standin_cf
xcf8_p vss standin_cf
xcf8_n vss standin_cf
xstr_p vss standin_string
xstr_n vss standin_string
.ends standin_net

.subckt standin_cf vss
rmid mid vss 1meg
.ends standin_cf

.subckt standin_string vss
r1 u1 vss 1meg
r2 u2 vss 1meg
r3 u3 vss 1meg
r4 u4 vss 1meg
r6 u6 vss 1meg
r7 u7 vss 1meg
r8 u8 vss 1meg
r10 u10 vss 1meg
r11 u11 vss 1meg
r12 u12 vss 1meg
r13 u13 vss 1meg
r14 u14 vss 1meg
r16 u16 vss 1meg
r17 u17 vss 1meg
r18 u18 vss 1meg
r19 u19 vss 1meg
r20 u20 vss 1meg
r21 u21 vss 1meg
r22 u22 vss 1meg
r23 u23 vss 1meg
r24 u24 vss 1meg
r25 u25 vss 1meg
r26 u26 vss 1meg
r27 u27 vss 1meg
r28 u28 vss 1meg
r29 u29 vss 1meg
r30 u30 vss 1meg
r31 u31 vss 1meg
r32 u32 vss 1meg
r33 u33 vss 1meg
r34 u34 vss 1meg
r35 u35 vss 1meg
r36 u36 vss 1meg
r37 u37 vss 1meg
r38 u38 vss 1meg
r39 u39 vss 1meg
r40 u40 vss 1meg
r41 u41 vss 1meg
r42 u42 vss 1meg
r43 u43 vss 1meg
r44 u44 vss 1meg
.ends standin_string
