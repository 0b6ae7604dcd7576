hysteresis of the first stage with its load gates held, found by a coarse sweep and then a fine one
.param gain=4
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/cusp_transit.spice

vdd vdd 0 {vdd}
vcm cm 0 0.7
vsp sp cm 0
vsn sn cm 0
xdut inp inn outp outn vocm iref vdd 0 sel2 sel4 sel8 pd cusp_transit

* open-loop copy of the core with its own bias
* its inputs and load gates are set from the closed loop's operating point below
iref_open 0 iref_open 10u
rref_open iref_open 0 10meg
xbias_open iref_open vbn_open pdb_open pd vdd 0 cusp_bias
vcm_open cm_open 0 0.7
vid vid 0 0
ein_p in_p cm_open vid 0 0.5
ein_n in_n cm_open vid 0 -0.5
vhold hold 0 0.6
xopen in_p in_n open_p open_n vocm vcmfb_open hold vbn_open pdb_open vdd 0 cusp_core
cl_open_p open_p 0 2p
cl_open_n open_n 0 2p

* some mismatch samples land on vbn near -2e14 V without a starting point
* the closed loop's ports start near their levels, which spares most solves gmin stepping
.nodeset v(xdut.vbn)=0.3 v(vbn_open)=0.3 v(outp)=0.6 v(outn)=0.6 v(xdut.in_p)=0.68 v(xdut.in_n)=0.68

.control
set num_threads=1
foreach vicm 0.6 0.8
  alter vcm dc = $vicm

  * closed loop
  op
  let core_cm = (v(xdut.in_p) + v(xdut.in_n)) / 2
  let load_gate = v(xdut.vcmfb)
  alter vcm_open dc = $&core_cm
  alter vhold dc = $&load_gate

  * coarse legs of 100 uV over +-3 mV find each switching point within one step
  * each leg starts outside any latched band, so its first point has one solution
  dc vid -3m 3m 100u
  let vod = v(open_p) - v(open_n)
  meas dc coarse_up when vod=0 rise=1
  set coarse_up = "$&coarse_up"
  dc vid 3m -3m -100u
  let vod = v(open_p) - v(open_n)
  meas dc coarse_down when vod=0 fall=1
  let spread = abs($coarse_up - coarse_down)
  let sweep_from = ($coarse_up + coarse_down - spread) / 2 - 2e-4
  let sweep_to = ($coarse_up + coarse_down + spread) / 2 + 2e-4
  set sweep_from = "$&sweep_from"
  set sweep_to = "$&sweep_to"

  * fine legs of 10 uV, a tenth of the hysteresis allowed, from 0.2 mV outside the band
  dc vid $sweep_from $sweep_to 10u
  let vod = v(open_p) - v(open_n)
  meas dc vid_up when vod=0 rise=1
  set up_v = "$&vid_up"
  dc vid $sweep_to $sweep_from -10u
  let vod = v(open_p) - v(open_n)
  meas dc vid_down when vod=0 fall=1

  let hysteresis_mv = 1000 * ($up_v - vid_down)
  echo "hysteresis_mv = $&hysteresis_mv"
end
.endc
.end
