Migration
=========

The OTA of cusp-transit starts from the two-stage Miller OTA of Laker and
Sansen in its 3 um, 5 V sizing, as given in Table 3, design (1), of
Galup-Montoro, Schneider and Coitinho, "Resizing Rules for MOS Analog-Design
Reuse" (IEEE Design & Test of Computers, 2002). It is moved to sg13_lv devices
by the channel-length resizing of that paper (sidebar "Redesign equations",
equations A3 to A5). The rule-sized first pass below is generated, simulated
and kept as a reference for the tuned design.

Original design
---------------

The 3 um process is known only through Table 3, design (1). I_S per square
is I_D / (i_f W/L) of each device, and it falls in two groups of about 7.0 nA
and 20 nA. Their ratio of 2.9 is that of electron to hole mobility, so the
original has a pMOS input pair (M1, M2), a pMOS tail (M7) with its bias diode
(M8) and a pMOS second-stage source (M5). The loads (M3, M4) and the
second-stage driver (M6) are nMOS.

====== ==== ====== ====== ======== ===== ===================
device kind W (um) L (um) I_D (uA) i_f   I_S per square (nA)
====== ==== ====== ====== ======== ===== ===================
M1, M2 pMOS 26     16     1.25     110   6.99
M3, M4 nMOS 10     10     1.25     62.5  20.0
M5     pMOS 55     5      22.3     275   7.37
M6     nMOS 115    5      22.3     47    20.6
M7, M8 pMOS 13     10     2.5      275   6.99
====== ==== ====== ====== ======== ===== ===================

The Miller capacitor is 1 pF with no nulling resistor, and the load is 10 pF
with 100 kOhm. Table 4 of the paper gives 73 dB of gain, 65 degrees of phase
margin, 1.00 MHz of gain-bandwidth and 27 uA of total current.

Resizing rules
--------------

``cusp_transit.resize`` applies A3 to A5 to a list of devices. The device with
the lowest inversion level is fully scaled (L divided by K_L), and A3 gives its
new inversion level. A4 then gives the current factor K_I, which every branch
current takes. Each other device gets its own length factor K'_L from A5 and
keeps its place in the inversion scale. Widths follow W K_V^2 K'_L / K_ox.
The fully scaled device takes K_L itself rather than the value A5 returns for
it. ::

    python3 -m cusp_transit.resize --k-v KV --k-ox KOX --k-l KL --k-mu KMU DEVICES.csv

DEVICES.csv has the columns name, w_um, l_um, id_ua and i_f, and an optional
k_mu column that overrides ``--k-mu`` for its device. The resized devices are
printed as CSV with the same five columns, and K_I goes to standard error.
``--k-i`` replaces the K_I of A4, to follow a published chain that rounds it.

The tool exits non-zero and names the device when an inversion level is
missing, unreadable, zero or negative, when the denominator of A5 (the resized
sqrt(1 + i_fN) - 1) is zero or negative, and when K'_L exceeds K_L. With K_I
= 0.61, K_V = 1.5 and K_mu = 1.6 the denominator is zero at i_f = 39.7.
Because the denominator does not depend on K_mu, a device only reaches these
cases with a rounded K_I or with a K_mu of its own that is larger than that of
the fully scaled device.

The paper's example is the tool's test. With i_f = 47, K_L = 8.6, K_mu = 1.6
and K_V = 1.5, A3 gives i_fN = 0.273 and A4 gives K_I = 0.604, printed 0.61 in
the paper.

======== ================== ================== =============
i_f      K'_L, K_I = 0.61   K'_L, K_I = 0.604  paper
======== ================== ================== =============
62.5     5.08               5.23               5.1
110      3.68               3.73               3.7
275      3.00               3.03               3.0
======== ================== ================== =============

The unrounded chain is within 2 % of the lengths and widths of Table 3, design
(3), except the fully scaled M6, whose 0.581 um is printed as 0.60. Table 3
gives M5 and M6 11.3 uA, but K_I times 22.3 uA is 13.5 uA. The tests keep this
as an expected failure rather than adjust the rule to the table.

sg13_lv devices
---------------

