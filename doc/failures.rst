Design failures
===============

Each failure below was met while the design was brought up, with its cause
and the fix made then. Where a later change replaced that fix, the entry names
it. Figures come from ngspice runs at tt, or at the corner named, with the
kit's corner models, on the schematic until cusp_core was drawn and on its
extracted layout after, and the layout's from signoff's drc and extraction of
cusp_core while it was drawn. The failures of the programmable gain and its
logic are in the second table. Bring-up decks are not kept, and the benches
that now cover each case are named in the Design review.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix made then
   * - every current zero at the first operating point (vbn at 0.3 mV)
     - the bias diode sat on vbn while the bench current entered the iref
       pin, which was joined to nothing
     - the diode's drain is the iref pin, and an rppd and cap_cmim filter
       join it to vbn
   * - gain error -1.4 % at tt (loop gain near 51 dB)
     - sg13_lv nMOS output resistance is low (gm/gds of 26 at L = 1 um and 47
       at L = 8 um), so the input pair and the sinks set the gain
     - the input pair moved to L = 2 um, the sinks to L = 4 um, the second
       stage to 50 uA, and the CMFB sense resistors raised to 520 kOhm.
       The lengths were replaced later by the loop-gain change below (input
       pair at L = 4 um, sinks at L = 8 um)
   * - output common mode 10 to 15 mV low
     - the pMOS bias leg saw vds = vbp while the reference diode saw vbn, and
       the nMOS output resistance turned the 0.3 V difference into 5 % more
       load current
     - solved by the local common-mode loads below, which no longer take vbp
   * - a level-shift diode under the pMOS bias leg made the error worse (19
       mV at slow_cold)
     - the shift follows vdd through vbp, so it left the leg at 0.11 V at
       slow_cold and 0.47 V at fast_cold
     - removed
   * - cm_loop read 37 dB at -180 deg
     - output common mode reaches the summing nodes through Rf (one fifth),
       moves the tail, and the tail's 5.8 uS output conductance closes a
       positive loop of gain 24 inside the CMFB plant
     - 0.6 of each load became a replica of the second-stage pMOS with its
       gates on the first-stage common mode (two 1 MOhm rhigh), so that node
       has 53 uS of its own and the inner loop falls to about 0.3. The share
       was replaced later by the output common-mode change below (0.3 of each
       load on the local common mode, 0.7 on vcmfb)
   * - noise total read 6 mVrms
     - ngspice's noise totals are already volts rms, and the bench took a
       square root
     - the bench prints inoise_total as it is
   * - input pair 40 mV from the edge of saturation at 0.8 V common mode,
       slow_hot
     - at 105 C the nMOS vgs is lowest, so the pair source rides high, while
       the second-stage vsg sets the drain
     - second-stage pMOS widened to 240 um, which lowers its vsg by about 30
       mV; the margin was then 92 mV and the gain error -1.05 % worst. The
       width was replaced later by 480 um, when the second stage went to
       50 uA per side for the loop gain
   * - output common-mode error 27.9 mV at ff, 1.32 V, 105 C, over the 25 mV
       limit
     - the CMFB error amplifier had diode loads and a gain near 1, so 20 dB
       of CM loop gain stood against mirror ratios set at different vds
       (sinks at 0.6 V against the bias diode at 0.45 V, xm3a at 0.37 V
       against xm6 at 0.6 V)
     - error pair at L = 4 um, 0.7 of each first-stage load on vcmfb at the
       CMFB diode's vds, the local part a replica of xm6 at its length, tail,
       sinks and bias diode all at L = 8 um; CM loop gain 34.4 to 37.2 dB and
       the error within 5 mV at the five corners
   * - differential loop gain 40.8 dB at ff, 1.08 V, 105 C, gain error -1.12
       %
     - the input pair's gds (7.25 uS at 10 uA, L = 2 um) and the sinks' (11
       uS at 52 uA, L = 4 um) held the stages to gains of 23 and 41
     - input pair at L = 4 um, sinks at L = 8 um, and a small cross-coupled
       pMOS pair at the first-stage outputs whose negative conductance
       cancels about half of the stage's; loop gain 51.1 to 62.4 dB at the
       corners and 49.4 dB or more at the crossings
   * - an input pair of 160/8 um lost phase margin
     - its gate capacitance on the summing nodes adds a pole inside the loop
       (figures of that attempt were not kept)
     - 80/4 um, with the extra gain taken from the cross-coupled pair
   * - cascoded sinks do not fit
     - the output swings down to 0.4 V, which leaves no room for two vdsat
       and their margins at 1.08 V
     - single sinks at L = 8 um
   * - a start-up record with voc stuck at 1.05 V and vod at 0 passed as 0.96
       us
     - the measurement judged voc and vod against their own final average
     - voc is judged against v(vocm) within 25 mV and vod against zero, and a
       signal that ends outside its band fails; tests/cases/startup_stuck.dat
       must fail
   * - headroom bench missed the tightest devices (CMFB pair, tail and the
       vcmfb loads)
     - it probed named devices of the OTA only
     - the bench lists every MOS device with ngspice's show command at six
       input points, and an own row holds the least margin at 50 mV
   * - samples 18 and 40 of output_cm at fast_hot read -600 mV
     - the DC solver landed on vbn near -2e14 V with every output at 0 V, a
       solution with no physical meaning
     - every DC and AC bench starts the solver with a nodeset of 0.3 V on
       vbn; the 40 samples then read -4.8 to 7.5 mV
   * - the device table at fast_hot failed on the pMOS at L = 0.13 um, and n
       of the 8 um devices read 3 % low
     - at 105 C the leakage changes sign near the bottom of the sweep, and
       the spike in gm/Id there passed for the weak-inversion peak; the short
       pMOS's gm/Id still rises at i_f near 0.05
     - the peak is sought down to i_f near 3e-3 only, and a device that still
       cannot be read is named in its table and left out
   * - core_gain read -25 dB at tt with its outputs at 13 mV
     - the bench fed each output back to its input at unity for DC, so the
       input common mode followed the outputs into the all-off state
     - the bench biases the inputs as the amplifier does, with 20 kOhm to the
       input common mode and 80 kOhm through an inductor from the output
   * - drc flagged M1.d (Metal1 area) at the cross-coupled pair
     - the contact bar on a single-finger gate held less than 0.09 um2 of Metal1
     - the gate bars reach 0.2 um past the outer contacts
   * - drc flagged M2.d and M4.d (metal area) at lone via stacks beside xrz1, xrz2 and under the capacitor plates
     - pads of 0.29 um are too small where no other metal joins them
     - via stacks use 0.4 um pads
   * - n1 and n2 carried 234 and 215 fF of wiring in the first draft
     - each tap strip lay 0.4 um below the n1 gate track but 1.4 um from the n2 one
     - the tap strips are centred between rows, which gives 216.5 and 217.4 fF
   * - the model bench read the OTA's open-loop gain 10 % high (4030 against
       3631, signoff sim of the model bench at tt, extracted core)
     - the summing nodes floated at AC, so each output saw Rf and Rin in
       series, while in the closed loop it sees Rf into a virtual ground
     - the model bench holds the summing nodes at AC ground through 1 F,
       and the model's gain agrees with the transistors within 0.0004 %.
       Since the tapped network, the AC ground sits at the OTA input behind
       the Kelvin switch, and the ratio is taken from the tap's own voltage
   * - the model bench could not read the network's resistors under the
       fault rf_unit_missing
     - each resistor was taken from the two ends of the swing, and one side
       of the faulty network carries almost no current there
     - each resistor is a least-squares fit of voltage against current over
       the swing

