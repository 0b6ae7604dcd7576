supply rejection at 1 mhz to the output common mode and to the differential output
.param gain=4
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/cusp_transit.spice

vdd vdd 0 dc {vdd} ac 0
vcm cm 0 0.7
vsp sp cm dc 0 ac 0
vsn sn cm dc 0 ac 0
xdut inp inn outp outn vocm iref vdd 0 sel2 sel4 sel8 pd cusp_transit

* some mismatch samples land on vbn near -2e14 V without a starting point
* the outputs at vocm and the ota inputs near their common mode spare the first point gmin and source stepping
.nodeset v(xdut.vbn)=0.3 v(outp)=0.6 v(outn)=0.6 v(xdut.in_p)=0.68 v(xdut.in_n)=0.68

.control
set num_threads=1
foreach vicm 0.6 0.8
  alter vcm dc = $vicm

  * differential gain at 1 mhz, pin to pin
  alter @vdd[acmag] = 0
  alter @vsp[acmag] = 0.5
  alter @vsn[acmag] = -0.5
  ac lin 1 1meg 1meg
  let gain_mag = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
  set gain_1mhz = "$&gain_mag"

  * supply ripple alone, 1 V at vdd
  alter @vdd[acmag] = 1
  alter @vsp[acmag] = 0
  alter @vsn[acmag] = 0
  ac lin 1 1meg 1meg
  let cm_mag = mag((v(outp) + v(outn)) / 2)
  let dm_mag = mag(v(outp) - v(outn))
  let cm_rejection_db = -20 * log10(cm_mag)
  let dm_rejection_db = 20 * log10($gain_1mhz / dm_mag)
  echo "cm_rejection_db = $&cm_rejection_db"
  echo "dm_rejection_db = $&dm_rejection_db"
  echo "gain_1mhz = $gain_1mhz"
end
.endc
.end
