Design review
=============

The plan was reviewed before design work from the specification and the plan
alone. Each finding is a failing case worked through the design, with the fix
that the design now carries and the test or run that covers it. Figures in the
last column are from one ``signoff run signoff/cusp_transit.toml`` and one
``signoff run signoff/cusp_core.toml`` over the five corners, with cusp_core
extracted and cusp_bias and the feedback network schematic, and from
``make crossings`` (Crossings). Figures of the first three tables were taken
with the gain-4 network cusp_fbnet, which cusp_pga_net has since replaced.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - CM loop crosses 2.5 times above the differential loop when the error
       pair drives the whole load, leaving 25 to 50 deg of CM margin
     - high
     - 0.7 of each first-stage load on vcmfb_in at 7 uA with the error
       amplifier's diode at 10 uA, sense resistors bypassed by cap_cmim,
       output pole well above the CM crossover (second stage at 50 uA per
       side). The CM loop crosses at 2.3 to 3.9 MHz on the extracted core,
       below the differential loop's 4.1 to 7.2 MHz
     - cm_phase_margin at every corner (57.8 to 69.9 deg, worst at fast_hot);
       the crossing record Crossings
   * - R2
     - the CM loop cannot be broken on a drawn, flat core
     - high
     - cusp_core has separate pins vcmfb_out and vcmfb_in, joined only in
       cusp_transit.spice
     - cm_loop breaks between the two pins on the extracted core (57.8 deg
       worst, fast_hot)
   * - R3
     - a break at vcmfb misreads the margin (inductor break moves the gate
       load, voltage-only injection reads T + (1 + T) Zs/Zl)
     - high
     - cm_loop injects voltage and current (Middlebrook) between vcmfb_out
       and vcmfb_in, as dm_loop does at the summing nodes
     - cm_loop; the combination is tested on a synthetic loop and on two
       ngspice loops of known margin (tests/test_loop.py)
   * - R4
     - a shorted Rz costs about 5 deg and is caught by no row, so it is no
       planted fault
     - high
     - the circuit faults are an Rf unit left out and a bias diode entered
       ten times too wide; no Rz fault is planted
     - the two circuit [[fault]] entries, each failing function_typical
   * - R5
     - the A5 denominator vanishes or turns negative, giving a huge or
       imaginary K'_L
     - medium
     - the resize tool refuses, naming the device, a zero or negative
       denominator and a K'_L above K_L
     - tests/test_resize.py at i_f = 30 and just above the zero
   * - R6
     - a test asserting "matches Table 3" fails on M6 and on the second-stage
       current
     - medium
     - K'_L is tested against the printed and the unrounded chains, lengths
       within 2 % with M6 rounded, and the 11.3 uA against 13.5 uA difference
       is kept as a listed miss
     - tests/test_resize.py; the current difference is an expected failure
       listed in the tests
   * - R7
     - the model has no sigma at the corners the yield needs
     - medium
     - offset also runs at slow_hot; block sigma benches at tt, slow_cold and
       slow_hot feed make yield
     - the offset row at three corners (tt, slow_cold and slow_hot); the
       block sigma rows ota_offset_sigma and ratio_sigma at the same three
       corners; make yield, which reads them from the run's report and fails
       when one is missing
   * - R8
     - the worst CM margin lies at a crossing that no corner visits
     - medium
     - ff, 1.32 V, -40 C with cap bcs and res wcs runs with the other
       crossings by make crossings
     - Crossings: ff_reswcs_cold reads 65.9 deg of CM margin, above
       the 57.7 deg of ff, 1.08 V, 105 C, which is the worst crossing
   * - R9
     - a fault patched into a drawn block's schematic stops reaching the
       benches
     - high
     - circuit faults sit in the feedback network (cusp_fbnet, now
       cusp_pga_net) and cusp_bias, which stay schematic;
       the core's fault patches its layout script
     - the two circuit [[fault]] entries and the layout fault
       layout_miller_branch_on_n1, which fails lvs in signoff/cusp_core.toml
   * - R10
     - one K_mu for every device misstates the migration by the electron over
       hole mobility, since every device changes kind
     - medium
     - K_mu per device from the pairing of kinds; the 3 um oxide is stated as
       an assumption
     - tests/test_resize.py (per-device k_mu); Migration

Not counted as faults: the ratio-mismatch budget needs rppd units at least
1.6 um wide, and the units are 2 um wide. The noise budget adds up to
51.4 uVrms rather than 50.

