# cusp-transit

cusp-transit is a fully differential sense amplifier with a programmable closed-loop gain of 2, 4 or 8 on IHP SG13G2. It sits between a differential current-sense network and the telemetry ADC of a power-management chip, runs from the 1.2 V core supply (1.08 V to 1.32 V, -40 C to 105 C) and is used without trim. The output common mode follows the vocm pin, nominally 0.6 V. Gain 4 is the reset gain and the gain of every row of the specification.

The amplifier is an inverting resistive-feedback stage around a fully differential two-stage Miller OTA. The OTA descends from the Laker and Sansen two-stage Miller OTA, migrated to sg13_lv devices by the channel-length resizing rules of Galup-Montoro, Schneider and Coitinho (Migration). The nMOS input pair and the CMFB error pair use 4 um channels. Most of each first-stage load is driven by the CMFB and the rest holds the first-stage common mode locally, a small cross-coupled pMOS pair raises the first stage's gain, and each Miller capacitor is fed back through a common-gate nMOS buffer (indirect compensation), whose source is held from vss, so that supply ripple on the first-stage outputs does not reach the output common mode.

The gain is set by where each OTA input taps a fixed string of 45 identical rppd units, which runs from the input pin of its side to the opposite output. The tap's transmission gate carries only the OTA's gate current (a Kelvin switch), so its resistance does not enter the gain, which is the ratio of whole units after the tap to those before it. Each gain switches in its own Cf, and gain 2 also switches a series R and C between the OTA inputs that holds its loop crossover near gain 4's. The CMFB, the OTA and the bias are shared by the three gains. The gain-select logic cusp_gain_ctrl drives the select lines.

Between measurements the amplifier is switched off by the pin pd. In power-down the bias shunts the reference current to vss and clamps vbn, so every current source is off, and pull-ups hold the first-stage outputs at vdd, so the second stage is off too. The outputs then rest near the opposite input pin through the string. The logic raises pd in reset and while its input enable is low, and holds valid low until the amplifier has woken up.

```
        +------------------- 45 units, tapped at 5, 9, 15 --------------------+
        |                                                                      |
 inp ---+--5--+--4--+--6--+------------ 30 units ----------------------------- +--- outn
              |     |     |
              +-----+-----+-- Kelvin switch of the selected gain --> in_p  outp ---> outp
                                  (Cf per gain, in_p to outn)           cusp_core
              +-----+-----+-- Kelvin switch of the selected gain --> in_n  outn ---> outn
              |     |     |        (gain 2: R and C from in_p to in_n)
 inn ---+--5--+--4--+--6--+------------ 30 units ----------------------------- +--- outp
        |                                                                      |
        +----------------------------------------------------------------------+
                  cusp_pga_net             vbn, pdb    vocm    vcmfb_out, vcmfb_in
                       ^ sel2 sel4 sel8          |                joined in cusp_transit.spice
                       |                     cusp_bias <-- iref (10 uA)
                       |                         ^ pd
 clk, rst_n,  --> cusp_gain_ctrl --> sel[0] sel[1] sel[2], pd --> valid, code_error
 gain_code,
 gain_load, enable
```

v(outp) - v(outn) = G (v(inp) - v(inn)), pin to pin, with G the selected gain. The source impedance of the sense network does not enter the gain, but it is loaded by the input resistance of the selected tap.

## Ports

| pin | direction | function |
|---|---|---|
| inp, inn | input | differential input, 0.6 V to 0.8 V common mode, +-100 mV differential at gains 2 and 4, +-50 mV at gain 8 |
| outp, outn | output | differential output, 2 pF per side |
| vocm | input | output common-mode reference, 0.6 V |
| iref | input | 10 uA bias current into the pin |
| vdd, vss | supply | 1.08 V to 1.32 V |
| sel2, sel4, sel8 | input | select lines of gains 2, 4 and 8, high at vdd; one high at a time, two for one clock cycle during a change |
| pd | input | power-down, high at vdd; the iref pin still sinks the reference current in power-down |

The subcircuit cusp_transit takes its pins in the order inp inn outp outn vocm iref vdd vss sel2 sel4 sel8 pd.

cusp_gain_ctrl, the gain-select logic, is synthesisable SystemVerilog on the 1.2 V core supply (logic/cusp_gain_ctrl.sv), and its reference page is cusp_gain_ctrl (see Documents).

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | 20 MHz clock |
| rst_n | input | 1 | asynchronous reset, active low, selects gain 4; its release passes a two-flop synchroniser, so loads count from the third rising edge of clk after rst_n rises |
| gain_code | input | 2 | 00 gain 2, 01 gain 4, 10 gain 8, 11 reserved |
| gain_load | input | 1 | gain_code is taken at the next rising edge of clk |
| enable | input | 1 | from the chip's power controller, high to run the amplifier; it passes a two-flop synchroniser |
| sel | output | 3 | sel[0] to sel2 (gain 2), sel[1] to sel4 (gain 4), sel[2] to sel8 (gain 8) |
| valid | output | 1 | low while pd is high, for 256 cycles after pd falls (12.8 us) and for 32 cycles after each change of gain (1.6 us) |
| code_error | output | 1 | set by a load of the reserved code, which leaves the gain as it is; cleared by the next load of a valid code |
| pd | output | 1 | to the pd pin, high in reset and from the third rising edge of clk after enable falls until the third after it rises |

## Gains

| gain | select pin | tap, units from the input pin | units after the tap | input resistance per side (typ) | differential input | OTA input common mode |
|---|---|---|---|---|---|---|
| 2 | sel2 | 15 | 30 | 33.3 kOhm | +-100 mV | 0.600 V to 0.733 V |
| 4 | sel4 | 9 | 36 | 20.0 kOhm | +-100 mV | 0.600 V to 0.760 V |
| 8 | sel8 | 5 | 40 | 11.1 kOhm | +-50 mV | 0.600 V to 0.778 V |

