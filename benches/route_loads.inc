* ----------------------------------------------------------------------------
* route_loads.inc   estimated loads of the routes between the blocks
* ----------------------------------------------------------------------------

* The blocks are drawn and extracted, but the stage that wires them is not,
* so its routes are estimated at 0.1 fF per um of expected length.

* summing nodes, top plates to the input pair over about 80 um
.subckt bg_summing_routes sump sumn vss
cw_sump   sump   vss 8f
cw_sumn   sumn   vss 8f
.ends bg_summing_routes

.subckt bg_stage_routes sump sumn outp outn phi1 phi1b phi1e phi1eb phi2 phi2b phi2f phi2fb phi2r phi2rb g4 g4b vss
xsumming  sump sumn vss bg_summing_routes

* outputs, core to the feedback gates and the pins, about 100 um
cw_outp   outp   vss 10f
cw_outn   outn   vss 10f

* phases, about 150 um from the generator to the gates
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

* setting, from the latch beside the generator
cw_g4     g4     vss 3f
cw_g4b    g4b    vss 3f
.ends bg_stage_routes
