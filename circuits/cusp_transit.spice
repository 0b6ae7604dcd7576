.subckt cusp_transit inp inn outp outn vocm iref vdd vss sel2 sel4 sel8 pd
xbias iref vbn pdb pd vdd vss cusp_bias
xnet inp inn in_p in_n outp outn sel2 sel4 sel8 vdd vss cusp_pga_net
* the common-mode loop closes here, outside the drawn core
xcore in_p in_n outp outn vocm vcmfb vcmfb vbn pdb vdd vss cusp_core
.ends cusp_transit