Every ratio is a ratio of whole units of one drawn resistor, so heads and contacts cancel. Gain 8 takes half the input range of the other gains, which keeps each output within 0.4 V to 0.8 V. The datasheet gives the input resistance over the corners and the gain from a source resistance.

## Blocks

| block | file | contents |
|---|---|---|
| cusp_bias | circuits/bias.spice, layout/bias.py | nMOS diode for the bench current, with an RC filter on vbn, the power-down shunt, clamp and inverter; the drawn block |
| cusp_ota | circuits/ota.spice | nMOS input pair and tail, split pMOS loads with a cross-coupled pair, pMOS second stage with nMOS sinks, Cc per side fed back through a common-gate nMOS buffer, pMOS pull-ups on the first-stage outputs and the buffer bias for power-down |
| cusp_cmfb | circuits/cmfb.spice | rhigh sense resistors bypassed by cap_cmim, nMOS error pair with diode loads |
| cusp_pga_net | circuits/pga_net.spice | two strings of 45 rppd units (2/16.825 um, 2.22 kOhm), transmission-gate switches of 28/0.3 um per device at each tap, Cf of 1.01, 0.60 and 0.29 pF per gain with its switch and a tie to its output when off, gain 2's 20 kOhm and 1.2 pF shaping network switched on both sides and tied across by a transmission gate when off, the select inverters, end dummies |
| cusp_core | circuits/core.spice, layout/core.py | cusp_ota and cusp_cmfb, with the CMFB output and the load gates on separate pins; the drawn block |
| cusp_transit | circuits/cusp_transit.spice | the whole amplifier |
| cusp_gain_ctrl | logic/cusp_gain_ctrl.sv, logic/flow/ | gain-select logic and power-down control, 21 registers, taken through the kit's OpenROAD flow by logic/flow/run.py |

Every analog block is transistors, rppd, rhigh and cap_cmim of the kit. cusp_core and cusp_bias are drawn (layout/core.py, layout/bias.py) and every bench simulates their extracted netlists. cusp_pga_net is simulated from its schematic, where junction areas come from the kit's MOS subcircuit, which computes them from w and ng, and the kit's cparasitic stands for the wire loads of the OTA inputs (30 fF) and the taps (5 fF). The switches and inverters draw no static current, so the supply current does not change with the gain. The logic's current belongs to the digital supply of the chip.

## Layout

layout/core.py draws cusp_core from the kit's PCells with explicit coordinates, 86.6 um by 196.9 um. `make gds` writes build/gds/cusp_core.gds, and `make layout-png` writes doc/cusp_core_layout.png from it with layout/png.py.

The nMOS rows sit at the bottom and the pMOS rows above them in one n-well. Every row is centred on x = 0 with a 1 um ptap1 or ntap1 strip under it. Sources and drains are taken up to Metal2 tracks across the row, and Metal3 spines at fixed x join the tracks of each net. The two nets of every pair (outp and outn, n1 and n2, in_p and in_n, x1 and x2, vcmfb_out and dref) have spines at mirrored x, drawn over the same length, and alternate rows swap the order of their drain tracks. Metal4 carries the few crossings. The rhigh resistors stand on both sides, xrs1 and xrs2 beside the pairs under their sense capacitors and xrc1 and xrc2 over the n-well beside the narrow pMOS rows under the second stage. Every port is labelled on Metal2 in the top cell.

Every transistor is drawn with the schematic's finger width and finger count, since the kit's PSP model depends strongly on width and a mirror drawn with other fingers than its reference carries another current. The widths and counts were checked on each instance of the extracted netlist.

| group | fingers | arrangement |
|---|---|---|
| sinks xm7/xm9 | 20 of 4 um each, l = 8 um | five rows of eight, A B B A, B A B A, A A B B with outp on the left, B A B A, B A A B, gates contacted below |
| tails xm5/xme5 | 8 of 4 um each, l = 8 um | two rows, T E E T over E T T E |
| buffer sinks xms1/xms2 | 2 of 4 um each, l = 8 um | one finger of each per row, x1 x2 over x2 x1, between the xmg halves |
| buffers xmg1/xmg2 | 4 of 4 um each | two fingers of each per row, whose sides swap from row to row |
| error pair xme1/xme2 | 8 of 5 um each | two rows, A A B B over B B A A |
| input pair xm1/xm2 | 16 of 5 um each | four rows, A A B B, B B A A, B B A A, A A B B, in a ptap ring tied to vss by two Metal3 straps of its own |
| local loads xm3a/xm4a | 9 of 4.8 um each | one row with the drains alternating A B from A at the left end to B at the right, cm1 gates on top |
| cross-coupled pair xm3c/xm4c | 1 of 1.5 um each | one row, A B with the shared vdd source between them, each drain strapped to the gate contact of its own net |
| CMFB diodes xmd1/xmd2 | 20 of 4.8 um each | two rows, A B B A A B B A A B over its mirror |
| vcmfb loads xm3b/xm4b | 24 of 4.8 um each | two rows, B A A B three times over A B B A three times, gates contacted below |
| second stage xm6/xm8 | 150 of 4.8 um each | five rows of 60, A B B A seven times and A B, each row the mirror of the one below |
| buffer bias leg | one each, 4 um (xmbn and xmdb at l = 8 um), 2 um for xmda | xmbn, xmdb and xmda at the left end of the buffer rows, xmbp and xmbq at the left end of the local-load row |
| Miller capacitors xcc1/xcc2 | | over the second stage, mirrored, each top plate fed by a via stack from its x spine |
| sense capacitors xcs1/xcs2 | | over xrs1 and xrs2 |
| rhigh resistors | | xrc as sixteen 31.25 um segments with the cm1 ends inside, xrs as ten 35 um segments |

