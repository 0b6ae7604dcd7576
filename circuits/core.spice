.subckt cusp_core in_p in_n outp outn vocm vcmfb_out vcmfb_in vbn pdb vdd vss
xota in_p in_n outp outn vcmfb_in vbn pdb vdd vss cusp_ota
xcmfb outp outn vocm vcmfb_out vbn vdd vss cusp_cmfb
.ends cusp_core
