hysteresis of the first stage with its load gates held at the closed-loop value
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
ein_p in_p cm_open vid 0 0.5
ein_n in_n cm_open vid 0 -0.5
vhold hold 0 0.6
xopen in_p in_n open_p open_n vocm vcmfb_open hold vbn_open pdb_open vdd 0 cusp_core
cl_open_p open_p 0 2p
cl_open_n open_n 0 2p

* one sweep of step from 0 to 1200 takes vid from -3 mV up to +3 mV and back in 10 uV steps
* the down leg then starts from the up leg's last point, which saves it a solve from scratch
vstep step 0 0
bvid vid 0 v = 3m - abs(v(step) - 600) * 10u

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
  echo "core_cm_v = $&core_cm"
  echo "load_gate_v = $&load_gate"
  alter vcm_open dc = $&core_cm
  alter vhold dc = $&load_gate

  * each leg starts outside any latched band, so its first point has one solution
  dc vstep 0 1200 1
  let vod = v(open_p) - v(open_n)
  let input = v(vid)
  let switches = (vod[0] lt 0) * (vod[600] gt 0) * (vod[1200] lt 0)
  if switches = 0
    echo "hysteresis: the open core does not switch each way within +-3 mV at vicm $vicm"
  else
    * first zero crossing of each leg, interpolated between the points around it
    let up = 1
    while vod[up] le 0
      let up = up + 1
    end
    let down = 601
    while vod[down] ge 0
      let down = down + 1
    end
    let below = up - 1
    let vid_up = input[below] - vod[below] * (input[up] - input[below]) / (vod[up] - vod[below])
    let below = down - 1
    let vid_down = input[below] - vod[below] * (input[down] - input[below]) / (vod[down] - vod[below])
    let hysteresis_mv = 1000 * (vid_up - vid_down)
    echo "vid_up = $&vid_up"
    echo "vid_down = $&vid_down"
    echo "hysteresis_mv = $&hysteresis_mv"
  end
end
.endc
.end