n and I_S come from the testbench ``devices``, a gate sweep from -0.6 V to
1.2 V in 5 mV steps of sg13_lv_nmos and sg13_lv_pmos with W = 10 L, the drain
at VDD/2 and the source at 0. The pMOS is mirrored (gate and drain negative).
Fingers are 5 um wide or less, because the model gives about 30 % less
current for a single pMOS finger 40 um wide than for four of 10 um. The current is
read at the source, to keep drain leakage out.

The slope factor is n = 1/(phi_t max(gm/Id)), taken at the weak-inversion peak
of gm/Id. The peak is sought only down to i_f of about 3e-3, because leakage
bends the curve below that at 105 C and a spike where the leakage changes sign
would otherwise pass for the peak. At that i_f the ACM gm/Id is within 0.1 %
of its limit. I_S is a third of the current where gm/Id
has fallen to 2/3 of the peak, which is i_f = 3 in the ACM model. The gate
voltage there is the ACM threshold, where the pinch-off voltage equals the
source voltage. The tables are ``migration/devices_CORNER.csv``, one for each
locked corner, made by ``make devices``, which runs ::

    python3 migration/device_table.py --corner CORNER

for each corner. It runs ``signoff sim signoff/cusp_transit.toml devices
--corner CORNER`` and extracts from the figures that the deck prints. A device
whose sweep cannot be read is named in its table and left out. That happens
once: the pMOS at L = 0.13 um at fast_hot, whose gm/Id keeps rising to
i_f near 0.05, so its peak lies above the weak-inversion bound. No device of
the design is that short. The tables below are those five files, with W = 10 L.

.. list-table:: slope factor n
   :header-rows: 1

   * - kind
     - L (um)
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - nmos
     - 0.13
     - 1.399
     - 1.302
     - 1.259
     - 1.513
     - 1.401
   * - nmos
     - 0.5
     - 1.244
     - 1.229
     - 1.222
     - 1.270
     - 1.251
   * - nmos
     - 1
     - 1.226
     - 1.221
     - 1.220
     - 1.240
     - 1.235
   * - nmos
     - 2
     - 1.218
     - 1.218
     - 1.221
     - 1.226
     - 1.228
   * - nmos
     - 4
     - 1.216
     - 1.217
     - 1.223
     - 1.220
     - 1.226
   * - nmos
     - 8
     - 1.215
     - 1.218
     - 1.226
     - 1.217
     - 1.226
   * - pmos
     - 0.13
     - 1.479
     - 1.417
     - 1.362
     - 1.653
     - not extracted
   * - pmos
     - 0.5
     - 1.250
     - 1.226
     - 1.258
     - 1.258
     - 1.284
   * - pmos
     - 1
     - 1.224
     - 1.203
     - 1.245
     - 1.215
     - 1.257
   * - pmos
     - 2
     - 1.214
     - 1.194
     - 1.240
     - 1.199
     - 1.247
   * - pmos
     - 4
     - 1.210
     - 1.191
     - 1.238
     - 1.193
     - 1.243
   * - pmos
     - 8
     - 1.209
     - 1.190
     - 1.237
     - 1.192
     - 1.241

.. list-table:: I_S per square (nA)
   :header-rows: 1

   * - kind
     - L (um)
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - nmos
     - 0.13
     - 115.2
     - 56.7
     - 135.7
     - 82.5
     - 184.7
   * - nmos
     - 0.5
     - 188.1
     - 149.8
     - 180.9
     - 180.0
     - 210.2
   * - nmos
     - 1
     - 197.1
     - 168.6
     - 185.7
     - 196.4
     - 210.4
   * - nmos
     - 2
     - 200.4
     - 176.7
     - 189.0
     - 201.4
     - 210.5
   * - nmos
     - 4
     - 201.9
     - 179.9
     - 191.9
     - 201.8
     - 211.2
   * - nmos
     - 8
     - 203.0
     - 181.1
     - 194.7
     - 200.8
     - 212.2
   * - pmos
     - 0.13
     - 90.1
     - 60.3
     - 96.4
     - 86.7
     - not extracted
   * - pmos
     - 0.5
     - 56.5
     - 41.6
     - 68.0
     - 47.2
     - 78.9
   * - pmos
     - 1
     - 54.9
     - 40.7
     - 67.3
     - 44.4
     - 75.9
   * - pmos
     - 2
     - 53.3
     - 39.4
     - 66.2
     - 42.2
     - 73.6
   * - pmos
     - 4
     - 51.9
     - 38.2
     - 65.0
     - 40.6
     - 71.8
   * - pmos
     - 8
     - 51.0
     - 37.3
     - 64.1
     - 39.5
     - 70.5