The dummy fingers have the width and length of the row they end, with gate, source and drain on vss in the nMOS rows and on vdd in the pMOS rows, or on the source of the input pair and the error pair (tail and etail). A row that ends on a drain, or whose source is a signal net (the local loads, the cross-coupled pair, xms and xmg), has its dummies in diffusions of their own 0.35 um beyond its ends. No dummy touches a signal net.

The second stage's ntap strips sit 0.15 um lower than the other rows', so the gate tracks above and below a row lie equally far from vdd. With five rows, n1 has its gate track below the row three times and n2 twice, and without that shift n1 carried 3.5 fF more to vdd than n2.

The cm1 track runs over the n-well from one resistor end to the other, between the local loads' vdd track and the vdd tie track of the next row. The power-down pull-ups xmpu1 and xmpu2 stand in the cross-coupled row, xmpu1 at x = -8 um over the n1 gate track and xmpu2 at +8 um under the n2 gate track, each the other turned half a turn about the row's centre as the row's own n1 and n2 tracks are. xmpu3 stands at the left end of the local-load row beside xmbp, its drain on the pb track. pdb runs on one Metal4 strap across the whole width of the block at the cross-coupled row, so that it crosses the spines of every pair alike, and is labelled on Metal4 at the left edge.

`python -m cusp_transit.pair_caps build/extracted/cusp_core.spice` compares the extracted wiring capacitance of each pair (total, and coupling to vdd, vss and vbn), and fails when a row differs by more than 2 % and 1 fF. Every row is within both.

| pair | total fF | to vdd fF | to vss fF | to vbn fF |
|---|---|---|---|---|
| in_p, in_n | 84.38, 84.51 | 0.09, 0.07 | 55.43, 55.45 | 0, 0 |
| n1, n2 | 327.53, 326.69 | 190.80, 190.21 | 5.06, 4.92 | 1.35, 1.25 |
| outp, outn | 239.81, 239.21 | 60.79, 60.89 | 53.86, 54.43 | 19.50, 19.50 |
| x1, x2 | 36.13, 36.39 | 3.03, 3.03 | 8.51, 8.56 | 0.95, 1.13 |
| vcmfb_out, dref | 66.23, 66.55 | 33.75, 33.72 | 1.86, 2.22 | 0, 0 |

cm1 has 0.11 fF to vss and 23.4 fF to vdd (28.1 fF in all, with 2.0 fF to n1 and 2.2 fF to n2). Each segment of xrc1 and xrc2 is extracted with its body on vdd and each segment of xrs1 and xrs2 with its body on vss. lvs does not compare that terminal, so the extracted netlist was read for it.

From the last `signoff run signoff/cusp_core.toml` (the fresh-clone CI run of commit 8f623d4): drc has no violation in the kit's deck, lvs matches 38 devices and 11 ports, the core's area (cusp_core.area_um2) is 17,050 um2 and its wiring capacitance 2,089 fF (2,081 fF before the pull-ups), the LEF holds 11 pins on a block of 86.6 by 196.98 um with no metal outside a PIN or OBS, and lvs catches the layout fault.

| corner | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| core open-loop gain, dB (at least 62) | 67.7 | 69.2 | 63.2 | 72.3 | 64.5 |

layout/bias.py draws cusp_bias in 938 um2 (cusp_bias.area_um2), 34.66 by 27.33 um in its LEF. The diode stands in two rows at the bottom, each a dummy, two 4 um fingers of xmb1 at l = 8 um and a dummy, with gate, source and drain of the dummies on vss and every source tied down to the row's ptap1. The filter resistor lies above the rows as four 19 um rppd segments in series, and the filter capacitor covers both with its bottom plate on vss. The power-down devices and the inverter stand at the right edge, which faces the core, on one pd gate line, with xmip in an n-well of its own beside its ntap1. Every pin (iref, vbn, pdb, pd, vdd, vss) is labelled on metal in the top cell, vbn, pdb, pd and vdd at the right edge and iref and vss at the bottom edge. Everything above the rows is drawn relative to the diode's finger width, so that the diode fault widens both views alike.

The bias row holds vbn of the drawn bias alone (benches/bias_vbn.sp, 10 uA into iref with pd low) between 260 and 420 mV at every corner. The table gives the extracted block in the CI run of commit 8f623d4. The schematic and the extracted block give the same figures. In the CI run of commit 8f623d4, `signoff run signoff/cusp_bias.toml` passes, with lvs matching 7 devices and 6 ports, 54.6 fF of wiring, 6 pins in the LEF on 34.66 by 27.33 um, and the diode fault caught by the vbn row.

| corner | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| vbn, mV (260 to 420) | 358.2 | 404.7 | 375.8 | 338.3 | 308.1 |

The specification's IHP note asks for a script of the project's own that measures LU.b (every N+ area within 20 um of a substrate tie) and the wide-metal spacing rules. The kit's KLayout DRC deck, which signoff's drc runs on cusp_core, holds them as rules of its own, read from the deck: LU.b (20 um) in its latch-up rules, M1.e (0.22 um beside a line wider than 0.3 um over a run above 1 um) and M1.f (0.6 um where width and run pass 10 um) in its Metal1 rules, and M2.e to M5.e (0.24 um beside a line wider than 0.39 um) and M2.f to M5.f (0.6 um) in its rules for Metal2 to Metal5. The 5 um TopMetal2 rule is TM2.bR, one of the deck's recommended rules, and cusp_core draws no TopMetal2. The project writes no check that the sign-off command makes, so no such script exists, and signoff's drc is the check that covers the rules.

## Results