First simulations
-----------------

Found by the first simulations of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - with 0.6 of each load on vbp, the output common mode feeds back
       through Rf to the summing nodes, moves the tail (nMOS output
       resistance near 3 V) and closes an inner positive CM loop of gain 24;
       the plant of the CMFB loop is then unstable and the injection at vcmfb
       reads 37 dB at -180 deg
     - high
     - part of each load is a replica of the second-stage pMOS whose gates
       sit on the first-stage common mode (two rhigh to cm1), so the first-
       stage common mode has a low impedance of its own; vbp and the pMOS
       bias leg are removed
     - cm_loop at every corner; the loop tool refuses a loop whose low-
       frequency gain is not positive
   * - S2
     - the input pair leaves saturation at 0.8 V common mode at slow_hot,
       where the nMOS vgs is lowest and the second-stage vsg highest, costing
       loop gain
     - medium
     - second-stage pMOS wide (480/1 um) for a vsg near 0.4 V
     - headroom_margin at every corner (80 to 170 mV, 83 mV at slow_hot)

Review of the first cut
-----------------------

The first cut was read with its netlists, operating points, loop gains and
transients at four corners and fifteen crossings. These are its faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - output CM error 27.9 mV at ff, 1.32 V, 105 C (res bcs), up to 33.4 mV
       over 40 samples; CM loop gain only 19.6 to 23.8 dB against systematic
       ratio errors of the mirrors
     - high
     - fast_hot joins the locked corners. Error pair at L = 4 um, 0.7 of each
       first-stage load on vcmfb at the CMFB diode's vds, the local part a
       replica of xm6 at its length, and the tail, sinks and bias diode all
       at L = 8 um, so the mirror ratios are width ratios
     - output_cm_error at every corner (-4.7 to +4.9 mV); cm_loop t0_db 34.4
       to 37.2 dB at the corners and 33.4 dB or more at the crossings; the
       stretch row output_cm_samples, 40 samples at tt and fast_hot (-6.4 to
       +7.1 mV); Crossings (within 4.7 mV at every crossing)
   * - F2
     - differential loop gain 40.8 to 50 dB, nominal gain error -1.12 % at
       ff, 1.08 V, 105 C, worst of 40 samples -1.27 %
     - high
     - input pair at 80/4 um, sinks at 80/8 um, and a 1.5/1 um cross-coupled
       pMOS pair at the first-stage outputs whose negative conductance
       cancels about half of the stage's
     - dm_loop t0_db 51.2 to 62.5 dB at the corners and 49.4 dB or more at
       the crossings; gain_error_nominal (-0.36 % worst, slow_hot);
       gain_error, 40 samples at slow_cold and slow_hot (-0.53 % worst,
       slow_hot); core_open_loop_gain in signoff/cusp_core.toml (64.5 dB at
       slow_hot, 67.1 to 76.5 dB elsewhere, extracted)
   * - F3
     - two 2.4 pF Miller capacitors (3,200 um2 of MIM) give 99 to 113 deg of
       differential margin and are most of the core's area
     - medium
     - Cc of 1.0 pF (26 by 26 um), which saves 1,848 um2 of MIM
     - dm_phase_margin at every corner (68.0 to 78.3 deg on the extracted
       core, worst at fast_cold); cusp_core.area_um2 19,843 um2
   * - F4
     - a script of the project's own for LU.b and the wide-metal spacing
       would duplicate a check that signoff makes
     - medium
     - no such script is written; the kit's KLayout deck that signoff's drc
       runs on cusp_core flags LU.b and M1.e, and its main rules hold M1.f
       and M2.e to M5.f
     - signoff's drc on the drawn core (no violation on cusp_core)
   * - F5
     - start-up judged voc and vod against their own final average, so a
       record with voc stuck at 1.05 V and vod at 0 passed as 0.96 us
     - high
     - voc is judged against v(vocm) within 25 mV, the specification's output
       CM limit, and vod against zero within 40 mV, four times the 9 mV
       offset limit; a signal that ends the window outside its band fails
     - the start-up row (1.14 to 2.34 us); tests/test_wave.py with
       tests/cases/startup_stuck.dat, which must fail
   * - F6
     - headroom not gated, and the bench missed the tightest devices (the
       CMFB pair and tail, xm3b/xm4b)
     - high
     - the headroom bench lists every MOS device with ngspice's show command
       at vicm 0.6 and 0.8 V and vid -100, 0 and +100 mV; the CMFB pair moved
       to L = 4 um and xm3b/xm4b to L = 1 um at 7 uA
     - headroom_margin, 50 mV or more at every corner (80 to 170 mV, 83 mV at
       slow_hot); Crossings (57.6 mV at fs, 1.08 V, 105 C, xm1)

