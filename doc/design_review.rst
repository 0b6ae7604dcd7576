Design review
=============

Before design work the plan went through a review that worked concrete
failing cases through it from the specification and the plan alone. Each
finding below is such a case, with the fix now in the design and the test or
run that covers it. Findings marked S were found by the first simulations of
the first cut and are handled the same way. Figures in the last column are
from the schematic: margins and row figures from one ``signoff run
signoff/cusp_transit.toml`` over the four corners, headroom margins from
``make headroom``.

===== ====================================================== ======== ========================================================= ==========================================================
id    failing case                                           severity fix                                                       covered by
===== ====================================================== ======== ========================================================= ==========================================================
R1    CM loop crosses 2.5 times above the differential loop  high     0.4 of each first-stage load on vcmfb_in, sense           cm_phase_margin at every corner (89 deg worst, fast_cold).
      when the error pair drives the whole load, leaving              resistors bypassed by cap_cmim, output pole well above    The crossing with cap bcs and res wcs at ff, 1.32 V,
      25 to 50 deg of CM margin                                       the CM crossover (second stage at 50 uA per side)         -40 C is not run yet and stands in signoff/pending
R2    the CM loop cannot be broken on a drawn, flat core     high     cusp_core has separate pins vcmfb_out and vcmfb_in,       cm_loop breaks between the two pins; on the extracted core
                                                                      joined only in cusp_transit.spice                         once it is drawn (layout pending)
R3    a break at vcmfb misreads the margin (inductor break   high     cm_loop injects voltage and current (Middlebrook) between cm_loop; the combination is tested on a synthetic loop
      moves the gate load, voltage-only injection reads               vcmfb_out and vcmfb_in, as dm_loop does at the summing    and on two ngspice loops of known margin
      T + (1 + T) Zs/Zl)                                              nodes                                                     (tests/test_loop.py)
R4    a shorted Rz costs about 5 deg and is caught by no     high     the circuit faults are an Rf unit left out and a bias     the two [[fault]] entries, each failing function_typical
      row, so it is no planted fault                                  diode entered ten times too wide; no Rz fault is planted
R5    the A5 denominator vanishes or turns negative, giving  medium   the resize tool refuses, naming the device, a zero or     tests/test_resize.py at i_f = 30 and just above the zero
      a huge or imaginary K'_L                                        negative denominator and a K'_L above K_L
R6    a test asserting "matches Table 3" fails on M6 and on  medium   K'_L is tested against the printed and the unrounded      tests/test_resize.py; the current difference is an
      the second-stage current                                        chains, lengths within 2 % with M6 rounded, and the       expected failure listed in the tests
                                                                      11.3 uA against 13.5 uA difference is kept as a listed
                                                                      miss
R7    the model has no sigma at the corners the yield needs  medium   offset also runs at slow_hot; block sigma benches at tt,  the offset row at three corners; the block sigma benches
                                                                      slow_cold and slow_hot feed make yield                    and make yield are not built yet (signoff/pending)
R8    the worst CM margin lies at a crossing that no corner  medium   run ff, 1.32 V, -40 C with cap bcs and res wcs once       not run yet (signoff/pending, crossings)
      visits                                                          outside CI, keep a row if it misses
R9    a fault patched into a drawn block's schematic stops   high     circuit faults sit in cusp_fbnet and cusp_bias, which     the two [[fault]] entries; the layout fault waits for the
      reaching the benches                                            stay schematic; the core's fault will patch its layout    layout (signoff/pending)
                                                                      script
R10   one K_mu for every device misstates the migration by   medium   K_mu per device from the pairing of kinds; the 3 um       tests/test_resize.py (per-device k_mu); doc/migration.rst
      the electron over hole mobility, since every device             oxide is stated as an assumption
      changes kind
S1    with 0.6 of each load on vbp, the output common mode   high     0.6 of each load is a 0.12x replica of the second-stage   cm_loop at every corner; the loop tool refuses a loop
      feeds back through Rf to the summing nodes, moves the           pMOS whose gates sit on the first-stage common mode       whose low-frequency gain is not positive
      tail (nMOS output resistance near 3 V) and closes an            (two 1 MOhm rhigh), so the first-stage common mode has a
      inner positive CM loop of gain 24; the plant of the             low impedance of its own; vbp and the pMOS bias leg are
      CMFB loop is then unstable and the injection at vcmfb           removed
      reads 37 dB at -180 deg
S2    the input pair leaves saturation at 0.8 V common mode  medium   second-stage pMOS widened to 240 um (vsg near 0.37 V at   headroom bench: pair margin 92 mV at slow_hot, 0.8 V;
      at slow_hot, where the nMOS vgs is lowest and the               slow_hot)                                                 tail margin 106 mV at slow_cold, 0.6 V
      second-stage vsg highest, costing loop gain
===== ====================================================== ======== ========================================================= ==========================================================

Not counted as faults: the ratio-mismatch budget needs rppd units at least
1.6 um wide, and the units are 2 um wide. The noise budget adds up to
51.4 uVrms rather than 50.
