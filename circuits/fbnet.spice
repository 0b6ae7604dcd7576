.subckt cusp_fbnet inp inn sum_p sum_n outp outn vss
* rin, one 20 kohm unit per side
xrin_p inp sum_p vss rppd w=2u l=153.6u
xrin_n inn sum_n vss rppd w=2u l=153.6u
* rf, four units in series, crossed for +4
xrf_p1 sum_p f_p1 vss rppd w=2u l=153.6u
xrf_p2 f_p1 f_p2 vss rppd w=2u l=153.6u
xrf_p3 f_p2 f_p3 vss rppd w=2u l=153.6u
xrf_p4 f_p3 outn vss rppd w=2u l=153.6u
xrf_n1 sum_n f_n1 vss rppd w=2u l=153.6u
xrf_n2 f_n1 f_n2 vss rppd w=2u l=153.6u
xrf_n3 f_n2 f_n3 vss rppd w=2u l=153.6u
xrf_n4 f_n3 outp vss rppd w=2u l=153.6u
* cf across rf
xcf_p sum_p outn cap_cmim w=16u l=16u
xcf_n sum_n outp cap_cmim w=16u l=16u
* end dummies
xrd1 vss vss vss rppd w=2u l=153.6u
xrd2 vss vss vss rppd w=2u l=153.6u
* wire loads
xw1 sum_p vss cparasitic c=20f
xw2 sum_n vss cparasitic c=20f
.ends cusp_fbnet