The first stage's local common-mode loop (xm3a/xm4a on cm1) read below -16 dB
at every corner with the outer loop closed, so it is no stability concern.

The two rules of the specification's IHP note, LU.b and the wide-metal
spacing, are held by signoff's drc, which runs the kit's KLayout deck on the
drawn core. That deck flagged both on a probe layout (an N+ area 40 um from its
substrate tie raised LU.b, two Metal1 lines 0.20 um apart beside a 0.5 um line
raised M1.e), and the project writes no check that the sign-off command
makes, so no script of its own measures them.

Review of the changed loads and CMFB
------------------------------------

The change of the first-stage loads (0.3 on the local common mode, 0.7 on
vcmfb, and the cross-coupled pair) and of the CMFB error amplifier was reviewed
once before the core was drawn, from the specification, the plan and the
changed netlists (ota.spice, cmfb.spice, bias.spice). The review modelled the
feedback network from the plan, with an assumed Cf, and worked on the
schematic with lumped capacitance standing in for extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - no failing case found in a review of the changed loads and CMFB, from
       the specification, the plan and the changed netlists, with short
       simulations of its own at the five corners and eleven crossings
     - none
     - none
     - the rows and runs below
   * - A2
     - the cross-coupled pair reaches the latch point (first-stage
       differential conductance zero) at ss, 1.32 V, -40 C if it is made
       about 1.5 times wider
     - low, a margin
     - kept at 1.5/1 um; 200 mismatch seeds at that crossing and at slow_cold
       showed 57 to 65 dB of DC loop gain with no latch. The review of the
       finished specification (S3 below) contradicts that finding: with its
       load gates held, the first stage is bistable at the cold corners
       already at 1.5/1 um
     - dm_loop t0_db at every corner and crossing (51.2 to 62.5 dB, 49.4 dB
       or more); the stretch row first_stage_hysteresis (S3)
   * - A3
     - xm1 keeps only 57 mV of saturation margin at fs, 1.08 V, 105 C
     - low, a margin
     - none; 50 mV is held
     - Crossings (57.6 mV at fs, 1.08 V, 105 C, xm1)
   * - A4
     - the DC loop gain reads 48.2 dB at ss with res bcs, 1.08 V, 105 C and
       vicm 0.8 V, 0.2 dB over the plan's budget
     - low, a margin
     - none; the gain error there stays within the 0.75 % aim
     - Crossings (dm_loop at vicm 0.7 V, 49.4 dB or more; gain_error
       -0.45 %)
   * - A5
     - parasitic capacitance on the drawn core lowers the CM phase margin:
       57.6 deg with 100 fF on n1, n2, cm1 and the outputs and 50 fF on the
       CMFB nodes, 54.4 deg at three times that, at ff, 1.08 V, 105 C
     - low
     - none
     - cm_phase_margin on the extracted core (57.8 to 69.9 deg, worst at
       fast_hot); Crossings (57.7 deg at ff, 1.08 V, 105 C)

Found to hold in that review: differential margin 68.5 to 80 deg and CM margin
59.4 to 70.6 deg at every corner and crossing, start-up within 2.2 us from a
supply ramp and from all-zero, all-vdd and latched initial states at six
corners, output CM error within 7.4 mV over 40 seeds at four corners, gain
error within -0.53 % over 40 seeds, offset 3 sigma of 1.5 mV. Not checked
there: mismatch combined with the CM margin or with start-up, the matching of
the CMFB diode to the vcmfb loads in the layout, and PSRR.

Review of the programmable gain
-------------------------------

