cusp-transit datasheet
======================

cusp-transit is a fully differential sense amplifier with a programmable
closed-loop gain of 2, 4 or 8 for the telemetry path of a power-management
chip on IHP SG13G2. It sits between a differential current-sense network and
the telemetry ADC, runs from the 1.2 V core supply and is used without trim.
The output common mode follows the vocm pin. Gain 4 is the reset gain.

The amplifier is an inverting resistive-feedback stage around a fully
differential two-stage Miller OTA with an nMOS input pair, each Miller
capacitor fed back through a common-gate buffer, and a CMFB that senses the
outputs through resistors and drives most of each first-stage load. The OTA and its CMFB form the drawn
block cusp_core. The feedback network cusp_pga_net is a string of 45 rppd units
per side whose taps reach the OTA inputs through transmission-gate Kelvin
switches, with one switched Cf per gain and a switched shaping network for
gain 2. The bias cusp_bias, with its power-down devices, is drawn as well,
and cusp_pga_net is not drawn yet. The gain-select logic cusp_gain_ctrl drives
the select lines and the power-down.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - pin
     - direction
     - function
   * - inp, inn
     - input
     - differential input, each into its string
   * - outp, outn
     - output
     - differential output, v(outp) - v(outn) = G (v(inp) - v(inn)) at the
       selected gain G
   * - vocm
     - input
     - output common-mode reference
   * - iref
     - input
     - bias current into the pin, sunk by the bias diode, and in power-down
       by a shunt to vss
   * - vdd, vss
     - supply
     - core supply and ground
   * - sel2, sel4, sel8
     - input
     - select lines of gains 2, 4 and 8, driven by sel[0], sel[1] and
       sel[2] of cusp_gain_ctrl
   * - pd
     - input
     - power-down, high at vdd, driven by pd of cusp_gain_ctrl

Gains
-----

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 20 20 20

   * - gain
     - select
     - tap (units before / after)
     - input resistance per side, typ
     - differential input
     - gain from the source, per 100 Ohm per side
   * - 2
     - sel2
     - 15 / 30
     - 33.3 kOhm
     - +-100 mV
     - about -0.3 %
   * - 4
     - sel4
     - 9 / 36
     - 20.0 kOhm
     - +-100 mV
     - about -0.5 %
   * - 8
     - sel8
     - 5 / 40
     - 11.1 kOhm
     - +-50 mV
     - about -0.9 %

The gain is defined pin to pin. A source resistance Rs per side divides the
signal by Rin / (Rin + Rs), where Rin is the input resistance of the selected
tap, so the gain from the source is G Rin / (Rin + Rs). The input resistance
follows the sheet resistance of rppd (235 to 285 Ohm per square, 170 ppm/K).

Input resistance per side in kOhm, from the model bench of the last ``signoff run``
(cusp_pga_net schematic at the selected tap):

.. list-table::
   :header-rows: 1

   * - gain
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - 2
     - 33.14
     - 36.09
     - 36.92
     - 29.63
     - 30.30
   * - 4
     - 19.88
     - 21.65
     - 22.15
     - 17.78
     - 18.18
   * - 8
     - 11.05
     - 12.03
     - 12.31
     - 9.88
     - 10.10

The gain error from the source stays within 0.1 % for a source of at most
0.1 % of the least input resistance, about 10 Ohm per side at gain 8, 18 Ohm at
gain 4 and 30 Ohm at gain 2. A source of 1 kOhm per side costs -4.6 to -5.6 %
at gain 4 and -8.0 to -9.6 % at gain 8 (stretch row source_gain_error, table
below).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - parameter
     - min
     - typ
     - max
   * - supply vdd (V)
     - 1.08
     - 1.2
     - 1.32
   * - temperature (C)
     - -40
     - 27
     - 105
   * - input common mode (V)
     - 0.6
     - 0.7
     - 0.8
   * - differential input at gains 2 and 4 (mV)
     - -100
     -
     - 100
   * - differential input at gain 8 (mV)
     - -50
     -
     - 50
   * - vocm (V)
     -
     - 0.6
     -
   * - iref (uA)
     -
     - 10
     -
   * - load per output (pF)
     -
     - 2
     -

The testbenches drive the inputs through 100 Ohm per side, vocm through
10 kOhm, and iref from a 10 uA source. The mixed-signal bench drives the
select lines and pd from the logic through the kit's sg13g2_buf_1 at
transistor level, the others from a static source through 1 kOhm, with pd low
except in the power-down bench.

Operating modes
---------------