The table below is generated by `python3 doc/figures.py` (`make figures`) from the last `signoff run` of the three configurations (`make signoff`), at the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, res, cap and hbt wcs), slow_hot (ss, 1.08 V, 105 C, wcs), fast_cold (ff, 1.32 V, -40 C, bcs) and fast_hot (ff, 1.32 V, 105 C, bcs). A row at several gains has one line for each. Each cell is the worst value at that corner, and a mismatch row holds all of its 40 fixed-seed samples. An empty cell is a corner that the row does not visit. The source extracted means that cusp_core and cusp_bias are their extracted layouts and cusp_pga_net is schematic (signoff's report names such mixed runs "schematic"), or, for bias_vbn, the extracted bias alone, schematic is a testbench of cusp_pga_net alone, model is the Python model fed by block runs at the same corner and gain, RTL is the logic's testbench in Icarus and routed is the logic's routed netlist in OpenSTA. The status is signoff's, and stretch rows gate nothing. The rows named in the specification carry its limits and judge gain 4, and the others are the project's own rows. The datasheet gives the same table with the meaning of each row.

<!-- results: generated by python3 doc/figures.py from the last signoff run; do not edit -->
| row | gain | limit | source | runs | tt | slow_cold | slow_hot | fast_cold | fast_hot | status |
|---|---|---|---|---|---|---|---|---|---|---|
| power_down_current_typical | 2 | <= 0.1 uA | extracted | nominal | 0.01643 |  |  |  |  | met |
| power_down_current_typical | 4 | <= 0.1 uA | extracted | nominal | 0.0164 |  |  |  |  | met |
| power_down_current_typical | 8 | <= 0.1 uA | extracted | nominal | 0.01627 |  |  |  |  | met |
| power_down_current | 2 | <= 5 uA | extracted | nominal | 0.01643 | 0.004637 | 0.146 | 0.005909 | 0.9121 | met |
| power_down_current | 4 | <= 5 uA | extracted | nominal | 0.0164 | 0.004495 | 0.1464 | 0.007054 | 0.9292 | met |
| power_down_current | 8 | <= 5 uA | extracted | nominal | 0.01627 | 0.004333 | 0.146 | 0.006859 | 0.9261 | met |
| power_down_entry_cm | 2 | >= 0.5 V | extracted | nominal | 0.5475 | 0.5604 | 0.5472 | 0.5533 | 0.5476 | met |
| power_down_entry_cm | 4 | >= 0.5 V | extracted | nominal | 0.545 | 0.5584 | 0.5443 | 0.5509 | 0.5448 | met |
| power_down_entry_cm | 8 | >= 0.5 V | extracted | nominal | 0.5415 | 0.5557 | 0.5404 | 0.5479 | 0.5414 | met |
| power_down_entry_output | 2 | >= 0.3 V | extracted | nominal | 0.4499 | 0.4621 | 0.4507 | 0.4554 | 0.4512 | met |
| power_down_entry_output | 4 | >= 0.3 V | extracted | nominal | 0.3494 | 0.3619 | 0.3509 | 0.3549 | 0.3517 | met |
| power_down_entry_output | 8 | >= 0.3 V | extracted | nominal | 0.3468 | 0.3598 | 0.3478 | 0.353 | 0.3491 | met |
| power_down_nodes_vss | 2 | >= -50 mV | extracted | nominal | -1.617 | -2.294 | -2.603 | -1.375 | -4.363 | met |
| power_down_nodes_vss | 4 | >= -50 mV | extracted | nominal | -0.6999 | -2.294 | -2.603 | -0.6169 | -4.331 | met |
| power_down_nodes_vss | 8 | >= -50 mV | extracted | nominal | -0.388 | -2.294 | -2.604 | -0.3092 | -3.675 | met |
| power_down_nodes_vdd | 2 | >= -50 mV | extracted | nominal | -5.486 | -10.48 | -3.185 | -7.739 | -2.543 | met |
| power_down_nodes_vdd | 4 | >= -50 mV | extracted | nominal | -5.267 | -10.64 | -3.164 | -7.677 | -2.523 | met |
| power_down_nodes_vdd | 8 | >= -50 mV | extracted | nominal | -5.552 | -10.53 | -3.151 | -7.528 | -2.535 | met |
| power_down_iref_pin | 2 | <= 50 mV | extracted | nominal | 3.259 | 3.869 | 4.719 | 2.598 | 3.412 | met |
| power_down_iref_pin | 4 | <= 50 mV | extracted | nominal | 3.259 | 3.869 | 4.719 | 2.598 | 3.412 | met |
| power_down_iref_pin | 8 | <= 50 mV | extracted | nominal | 3.259 | 3.869 | 4.719 | 2.598 | 3.412 | met |
| wake_up | 2 | <= 10 us | extracted | nominal | 0.8174 | 0.8765 | 0.9753 | 0.6887 | 0.826 | met |
| wake_up | 4 | <= 10 us | extracted | nominal | 0.6456 | 0.6222 | 0.8035 | 0.5249 | 0.5475 | met |
| wake_up | 8 | <= 10 us | extracted | nominal | 0.6706 | 0.7202 | 0.8998 | 0.574 | 0.6869 | met |
| mixed_signal_gain_error | 2, 8, 4 | +-1.5 % | extracted | nominal | -0.3928 | -0.3189 | -0.6286 | -0.2438 | -0.5982 | met |
| mixed_signal_valid_margin | 2, 8, 4 | >= 0 us | extracted | nominal | 1.196 | 1.128 | 1.012 | 1.3 | 1.187 | met |
| mixed_signal_pd_held | 2, 8, 4 | >= 0.9 | extracted | nominal | 1 | 1 | 1 | 1 | 1 | met |
| mixed_signal_wake_margin | 2, 8, 4 | >= 0 us | extracted | nominal | 12.21 | 12.12 | 12.03 | 12.34 | 12.28 | met |
| overload_recovery | 2 | <= 3 us | extracted | nominal | 0.5256 | 0.5718 | 0.6763 | 0.4004 | 0.5543 | met |
| overload_recovery | 4 | <= 3 us | extracted | nominal | 0.4808 | 0.7066 | 0.7251 | 0.3262 | 0.3327 | met |
| overload_recovery | 8 | <= 3 us | extracted | nominal | 0.6728 | 0.6686 | 0.892 | 0.498 | 0.5777 | met |
| supply_rejection_cm | 2 | >= 20 dB | extracted | nominal | 20.13 | 19.81 | 18.65 | 21.59 | 21.8 | stretch |
| supply_rejection_cm | 4 | >= 20 dB | extracted | nominal | 20.19 | 19.85 | 18.71 | 21.63 | 21.87 | stretch |
| supply_rejection_cm | 8 | >= 20 dB | extracted | nominal | 20.23 | 19.89 | 18.76 | 21.66 | 21.92 | stretch |
| supply_rejection_dm | 2 | >= 40 dB | extracted | nominal | 76.71 | 75.85 | 74.65 | 79.04 | 78.52 | met |
| supply_rejection_dm | 4 | >= 40 dB | extracted | nominal | 71.94 | 70.25 | 69.5 | 74.27 | 73.69 | met |
| supply_rejection_dm | 8 | >= 40 dB | extracted | nominal | 77.08 | 75.38 | 74.64 | 79.47 | 78.93 | met |
| first_stage_hysteresis | 2 | <= 0.1 mV | extracted | nominal | 1.544e-07 | 4.078e-07 | 1.115e-06 | -7.153e-07 | -4.241e-07 | met |
| first_stage_hysteresis | 4 | <= 0.1 mV | extracted | nominal | 6.676e-08 | 5.924e-07 | 3.468e-07 | 2.943e-05 | 8.311e-07 | met |
| first_stage_hysteresis | 8 | <= 0.1 mV | extracted | nominal | 2.491e-07 | -3.505e-07 | 1.334e-06 | 4.253e-07 | 8.317e-09 | met |
| source_gain_error | 4 | +-1.5 % | extracted | nominal | -5.028 | -4.61 | -4.7 | -5.475 | -5.57 | stretch |
| source_gain_error | 8 | +-1.5 % | extracted | nominal | -8.688 | -7.995 | -8.131 | -9.433 | -9.572 | stretch |
| logic_checks |  | >= 2000 | RTL | nominal | 1.437e+04 |  |  |  |  | met |
| logic_reset_pd |  | <= 0 | RTL | nominal | 0 |  |  |  |  | met |
| bandwidth_gains | 2 | >= 1 MHz | extracted | nominal | 2.485 | 1.994 | 1.922 | 3.252 | 3.025 | met |
| bandwidth_gains | 8 | >= 1 MHz | extracted | nominal | 2.737 | 2.682 | 1.934 | 3.973 | 2.678 | met |
| dm_phase_margin_gains | 2 | >= 55 deg | extracted | nominal | 80.32 | 86.77 | 83.92 | 75.62 | 70.96 | met |
| dm_phase_margin_gains | 8 | >= 55 deg | extracted | nominal | 83.49 | 86.47 | 87.63 | 77.84 | 80.8 | met |
| dm_phase_margin_vicm | 4 | >= 55 deg | extracted | nominal | 79.22 | 80.98 | 84.39 | 73.38 | 75.85 | met |
| cm_phase_margin_gains | 2 | >= 45 deg | extracted | nominal | 57.39 | 60.23 | 61.69 | 52.14 | 51.92 | met |
| cm_phase_margin_gains | 8 | >= 45 deg | extracted | nominal | 59.82 | 62.7 | 63.94 | 54.65 | 54.19 | met |
| gain_error_gains | 2 | +-1.5 % | extracted | 40 samples |  | -0.2366 | -0.3681 |  |  | met |
| gain_error_gains | 8 | +-1.5 % | extracted | 40 samples |  | -0.5251 | -0.8667 |  |  | met |
| offset_gains | 2 | +-9 mV | extracted | 3sigma of 40 | -2.27 to 2.18 | -2.25 to 2.16 | -2.35 to 2.25 |  |  | met |
| offset_gains | 8 | +-9 mV | extracted | 3sigma of 40 | -1.68 to 1.63 | -1.66 to 1.61 | -1.73 to 1.67 |  |  | met |
| output_cm_error_gains | 2 | +-25 mV | extracted | nominal | 3.495 | 3.324 | 3.911 | 3.159 | 3.849 | met |
| output_cm_error_gains | 8 | +-25 mV | extracted | nominal | 4.271 | 4.059 | 4.71 | 3.885 | 4.643 | met |
| function_gains | 2 | +-1.5 % | extracted | nominal | -0.1934 | -0.1873 | -0.3141 | -0.1184 | -0.262 | met |
| function_gains | 8 | +-1.5 % | extracted | nominal | -0.4363 | -0.3622 | -0.7104 | -0.2657 | -0.6443 | met |
| headroom_margin_gains | 2 | >= 50 mV | extracted | nominal | 132.2 | 99.23 | 89.61 | 171.5 | 85.87 | met |
| headroom_margin_gains | 8 | >= 50 mV | extracted | nominal | 132.2 | 97.85 | 87.79 | 171.5 | 83.87 | met |
| switch_on_resistance |  | <= 1 kOhm | schematic | nominal | 0.2876 | 0.8155 | 0.5301 | 0.1141 | 0.1372 | met |
| noise_gains | 2 | <= 60 uV | extracted | nominal | 56.54 | 50.79 | 71.24 | 44.87 | 64.15 | stretch |
| noise_gains | 8 | <= 60 uV | extracted | nominal | 33.84 | 29.46 | 42.31 | 26.97 | 39.71 | stretch |
| settling_gains | 2 | <= 1.5 us | extracted | nominal | 0.4833 | 0.3939 | 0.6216 | 0.3719 | 0.4225 | stretch |
| settling_gains | 8 | <= 1.5 us | extracted | nominal | 0.3781 | 0.3887 | 0.5609 | 0.2168 | 0.3912 | stretch |
| dm_phase_margin_gain2_budget | 2 | >= 60 deg | extracted | nominal |  |  |  | 75.62 | 70.96 | stretch |
| gain_error_gain8_budget | 8 | +-1.1 % | extracted | 40 samples |  | -0.5251 | -0.8667 |  |  | stretch |
| bandwidth_gain8_budget | 8 | >= 1.2 MHz | extracted | nominal | 2.737 | 2.682 | 1.934 | 3.973 | 2.678 | stretch |
| bandwidth | 4 | >= 1 MHz | extracted | nominal | 2.804 | 2.38 | 2.086 | 3.837 | 3.214 | met |
| dm_phase_margin | 4 | >= 55 deg | extracted | nominal | 79.75 | 81.19 | 84.66 | 74.06 | 76.35 | met |
| cm_phase_margin | 4 | >= 45 deg | extracted | nominal | 58.68 | 61.49 | 62.9 | 53.47 | 53.17 | met |
| gain_error | 4 | +-1.5 % | extracted | 40 samples |  | -0.3765 | -0.5777 |  |  | met |
| offset | 4 | +-9 mV | extracted | 3sigma of 40 | -1.91 to 1.84 | -1.88 to 1.81 | -1.96 to 1.88 |  |  | met |
| output_cm_error | 4 | +-25 mV | extracted | nominal | 4.003 | 3.781 | 4.427 | 3.637 | 4.391 | met |
| supply_current | 4 | <= 200 uA | extracted | nominal | 158.1 |  |  |  |  | met |
| function_typical | 4 | 3.94 to 4.06 V/V | extracted | nominal | 3.989 |  |  |  |  | met |
| function | 4 | 3.94 to 4.06 V/V | extracted | nominal | 3.989 | 3.99 | 3.982 | 3.993 | 3.985 | met |
| startup | 4 | <= 10 us | extracted | nominal | 1.166 | 1.159 | 1.26 | 0.9611 | 0.9228 | met |
| model_agreement | 4 | <= 0.3 % | model | nominal | 0.002809 | 0.001669 | 0.0276 | 0.002294 | 0.03907 | met |
| logic_bench |  | <= 0 | RTL | nominal | 0 |  |  |  |  | met |
| logic_reset |  | <= 0 | RTL | nominal | 0 |  |  |  |  | met |
| logic_setup_slack |  | >= 0 ns | routed | nominal | 38.05 |  |  |  |  | met |
| logic_hold_slack |  | >= 0 ns | routed | nominal | 0.2107 |  |  |  |  | met |
| logic_routing |  | <= 0 | routed | nominal | 0 |  |  |  |  | met |
| noise | 4 | <= 60 uV | extracted | nominal | 41.92 |  |  |  |  | stretch |
| settling | 4 | <= 1.5 us | extracted | nominal |  | 0.4639 | 0.5175 |  |  | stretch |
| gain_error_nominal | 4 | +-1.5 % | extracted | nominal | -0.2621 | -0.2126 | -0.4133 | -0.165 | -0.3935 | stretch |
| offset_nominal | 4 | +-9 mV | extracted | nominal | 2.219e-06 | 1.795e-05 | 1.182e-05 | 3.138e-06 | -2.133e-05 | stretch |
| supply_current_corners | 4 | <= 200 uA | extracted | nominal | 158.1 | 156.1 | 156.9 | 159.7 | 159.5 | stretch |
| supply_current_floor | 4 | >= 100 uA | extracted | nominal | 158.1 | 156.1 | 156.9 | 159.7 | 159.5 | met |
| noise_corners | 4 | <= 60 uV | extracted | nominal | 41.92 | 36.84 | 51.86 | 33.8 | 48.46 | stretch |
| settling_corners | 4 | <= 1.5 us | extracted | nominal | 0.3798 | 0.4639 | 0.5175 | 0.272 | 0.3027 | stretch |
| output_cm_samples | 4 | +-25 mV | extracted | 40 samples | 6.25 |  |  |  | 6.659 | stretch |
| headroom_margin | 4 | >= 50 mV | extracted | nominal | 132.2 | 97.7 | 89.61 | 171.5 | 83.56 | met |
| ota_offset_sigma_tt |  | <= 2.4 mV | extracted | sigma of 40 | 0.4862 |  |  |  |  | stretch |
| ota_offset_sigma_slow_cold |  | <= 2.4 mV | extracted | sigma of 40 |  | 0.4835 |  |  |  | stretch |
| ota_offset_sigma_slow_hot |  | <= 2.4 mV | extracted | sigma of 40 |  |  | 0.5014 |  |  | stretch |
| ratio_sigma_tt |  | <= 0.5 % | schematic | sigma of 40 | 0.1154 |  |  |  |  | stretch |
| ratio_sigma_slow_cold |  | <= 0.5 % | schematic | sigma of 40 |  | 0.1154 |  |  |  | stretch |
| ratio_sigma_slow_hot |  | <= 0.5 % | schematic | sigma of 40 |  |  | 0.1156 |  |  | stretch |
| model_gain_error | 4 | +-1.5 % | model | nominal | -0.2599 | -0.2113 | -0.4408 | -0.163 | -0.4324 | met |
| model_agreement_gains | 2 | <= 0.3 % | model | nominal | 0.0001275 | 0.0006784 | 0.03762 | 0.0009884 | 0.05929 | met |
| model_agreement_gains | 8 | <= 0.3 % | model | nominal | 0.002985 | 0.001983 | 0.02914 | 0.002281 | 0.04111 | met |
| model_gain_error_gains | 2 | +-1.5 % | model | nominal | -0.1636 | -0.1301 | -0.2995 | -0.1025 | -0.3112 | met |
| model_gain_error_gains | 8 | +-1.5 % | model | nominal | -0.4541 | -0.3723 | -0.7459 | -0.2852 | -0.7149 | met |
| core_open_loop_gain |  | >= 62 dB | extracted | nominal | 67.74 | 69.2 | 63.17 | 72.35 | 64.46 | met |
| bias_vbn |  | 260 to 420 mV | extracted | nominal | 358.2 | 404.7 | 375.8 | 338.3 | 308.1 | met |

- signoff run signoff/cusp_transit.toml (signoff 1.6c, inputs sha256 29e6918db826, PASS)
- signoff run signoff/cusp_core.toml (signoff 1.6c, inputs sha256 f2e107416562, PASS)
- signoff run signoff/cusp_bias.toml (signoff 1.6c, inputs sha256 3b90f3184d72, PASS)
- cusp_core area 17,050 um2, cusp_bias area 938 um2 (lvs of each drawn block)
<!-- end of results -->

Every binding row is met at gains 2, 4 and 8 at the five corners on the extracted second cut and the extracted bias, and the three configurations sign off (SIGNOFF PASS). The rejection from vdd to vod at 1 MHz (69.5 dB or more) and the first stage's hysteresis (under 10 nV at every corner and gain) now gate as own rows, and so does the recovery from a 300 mV overdrive. The stretch rows still missed are the output-CM supply rejection at 1 MHz (18.6 dB at slow_hot and 19.8 dB at slow_cold against 20 dB, up from 6.2 to 10.7 dB), noise at gain 2 at the hot corners (71.2 uVrms at slow_hot against 60 uVrms, set mostly by the string's own resistors) and the gain from a 1 kOhm source (a datasheet figure). Each stands in signoff/pending with its reason and, for the rejection, its recorded attempts.

