* ----------------------------------------------------------------------------
* gain4.inc   setting pins held at gain 4
* ----------------------------------------------------------------------------

* Every bench starts in phi1 with clk high, so the latch is open from the
* operating point on and the first sample is already at gain 4.
Vgain4 gain4src 0 {vdd}
Vrst   rstsrc   0 {vdd}
