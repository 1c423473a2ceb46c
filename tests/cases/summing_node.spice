* ----------------------------------------------------------------------------
* summing_node.spice   summing node loads with hand-counted totals
* ----------------------------------------------------------------------------

* To its own output and sense port, 2.0 fF in all
* To the other output and sense port, 0.5 fF in all
* To the other summing node, 0.3 fF
* To fixed nodes, 18 fF in all

.subckt bg_core sump sumn outp outn sensep sensen vcm iref phi1 phi1b phi2 phi2b
+ vdd vss

* own output
c1 sump outp 1.5f
c2 outp sump 0.00025p
C3 SUMP SENSEP 2.5e-16

* other output
c4 outn sump 0.4f
c5 sump sensen c=1e-16

* other summing node
c6 sump sumn 0.3f

* fixed nodes
c7 sump vss 4f ; wire load
c8 sump
+ vss 0.012p
c9 vcm sump 2e-15

* not at the summing node
c10 outp vss 9f
c11 sumn vss 7f
c12 sump sump 1f

* gates on the summing node, and devices that only touch it
Xmin1a foldp sump tail vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4
Xmin1b foldp sump tail vss
+ sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4
Xmp1 outp sump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xmin2a foldn sumn tail vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4
Xreset sump vcm phi1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xcap sump vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xota sump sumn outp outn vbn vbnc vbp vbpc iref vcntl vdd vss bg_ota

.ends bg_core

.subckt bg_sampler inp inn vcm outp outn sump sumn phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss
cw_sump sump vss 8f
Xgate sump sump vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends bg_sampler