The plan for the gain of 2, 4 or 8 was reviewed from the specification and
the plan alone, before cusp_pga_net was designed. Figures in the last column
come from the last ``signoff run signoff/cusp_transit.toml``, with cusp_core
extracted and cusp_pga_net and cusp_bias schematic, and from ``make
crossings``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - at gain 8 a 100 mV input asks 800 mV of each output, and at 1.08 V
       xm6 leaves saturation
     - fatal
     - the differential input range is +-100 mV at gains 2 and 4 and +-50 mV
       at gain 8, and every bench scales its input with the gain
     - the rows at gain 8 (gain_error_gains, output_cm_error_gains,
       headroom_margin_gains) at every corner
   * - P2
     - switches sized at the top of the tap range read about 270 kOhm at the
       0.60 V tap at slow_cold, which cuts Cf off and the margin with it
     - serious
     - every switch is a transmission gate of 28/0.3 um per device, sized at
       slow_cold over the whole tap range; dm_loop runs at vicm 0.6 and
       0.8 V
     - switch_on_resistance (0.82 kOhm worst, slow_cold); dm_phase_margin_gains
       and dm_phase_margin_vicm at both input common modes
   * - P3
     - at gain 8 the tap's common mode of 0.778 V costs xm1 about 15 mV of
       headroom, 43 mV at fs, 1.08 V, 105 C
     - serious
     - the core's second cut; until then the crossing stands in
       signoff/pending with its figure
     - headroom_margin_gains at every corner; the crossing record at gain 8
   * - P4
     - gain 2 would cross near 11 MHz at fast_cold with 48 to 55 deg of
       margin
     - serious
     - 20 kOhm in series with 1.2 pF between the OTA inputs, switched in by
       sel2 on both sides (noise-gain shaping); gain 2 crosses at 7.3 to
       7.6 MHz at fast_cold
     - dm_phase_margin_gains; the stretch row dm_phase_margin_gain2_budget
       (60 deg at the fast corners)
   * - P5
     - once every block is drawn, a circuit fault patched into a schematic
       reaches no bench
     - serious
     - not yet due: cusp_pga_net and cusp_bias are still schematic, so the
       faults patch their schematics. The model fault is one unit left out
       of the string after the gain-4 tap
     - rf_unit_missing (function_typical) and rf_unit_missing_model
       (model_gain_error)

Review of the finished specification
------------------------------------