The nMOS threshold falls with length and the pMOS threshold less so, as the
process specification states. Values between lengths are interpolated in log
L.

At the lengths that the design uses, the corners give (from the five committed
tables):

========== ======= ============= ======= ============= ======= =============
corner     n, nMOS I_S/sq (nA),  n, nMOS I_S/sq (nA),  n, pMOS I_S/sq (nA),
           4 um    nMOS 4 um     8 um    nMOS 8 um     1 um    pMOS 1 um
========== ======= ============= ======= ============= ======= =============
tt         1.216   201.9         1.215   203.0         1.224   54.9
slow_cold  1.217   179.9         1.218   181.1         1.203   40.7
slow_hot   1.223   191.9         1.226   194.7         1.245   67.3
fast_cold  1.220   201.8         1.217   200.8         1.215   44.4
fast_hot   1.226   211.2         1.226   212.2         1.257   75.9
========== ======= ============= ======= ============= ======= =============

Scale factors
-------------

======== ======================= ==============================================
factor   value                   how it is found
======== ======================= ==============================================
K_V      1.581                   K_V^2 = 2.5 is the transconductance scale,
                                 (GB C) of cusp-transit over (GB C) of the
                                 original: 10 MHz into 2.5 pF against 1 MHz
                                 into 10 pF
K_ox     18.75                   oxide thickness, 42 nm over 2.24 nm
K_L      23.08                   minimum length, 3 um over 0.13 um
K_mu     0.647 to 0.688 (M1,     K_ox times the ratio of I_S per square of the
         M2, M5, M7, M8), 6.77   3 um device to that of its sg13_lv kind at the
         (M3, M4), 5.00 (M6)     new length
K_I      0.648                   A3 and A4 at M6, the lowest inversion level
Cc       0.25 pF                 1 pF scaled with the load, 2.5 pF over 10 pF
======== ======================= ==============================================

The load of 2.5 pF is the 2 pF of the specification plus about 0.5 pF for the
feedback network (Cf and the capacitance of the rppd units). K_V^2 scales every
transconductance, and Cc follows the load, so the gain-bandwidth scales by
10 and the ratios that set the phase margin are kept.

cusp-transit has an nMOS input pair, so every device changes kind. K_mu is
taken per device from its pairing (3 um pMOS to sg13_lv nMOS, 3 um nMOS to
sg13_lv pMOS). I_S per square is mu n C'ox phi_t^2/2, so its ratio gives
K_ox/K_mu directly (3.75 for M6, 2.77 for M3 and M4, 27 to 29 for the rest).
The n of the 3 um process is unknown and is taken equal to that of sg13_lv,
so the ratio of the slope factors is folded into K_mu. Because K_mu depends
on the new length and the length on K_mu, the two are iterated until the
lengths settle.

Rule-sized first pass
---------------------

``migration/first_pass.py`` reads Table 3, design (1), from
``migration/table3_design1.csv`` and the device table, sizes every device and
writes the subcircuit ``cusp_rule_ota`` to ``migration/ota_first_pass.spice``
with the sizes in ``migration/first_pass.csv``. ::

    python3 migration/first_pass.py

It is the single-ended Miller OTA of the original with every kind flipped: an
nMOS input pair, tail, bias diode and second-stage sink, pMOS loads and a pMOS
second-stage driver. Cc is a cap_cmim of 12.91 um by 12.91 um, and there is
no nulling resistor, as in the original. Drawn lengths are rounded to 10 nm
and fingers to 10 nm of width with 5 um or less each. No length fell below
0.13 um, so none was clamped.

