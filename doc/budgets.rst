.. ----------------------------------------------------------------------------
.. budgets.rst   settling, noise, offset and power budgets
.. ----------------------------------------------------------------------------

=====================================
balance-gain budgets
=====================================

The budgets below were set before the devices were sized, then checked
against the schematic. The noise split was revised once after the first
noise run, as section 3 says. Device data come from ``make gmid`` (gm/Id of the
kit's 1.8 V devices at 27 C, drains 0.3 V from their sources) and from the
switch bench. Measured figures come from ``make check`` (``signoff run`` on
signoff/balance_gain.toml, schematic with estimated wire loads) and from the
op bench, which prints the operating point of the core in the amplify phase.

1. Loads and feedback factor
============================

In the amplify phase each output carries the 1 pF SAR array, Cc of 0.2 pF to
vcntl (a virtual ground for the difference), the junctions of the cascodes
and gates (about 30 fF), and Cf in series with Cs and the summing-node
capacitance Cp. Cp is about 0.1 pF, of which 89 fF is the input device's
gate at tt (cgg from an operating point of the core, a run that is not
kept). The following table gives the resulting figures.

==========================  ==========  ============  ==========
Figure                      cap low     nominal       cap high
==========================  ==========  ============  ==========
Cs, Cf (one unit each)      0.88 pF     1.00 pF       1.12 pF
beta = Cf/(Cs + Cf + Cp)    0.47        0.48          0.48
CL per output               1.6 pF      1.75 pF       1.95 pF
==========================  ==========  ============  ==========

2. Settling
===========

The 0.1% error at 1.5 us after phi2 rises is split as follows, with the
requirements worked at ss_hot, where gm is lowest and CL highest.

================  ======  ============================================  ==========================
Part              Share   Requirement at ss_hot                         Design
================  ======  ============================================  ==========================
slewing           time    0.5 V in 0.45 us, tail >= 4.7 uA              6 uA tail, 0.33 us
linear settling   0.05%   7.6 tau in 1.05 us, tau <= 138 ns,            gm1 = 62 uS, tau = 66 ns
                          gm1 >= CL/(beta tau) = 30 uS
charge injection  0.02%   phi2 gates <= 10 kOhm at ss_cold, 1.7 V,      7.5 kOhm, at most 5.2 fC
                          then the smallest                             into the driven output
CMFB disturbance  0.02%   Cr moves only in phi1                         by construction
reserve           0.01%
================  ======  ============================================  ==========================

The loop bench finds the differential crossover at 2.2 to 3.6 MHz over the
corners (tau of 44 to 72 ns), and the settle bench reads at most 0.00023% at
1.5 us. The phi2 gates are transmission gates of nfet_01v8_lvt 1.6/0.15 and
pfet_01v8_lvt 2.25/0.35. Their charge lands on nodes that the loop drives,
and the summing-node gate leaves at most 0.38 fC at 0.9 V on each side, the
same on both. The charge figures come from transients of one gate into 1 pF
at each corner, which are not kept in the project.

3. Noise
========

The 150 uVrms limit at 85 C (kT = 4.94e-21 J) is split between the charge
sampled in phi1 and the OTA noise of phi2. The table gives the plan, the
device basis and what the noise bench reads at tt and at the ff corner.

=====================  =========  ==========================================  =========  =========
Source                 Budget     Basis                                       tt         ff, 85 C
=====================  =========  ==========================================  =========  =========
sampling kT/C          79 uV      2kT(Cs + Cf + Cp)/(Cs + Cf)^2, cap low      66 uV      71 uV
amplify-phase OTA      120 uV     4kT gamma (gm1 + gm_src + gm_sink)/gm1^2,   118 uV     126 uV
and switches                      band-limited by the loop, over gain 2
total                  144 uV     root sum of squares                         136 uV     144 uV
=====================  =========  ==========================================  =========  =========

The plan gave the amplify phase 90 uV at a noise factor near 3. At the
headroom of section 5 the PMOS sources cannot run below gm/Id 14.8 (make
gmid, L=4 at 0.3 uA per square), so they add 1.44 times the input pair's gm.
The sinks were moved to gm/Id 11 (L=7 at 3.5 uA per square), which adds 0.60
times. The amplify share was therefore set to 120 uV, and the sampling share
takes the rest. The estimate comes from .noise with static gate levels, as
ngspice has no periodic noise analysis.

4. Offset
=========

The input-referred offset is 1.1 times the OTA's, since 1/beta is 2.1 and the
gain is 2. A pair of area WL has sigma = A sqrt(2/WL), with A = 3.4 mV um for
nfet_01v8 and 5.9 mV um for pfet_01v8. The terms are as follows.

================  =============  ===========  ============  ==============
Pair              Area a side    Vt sigma     gm/gm1        At the OTA
================  =============  ===========  ============  ==============
input pair        25 um2         0.96 mV      1.00          0.96 mV
PMOS sources      400 um2        0.42 mV      1.44          0.60 mV
sinks             56 um2         0.64 mV      0.60          0.39 mV
total                                                       1.20 mV
================  =============  ===========  ============  ==============

At the input this is 1.32 mV, against 2 mV. The offset bench reads a sigma
of 1.40 mV over 40 seeded samples at tt, which also holds the mismatch of the
summing-node charge.

5. Headroom and device targets
==============================

At 1.7 V the output must reach 1.4 V, which leaves 0.3 V to the PMOS source
and its cascode, and at 0.4 V the NMOS cascode and sink share 0.4 V. Each
current source is built from unit devices of 1 uA, repeated, so every ratio
is exact. The table gives each device's operating density and gm/Id from
make gmid, and what the op bench reads at tt.

================  =========  ============  ========  ==================  ================
Device            Current    Size          Density   gm/Id (make gmid)   op bench, tt
================  =========  ============  ========  ==================  ================
input pair        3 uA       50/0.5        30 nA     23.5                gm 71.8 uS
tail              6 units    4/4           1 uA      17.6                margin 230 mV
PMOS source       7 units    14.3/4        0.28 uA   14.8                margin 54 mV
PMOS cascode      4 uA       40/1          0.1 uA    about 16            
NMOS cascode      4 uA       12/1          0.33 uA   about 21            
sink              4 units    2/7           3.5 uA    12.1                margin 102 mV
================  =========  ============  ========  ==================  ================

Density is current per square (W/L = 1), and margin is Vds - Vdsat. The bias
generator sets each cascode gate from a diode that runs at a higher density
than the cascode, so the PMOS sources keep 0.15 V and the sinks 0.26 V at tt.

6. Power
========

The supply current at tt, 1.8 V and 250 kS/s is shared as follows.

=========================  ===========  ==================
Block                      Budget       Design
=========================  ===========  ==================
bg_ota                     11 to 13 uA  14 uA (7 a side)
bg_bias, with iref         5 uA         6 uA (6 branches)
bg_clocks, with the gates  1 uA         0.47 uA
total                      17 to 19 uA  20.5 uA
=========================  ===========  ==================

The current bench reads 20.3 uA, against the 27 uA limit.
