.. ----------------------------------------------------------------------------
.. crossings.rst   rows at the crossings of the ranges
.. ----------------------------------------------------------------------------

=====================================
balance-gain crossings
=====================================

1. Corners
==========

The five sign-off corners pair slow transistors with low supply and high
passives, and fast transistors with high supply and low passives. The four
corners below cross those pairings. They are defined in char/crossings.toml,
which includes the stage's own configuration, so every bench and row is the
one that ``make check`` runs.

=================  =======  ======  ======  =====================
Corner             Process  Supply  Temp    Resistors, capacitors
=================  =======  ======  ======  =====================
ff_1v7_hot         ff       1.7 V   85 C    low
ss_1v9_cold        ss       1.9 V   -20 C   high
ss_caplow_hot      ss       1.7 V   85 C    low
ff_caphigh_cold    ff       1.9 V   -20 C   high
=================  =======  ======  ======  =====================

2. Run
======

``make crossings`` builds the layout, then runs with ``signoff sim`` the bench
of every row that holds at every corner (switch, clocks, function, settle,
gain, loop, cmloop, cmloop_sampling, headroom, noise, startup and
settle_fast) at each crossing, and writes build/crossings/summary.txt. The
core is simulated from its extraction, the sampler and the clock generator
from their schematics. The offset, current and op benches were not run,
since their rows hold at the typical corner alone. The target is outside CI,
and one run took about 2.5 minutes on 8 cores before the gain-4 benches
(function4, settle4, loop4, noise4 and gain_switch) joined its list. Those
have not been run at the crossings, and the sampler and the clock generator
have changed for the gain-4 setting since the run of section 3.

3. Results
==========

The table gives the worst figure of each row at each crossing, from one run
of ``make crossings`` at 2fc4e53, on the extracted core with the sampler and
the clock generator as schematics. The core has not changed since, and
the one later change to the layout scripts gives the same extracted
netlist. The sampler now has four 1 pF units a side in place of two 2 pF
units, and the clock generator the gated phases of the gain-4 setting. A row with two figures
(both steps, both gaps, both rails) shows the worse one.

==========================  ======================  ============  =============  ===========  ============
Row                         Limit                   ff 1.7 V hot  ss 1.9 V cold  ss caps low  ff caps high
==========================  ======================  ============  =============  ===========  ============
switch_resistance           <= 10 kOhm              3.30          4.37           5.45         2.48
clock_gap                   >= 5, <= 30 ns          12.5          11.1           18.4         8.4
clock_lead                  >= 3, <= 10 ns          5.8           4.9            7.3          4.1
clock_edge                  <= 2 ns                 0.28          0.28           0.34         0.23
output_hold                 >= 5 ns                 27.7          25.3           37.1         19.4
function                    <= 4 mV                 0.70          0.31           0.54         0.48
settling                    <= 0.1 %                0.00089       0.00004        0.00007      0.00025
gain_error                  <= 0.3 %                0.068         0.032          0.051        0.048
phase_margin                >= 60 deg               80.7          81.0           81.6         80.6
cm_phase_margin             >= 45 deg               88.6          89.1           89.6         88.5
cm_phase_margin_sampling    >= 45 deg               85.1          86.0           85.4         85.6
gain_end                    >= 61 dB                58.8 (miss)   76.2           62.5         73.6
noise, at 85 C              <= 150 uVrms            123.9         110.1          126.6        109.0
cm_startup                  <= 30 mV                2.76          4.21           3.02         3.82
start_state                 <= 2 mV                 0.21          0.19           0.29         0.21
settling_500k (stretch)     <= 0.1 %                0.049         0.139 (miss)   0.071        0.127 (miss)
==========================  ======================  ============  =============  ===========  ============

4. Misses
=========

The OTA gain at the ends of the swing reads 58.8 dB at ff, 1.7 V and 85 C,
against the project's 61 dB. The supply leaves the PMOS source and cascode
0.3 V at 1.4 V out, as at ss_hot, and their saturation margins are much the
same there (58 mV and 68 mV, make margins on the schematic at that corner),
but the fast devices' output resistance is lower, so the gain starts 2.8 dB
lower at mid-scale (75.1 dB) and falls by 15 to 16 dB toward the ends at
both corners. Wider source units (28/4)
gave 59.6 dB on the schematic, which does not close the gap. The case stays
listed in signoff/pending. The gain row of the specification holds there
with 0.068%, since it integrates the gain over the swing.

The headroom bench's DC paths were changed after this run, so that they draw
no current from the outputs (design notes, section 7.1), which raises the
gain that the bench reads. One run of that bench alone at this crossing
(``signoff sim char/crossings.toml headroom --corner ff_1v7_hot``) reads
59.0 dB, still short of 61 dB. The other figures of the table are from the
run before that change.

The 500 kS/s stretch row is missed at ss_1v9_cold and ff_caphigh_cold as it
is at ss_hot, because the 2 pF sampling units slow the stage (design notes,
section 5.2). It gates nothing.
