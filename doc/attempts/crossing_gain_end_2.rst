.. ----------------------------------------------------------------------------
.. crossing_gain_end_2.rst   OTA end gain at the crossing, attempt 2
.. ----------------------------------------------------------------------------

=====================================
crossing_gain_end, attempt 2
=====================================

1. Case
=======

The OTA gain at Vod = -1 V and +1 V must reach the project's 61 dB at every
corner. At the crossing ff, 1.7 V, 85 C (ff_1v7_hot) the headroom bench
reads 57.97 dB on the schematic (``signoff sim char/crossings.toml headroom
--corner ff_1v7_hot --schematic``) against 62.95 dB at ss_hot, the binding
sign-off corner. The margins diagnostic at the crossing (``signoff sim
char/crossings.toml margins --corner ff_1v7_hot --schematic``) gives the
PMOS sources 57 mV of vds - vdsat, the PMOS cascodes 66 mV at 1.4 V out, the
NMOS cascodes 84 mV at 0.4 V out and the sinks 50 mV.

2. Change tried
===============

The two cascode bias levels were moved, which shares the 0.3 V at each end
of the swing differently between a source and its cascode. The diode that
sets vbpc (Xmpd, 2/3) was given lengths of 2.5, 3.5 and 4 um, and the diode
that sets vbnc (Xmnd, 0.5/5) lengths of 4 and 6 um, one change at a time, on
a copy of bg_bias.spice.

3. Result
=========

The table gives the end gain of each variant on the schematic.

=================  ===============  ===========
Variant            ff_1v7_hot (dB)  ss_hot (dB)
=================  ===============  ===========
as drawn           57.97            62.95
Xmpd l = 2.5 um    57.58            62.67
Xmpd l = 3.5 um    57.69            62.12
Xmpd l = 4 um      56.89            60.50
Xmnd l = 4 um      57.24            62.69
Xmnd l = 6 um      58.16            61.92
=================  ===============  ===========

The bias as drawn sits within 0.2 dB of the best split at the crossing, and
every variant that gains there loses at ss_hot. The crossing is short of
headroom, not of bias, so the change was not kept. The row stays pending
until a third attempt is recorded or a change meets 61 dB at the crossing.
