* parasitic capacitances of a small stand-in for the extracted core
.subckt cusp_core in_p in_n outp outn vocm vcmfb_out vcmfb_in vbn vdd vss
X0 outp xota_n1 vdd vdd sg13_lv_pmos w=22.5u l=1u
Xc1 xota_x1 outp cap_cmim w=26u l=26u
Cw0 in_p vss 4e-14
Cw1 in_n vss 4.05e-14
Cw2 in_n in_p 1e-15
Cw3 in_p vdd 2f
Cw4 in_n vdd 2e-15
Cw5 vdd xota_n1 1.2e-13
Cw6 vdd xota_n2 1.215e-13
Cw7 vss xota_n1 4e-15
Cw8 vss xota_n2 4e-15
Cw9 vbn xota_n1 1e-15
Cw10 vbn xota_n2 1e-15
Cw11 outp vdd 3.79e-14
Cw12 outn vdd 3.79e-14
Cw13 outp vss 1.66e-14
Cw14 outn vss 1.66e-14
Cw15 outp vbn 1.06e-14
Cw16 outn vbn 1.06e-14
Cw17 outp xota_n1 4e-14
Cw18 outn xota_n2 4e-14
Cw19 vss xota_x1 1.83e-14
Cw21 vdd xota_x1 2.4e-15
Cw23 vbn xota_x1 1.8e-15
Cw25 vcmfb_out vdd 2.77e-14
Cw26 vdd xcmfb_dref 2.75e-14
Cw27 vcmfb_out vss 1.6e-15
Cw28 vss xcmfb_dref 1.7e-15
Cw29 vss vss 1e-15
.ends cusp_core