The crossings that the specification's ranges allow (sf and fs at 1.08 V and both temperature ends, ff and tt at 1.08 V and 105 C, ss at 1.32 V and -40 C, and the passives against the transistors) are run at gains 2, 4 and 8 by `make crossings`, and every figure with its verdict is in the Crossings record (385 judged figures, extracted second cut and bias, after the power-down devices were added), each labelled as a row of the specification, an own row or a budget of the plan. Every row of the specification and every own row is met at every crossing and gain, and the gain-8 headroom at fs, 1.08 V, 105 C is now 63.0 mV. The plan's loop-gain budget is still missed at the hot crossings at 1.08 V: 41.9 to 45.2 dB against 45 dB at gain 8 (gain error down to -0.87 % against 0.75 %, ff, 1.08 V, 105 C) and 47.1 dB against 48 dB at gain 4 at ff and at ss with res bcs. That stands in signoff/pending with the four attempts recorded in Design failures. The worst figures of the record are a differential margin of 70.7 deg and a CM margin of 52.0 deg (both gain 2, ff, 1.08 V, 105 C), output CM error within 5.0 mV and a bandwidth of 2.0 MHz (gain 8, ss with res bcs, 1.08 V, 105 C).

The start-up row ends when voc is within 25 mV of v(vocm) and vod within 40 mV of zero (four times the 9 mV offset limit), and fails if either ends the 20 us window outside its band. The headroom row is the least Vds - Vdsat of every conducting MOS device at input common mode 0.6 and 0.8 V and vid of zero and both ends of the gain's range, with the network's switches and inverters and the bias left out, since the switches, the inverters and the bias's power-down devices are never meant to be saturated and the bias diode cannot leave saturation (it set 80.0 mV at ff, 1.08 V, 105 C before it was left out). The core open-loop gain row loads each output with 100 kOhm to a fixed 0.7 V and 2 pF. In the closed loop each output sees the string into the tap instead, so the gain that sets the gain error is about 10 % lower than that row's figure (signoff sim of the model bench at tt, extracted core).

