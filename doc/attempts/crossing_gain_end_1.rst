.. ----------------------------------------------------------------------------
.. crossing_gain_end_1.rst   OTA end gain at the crossing, attempt 1
.. ----------------------------------------------------------------------------

=====================================
crossing_gain_end, attempt 1
=====================================

1. Case
=======

The OTA gain at Vod = -1 V and +1 V must reach the project's 61 dB at every
corner. At the crossing ff, 1.7 V, 85 C (ff_1v7_hot) it reads 59.0 dB from
the headroom bench on the extracted core (``signoff sim char/crossings.toml
headroom --corner ff_1v7_hot``, balance-gain crossings, section 4). The five
sign-off corners hold the row, and the gain row of the specification holds
at the crossing with 0.068%.

2. Change tried
===============

The PMOS source units of the OTA were widened from 20/4 to 28/4, which
lowers their saturation voltage and leaves the source and cascode more
margin at 1.4 V out. The low supply leaves them 0.3 V there, as at ss_hot,
but the fast devices' output resistance starts the gain 2.8 dB lower at
mid-scale.

3. Result
=========

The end gain read 59.6 dB on the schematic at ff_1v7_hot, 1.4 dB short of
61 dB, so the change was not kept. The row stays pending until two further attempts are
recorded or a change meets 61 dB at the crossing.