With every binding row met on the extracted core, the amplifier was read
again as a designer and a layout designer read it. The faults below need the
core's second cut and second drawing, except S1, which is a datasheet figure.
This change adds the benches that measure them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - the sense network's source resistance divides the signal: -4.6 to
       -5.4 % with 1 kOhm per side at gain 4
     - serious
     - the datasheet gives the input resistance at every gain and the gain
       from a source resistance
     - the stretch row source_gain_error at gains 4 and 8 (a datasheet
       figure, printed as unmet)
   * - S2
     - supply ripple reaches the output common mode at -6.3 dB at 1 MHz
     - serious
     - the core's second cut: each Miller capacitor fed back through a
       common-gate buffer held from vss, the local common-mode resistors'
       bodies on vdd (C2)
     - the rows supply_rejection_cm (stretch, 18.6 to 22.0 dB on the
       extracted second cut, listed in signoff/pending) and
       supply_rejection_dm (69.5 dB or more, gating) at every gain
   * - S3
     - with its load gates held, the first stage is bistable at the cold
       corners
     - medium
     - the core's second cut gives n1 and n2 15 uA of load each, which puts
       the unchanged cross-coupled pair below its latch threshold
     - first_stage_hysteresis at every corner and gain (under 10 nV on the
       extracted second cut); 40 samples at slow_cold swept by ``make
       hysteresis-samples`` (the Hysteresis samples record, every sample
       under 0.0001 mV), the sampled row listed in signoff/pending
   * - L1
     - matched groups off centroid, 13 of 17 rows without end dummies
     - medium
     - the core's second drawing: every matched group on a common centroid,
       shorted dummies of the row's own finger width at both ends of every
       row
     - lvs of the second drawing, and the offset rows
   * - L2
     - the same track order in every row makes each pair's parasitics
       unequal (outn to vbn 37.7 fF against outp 15.9 fF)
     - medium
     - the core's second drawing, mirrored rows
     - ``python -m cusp_transit.pair_caps`` on the extracted core: every pair
       within 2 % or 1 fF (outp and outn to vbn 19.50 and 19.50 fF)
   * - L3
     - the Miller branches are routed unequally (n1 couples 6.9 fF to
       vcmfb_in against n2's 3.3 fF)
     - minor
     - the core's second drawing, the Miller branches drawn as mirror images
     - the same comparison (n1 and n2 totals 327.2 and 326.5 fF)
   * - L4
     - the input pair has no tie ring of its own
     - medium
     - a ptap ring around the input pair with straps of its own to vss
     - drc and lvs of the second drawing
   * - L5
     - the core's floorplan is 19,843 um2 with device boxes covering 52 %
     - minor
     - the core's second drawing, 17,500 um2 or less
     - cusp_core.area_um2 (17,050 um2 from lvs of the second drawing)

Review of the network and logic as designed
-------------------------------------------

The designed change (cusp_pga_net, cusp_transit with its select pins and
cusp_gain_ctrl) was reviewed once, from the specification, the plan and those
netlists, by simulations of the reviewer's own on the core's schematic with
estimated wire loads, at the five corners and nine crossings. The fixes were
then made and the rows below run on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - the select pins of cusp_transit and cusp_pga_net were ordered and named
       apart from the plan (sel0 to sel2 before the supplies); a deck written
       to the plan ran at gain 2 when gain 4 was asked, with every supply
       current flowing through a select source, so i(vdd) read 0 uA
     - serious
     - the pins follow the plan: sel2, sel4 and sel8 (named after their
       gains) after vdd and vss, and sel[0], sel[1] and sel[2] of
       cusp_gain_ctrl drive them in that order. An own row holds the supply
       current at 100 uA or more
     - function_gains and mixed_signal_gain_error compare the gain with the
       gain asked; supply_current_floor at every corner
   * - V2
     - the gain-2 shaping network was switched on in_p only, so at gain 2 the
       supply reached vod at 52 mV/V at 1 MHz against 1.7 mV/V at gain 4
       (input common mode rejection 30.4 dB against 56.7 dB)
     - medium
     - a switch on each side; when off, a tie across the network and each
       end held at its own input by a weak device of 1 to 3 MOhm (a tie of
       both ends to one input made the off state one-sided instead, 46.5 dB
       at gain 4). The input-referred rejection at 1 MHz is then 60 dB at
       gain 2 and 75 dB at gain 4 (tt)
     - supply_rejection_dm at every gain and corner (stretch, 40 dB)
   * - V3
     - xm1 keeps 42.6 mV of saturation margin at gain 8, fs, 1.08 V, 105 C,
       vicm 0.8 V
     - medium
     - the core's second cut (P3)
     - the crossing record at gain 8; signoff/pending under crossings
   * - V4
     - a load at the first or second clock edge after rst_n rises is lost
     - minor
     - documented: loads count from the third edge, because the two-flop
       synchroniser still holds the logic in reset
     - the logic bench's directed case of loads inside the synchroniser;
       the ports table of the README
   * - V5
     - measured against the source voltages instead of the pins, the gain
       error at gain 8 reaches -1.57 % with the 100 Ohm source of the benches
     - minor
     - the gain is pin to pin, and every gain bench divides by
       v(inp) - v(inn); the datasheet gives the source term (about 0.3, 0.5
       and 0.9 % per 100 Ohm at gains 2, 4 and 8)
     - gain_error and gain_error_gains; source_gain_error
   * - V6
     - the plan's sizes and budgets differ from the netlist (Cf 0.75, 0.38
       and 0.19 pF against 1.01, 0.60 and 0.29 pF; switches 33/0.5 against
       28/0.3 um; off Cf tied to vss against its output; bandwidth at
       slow_hot 2.0, 2.2 and 2.1 MHz against 2.7, 3.1 and 2.2 MHz)
     - minor
     - the datasheet and the README give the netlist's sizes and the run's
       figures; the tie to vss leaked 0.93 uA at fast_hot, hence the tie to
       the output
     - every row at every gain

Found to hold in that review: switch on-resistance 0.81 kOhm at most and
leakage 0.8 nA at most, supply current 139 to 146 uA, output CM error within
5.4 mV, headroom of 67.3 mV or more at the locked corners, differential margin
67.6 deg or more and CM margin 58.0 deg or more at every gain, also with two
select lines high at once, noise of 52.3, 38.2 and 30.3 uVrms at gains 2, 4
and 8 at tt, offset 3 sigma of 2.46 mV at most, settling of 0.58 us at most,
start-up within 1.59 us, recovery from +-100 mV at gain 8 within 0.42 us, and
the logic's counts and overlap cycle. Not checked there: the flow, the logic at
gate level, mismatch at slow_cold and the fast corners, and select lines held
at mid-rail.

Review of the gains as built
----------------------------