The model's closed-loop gain agrees with the transistors' within 0.06 % at every corner and gain (rows model_agreement and model_agreement_gains, nominal runs), 0.002 % or better at the cold corners and tt. At 105 C the off switches of the other taps leak into the OTA inputs, which the model's network of one tap leaves out (0.059 % worst, gain 2, fast_hot). The yield estimate of `make yield` draws 500 samples on the model at slow_cold and slow_hot and gain 4 from the block sigma rows of the same run, and the Yield record holds its figures.

The whole amplifier with its logic (mixed_signal, RTL in d_cosim beside the extracted core and bias, select lines and pd through sg13g2_buf_1 at transistor level, a digital clock ring) starts in power-down, raises enable 2 us after the release of reset, then loads gains 2, 8 and 4 at every corner. pd stays within 0.003 % of vdd while enable is low, valid rises 12.0 us or more after the output has woken up to 0.1 % (0.46 to 0.77 us after pd falls), the gain in each window is within 0.63 % of its nominal (slow_hot), and valid rises 1.01 us or more after the output has settled to 0.1 % after each change (rows mixed_signal_pd_held, mixed_signal_wake_margin, mixed_signal_gain_error and mixed_signal_valid_margin, last `signoff run`). The logic's outputs follow each clock edge by 15 ns in this bench, longer than its 10 ns step limit, since an output handed back within a step stopped Icarus (Design failures).

