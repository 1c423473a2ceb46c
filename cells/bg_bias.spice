* ----------------------------------------------------------------------------
* bg_bias.spice   wide-swing cascode bias from the reference current
* ----------------------------------------------------------------------------

* Every branch carries one unit of 1 uA. The reference diode doubles as the
* tail gate, so vtail is the iref net. Each level is fed from the one before
* it, starting at iref, so there is no zero-current state to start from.

.subckt bg_bias iref vbn vbnc vbp vbpc vcmb vdd vss

* ----------------------------------------------------------------------------
* Reference and NMOS mirrors
* ----------------------------------------------------------------------------

Xmref   iref  iref  vss   vss sky130_fd_pr__nfet_01v8 w=4    l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58   ; NMOS unit, 1 uA
Xmnp    vbp   iref  vss   vss sky130_fd_pr__nfet_01v8 w=4    l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
Xmnpc   vbpc  iref  vss   vss sky130_fd_pr__nfet_01v8 w=4    l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* PMOS levels
* ----------------------------------------------------------------------------

* source level, diode through the cascode replica
Xmpsp   psrc  vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58  ; PMOS unit, 1 uA
Xmpcp   vbp   vbpc  psrc  vdd sky130_fd_pr__pfet_01v8 w=20   l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58  ; cascode replica, OTA density

* cascode level
Xmpd    vbpc  vbpc  vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=3   ad=0.58  as=0.58  pd=4.58  ps=4.58   ; splits 0.3 V between source and cascode at ss_hot

* ----------------------------------------------------------------------------
* NMOS levels
* ----------------------------------------------------------------------------

* cascode level
Xmpsc   nc1   vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmpcc   vbnc  vbpc  nc1   vdd sky130_fd_pr__pfet_01v8 w=20   l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmnd    vbnc  vbnc  vss   vss sky130_fd_pr__nfet_01v8 w=0.5  l=5   ad=0.145 as=0.145 pd=1.58  ps=1.58   ; leaves the sink 0.22 V at tt

* sink level, diode through the cascode replica
Xmpsn   nc2   vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmpcn   vbn   vbpc  nc2   vdd sky130_fd_pr__pfet_01v8 w=20   l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmncn   vbn   vbnc  ncs   vss sky130_fd_pr__nfet_01v8 w=6    l=2   ad=1.74  as=1.74  pd=12.58 ps=12.58  ; cascode replica, OTA density
Xmnsn   ncs   vbn   vss   vss sky130_fd_pr__nfet_01v8 w=2    l=7   ad=0.58  as=0.58  pd=4.58  ps=4.58   ; sink unit, 1 uA

* common-mode reference, a second sink replica kept off vbn
Xmpsm   nc3   vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmpcm   vcmb  vbpc  nc3   vdd sky130_fd_pr__pfet_01v8 w=20   l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmncm   vcmb  vbnc  ncm   vss sky130_fd_pr__nfet_01v8 w=6    l=2   ad=1.74  as=1.74  pd=12.58 ps=12.58
Xmnsm   ncm   vcmb  vss   vss sky130_fd_pr__nfet_01v8 w=2    l=7   ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends bg_bias