The gains as built were read as a designer reads them: the netlist of
cusp_pga_net, the RTL and its bench, the flow script and the mixed-signal
waveform at slow_cold, with a fresh-clone CI run under ``time`` and decks of
the reviewer's own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - CI took 163 CPU-minutes (23.6 min on 8 cores), about 85 min on a
       2-core machine before the network and the macro are drawn
     - high
     - shorter benches (one hysteresis sweep up and down, shorter
       mixed-signal windows, longer maximum steps and shorter spans, starting
       points), never by dropping a row, corner, gain or sample
     - the CPU figure of the fresh-clone CI run in the README: 105.7
       CPU-minutes (20.7 min on 8 cores)
   * - G2
     - at gain 8 the DC loop gain is 42.9 to 44.5 dB at the hot 1.08 V
       crossings against the 45 dB budget, and the headroom at fs, 1.08 V,
       105 C is 42.6 mV against 50 mV
     - medium
     - the core's second cut (C1 below)
     - the Crossings record at gain 8; signoff/pending (crossings_budgets)
   * - G3
     - the Crossings record labelled the project's own rows at gains 2 and 8
       and the headroom row "specification"
     - low
     - each figure is judged against the specification's rows, the
       project's own rows and the plan's budgets apart, each labelled by its
       source
     - crossings/record.py and its tests (test_limits_by_source)
   * - G4
     - the datasheet's curves showed the gain-4 network cusp_fbnet only
     - low
     - doc/plots.py draws each curve at gains 2, 4 and 8 on the extracted
       core and the schematic network, the gains overlaid
     - ``make plots``
   * - G5
     - ``make tt`` on a fresh clone printed "there is no file
       build/gds/cusp_core.gds" for every bench and exited 0
     - high
     - ``make tt`` builds the GDS and the virtual environment first, runs
       the benches in one ``signoff sim`` and fails on its exit status or on
       a row that printed no value
     - .ci/run runs ``make tt`` on its fresh clone before ``make test``
   * - G6
     - after a 300 mV overdrive for 3 us at gain 8 and slow_cold the output
       drifts +0.25 mV (0.16 %) 6 us later, from charge left on the off
       gain-2 shaping network, whose nMOS tie and holds sit below threshold
     - medium
     - the tie is a transmission gate (a 1/0.13 um pMOS on sel2 beside the
       nMOS on selb2)
     - the row overload_recovery (0.1 % within 3 us after a 300 mV
       overdrive of 3 us) at every corner and gain; without the tie it
       failed at slow_cold and slow_hot at gain 8

Review of the core's second cut
-------------------------------

The second cut of cusp_ota was reviewed once before it was drawn, from the
specification, the plan and the first and second netlists of the OTA, by
ngspice runs of the reviewer's own on the schematic at the five corners and
at the crossings fs, sf, ff and tt at 1.08 V. The cut feeds each Miller
capacitor through a common-gate nMOS buffer (xmg1, xmg2, 5 uA) whose source
is held from vss, puts the bodies of the local common-mode resistors on vdd,
widens the second-stage pMOS to 720 um and keeps the cross-coupled pair.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - the DC loop gain at gain 8 and vicm 0.8 V is 42.3 dB (ff, 1.08 V,
       105 C) to 43.1 dB (ss, 1.08 V, 105 C) against the 45 dB budget, a
       gain error of 0.76 % against 0.75 % at fs and ff at 1.08 V and 105 C.
       The input pair's drain conductance (7.3 of 9.8 uS at n1) sets it,
       and the buffer carries only the Miller current
     - high
     - none within this topology. No cascode fits under the first stage's
       output at 1.08 V with the gain-8 tap at 0.78 V (tail 0.56 V, n1
       0.78 V). The review's suggestion, an input pair of 160/8 um, gave
       43.4 to 45.5 dB and cut the gain-2 margin to 50 deg with four times
       the input capacitance. Design failures lists the other attempts
     - signoff/pending (crossings_budgets), with the best figure; the
       Crossings record at gain 8
   * - C2
     - the supply rejection of 20.4 to 21.5 dB at slow_hot holds only while
       cm1 has no capacitance to vss: 19.7 dB with 10 fF and 16.4 dB with
       30 fF
     - high
     - cm1 drawn short and shielded by vdd, the resistors over their n-well
       on vdd, and the rejection judged on the extracted core
     - the rows supply_rejection_cm (a stretch row, 18.6 to 22.0 dB on the
       extracted core, listed in signoff/pending with its attempts) and
       supply_rejection_dm (69.5 dB or more) at every corner and gain
   * - C3
     - the new diode xmda kept 42.7 mV over its vdsat at fast_hot, under the
       headroom row's 50 mV
     - medium
     - xmda at 2/1 um, a higher inversion level, 106 mV or more
     - headroom_margin and headroom_margin_gains
   * - C4
     - noise rises from 38.5 to 41.8 uVrms at tt and gain 4, and from 65.3
       to 71.0 uVrms at slow_hot and gain 2 (a stretch row already missed):
       the buffer sinks put their noise into n1
     - low
     - recorded; the limit of 60 uVrms at tt is still met
     - noise and noise_gains
   * - C5
     - in power-down the new nodes vcg, ycg, pb, x1 and x2 are left undriven
       (vcg still falling at 0.30 V 4.9 us after pd)
     - low
     - power-down holds pb at vdd through a 0.15/0.13 um pMOS on pdb
       (xmpu3), which turns xmbp and xmbq off, so vcg and ycg fall through
       their diodes and xmg1, xmg2 and the sinks xms1, xms2 carry no current;
       the core has pdb and no pd, so a pMOS on pb takes the place of the
       nMOS on vcg
     - power_down_nodes_vss and power_down_nodes_vdd (every net of the
       amplifier, vcg, ycg, pb, x1 and x2 among them, beyond a rail by
       11 mV at most at every corner and gain) and power_down_current