The pin pd switches the amplifier between its active mode and power-down.
cusp_gain_ctrl drives pd, high during reset and while its input enable is low,
and holds valid low while pd is high and for 256 clock cycles (12.8 us at
20 MHz) after pd falls.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - figure
     - active (pd low)
     - power-down (pd high)
     - conditions
   * - vdd current, tt
     - 158.1 uA
     - 0.016 uA
     - 5 us after pd rises, gains 2, 4 and 8
   * - vdd current, worst corner
     - 159.7 uA (fast_cold)
     - 0.93 uA (fast_hot)
     - as above
   * - iref pin
     - 10 uA into the bias diode at 0.31 to 0.40 V (row bias_vbn)
     - 10 uA into the shunt at 2.6 to 4.7 mV
     - 10 uA from the reference
   * - outputs
     - vocm plus the differential output
     - held through each string near the opposite input pin
     - 

The vdd figures in power-down exclude the iref pin, which still sinks the
whole reference current through the shunt, about 600 times the vdd current at
tt. To reach the vdd figure, the chip turns its reference off while the
amplifier is powered down. In power-down the bias clamps vbn to vss, which
turns off the tails and sinks, and pull-ups hold the first-stage outputs at
vdd, which turns off the second stage. The outputs are then held only through
the feedback strings.

Entering power-down from full-scale input, the output common mode stays at
0.540 V or more and each output at 0.347 V or more, and no net of the
amplifier goes beyond a rail by more than 11 mV (rows power_down_entry_cm,
power_down_entry_output, power_down_nodes_vss and power_down_nodes_vdd, every
corner, gains 2, 4 and 8, vicm 0.6 and 0.8 V).

Wake-up is the time from the fall of pd to the differential output's return
within 0.1 % of its value before power-down, after 5 us of power-down with
the reference running. It is 0.98 us or less (slow_hot, gain 2) against a
limit of 10 us (row wake_up). vbn recharges through the bias's filter, whose
pole is near 0.5 MHz, and the common-mode loop starts from a first stage held
at vdd. The logic's 256-cycle wait leaves 12.0 us or more between the output's
settling and the rise of valid (row mixed_signal_wake_margin, whole amplifier
with its logic, enable raised 2 us after the release of reset).

The figures come from the CI run of commit 8f623d4 (benches/power_down.sp and
benches/mixed_signal.sp, with cusp_core and cusp_bias extracted and
cusp_pga_net schematic).

Figures
-------

Every figure below comes from the last ``signoff run`` of the two sign-off
configurations (``make signoff``), at the five locked corners:

.. list-table::
   :header-rows: 1
   :widths: 15 15 10 10 50

   * - corner
     - process
     - vdd (V)
     - temp (C)
     - passives
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - slow_cold
     - ss
     - 1.08
     - -40
     - res, cap and hbt wcs
   * - slow_hot
     - ss
     - 1.08
     - 105
     - res, cap and hbt wcs
   * - fast_cold
     - ff
     - 1.32
     - -40
     - res, cap and hbt bcs
   * - fast_hot
     - ff
     - 1.32
     - 105
     - res, cap and hbt bcs

The source column says what each figure is computed on. "extracted" is a
testbench of the whole amplifier or of the OTA with cusp_core and cusp_bias
as their extracted layouts (capacitance only) and cusp_pga_net as a
schematic, which signoff's report names "schematic" because the run is
mixed. "schematic" is a testbench of cusp_pga_net alone. "model" is the
Python model (below) fed with block runs at the same corner. "RTL" is the
logic's testbench in Icarus, and "routed" the logic's routed netlist with its
extracted SPEF in OpenSTA. The gain column gives the selected gain of the
rows that drive the amplifier. The mixed-signal rows run the RTL in d_cosim
beside the extracted core and load gains 2, 8 and 4 in turn. Each cell is the
worst value at that corner, and a mismatch row holds every one of its
fixed-seed samples. An empty cell is a corner that the row does not visit.
Stretch rows are printed and gate nothing. The rows named in the
specification carry its limits, and the others are the project's own rows.

.. include:: figures.rst

Curves
------

The curves are drawn by ``make plots`` (doc/plots.py) from ``signoff sim``
runs of the testbenches closed_loop, dm_loop, cm_loop, settling and noise at
tt, with gains 2, 4 and 8 overlaid in each figure. cusp_core and cusp_bias
are simulated as their extracted layouts and cusp_pga_net as a schematic, and
each title names the testbench, the corner and the gains. The PNGs are
committed and the waveforms are not. The PNGs in place were drawn on the
second cut of the core with its power-down pull-ups drawn, and the drawn
bias.

.. figure:: closed_loop.png

   Closed-loop differential gain, pin to pin, input common mode 0.7 V.

.. figure:: dm_loop.png

   Differential loop gain, closed through the feedback network.

.. figure:: cm_loop.png

   Common-mode loop gain.

.. figure:: step.png

   Differential output for a 400 mV output step.

.. figure:: noise.png

   Input-referred noise density, referred to the sense source.