Power-down is judged on one transient of two amplifiers (input common mode 0.6 and 0.8 V) at full-scale input, at every corner and gain (benches/power_down.sp on the extracted core and bias, last `signoff run`). 5 us after pd rises, vdd draws 0.016 uA at tt and 0.93 uA at most (fast_hot), against 0.1 and 5 uA, while the iref pin still sinks the reference's 10 uA at 4.7 mV or less, so the chip turns its reference off to reach the vdd figure. Entering power-down, the output common mode stays at 0.540 V or more and each output at 0.347 V or more, against 0.5 and 0.3 V, and no net of the amplifier goes beyond a rail by more than 10.6 mV. After 5 us of power-down the output is back within 0.1 % of its value in 0.98 us or less (slow_hot, gain 2) against 10 us.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. `signoff run signoff/cusp_transit.toml` runs every bench at every corner on the extracted core and bias and holds each figure to the locked limits in signoff/cusp_transit.limits.toml. The project's own rows are in signoff/cusp_transit.toml (the gain-4 amplifier, the model and the block sigmas), signoff/rows/gains.toml (gains 2 and 8), signoff/rows/logic.toml (the logic's bench and flow), signoff/rows/system.toml (the amplifier with its logic, and the overload, rejection, hysteresis and source benches) and signoff/rows/power_down.toml (power-down and wake-up), which it includes. `signoff run signoff/cusp_core.toml` holds the drawn core to drc, lvs and extraction and to its open-loop gain row, and plants the layout fault. `signoff run signoff/cusp_bias.toml` does the same for the drawn bias, with its vbn row and the diode fault. Both hold each block's LEF to its layout. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which `make signoff` prints first.

CI (.ci/run) installs what is missing, runs `make tt`, then `make test`. On a fresh clone of commit 8f623d4 with an empty HOME and CI=true, on 8 cores, it passed in 14.6 min and took 102.0 CPU-minutes as `time` printed them (user 99.8, sys 2.2), within the 120 CPU-minutes that a 2-core machine allows in CI's two hours. The power-down bench adds about 8 CPU-minutes (15 runs of about 32 s), and the mixed-signal bench's digital clock took its run at tt on the schematic from 20.4 to 7.2 CPU-seconds (41 s on the extracted blocks). Before power-down, CI took 105.7 CPU-minutes (commit ec5fc9c), and 163 CPU-minutes before the benches were shortened. The benches were made shorter, never by dropping a row, corner, gain or sample: the hysteresis bench sweeps once up and down in one DC analysis instead of two fine sweeps, the mixed-signal bench loads its gains 3.85 us apart instead of 4.6 us and saves only the nets it reads, the transient and settling benches use longer maximum steps and shorter spans where the figure did not move, and the benches start from node sets near their operating point.

The amplifier also needs ngspice with the OSDI models of the IHP SG13G2 kit under PDK_ROOT and its d_cosim code model with Icarus (ivlng), KLayout with the kit's PCells for the layout, Icarus Verilog for the logic's benches, Yosys with read_slang, OpenROAD and OpenSTA with the OpenROAD flow scripts in FLOW_HOME for the logic's flow, and python3 with venv. The Makefile installs numpy and pytest into a virtual environment under build/venv, which every make target and every post and command line of signoff uses, and matplotlib there for the datasheet's curves (`make plots`).

The Python model of gain error, offset and noise (cusp_transit/model.py) is run by the command bench `model` of signoff/cusp_transit.toml, which takes its parameters from block runs of cusp_core, cusp_pga_net and cusp_bias at its own corner and gain. The datasheet gives its equations.

## Use

```
make tt      # the whole amplifier at tt and gain 4, every bench, its figures printed
make test    # unit tests, make gds, the pair comparison, then signoff run on each configuration in signoff/
```

| target | what it does |
|---|---|
| `make gds` | draws cusp_core and cusp_bias into build/gds/ and writes their LEF abstracts into build/lef/ with Magic |
| `make pair-caps` | extracts the drawn core with `signoff extract` and compares the capacitance of each pair with cusp_transit/pair_caps.py; `make test` runs it |
| `make layout-png` | writes doc/cusp_core_layout.png from the GDS with layout/png.py |
| `make logic` | the logic's self-checking testbench and reset test in Icarus, with their counts |
| `make flow` | the logic through the OpenROAD flow at the slow and fast corners, then its slack and violations |
| `make hysteresis-samples` | sweeps the first stage's hysteresis over 40 mismatch samples at slow_cold (about 67 CPU-minutes) and writes the Hysteresis samples record |
| `make crossings` | runs the short benches at the eleven crossings and gains 2, 4 and 8, and writes the Crossings record |
| `make headroom` | prints the least saturation margin at each of the six input points at every corner |
| `make devices` | remakes the sg13_lv device tables migration/devices_CORNER.csv at every corner |
| `make first-pass`, `make rule-ota` | remake the rule-sized OTA and run it at every corner (Migration) |
| `make yield` | 500 samples on the model at slow_cold and slow_hot and gain 4 from the last `signoff run`, and writes the Yield record |
| `make plots` | runs the curve benches at tt and gains 2, 4 and 8 and writes the datasheet's PNGs with doc/plots.py |
| `make figures` | writes the results table of this README and doc/figures.rst from the last `signoff run` with doc/figures.py |

## Documents

| document | file | contents |
|---|---|---|
| Datasheet | doc/datasheet.rst | ports, gains, operating conditions, every figure at every corner and gain with its source, curves, the model, the yield estimate and area |
| Figures | doc/figures.rst | the datasheet's table of figures, generated by doc/figures.py |
| cusp_gain_ctrl | logic/README.rst | the logic's ports, behaviour, registers, testbench and flow |
| Yield | runs/yield.md | the yield estimate on the model, generated by cusp_transit/yields.py |
| Curves | doc/closed_loop.png, doc/dm_loop.png, doc/cm_loop.png, doc/step.png, doc/noise.png | the datasheet's curves, generated by doc/plots.py |
| Design review | doc/design_review.rst | findings of the design reviews and of the first simulations, with their fixes and coverage |
| Migration | doc/migration.rst | the resizing from the 3 um design, the device tables, the rule-sized first pass and the tuned design |
| Design failures | doc/failures.rst | design failures met on the way, with cause and the fix made then |
| Hysteresis samples | runs/hysteresis_samples.md | the first stage's hysteresis over 40 samples at slow_cold, generated by `make hysteresis-samples` |
| Crossings | runs/crossings.md | every figure of the crossing runs at every gain, generated by crossings/record.py |
| Layout | doc/cusp_core_layout.png | the drawn core, generated by layout/png.py |