Checked there and found sound: 62.9 mV or more of headroom for every other
device at the corners and crossings, 62.9 mV on the input pair at fs,
1.08 V, 105 C and gain 8; vcg at 0.51 to 0.78 V and x1, x2 at 0.35 to 0.40 V;
differential margin of 85 to 104 deg (injected at the outputs) and CM margin
of 60.2 to 72.3 deg; no hysteresis at slow_cold, fast_cold or the cold
crossings, nor over 40 samples at slow_cold, where twice the cross-coupled
pair's width latches; start-up within 0.65 us; recovery from a 200 mV
overdrive at gain 8 in 0.53 us; output CM error of 3.0 to 3.5 mV; supply
current of 161.4 uA at tt.

Review of the power-down plan
-----------------------------

The plan's power-down was reviewed before it was built (Design review of the
cusp-transit plan, Review of the power-down and drawing plan). Figures in the
last column come from ``signoff sim signoff/cusp_transit.toml power_down`` and
``mixed_signal`` at the five corners and gains 2, 4 and 8, with cusp_core and
cusp_bias extracted and cusp_pga_net schematic, and from the last ``signoff
run``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - with only the iref shunt, vbn discharges through the filter's 20 kOhm
       into its gates, and the sinks pull both outputs nearly to vss after
       the second stage is off
     - high
     - xmcl (1/0.13 um) clamps vbn itself to vss on pd, on the mirrors' side
       of the filter; bias.spice gives the filter's real pole (0.47 to
       0.55 MHz in an AC run)
     - power_down_entry_output and power_down_entry_cm at every corner,
       gain and input common mode (0.347 V and 0.540 V at worst). One run
       with the clamp removed from a scratch copy (schematic, fast_hot, gain
       8, vicm 0.6 V) read 27.6 mV on outn and 47.7 mV of common mode, which
       both rows fail
   * - D2
     - the gain-8 DC loop gain falls short of 45 dB at the hot 1.08 V
       crossings
     - high
     - not closed by the second cut (41.9 to 45.2 dB after four attempts),
       listed in signoff/pending as crossings_budgets
     - the Crossings record at gain 8 and dm_loop's DC loop gain
   * - D3
     - a power-down window in the mixed-signal bench would cost about 21
       CPU-minutes
     - high
     - the supply current, entry and wake-up come from one plain transient of
       two amplifiers (benches/power_down.sp); the mixed-signal bench holds
       enable low for 2 us past the release of reset, so its power-down
       shares the start-up wait
     - the power-down rows; mixed_signal_pd_held and mixed_signal_wake_margin
       at every corner; the CPU figure of CI in the README
   * - D4
     - in power-down the iref pin still sinks the bench's 10 uA, about 600
       times the 16 nA that vdd draws at tt
     - low
     - the datasheet gives the iref pin's current beside the vdd figure and
       says that the chip turns its reference off to reach it
     - power_down_iref_pin (the pin at 4.7 mV or less with 10.0 uA flowing),
       the datasheet's operating modes
