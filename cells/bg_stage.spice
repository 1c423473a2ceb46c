* ----------------------------------------------------------------------------
* bg_stage.spice   switched-capacitor stage with gains of 2 and 4
* ----------------------------------------------------------------------------

.subckt bg_stage inp inn outp outn vcm iref clk gain4 rst_n vdd vss

* bg_gain_sync is the routed netlist of the flow, whose ports come in name
* order with the supplies last
xsync    g4 g4b gain4 phi1 rst_n vss vdd bg_gain_sync
xclocks  clk g4 g4b phi1 phi1b phi1e phi1eb phi2 phi2b phi2f phi2fb phi2r phi2rb vdd vss bg_clocks
xsampler inp inn vcm outp outn sump sumn phi1 phi1b phi1e phi1eb phi2 phi2b phi2f phi2fb phi2r phi2rb vdd vss bg_sampler
xcore    sump sumn outp outn outp outn vcm iref phi1 phi1b phi2 phi2b vdd vss bg_core

* wire loads of the phases, about 150 um from the generator to the gates
cw_phi1   phi1   vss 15f
cw_phi1b  phi1b  vss 15f
cw_phi1e  phi1e  vss 10f
cw_phi1eb phi1eb vss 10f
cw_phi2   phi2   vss 15f
cw_phi2b  phi2b  vss 15f
cw_phi2f  phi2f  vss 10f
cw_phi2fb phi2fb vss 10f
cw_phi2r  phi2r  vss 10f
cw_phi2rb phi2rb vss 10f

* setting from the latch beside the generator
cw_g4     g4     vss 3f
cw_g4b    g4b    vss 3f

.ends bg_stage
