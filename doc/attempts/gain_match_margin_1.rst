.. ----------------------------------------------------------------------------
.. gain_match_margin_1.rst   margin of the model's gain match, attempt 1
.. ----------------------------------------------------------------------------

=====================================
gain_match_margin, attempt 1
=====================================

1. Case
=======

Both gain-match rows of the model (model_gain_match and
model_gain4_gain_match, at most 0.01%) should keep at least half their
limit at every corner. At ss_hot, with the sampler and the clock generator
as schematics, they read 0.0051% and 0.0107% (``signoff sim
signoff/balance_gain.toml model --corner ss_hot`` and ``model_gain4``).

2. Change tried
===============

The fit of 1/a(v) to the headroom sweep was raised from a polynomial of
degree 8 to one of degree 16, on the records of those two runs, outside the
bench. Degree 8 misses the sweep by up to 0.56 dB over the swing, and
degree 16 by 0.003 dB.

3. Result
=========

model_gain_match moved from 0.0051% to 0.0053% and model_gain4_gain_match
from 0.0107% to 0.0110%, so the change was not kept. The integral that sets
the settled gain already agrees with the sweep within 0.2% at full scale,
and the shortfall is a static one of the transistor stage that the fit
cannot see (balance-gain design notes, section 7.6).
