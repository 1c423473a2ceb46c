.. ----------------------------------------------------------------------------
.. budgets.rst   settling, noise, offset and power budgets
.. ----------------------------------------------------------------------------

=====================================
balance-gain budgets
=====================================

The budgets below were set before the devices were sized and revised once
the first circuit had been run, as the design notes record. Device data come
from ``make gmid`` (gm/Id of the kit's 1.8 V devices at 27 C) and ``make
margins`` (operating point of the OTA on the schematic). Measured figures
come from the run of .ci/run on a clean clone of 11f8679 (``make check``),
whose stage configuration simulates the extracted bg_core with the schematic
sampler and clock generator, as the README results table gives them.

1. Loads and feedback factor
============================

In the amplify phase each output carries the 1 pF SAR array, Cc of 0.2 pF to
vcntl (a virtual ground for the difference), about 50 fF of junctions and
wiring, and Cf in series with Cs and the summing-node capacitance Cp. Cp is
about 0.2 pF, most of it the gate of the 100 um input device. Cs and Cf are
one 2 pF unit each. The table gives the resulting figures.

==========================  ==========  ============  ==========
Figure                      cap low     nominal       cap high
==========================  ==========  ============  ==========
Cs, Cf (one unit each)      1.76 pF     2.00 pF       2.24 pF
beta = Cf/(Cs + Cf + Cp)    0.47        0.48          0.48
CL per output               2.0 pF      2.3 pF        2.6 pF
==========================  ==========  ============  ==========

2. Settling
===========

The 0.1% error at 1.5 us after phi2 rises is split as follows, with the
requirements worked at ss_hot, where gm is lowest and CL highest.

================  ======  ============================================  ==========================
Part              Share   Requirement at ss_hot                         Design
================  ======  ============================================  ==========================
slewing           time    0.5 V in 0.45 us, tail >= 5.8 uA              6 uA tail, 0.43 us
linear settling   0.05%   7.6 tau in 1.05 us, tau <= 138 ns             tau = 94 ns
charge injection  0.02%   phi2 gates <= 10 kOhm at ss_cold, 1.7 V,      7.5 kOhm, at most 5.2 fC
                          then the smallest                             into the driven output
CMFB disturbance  0.02%   Cr moves only in phi1                         by construction
reserve           0.01%
================  ======  ============================================  ==========================

The loop bench finds the differential crossover at 1.70 to 2.70 MHz over the
corners (tau of 59 to 94 ns), and the settle bench reads at most 0.00025% at
1.5 us. The phi2 gates are transmission gates of nfet_01v8_lvt 1.6/0.15 and
pfet_01v8_lvt 2.25/0.35. Their charge lands on nodes that the loop drives,
and the summing-node gate leaves at most 0.38 fC at 0.9 V on each side, the
same on both. The charge figures come from transients of one gate into 1 pF
at each corner, which are not kept in the project.

The 2 pF units cost the 500 kS/s stretch row, which reads 0.60% at 0.7 us at
ss_hot. The design notes, section 5.2, give the trade.

3. Noise
========

The 150 uVrms limit at 85 C is split between the charge sampled in phi1 and
the OTA noise of phi2, and the design target is 135 uV at every corner. The
sampled part is taken no lower than the analytic kT/C of Cs and Cf, kT/(Cs +
Cf) on each side, because the kit's gate channel noise at zero drain-source
voltage gives only about 83% of it. The table gives the plan and what the
noise bench reads at 85 C on the extracted core.

=====================  =========  ==========================================  =========  =========
Source                 Budget     Basis                                       ss, 85 C   ff, 85 C
=====================  =========  ==========================================  =========  =========
sampling kT/C          55 uV      kT (1/(Cs + Cf)) on each side, cap low      47.0 uV    52.9 uV
amplify-phase OTA      120 uV     4kT gamma (gm1 + gm_src + gm_sink)/gm1^2,   101.6 uV   111.3 uV
and switches                      band-limited by the loop, over gain 2
total                  132 uV     root sum of squares                         111.9 uV   123.2 uV
=====================  =========  ==========================================  =========  =========

At mid-scale on the schematic at tt each side has gm1 = 74 uS, 110 uS in the
PMOS sources and 43 uS in the sinks (make margins), so the current sources
add 2.1 times the input pair's gm to the channel noise. ``make noise-groups``
splits the amplify-phase noise by group of devices on the schematic. The
estimate comes from .noise with static gate levels, as ngspice has no
periodic noise analysis.

4. Offset
=========

The input-referred offset is 1.1 times the OTA's, since 1/beta is 2.1 and the
gain is 2. A pair of area WL has sigma = A sqrt(2/WL), with A = 3.4 mV um for
nfet_01v8 and 5.9 mV um for pfet_01v8. The sources and sinks enter weighted
by their gm over gm1 from section 3. The terms are as follows.

================  =============  ===========  ============  ==============
Pair              Area a side    Vt sigma     gm/gm1        At the OTA
================  =============  ===========  ============  ==============
input pair        50 um2         0.68 mV      1.00          0.68 mV
PMOS sources      560 um2        0.35 mV      1.48          0.52 mV
sinks             56 um2         0.64 mV      0.58          0.37 mV
total                                                       0.93 mV
================  =============  ===========  ============  ==============

At the input this is 1.03 mV, against 2 mV. The offset bench reads a sigma
of 1.28 mV over 40 seeded samples at tt, which also holds the mismatch of
the summing-node charge.

5. Headroom and device targets
==============================

At 1.7 V the output must reach 1.4 V, which leaves 0.3 V to the PMOS source
and its cascode, and at 0.4 V the NMOS cascode and sink share 0.4 V. Each
current source is built from unit devices of 1 uA, repeated, so every ratio
is exact, and each bias replica is drawn with the finger width of the device
it mirrors. The table gives each device and its saturation margin (Vds -
Vdsat) at the end of the swing where it is tightest, at ss_hot (make margins,
schematic).

================  =========  ==============  ================  =====================
Device            Current    Size            Fingers           Margin at ss_hot
================  =========  ==============  ================  =====================
input pair        3 uA       2 x 50/0.5      8 of 12.5/0.5     
tail              6 units    4/4             single            
PMOS source       7 units    20/4            single            60 mV at 1.4 V out
PMOS cascode      4 uA       80/2            4 of 20/2         63 mV at 1.4 V out
NMOS cascode      4 uA       24/2            4 of 6/2          46 mV at 0.4 V out
sink              4 units    2/7             single            84 mV at 0.4 V out
================  =========  ==============  ================  =====================

The headroom bench holds the OTA gain at the ends of the swing to 62.9 dB at
ss_hot and at least 70.9 dB at the other corners, with 77.3 to 80.5 dB at
mid-scale (extracted core).

6. Power
========

The supply current at tt, 1.8 V and 250 kS/s is shared as follows. The
Design column gives the nominal branch currents, and for the clock generator
the draw that the clocks bench read on the schematic at tt before it ran the
whole stage (design notes, section 3.1).

=========================  ===========  ==================
Block                      Budget       Design
=========================  ===========  ==================
bg_ota                     11 to 13 uA  14 uA (7 a side)
bg_bias, with iref         5 uA         6 uA (6 branches)
bg_clocks, with the gates  1 uA         0.47 uA
total                      17 to 19 uA  20.5 uA
=========================  ===========  ==================

The current bench reads 20.3 uA on the extracted core, against the 27 uA
limit and the 22 uA kept at typical.