Model
-----

cusp_transit/model.py computes the gain error, the input-referred offset and
the noise from block parameters at the selected gain. Rin is the string's
resistance from the input pin to the selected tap and Rf the rest of the
string to the opposite output. With side ratios k_p and k_n of Rf to Rin,
their mean k and the mean feedback factor beta of 1/(1 + k_p) and 1/(1 + k_n),
the model is:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - equation
   * - ideal gain
     - G0 = (1 - beta) / beta, which is k when the sides match
   * - closed-loop gain
     - G = G0 / (1 + 1 / T) with the loop gain T = A beta
   * - gain error
     - G / G_n - 1, with G_n the ratio of whole units at the tap (2, 4 or 8)
   * - input-referred offset
     - (Vos + (beta_p - beta_n) (vic - voc)) / (1 - beta)
   * - noise density
     - 2 (4kT (Rin + Rs) (1 + (Rin + Rs) / Rf)) + S(f) ((Rin + Rs + Rf) / Rf)^2
   * - OTA noise
     - S(f) = Sw (1 + fc / f)
   * - noise
     - the noise density integrated from 1 kHz to 1 MHz

The model bench (``model``, a command bench of cusp_transit/model_bench.py)
takes every parameter from block runs at its own corner and input common mode
(0.6 V and 0.8 V), and names the run of each in model.json:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - parameter
     - block run
   * - A, Vos, vic, voc
     - cusp_core with cusp_bias, loaded by cusp_pga_net at the selected gain
       and 2 pF per side, the loop closed for DC through inductors and the
       OTA inputs held at AC ground behind the Kelvin switches. A is the
       chord over the output swing of the gain's input range, and Vos the OTA
       input where the differential output crosses zero
   * - Sw, fc
     - .noise of the same run, with the bench's own resistors noiseless, so
       that only the OTA's noise is seen
   * - k_p, k_n, Rin, Rf
     - cusp_pga_net alone at the selected gain, its pins forced to the
       amplifier's voltages, each resistor from a fit of the drop to the tap
       against its current
   * - Rs
     - the 100 Ohm sense source of the testbenches

The same bench runs the whole amplifier as the gain_error testbench does
(slope over the gain's input range) and prints the model's gain against it as
model.agreement_pct. From the last ``signoff run signoff/cusp_transit.toml``
(model bench, nominal, both input common modes, input resistance of the p
side):

.. list-table::
   :header-rows: 1

   * - corner
     - gain
     - loop gain (dB)
     - gain error (%)
     - agreement (%)
     - noise (uVrms)
     - input resistance (kOhm)
   * - tt
     - 2
     - 57.8, 55.7
     - -0.129, -0.164
     - 0.00013, 0.00012
     - 53.9, 53.7
     - 33.14
   * - tt
     - 4
     - 54.1, 51.7
     - -0.198, -0.260
     - 0.00281, 0.00219
     - 41.2, 41.0
     - 19.88
   * - tt
     - 8
     - 49.4, 46.8
     - -0.337, -0.454
     - 0.00299, 0.00239
     - 33.5, 33.2
     - 11.05
   * - slow_cold
     - 2
     - 60.0, 57.7
     - -0.100, -0.130
     - 0.00040, 0.00070
     - 47.3, 47.1
     - 36.09
   * - slow_cold
     - 4
     - 56.1, 53.5
     - -0.157, -0.211
     - 0.00167, 0.00138
     - 35.9, 35.6
     - 21.65
   * - slow_cold
     - 8
     - 51.4, 48.6
     - -0.270, -0.372
     - 0.00198, 0.00191
     - 28.7, 28.5
     - 12.03
   * - slow_hot
     - 2
     - 53.5, 51.7
     - -0.219, -0.300
     - 0.00627, 0.03762
     - 66.1, 65.7
     - 36.92
   * - slow_hot
     - 4
     - 49.8, 47.7
     - -0.336, -0.441
     - 0.00904, 0.02760
     - 50.9, 50.4
     - 22.15
   * - slow_hot
     - 8
     - 45.1, 42.8
     - -0.566, -0.746
     - 0.01164, 0.02914
     - 41.7, 41.2
     - 12.31
   * - fast_cold
     - 2
     - 62.2, 59.9
     - -0.079, -0.103
     - 0.00064, 0.00099
     - 43.6, 43.4
     - 29.63
   * - fast_cold
     - 4
     - 58.4, 55.8
     - -0.121, -0.163
     - 0.00227, 0.00191
     - 33.1, 32.9
     - 17.78
   * - fast_cold
     - 8
     - 53.8, 50.9
     - -0.206, -0.285
     - 0.00227, 0.00194
     - 26.7, 26.4
     - 9.88
   * - fast_hot
     - 2
     - 53.7, 52.0
     - -0.218, -0.311
     - 0.00855, 0.05928
     - 61.7, 61.4
     - 30.30
   * - fast_hot
     - 4
     - 50.0, 48.2
     - -0.329, -0.432
     - 0.00945, 0.03908
     - 47.7, 47.4
     - 18.18
   * - fast_hot
     - 8
     - 45.4, 43.4
     - -0.550, -0.715
     - 0.01295, 0.04111
     - 39.3, 39.0
     - 10.10

At 105 C the off switches of the other taps leak into the OTA inputs, which
the model's network of one tap leaves out, so the agreement falls from about
0.002 % to 0.03 to 0.06 % there, still within the 0.3 % limit.

The model's offset is below 2 nV at every corner, because the nominal
circuit is symmetric. Its noise is within 0.5 % of the noise testbench at tt (extracted core),
and it uses the DC noise gain only, so the OTA input capacitance and Cf are
not in it. The agreement holds for nominal runs. In a mismatch sample each of
the bench's decks draws its own mismatch, so the model and the transistors no
longer see the same circuit, and the agreement is not a figure there.

With one unit missing from the string after the gain-4 tap (the fault
rf_unit_missing, which the entries rf_unit_missing and rf_unit_missing_model of
signoff/cusp_transit.toml plant), the model's gain error at gain 4 is -2.98 %
and the transient's gain 3.881 (signoff sim of the model and transient benches
at tt on a patched copy, extracted core), so the rows model_gain_error and
function_typical fail. signoff's faults check records both as caught.

