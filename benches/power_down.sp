power-down entry, current and wake-up of a running amplifier at full-scale input
.param gain=4
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/cusp_transit.spice

* input common mode 0.6 V on the fixture's amplifier
vdd vdd 0 {vdd}
vcm cm 0 0.6
vsp sp cm {vidmax / 2}
vsn sn cm {-vidmax / 2}
xdut inp inn outp outn vocm iref vdd 0 sel2 sel4 sel8 pd_step cusp_transit

* input common mode 0.8 V on a second amplifier, one deck being cheaper than a second run
* it has its own supply, reference and vocm, so neither reads the other's current or kick
vdd_hi vdd_hi 0 {vdd}
vcm_hi cm_hi 0 0.8
vsp_hi sp_hi cm_hi {vidmax / 2}
vsn_hi sn_hi cm_hi {-vidmax / 2}
rsp_hi sp_hi inp_hi 100
rsn_hi sn_hi inn_hi 100
iref_hi 0 iref_s_hi 10u
rref_hi iref_s_hi 0 10meg
viref_hi iref_s_hi iref_hi 0
vvocm_hi vocm_s_hi 0 0.6
rvocm_hi vocm_s_hi vocm_hi 10k
cl_p_hi outp_hi 0 2p
cl_n_hi outn_hi 0 2p
xhi inp_hi inn_hi outp_hi outn_hi vocm_hi iref_hi vdd_hi 0 sel2 sel4 sel8 pd_step cusp_transit

* pd high from 0.5 to 5.5 us through the logic's drive resistance; the fixture's static pd
* is left unconnected
vpd pd_step_s 0 pwl(0 0 0.5u 0 0.51u {vdd} 5.5u {vdd} 5.51u 0)
rpd_step pd_step_s pd_step 1k

.nodeset v(xdut.vbn)=0.3 v(outp)=0.7 v(outn)=0.5 v(xhi.vbn)=0.3 v(outp_hi)=0.7 v(outn_hi)=0.5

* nets in power-down
*   vbn           clamped to vss by xmcl on the mirrors' side of the filter
*   iref          the shunt xmsh takes the reference's 10 uA at a few mV
*   pdb           at vss from the bias's inverter
*   n1, n2        at vdd through xmpu1 and xmpu2, which hold xm6 and xm8 off
*   cm1           at vdd through xrc1 and xrc2 from n1 and n2
*   pb            at vdd through xmpu3, so xmbp and xmbq are off
*   vcg, ycg      fall through the diodes xmda and xmdb to a few mV
*   x1, x2        undriven between xmg and xms, both off, and moved through cc by the outputs
*   tail          xm5 is off, so the input pair lifts it to near its gates
*   vcmfb, dref   at vdd less a subthreshold vgs of the cmfb's own diodes
*   scm           at the output common mode through xrs1 and xrs2
*   etail         xme5 is off, so the error pair lifts it to near scm and vocm
*   outp, outn    through each 45-unit string to the opposite input pin, 0.55 to 0.8 V
*   string, taps, in_p, in_n, cf and shaping nodes  between the input pins and the outputs
*   selb2, selb4, selb8  static from the select inverters, which stay powered

* with the default abstol the extracted run stopped on a too small step as the supply
* current of the power-down passed through zero
.options method=gear reltol=1e-4 abstol=1e-10
.control
set num_threads=1
* a 20 ns step moved no figure by more than 0.1 mV or 20 ns from a 5 ns step, at half the cpu
tran 1n 13.5u 0 20n

* the two amplifiers, vicm 0.6 and 0.8 V
set amps = ( xdut xhi )
set outps = ( outp outp_hi )
set outns = ( outn outn_hi )
set supplies = ( vdd vdd_hi )
set irefs = ( iref iref_hi )
set irefsources = ( viref viref_hi )

