* ----------------------------------------------------------------------------
* headroom.inc   OTA held at a set Vod, driven at its inputs
* ----------------------------------------------------------------------------

* The bench DC paths hold Vod at vod_dc. The gain is read at 10 Hz from the
* OTA's own ports, with the summing nodes driven in series, so it holds on
* the extracted core.

.include amplify.inc

xcore   sump   sumn  outp  outn  outp outn vcm iref phi1 phi1b phi2 phi2b vdd vss bg_core
