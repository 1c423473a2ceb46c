* ----------------------------------------------------------------------------
* gain2.inc   setting pins held at gain 2
* ----------------------------------------------------------------------------

Vgain4 gain4src 0 0
Vrst   rstsrc   0 {vdd}