* every net of the amplifier that the rail check reads
* the drawn core's inner nets carry its extraction's names (xota_n1 for xota.n1)
set inner = ( xcore.xota_n1 xcore.xota_n2 xcore.xota_cm1 xcore.xota_tail xcore.xota_pb )
set inner = ( $inner xcore.xota_vcg xcore.xota_ycg xcore.xota_x1 xcore.xota_x2 vcmfb )
set inner = ( $inner xcore.xcmfb_scm xcore.xcmfb_etail xcore.xcmfb_dref vbn pdb in_p in_n )
set inner = ( $inner xnet.tp5 xnet.tp9 xnet.tp15 xnet.tn5 xnet.tn9 xnet.tn15 )
set inner = ( $inner xnet.xcf2_p.mid xnet.xcf2_n.mid xnet.xcf4_p.mid xnet.xcf4_n.mid )
set inner = ( $inner xnet.xcf8_p.mid xnet.xcf8_n.mid xnet.sh_a xnet.sh_b xnet.sh_c )
set inner = ( $inner xnet.selb2 xnet.selb4 xnet.selb8 )
set units = ( 1 2 3 4 6 7 8 10 11 12 13 14 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 )
set units = ( $units 31 32 33 34 35 36 37 38 39 40 41 42 43 44 )

let from_rise = time ge 0.5u
let after_fall = time gt 5.5u

foreach k 1 2
  set amp = $amps[$k]
  set outp = $outps[$k]
  set outn = $outns[$k]
  set supply = $supplies[$k]
  set iref = $irefs[$k]
  set irefsource = $irefsources[$k]

  * running state before pd rises
  let vod = v($outp) - v($outn)
  let voc = (v($outp) + v($outn)) / 2
  meas tran vod_before avg vod from=0.2u to=0.5u
  meas tran vod_before_swing pp vod from=0.2u to=0.5u

  * entry
  meas tran voc_min min voc from=0.5u to=5.5u
  meas tran outp_min min v($outp) from=0.5u to=5.5u
  meas tran outn_min min v($outn) from=0.5u to=5.5u
  let out_min = outp_min
  if outn_min lt outp_min
    let out_min = outn_min
  end
  echo "voc_min_v = $&voc_min"
  echo "out_min_v = $&out_min"

  * every net against both rails, from pd rising to the end of the wake-up
  set nets = ( $outp $outn $iref )
  foreach node $inner
    set nets = ( $nets {$amp}.{$node} )
  end
  foreach unit $units
    set nets = ( $nets {$amp}.xnet.xstr_p.u{$unit} {$amp}.xnet.xstr_n.u{$unit} )
  end
  let lowest = 10
  let below_vdd = 10
  foreach net $nets
    let volts = v($net)
    let low = vecmin(volts + 10 * (1 - from_rise))
    let margin = vecmin(v($supply) - volts + 10 * (1 - from_rise))
    if low lt lowest
      let lowest = low
    end
    if margin lt below_vdd
      let below_vdd = margin
    end
  end
  let node_above_vss_mv = 1000 * lowest
  let node_below_vdd_mv = 1000 * below_vdd
  echo "node_above_vss_mv = $&node_above_vss_mv"
  echo "node_below_vdd_mv = $&node_below_vdd_mv"

  * power-down, read in the last 0.5 us before pd falls
  meas tran idd avg i($supply) from=5u to=5.5u
  meas tran iref_pin avg v($iref) from=5u to=5.5u
  meas tran iref_in avg i($irefsource) from=5u to=5.5u
  let idd_pd_ua = abs(idd) * 1e6
  let iref_pd_mv = 1000 * iref_pin
  let iref_pin_ua = 1e6 * iref_in
  echo "idd_pd_ua = $&idd_pd_ua"
  echo "iref_pd_mv = $&iref_pd_mv"
  echo "iref_pin_ua = $&iref_pin_ua"

  * wake-up, against the output before pd rose
  let error = (vod - vod_before) / abs(vod_before)
  let outside = (abs(error) gt 1e-3) * after_fall
  if vod_before_swing gt 1e-4 * abs(vod_before)
    echo "power_down: vod moves by $&vod_before_swing V before pd rises, no wake-up figure"
  else
    if outside[length(outside) - 1] gt 0
      echo "power_down: vod ends outside 0.1 % of $&vod_before V, no wake-up figure"
    else
      * the band's crossing between the last sample outside and the next
      let index = vector(length(time))
      let last = vecmax(outside * index)
      let before = abs(error[last])
      let after = abs(error[last + 1])
      let crossing = time[last] + (time[last + 1] - time[last]) * (before - 1e-3) / (before - after)
      let wake_up_us = 1e6 * (crossing - 5.5u)
      echo "wake_up_us = $&wake_up_us"
    end
  end
end
.endc
.end
