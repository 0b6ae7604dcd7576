# cusp-transit

cusp-transit is a fully differential sense amplifier with a closed-loop gain of 4 on IHP SG13G2. It sits between a differential current-sense network and the telemetry ADC of a power-management chip, runs from the 1.2 V core supply (1.08 V to 1.32 V, -40 C to 105 C) and is used without trim. The output common mode follows the vocm pin, nominally 0.6 V.

The amplifier is an inverting resistive-feedback stage around a fully differential two-stage Miller OTA. The OTA descends from the Laker and Sansen two-stage Miller OTA, migrated to sg13_lv devices by the channel-length resizing rules of Galup-Montoro, Schneider and Coitinho (doc/migration.rst). The nMOS input pair and the CMFB error pair use long channels (2 um and 1 um), whose low threshold leaves the tail 106 mV of saturation margin at 1.08 V, -40 C and 0.6 V common mode (`make headroom`, schematic at slow_cold). Part of each first-stage load is driven by the CMFB and part holds the first-stage common mode locally, and each Miller branch carries a nulling resistor.

```
                 +-------------- Rf || Cf --------------+
                 |                                      |
   inp --Rin--+--+ sum_p ---> in_p         outp -------------+----> outp
                                cusp_core               |    |
   inn --Rin--+--+ sum_n ---> in_n         outn --------+----------> outn
                 |          (cusp_ota + cusp_cmfb)           |
                 +-------------- Rf || Cf -------------------+
                              ^            ^        vcmfb_out --+
                             vbn          vocm                  | joined in cusp_transit.spice
                              |                    vcmfb_in  ---+
                          cusp_bias <-- iref (10 uA from the bench)
```

v(outp) - v(outn) = 4 (v(inp) - v(inn)), pin to pin. Rin is 20 kOhm per side, so the source impedance of the sense network does not enter the gain but loads it with 20 kOhm.

## Ports

| pin | direction | function |
|---|---|---|
| inp, inn | input | differential input, 0.6 V to 0.8 V common mode, +-100 mV differential |
| outp, outn | output | differential output, 2 pF per side |
| vocm | input | output common-mode reference, 0.6 V |
| iref | input | 10 uA bias current into the pin |
| vdd, vss | supply | 1.08 V to 1.32 V |

## Blocks

| block | file | contents |
|---|---|---|
| cusp_bias | circuits/bias.spice | nMOS diode for the bench current, with an RC filter on vbn |
| cusp_ota | circuits/ota.spice | nMOS input pair and tail, split pMOS loads, pMOS second stage with nMOS sinks, Cc and Rz per side |
| cusp_cmfb | circuits/cmfb.spice | rhigh sense resistors bypassed by cap_cmim, nMOS error pair with diode loads |
| cusp_fbnet | circuits/fbnet.spice | Rin of one rppd unit and Rf of four, Cf across Rf, end dummies |
| cusp_core | circuits/core.spice | cusp_ota and cusp_cmfb, with the CMFB output and the load gates on separate pins |
| cusp_transit | circuits/cusp_transit.spice | the whole amplifier |

Every block is transistors, rppd, rhigh and cap_cmim of the kit. Junction areas come from the kit's MOS subcircuit, which computes them from w and ng, and the kit's cparasitic stands for wire loads on the summing nodes, first-stage outputs, vcmfb and outputs.

## Results

The figures below are from the schematic (nothing is drawn yet), from one `signoff run signoff/cusp_transit.toml` over the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 105 C) and fast_cold (ff, 1.32 V, -40 C). Mismatch rows use 40 fixed-seed samples.

| row | limit | worst | where | status |
|---|---|---|---|---|
| closed-loop bandwidth | >= 1 MHz | 1.50 MHz | slow_hot | met, schematic |
| differential phase margin | >= 55 deg | 104 deg | slow_hot | met, schematic |
| common-mode phase margin | >= 45 deg | 89 deg | fast_cold | met, schematic |
| gain error, 40 samples | +-1.5 % | -1.05 % | slow_hot | met, schematic |
| offset, 3 sigma of 40 samples | <= 9 mV | 3.3 mV | slow_hot | met, schematic |
| output common-mode error | <= 25 mV | 15.6 mV | fast_cold | met, schematic |
| supply current | <= 200 uA | 143 uA | tt | met, schematic |
| function at tt (transient gain) | 3.94 to 4.06 | 3.975 | tt | met, schematic |
| function at every corner | 3.94 to 4.06 | 3.963 | slow_hot | met, schematic |
| start-up | <= 10 us | 1.45 us | slow_cold | met, schematic |
| model agreement | <= 0.3 % | none | | not built (pending) |
| noise 1 kHz to 1 MHz (stretch) | <= 60 uVrms | 40.4 uVrms | tt | met, schematic, .noise estimate |
| 0.1 % settling of 400 mV (stretch) | <= 1.5 us | 0.75 us | slow_hot | met, schematic |

Every row is held on the schematic, not yet on an extracted layout, so the specification's extracted rows are not signed off. What is not built yet (the Python model, the yield estimate, the layout and its checks, the datasheet) stands in signoff/pending, which every run prints.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. `signoff run signoff/cusp_transit.toml` runs every bench at every corner and holds each figure to the locked limits in signoff/cusp_transit.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The amplifier also needs ngspice with the OSDI models of the IHP SG13G2 kit under PDK_ROOT, python3 with numpy, and pytest for the tests.

## Use

```
make tt      # the whole amplifier at tt, every bench, its figures printed
make test    # unit tests, then signoff run on each configuration in signoff/
```

`make headroom` prints the saturation margins of the tail and input pair at every corner. `make devices`, `make first-pass` and `make rule-ota` remake the sg13_lv device table, the rule-sized OTA and its figures (doc/migration.rst).

## Documents

| document | contents |
|---|---|
| doc/design_review.rst | findings of the design review and of the first simulations, with their fixes and coverage |
| doc/migration.rst | the resizing from the 3 um design, the rule-sized first pass and the tuned design |
| doc/failures.rst | design failures met on the way, with cause and fix |