====== ========== ====== ======= ======= ====== ======== ======== ======== ========
device new kind   K_mu   K'_L    W (um)  L (um) I_D (uA) i_f      W drawn  fingers
====== ========== ====== ======= ======= ====== ======== ======== ======== ========
M1, M2 nMOS       0.647  2.50    8.65    6.41   0.810    2.96     8.64     2
M3, M4 pMOS       6.77   12.0    16.06   0.830  0.810    0.757    16.04    4
M5     nMOS       0.688  2.05    15.00   2.44   14.46    11.7     15.00    4
M6     pMOS       5.00   23.08   353.8   0.217  14.46    0.114    353.6    71
M7, M8 nMOS       0.648  1.99    3.44    5.04   1.621    11.7     3.44     1
====== ========== ====== ======= ======= ====== ======== ======== ======== ========

The testbench ``rule_ota`` runs the first pass open loop at 1.2 V with a 2 pF
load and no resistive load. A bench current of 1.62 uA (M8's current) feeds
ibias from its own supply, so the supply current excludes it. The input
common mode is 0.6 V, and the inverting input follows the output through
10 MOhm and 1 F, so the operating point is found in open loop while the input
is an AC ground above about 1e-8 Hz. The figures below are from the
schematic at the five corners, from one run of ``make rule-ota``, which is ::

    signoff sim signoff/cusp_transit.toml rule_ota --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0

Table 4, design (1), gives the original 73 dB of DC gain, 1.00 MHz of
unity-gain frequency, 65 deg of phase margin and 27 uA.

.. list-table:: rule-sized first pass, open loop into 2 pF
   :header-rows: 1

   * - corner
     - DC gain
     - unity-gain freq.
     - phase margin
     - supply current
     - first-stage output
   * - tt
     - 65.6 dB
     - 6.41 MHz
     - 49.9 deg
     - 15.0 uA
     - 0.904 V
   * - slow_cold
     - 66.0 dB
     - 7.21 MHz
     - 51.2 deg
     - 13.2 uA
     - 0.674 V
   * - slow_hot
     - 62.7 dB
     - 4.80 MHz
     - 53.1 deg
     - 14.8 uA
     - 0.813 V
   * - fast_cold
     - 67.9 dB
     - 8.64 MHz
     - 45.8 deg
     - 15.4 uA
     - 1.015 V
   * - fast_hot
     - 60.8 dB
     - 5.63 MHz
     - 47.9 deg
     - 16.3 uA
     - 1.161 V

The tuned design at the same corners is below. Its open-loop gain is the row
core_open_loop_gain of ``signoff run signoff/cusp_core.toml`` (extracted
core, 2 pF and 100 kOhm per side). The crossover and phase margin are those of
the differential loop closed through the feedback network (feedback factor
near 0.2, bench dm_loop) and the supply current is that of the whole amplifier,
both from ``signoff run signoff/cusp_transit.toml`` on the extracted core.
The tuned OTA's gain-bandwidth is therefore about five times the crossover.

.. list-table:: tuned design, extracted core
   :header-rows: 1

   * - corner
     - open-loop gain
     - loop crossover
     - loop phase margin
     - supply current
   * - tt
     - 70.0 dB
     - 5.46 MHz
     - 73.6 deg
     - 142 uA
   * - slow_cold
     - 71.4 dB
     - 6.45 MHz
     - 78.3 deg
     - 141 uA
   * - slow_hot
     - 64.5 dB
     - 4.10 MHz
     - 77.8 deg
     - 142 uA
   * - fast_cold
     - 76.5 dB
     - 7.17 MHz
     - 68.0 deg
     - 144 uA
   * - fast_hot
     - 67.1 dB
     - 4.66 MHz
     - 68.6 deg
     - 144 uA

The first pass loses 5 dB of gain from cold to hot and its phase margin falls
to 45.8 deg at fast_cold. Its first-stage output moves from 0.67 V to 1.16 V
across the corners, because the second-stage pMOS runs at i_f near 0.1 and its
vsg follows the threshold. At fast_hot that leaves the pMOS driver 0.16 V of
vsg.

At tt the output sits at 0.601 V and the first-stage output at 0.904 V. At
that operating point (read with ngspice's show command from the same deck, run
outside signoff) the input pair has gm = 17.5 uS, which with Cc alone would
give 11 MHz. M6 adds 0.13 pF of gate-drain overlap across Cc, so the
unity-gain frequency falls short of the 10 MHz that the scaling aims at, and
the phase margin is lower than the original's. The rule keeps each device's
f_T, while the specification asks for ten times the original bandwidth, so
parasitic capacitance weighs more than in the 3 um design. The input pair
runs at 0.81 uA, far below what the noise budget needs.

Assumptions
-----------

- The gate oxide of the 3 um process is taken as 42 nm, since neither
  reference gives it. With the paper's K_ox of 5.5 it puts the 0.35 um oxide
  near 7.6 nm, a usual figure for that node. K_ox and through it every K_mu
  scale with this value.
- The slope factor of the 3 um process equals that of sg13_lv.
- The feedback network adds about 0.5 pF to the 2 pF load.
- The original's gain-bandwidth and load are those of Table 4 and Table 3,
  design (1).
- The first pass is simulated on the schematic only, and open loop only.

Tuned design
------------

The tuned design keeps the two-stage Miller topology of the rule-sized pass,
made fully differential, and departs from it where the specification and
SG13G2 demand. Its figures are in the README.

========================= ================================ ==================================================
item                      rule-sized first pass            tuned design, and why
========================= ================================ ==================================================
output                    single-ended                     differential, with CMFB through resistive sensing
                                                           (rhigh, 0.95 MOhm per side, bypassed by 0.2 pF)
input pair                8.65/6.41 um, 0.81 uA            80/4 um, 10 uA each; gm near 220 uS for the noise
                                                           budget, a low vgs so the tail keeps its margin at
                                                           1.08 V, and twice the output resistance of 2 um
tail                      15.0/2.44 um, 14.5 uA            32/8 um, 20 uA, twice the bias unit
first-stage loads         16.06/0.83 um, 0.81 uA           115.2/1 um on vcmfb (12 uA, 1.2 times the CMFB
                                                           diode) and a 43.2/1 um replica of the second-stage
                                                           pMOS on the first-stage common mode (3 uA), so the
                                                           output common mode cannot close a positive loop
                                                           through Rf and the tail; the local resistors' bodies
                                                           sit on vdd; a 1.5/1 um cross-coupled pair cancels
                                                           part of the first stage's output conductance
second-stage pMOS         353.8/0.217 um, 14.5 uA          720/1 um, 50 uA; its low vsg lifts n1, which keeps
                                                           the input pair in saturation at the gain-8 tap
                                                           (0.78 V) at 1.08 V and 105 C
second-stage sink         3.44/5.04 um (bias diode)        80/8 um, five bias units at the bias diode's length
compensation              0.25 pF, no nulling resistor     1.0 pF cap_cmim per side, fed back through a 16/1 um
                                                           common-gate nMOS buffer at 5 uA (indirect
                                                           compensation), whose gate comes from a two-diode
                                                           leg at 2.5 uA; Cc is sized for the phase margin
CMFB error amplifier      none                             40/4 um nMOS pair on a 32/8 um tail, 96/1 um pMOS
                                                           diode loads, whose sense side drives the 0.7 part
                                                           of the first-stage loads
bias                      1.62 uA diode                    10 uA from the bench into a 16/8 um diode, vbn
                                                           filtered by 20 kOhm and 1 pF
========================= ================================ ==================================================

Every nMOS current source uses L = 8 um and the input and error pairs L =
4 um, because the sg13_lv nMOS has a gm/gds of only 26 at L = 1 um and 47 at
L = 8 um (ngspice operating points of single devices at tt, 10 uA and 0.35 V
drain, run during bring-up and not kept as a bench). With the tail, the bias
diode and the sinks all at 8 um, every mirror ratio is a ratio of widths. The
pMOS loads reach gm/gds above 100 at L = 1 um and do not limit the gain
(operating point of the schematic at tt).

The first cut had 2.4 pF Miller capacitors (40 by 40 um, 3,200 um2 of MIM for
the pair) and 99 to 113 deg of differential phase margin. At 1.0 pF (26 by
26 um, 1,352 um2) the margin is 70 to 80 deg on the schematic and 68 to 78
deg on the extracted core (dm_loop at the five corners, ``signoff sim`` before
and ``signoff run`` after the core was drawn), and 1,848 um2 of MIM is saved.

The second cut keeps 1.0 pF but feeds each capacitor back through a
common-gate buffer, which leaves no right-half-plane zero to null, so the
19/1 um nulling resistors are gone. The buffer's 1/gm in series with Cc is a
left-half-plane zero that lifts the loop gain above the crossover, so the
buffer runs at 5 uA and 16/1 um, where the differential margin stays at 71
deg or more at every gain on the extracted second drawing (``signoff sim``
of dm_loop at the five corners).

Changes and reasons
-------------------

Every change from the rule-sized pass to the tuned design is listed below with
its reason. The figures come from the tables above, from Design failures and
from the last ``signoff run`` of both configurations, on the extracted core.
The buffer and supply-rejection figures come from ``signoff sim`` on the schematic of the second cut.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - change
     - reason
     - shown by
   * - every device changes kind, for an nMOS input pair
     - the input common mode reaches 0.8 V at a 1.08 V supply, which leaves
       0.28 V for a pMOS pair's vsg and its tail, against a pMOS threshold
       of 0.36 V or more. The nMOS at L = 4 um has a threshold near 0.22 V
       and 3.7 times the I_S per square of the pMOS at 1 um, so the pair
       reaches its gm at a low vgs
     - headroom row, device tables
   * - differential output, with the CMFB driving 0.7 of each first-stage load
     - the specification asks for a fully differential amplifier whose
       output common mode follows vocm. The other 0.3 of each load holds the
       first-stage common mode locally, because with all of the load on
       vcmfb the output common mode closed a positive loop through Rf and the
       tail
     - cm_loop, output_cm rows
   * - each Miller capacitor fed back through a common-gate buffer
     - a capacitor from the output to n1, which follows vdd, carried supply
       ripple onto the output common mode, and the first cut needed a
       nulling resistor for its right-half-plane zero. Ending the capacitor
       on the source of a buffer held from vss removes both; the buffer's
       5 uA and 16/1 um keep its 1/gm small enough to leave the differential
       margin above 70 deg at gain 2
     - dm_loop and supply_rejection_cm rows
   * - single devices, no cascodes, and long channels for gain
     - the output swings from 0.4 V to 0.8 V at 1.08 V, which leaves room for
       one vdsat and its margin below and above it, not two
     - headroom row (least margin 83.6 mV at the corners, 50 mV own limit)
   * - input pair 80/4 um at 10 uA, second-stage pMOS 720/1 um at 50 uA
     - a low vgs of the pair and a vsg near 0.35 V of the second stage keep
       the pair in saturation at the gain-8 tap (0.78 V) and 105 C at 1.08 V,
       and 220 uS of pair gm holds the noise near 42 uVrms (noise row, tt)
     - headroom and noise rows
   * - sinks, tail and bias diode at L = 8 um, input and error pairs at 4 um, a
       cross-coupled pMOS pair on the first stage
     - loop-gain repair. The sg13_lv nMOS has a gm/gds of 26 at L = 1 um, and
       the first sizing gave 40.8 dB of differential loop gain and -1.12 % of
       gain error at ff, 1.08 V, 105 C. The repairs give 51.2 to 62.5 dB at
       the corners and 49.4 dB or more at the crossings
     - dm_loop, gain_error rows, the Crossings record
   * - Miller capacitors of 1.0 pF
     - the rule's 0.25 pF leaves 45.8 deg at fast_cold in the first pass, and
       the first cut's 2.4 pF gave 99 to 113 deg. 1.0 pF gives 68.0 to 78.3
       deg on the extracted core with 1,848 um2 less MIM than 2.4 pF
     - dm_loop row
   * - a 10 uA bench reference into a 16/8 um diode with an RC filter
     - the specification feeds the bias from a bench current, and ten times
       the rule's 1.62 uA keeps the mirror ratios of the sinks and tails at
       five and two units
     - supply row (142 uA at tt)
