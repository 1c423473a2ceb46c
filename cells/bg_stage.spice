* ----------------------------------------------------------------------------
* bg_stage.spice   switched-capacitor gain-of-2 stage
* ----------------------------------------------------------------------------

.subckt bg_stage inp inn outp outn vcm iref clk vdd vss

xclocks  clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss bg_clocks
xsampler inp inn vcm outp outn sump sumn phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss bg_sampler
xcore    sump sumn outp outn outp outn vcm iref phi1 phi1b phi2 phi2b vdd vss bg_core

* wire loads of the phases, about 150 um from the generator to the gates
cw_phi1   phi1   vss 15f
cw_phi1b  phi1b  vss 15f
cw_phi1e  phi1e  vss 10f
cw_phi1eb phi1eb vss 10f
cw_phi2   phi2   vss 15f
cw_phi2b  phi2b  vss 15f

.ends bg_stage