Programmable gain and its logic
-------------------------------

Figures of this table come from ``signoff sim`` of single benches with
cusp_core extracted and cusp_pga_net and cusp_bias schematic, and from the
flow's own reports for the logic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix made then
   * - gain 4's phase margin fell from 73.6 to 59.9 deg at tt (54.5 deg at
       fast_cold) with the first switches (33/0.5 um) and a 0.38 pF Cf
     - seven switches hang on each OTA input and add their capacitance to
       the OTA's, so Cf = C_in / G with the plan's C_in undercompensates
     - switches of 28/0.3 um and Cf of 1.01, 0.60 and 0.29 pF for gains 2, 4
       and 8, sized on the margin at the fast corners; 73.7 deg at tt and
       68.1 deg worst at gain 4
   * - an off Cf leaked 0.93 uA out of the OTA input at fast_hot
     - its inner node was tied to vss, which left 0.57 V across the off
       switch's nMOS at vgs 0
     - the tie shorts an off Cf to its own output instead, so its switch
       holds at most the output swing with both gates reversed
   * - the first gain-2 shaping network (5.2 kOhm and 0.6 pF, inner node
       floating when off) cut gain 2's margin at fast_hot to 53.5 deg,
       against 56.4 deg without it
     - a shunt capacitance between the OTA inputs with the same Cf leaves the
       loop undercompensated
     - 20 kOhm and 1.2 pF with Cf of 1.01 pF at gain 2; gain 2 crosses at
       7.6 MHz at fast_cold beside gain 4's 7.3 MHz, with 65.1 deg worst
   * - at gain 2 the supply reached vod at 52 mV/V at 1 MHz (tt), against
       1.7 mV/V at gain 4
     - the gain-2 shaping network had its switch on in_p only, so the select
       line's gate coupling reached one input
     - a switch on each side of the network
   * - with a switch on each side and both ends tied to in_n when off, gain 4's
       input-referred supply rejection at 1 MHz fell from 74 to 46.5 dB (tt)
     - the off state then loaded in_n with the gate coupling of both
       switches and in_p with one
     - one tie across the network when off, which balances the coupling;
       75 dB at gain 4 and 60 dB at gain 2 (tt)
   * - with the tie across the network alone, some operating points needed
       gmin stepping and ngspice's transient fallback
     - off, the network hung between two off switches, so only their leakage
       set its DC level
     - each end is also held at its own input through a weak nMOS (0.15/20
       um, 1 to 3 MOhm when on)
   * - with the weak holds alone, leaving gain 2 took 0.98 us to settle to
       0.1 % at fast_cold, against 0.27 us before
     - the switches' charge left the network through the holds, 1 to 3 MOhm
       against 1.2 pF
     - the tie across the network stays beside the holds, so the charge is
       equalised at once; 0.22 to 0.28 us at fast_cold (mixed_signal)
   * - the headroom row read -784 mV at fast_hot on an inverter of the network
     - the on device of a static inverter carries 4 to 16 nA of its partner's
       leakage, above the 1 nA under which a device counts as off
     - the deck names the network's switches and inverters, which are never
       saturated, and the measurement leaves them out (a pattern that matches
       nothing or everything fails)
   * - after a 300 mV differential overdrive of 3 us at gain 8, the output
       stayed 0.17 % above its value before the overdrive 6 us later at
       slow_cold, and took 3.2 us to return within 0.1 % at slow_hot
     - the overdrive charged the off gain-2 network, whose nMOS tie sits below
       threshold at 1.08 V with the inputs near 0.7 V, so the charge drained
       through the holds into in_p and in_n as a differential error for about
       15 us at slow_cold
     - the tie is a transmission gate, a 1/0.13 um pMOS on sel2 beside the
       nMOS. Recovery within 0.76 us at every corner and gain (overload), and
       gain 2's margins and bandwidth move by under 0.01 deg and 0.01 %
   * - the model bench failed at gain 4 with "figure sum_n_4 is missing"
     - ngspice's note on dynamic gmin stepping went to stderr unbuffered and
       split a printed line of stdout in the shared log
     - the model bench keeps ngspice's stderr in its own file, which it
       checks for errors
   * - the model bench's stand-in read its open-loop gain 7 % high
     - the stand-in's ideal switches (ngspice S elements) were open in the AC
       analysis
     - the stand-in's switches are behavioural current sources
   * - the transient's gain at every setting clashed with its own gain vector
     - a .csparam named gain shadowed closed_loop's let gain
     - the parameter is named nominal_gain
   * - a switch bench that instantiated the transmission gate alone failed
       with an unknown subcircuit
     - signoff copies only the cells that a deck names
     - the switch bench measures each Kelvin switch in place through
       cusp_pga_net
   * - the first-stage hysteresis sweep took 6.5 minutes a run
     - 2 uV steps over +-5 mV, each solving two extracted cores
     - 10 uV steps over +-3 mV, about 90 s a run
   * - the hysteresis read several millivolts from a transient ramp
     - the Miller integrator slews from a railed output, which lags the ramp
     - DC sweeps up and down that start outside the bistable band
   * - the mixed-signal bench read gain 4 0.3 % high
     - its averaging window ended at the input's turnover, so half of the
       10 ns edge fell inside it
     - each average ends 0.1 us before the edge
   * - d_cosim reported "XSPICE time is behind vtime" with a digital clock
       (d_osc)
     - rejected time steps of the analog solver
     - the clock was an analog pulse through an adc_bridge, until the
       power-down (below)
   * - the mixed-signal run took 7 minutes at a corner
     - no maximum time step, so the solver took 36,000 points
     - a 10 ns maximum step, 3.5 minutes
   * - the routed logic's derated hold slack was 0.09 ns at the fast corner
     - the flow's hold repair ran with a margin of 0.1 ns
     - HOLD_SLACK_MARGIN of 0.2 ns, 0.19 ns of slack, 26 hold-delay cells
   * - an empty route DRC report could not be told from a broken one
     - the router writes an empty report when it ends clean
     - the flow script checks the report against the router's last total in
       its log, and a disagreement fails
   * - cell footprints differed between synthesis and timing
     - the kit's Liberty (0.1.4) and the flow platform's copy (0.1.3) differ
     - synthesis and both timing corners use the kit's Liberty
   * - the testbench printed times in picoseconds labelled ns
     - Icarus formats %0t in the simulation's precision
     - both testbenches set $timeformat