Yield estimate
--------------

``make yield`` (cusp_transit/yields.py) draws 500 samples on the model at
slow_cold and slow_hot (1.08 V), with a fixed seed. Each sample takes the
ratio error of each side from the sigma of the ratio rows and the OTA offset
from the sigma of the OTA offset rows, at the same corner of the same
``signoff run``, and is judged at both input common modes. It writes
the Yield record, whose figures are:

.. list-table::
   :header-rows: 1

   * - corner
     - OTA offset sigma
     - ratio sigma, each side
     - gain yield, +-1.5 %
     - worst gain error
     - 3 sigma offset
     - offset yield, +-9 mV
   * - slow_cold
     - 0.549 mV
     - 0.115 %
     - 100 %
     - -0.41 %
     - 1.95 mV
     - 100 %
   * - slow_hot
     - 0.561 mV
     - 0.116 %
     - 100 %
     - -0.64 %
     - 1.99 mV
     - 100 %

The yield is estimated at gain 4. The transistors' own 40 samples (extracted
core, same run) give -0.69 % of worst gain error and a 3 sigma offset of
-2.13 to 1.54 mV at slow_hot (2.13 mV from zero), so the model's 3 sigma
offset is about 7 % lower and its worst gain error 0.05 points smaller. The ratio sigma is the
same at every corner because the fixed seeds give every corner the same
draws.

Area
----

The drawn core, cusp_core, is 86.6 um by 196.9 um (17,050 um2 from lvs).
Its area from the last ``signoff run signoff/cusp_core.toml`` is in the
figures above. It is drawn by layout/core.py and checked by signoff's drc and
lvs, and its extraction holds 2,089 fF of wiring capacitance with the
power-down pull-ups drawn (86.6 um by 196.98 um in its LEF). The first drawing
was 108.4 um by 183.05 um (19,843 um2).

The bias, cusp_bias, is drawn by layout/bias.py in 938 um2 (34.66 um by
27.33 um in its LEF), with its filter capacitor over the diode and the
resistor, and checked by signoff's drc and lvs in signoff/cusp_bias.toml.

cusp_pga_net is not drawn, so its layout area is not known. The sum of its
device areas (W times L of each device, with no spacing, guard or tie) is
6,737 um2: 3,172 um2 of rppd
(92 string units of 2/16.825 um including the two end dummies, and the 1/76.6
um shaping resistor), 3,328 um2 of cap_cmim (two each of 26, 20 and 14 um
square for Cf, and the 28 um square shaping capacitor) and 237 um2 of MOS
gates. The routed gain-select logic with its power-down control holds
2,306 um2 of standard cells in a die of 120 by 120 um (flow bench).

Not characterised
-----------------

CMRR, linearity beyond the gain slope over the input range, and large-signal
behaviour outside the input range are not simulated, except for the recovery
from a 300 mV differential overdrive (row overload_recovery). Supply rejection
is simulated at 1 MHz only (rows supply_rejection_cm, a stretch row, and
supply_rejection_dm). Mismatch is run on the rows that name samples only, and
not combined with the common-mode loop's margin, with start-up or with a
change of gain. The mixed-signal bench runs the RTL, not the routed netlist,
and its select lines come through the kit's buffer at transistor level from
the RTL's outputs.
