.subckt cusp_transit inp inn outp outn vocm iref vdd vss
xbias iref vbn vdd vss cusp_bias
xfb inp inn sum_p sum_n outp outn vss cusp_fbnet
* the common-mode loop closes here, outside the drawn core
xcore sum_p sum_n outp outn vocm vcmfb vcmfb vbn vdd vss cusp_core
.ends cusp_transit