Second cut of the core
----------------------

Figures from ``signoff sim`` on the schematic of cusp_core at the corner and
gain named, at 1 MHz for the supply rejection.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix made then
   * - feeding each Miller capacitor through a common-gate buffer raised the
       output-CM supply rejection only from 8.3 to 9.8 dB (slow_hot, gain 8)
     - the Miller path was not the main one. cm1, the midpoint of the local
       common-mode resistors, has the resistors' body capacitance to vss and
       stopped following vdd above a few hundred kHz (0.86 of the ripple at
       1 MHz), so xm3a and xm4a passed the ripple to n1 and n2, which the
       second stage amplifies into the output common mode
     - the resistor bodies on vdd (drawn over an n-well), 20.4 to 25.5 dB
   * - output CM error of 7 to 15 mV after the buffers were added
     - the buffers draw 5 uA from n1 and n2 that the loads did not supply,
       so the CMFB pair ran unbalanced
     - the vcmfb loads at 1.2 times the CMFB diode and the local loads at
       43.2/1 um with the 720 um second stage, 3.8 mV or less
   * - differential margin of 51.7 deg at slow_cold and gain 2, crossing at
       16 MHz, with 2.5 uA buffers of 4/2 um
     - the buffer's 1/gm in series with Cc, about 29 kOhm, is a left-half
       plane zero near 5 MHz that lifts the loop gain above its crossover
     - 5 uA buffers of 16/1 um, 73 deg or more
   * - core open-loop gain 58.5 dB at slow_hot (limit 62 dB) and gain-8 loop
       gain 39.8 to 41.5 dB at the hot 1.08 V crossings, with the
       cross-coupled pair removed or cut to 0.7 to 1.0 um to clear the
       hysteresis
     - the pair's negative conductance supplies about 4 dB of the first
       stage's gain, and at 1.08 V and 105 C the input pair's drain
       conductance (7.3 of 9.8 uS at n1) sets the rest
     - the pair kept at 1.5/1 um, which no longer latches once the loads
       carry 15 uA (no hysteresis over 40 samples at slow_cold and fast_cold,
       gains 4 and 8)
   * - a folded-cascode first stage with an nMOS second stage, tried for the
       gain-8 loop gain, reached 44.6 to 53 dB but left the CM loop with 19
       to 28 deg of margin and the output-CM rejection at 15.4 to 21 dB
     - the folding sources on vcmfb gave the CM loop a crossover of 5.7 to
       9 MHz, and the fold node follows vdd through the cascode's bias,
       which brings the input pair's drain conductance back into the
       rejection
     - not carried: the topology stays a two-stage Miller OTA, and the
       gain-8 budget stands in signoff/pending with its best figure
   * - with all of the first-stage load on vcmfb (no local common mode) the
       rejection reached 21.8 to 25 dB, but cm_loop read 60 dB at -180 deg
       at 10 Hz
     - the output common mode, fed back through the string to the input
       pair's tail, closes a positive loop once n1 and n2 have no local
       common-mode load, as the first cut found
     - the local loads on cm1 kept at 3 uA
   * - the input pair at 40/2 um cleared the gain-8 headroom at fs, 1.08 V,
       105 C (54 mV) but cost 1.3 dB of loop gain
     - a shorter, narrower pair raises the tail, but the drain conductance
       of the lv nMOS at 0.2 to 0.3 V is set by the drain's own field
       (gm/gds of 20 to 28 from 0.5 to 4 um)
     - the pair kept at 80/4 um and the second-stage pMOS widened to 720 um,
       which lowers vsg and lifts n1: 61.3 mV
   * - the diode xmda kept 42.7 mV over vdsat at fast_hot in the design
       review
     - at 8/1 um it sat in weak inversion, where vdsat is near its vgs
     - 2/1 um, 106 mV or more
   * - drawn with fingers of its own choosing (xm6 as 32 of 22.5 um, the
       sinks as 4 of 20 um, the CMFB diodes 6 um, xm3b 7.2 um, the
       cross-coupled pair as two of 0.75 um), the extracted core latched at
       the cold corners (dm_loop read 72 dB at -180 deg at 10 Hz at
       fast_cold), its CM loop gain fell from 40 to 30 dB and the
       output-CM rejection to 19.0 dB
     - lvs merges parallel fingers, so it matched, but the kit's PSP model
       depends strongly on finger width: simulated as drawn, the sinks
       carried 83 uA against 50 uA, the CMFB diodes 3.6 and 19.6 uA against
       10 uA each and xm3a 12.5 uA against 3 uA
     - every device drawn with the schematic's finger width and count
       (xm6 and xm8 at ng = 150 of 4.8 um, the width of the loads that
       mirror them), checked on each extracted instance; 17,050 um2
   * - a one-operating-point latch figure for the 40-sample hysteresis row,
       the open core's gain at 10 Hz with a loop closed for DC only holding
       its differential output at zero, stayed positive (8,000 to 40,000)
       with the cross-coupled pair at 3/1 um, where the sweep read 2.5 to
       5.7 mV of hysteresis at slow_cold and fast_cold
     - the equilibrium that the held loop finds is not the latch's middle
       branch, so its gain does not show the latch
     - not carried: the 40-sample row at slow_cold stands in signoff/pending
       until a figure that agrees with the sweep is found

