Design failures
===============

Each failure below was met while the first cut was brought up, with its cause
and the fix that the design now carries. Its figures come from ngspice runs of
the schematic at tt, or at the corner named, made during bring-up with the
kit's corner models; those scratch decks are not kept, and the benches that
now cover each case are named in doc/design_review.rst.

======================================== ============================================= ==============================================
failure                                  cause                                         fix
======================================== ============================================= ==============================================
every current zero at the first          the bias diode sat on vbn while the bench     the diode's drain is the iref pin, and an
operating point (vbn at 0.3 mV)          current entered the iref pin, which was       rppd and cap_cmim filter join it to vbn
                                         joined to nothing
gain error -1.4 % at tt (loop gain       sg13_lv nMOS output resistance is low (gm/gds the input pair moved to L = 2 um, the sinks
near 51 dB)                              of 26 at L = 1 um and 47 at L = 8 um), so     to L = 4 um, the second stage to 50 uA; the
                                         the input pair and the sinks set the gain     CMFB sense resistors raised to 520 kOhm
output common mode 10 to 15 mV low       the pMOS bias leg saw vds = vbp while the     solved by the local common-mode loads below,
                                         reference diode saw vbn, and the nMOS         which no longer take vbp
                                         output resistance turned the 0.3 V
                                         difference into 5 % more load current
a level-shift diode under the pMOS bias  the shift follows vdd through vbp, so it      removed
leg made the error worse (19 mV at       left the leg at 0.11 V at slow_cold and
slow_cold)                               0.47 V at fast_cold
cm_loop read 37 dB at -180 deg           output common mode reaches the summing        0.6 of each load became a replica of the
                                         nodes through Rf (one fifth), moves the       second-stage pMOS with its gates on the
                                         tail, and the tail's 5.8 uS output            first-stage common mode (two 1 MOhm rhigh),
                                         conductance closes a positive loop of gain    so that node has 53 uS of its own and the
                                         24 inside the CMFB plant                      inner loop falls to about 0.3
noise total read 6 mVrms                 ngspice's noise totals are already volts      the bench prints inoise_total as it is
                                         rms, and the bench took a square root
input pair 40 mV from the edge of        at 105 C the nMOS vgs is lowest, so the pair  second-stage pMOS widened to 240 um, which
saturation at 0.8 V common mode,         source rides high, while the second-stage     lowers its vsg by about 30 mV; the margin is
slow_hot                                 vsg sets the drain                            92 mV and the gain error -1.05 % worst
======================================== ============================================= ==============================================
