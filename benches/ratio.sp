feedback ratio of one side of cusp_fbnet against 4
.include $ROOT/circuits/fbnet.spice

* nodes held at the amplifier's own operating voltages
vin_p inp 0 0.7
vin_n inn 0 0.7
vsum_p sum_p 0 0.68
vsum_n sum_n 0 0.68
vout_p outp 0 0.6
vout_n outn 0 0.6
xdut inp inn sum_p sum_n outp outn 0 cusp_fbnet

* the two sides draw their mismatch independently, so one side stands for either
.control
set num_threads=1
op

* rin from the current into inp, rf from the current out of the chain into outn
let rin = (v(inp) - v(sum_p)) / -i(vin_p)
let rf = (v(sum_p) - v(outn)) / i(vout_n)
let error_pct = 100 * (rf / rin / 4 - 1)
echo "error_pct = $&error_pct"
.endc
.end