Power-down
----------

Figures from ``signoff sim`` at the corner and gain named, on the extracted
cusp_core and cusp_bias unless the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix made then
   * - with only the iref shunt, the outputs fell to 27.6 mV (outn) and the
       output common mode to 47.7 mV on entering power-down (schematic,
       fast_hot, gain 8, vicm 0.6 V, the clamp removed from a scratch copy)
     - vbn discharges through the 20 kOhm filter into about 16 pF, so the
       50 uA sinks go on pulling after pdb has turned the second stage off
     - xmcl clamps vbn itself to vss on the mirrors' side of the filter:
       0.335 V and 0.526 V there
   * - bias.spice gave the filter's pole as 8 MHz
     - the 1 pF of cap_cmim was counted and the 2,080 um2 of l = 8 um mirror
       gates on vbn were not
     - an AC run puts the pole at 0.47 to 0.55 MHz (schematic), and the
       comment gives it
   * - the power-down bench stopped on "timestep too small" at tt and gain 8
       once the bias and core were extracted, 0.9 us after pd rose
     - the supply current of the second amplifier passed through zero in
       power-down, where the default abstol of 1 pA held the step down
     - abstol of 0.1 nA, 0.016 uA read in power-down as before
   * - the power-down bench took 77 CPU-seconds a run on the extracted
       blocks (9 s on the schematic)
     - with two extracted amplifiers every step is costly, and the 5 ns step
       limit set the step through the 13.5 us (65 s of analysis)
     - a 20 ns step limit, 30 s of analysis and 32 s a run, no figure moved by more than 0.1 mV
       or 20 ns; the wake-up time is read where the error crosses the band
       between two samples, not at the last sample outside it
   * - inner nets of the core (xcore.xota.n1) were not found on the
       extracted core
     - the extracted netlist names them with an underscore for the
       schematic's dot (xota_n1)
     - the bench reads the extracted names, which is what every run
       simulates
   * - the shunt's current, read from its device, had no value once the bias
       was extracted
     - the extracted bias renumbers its devices
     - the bench reads the iref pin's voltage and the current of its source
   * - the mixed-signal bench with enable cost 28 CPU-seconds a corner on the
       schematic, against 20 before, and a digital clock ring stopped Icarus
       with "time reversal" at every output edge
     - the analog clock's 1 ns edges held the solver to small steps through
       every wait, and a co-simulation output handed back less than one
       step after its clock edge cut the analog step short, which a retried
       step then undid in Icarus
     - the clock is a d_nand ring and the logic's outputs follow each clock
       edge by 15 ns, more than the 10 ns step limit: 7.2 s a corner on the
       schematic and 42 s on the extracted blocks (tt), with the gains and
       margins within a few nanoseconds of the analog clock's
   * - the headroom row read -784 mV at fast_hot (gains 2 and 4) in the first
       CI run with the bias drawn
     - the inverter's pMOS in the bias, on with no vds, carries its nMOS
       partner's leakage, which passes the 1 nA at which the row counts a
       device as conducting at 105 C
     - the headroom bench names the bias's devices with the network's
       switches; the rest of the bias is its diode, which its own connection
       keeps saturated. The diode had set the least margin at ff, 1.08 V,
       105 C in the Crossings record (80.0 mV, now 83.9 mV from the core)
