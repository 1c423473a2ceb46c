* ----------------------------------------------------------------------------
* sampler_extracted.spice   sampler units in the style of a Magic extraction
* ----------------------------------------------------------------------------

* Units carry extraction numbers, with top plates first but one, the overlap
* capacitor beside each unit in either node order, and wiring capacitors.
* By hand, on the p side: Cs x36 and x41 with 88.6 fF beside, Cf1 x9 with
* 44.3 fF, Cf2 x15 with 44.4 fF; sump has 13.2 fF to vss, 1.1 fF to vcm and
* 0.02 fF to outp. Units x10 and x12 are dummies on vss.

.subckt bg_sampler inp inn vcm outp outn sump sumn phi1 phi1b phi1e phi1eb phi2 phi2b phi2f phi2fb phi2r phi2rb
+ vdd vss
X3 vcm phi1e sump vss sky130_fd_pr__nfet_01v8_lvt ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=0.15
X5 sumn bsn sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X9 sump bf1p sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X10 vss vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X11 sumn bsn sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X12 vss vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X15 sump bf2p sky130_fd_pr__cap_mim_m3_1
+ l=22.21 w=22.21
X28 sumn bf1n sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X36 sump bsp sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X37 bf2n sumn sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X41 sump bsp sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Cw11 bf1n sumn 4.43e-14
Cw14 bf1n vss 1.06e-14
Cw16 bf1p bsp 4.8e-15
Cw24 bf1p sump 4.43e-14
Cw37 bf2n sumn 4.43e-14
Cw50 sump bf2p 4.44e-14
Cw60 bsn sumn 8.86e-14
Cw73 bsp sump 8.86e-14
Cw132 outp sump 2e-17
Cw220 sump vcm 1.1e-15
Cw222 sump vss 1.32e-14
Cw230 bsp vss 2.2e-14
.ends bg_sampler
