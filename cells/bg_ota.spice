* ----------------------------------------------------------------------------
* bg_ota.spice   fully differential folded-cascode OTA
* ----------------------------------------------------------------------------

* Current sources are built from the unit devices of bg_bias, one instance
* for each 1 uA, so that every ratio is exact and no two widths fall in
* different model bins.

.subckt bg_ota sump sumn outp outn vbn vbnc vbp vbpc vtail vcntl vdd vss

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------

* Each input device is two halves, drawn as a cross-coupled quad. Devices
* with nf are drawn as that many fingers, and the kit bins its models by the
* finger width, so the schematic gives the fingers as drawn.
Xmin1a  foldp sump  tail  vss sky130_fd_pr__nfet_01v8 w=50   l=0.5 nf=4 ad=7.25  as=7.25  pd=51.16 ps=51.16  ; 3 uA near weak inversion, gm 74 uS
Xmin1b  foldp sump  tail  vss sky130_fd_pr__nfet_01v8 w=50   l=0.5 nf=4 ad=7.25  as=7.25  pd=51.16 ps=51.16  ; 50 um2 a side for offset
Xmin2a  foldn sumn  tail  vss sky130_fd_pr__nfet_01v8 w=50   l=0.5 nf=4 ad=7.25  as=7.25  pd=51.16 ps=51.16
Xmin2b  foldn sumn  tail  vss sky130_fd_pr__nfet_01v8 w=50   l=0.5 nf=4 ad=7.25  as=7.25  pd=51.16 ps=51.16

* tail, 6 units
Xmtl1   tail  vtail vss   vss sky130_fd_pr__nfet_01v8 w=4    l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
Xmtl2   tail  vtail vss   vss sky130_fd_pr__nfet_01v8 w=4    l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
Xmtl3   tail  vtail vss   vss sky130_fd_pr__nfet_01v8 w=4    l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
Xmtl4   tail  vtail vss   vss sky130_fd_pr__nfet_01v8 w=4    l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
Xmtl5   tail  vtail vss   vss sky130_fd_pr__nfet_01v8 w=4    l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
Xmtl6   tail  vtail vss   vss sky130_fd_pr__nfet_01v8 w=4    l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* PMOS sources, 7 units a side
* ----------------------------------------------------------------------------

* 7 uA exceeds the 6 uA tail, so no cascode turns off while slewing. Units of
* 20/4 run at 0.2 uA a square, which leaves the cascode room at 1.4 V out and
* 1.7 V supply. 560 um2 a side keeps their share of the offset near 0.5 mV.

Xmsp1   foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmsp2   foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmsp3   foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmsp4   foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmsp5   foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmsp6   foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmsp7   foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58

Xmsn1   foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmsn2   foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmsn3   foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmsn4   foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmsn5   foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmsn6   foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58
Xmsn7   foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8   as=5.8   pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------

* Long cascodes hold their output resistance to within 50 mV of saturation,
* which sets the gain at the ends of the swing. Longer ones add fold-node
* capacitance, which costs phase margin and noise.
Xmpc1   outp  vbpc  foldp vdd sky130_fd_pr__pfet_01v8 w=80   l=2   nf=4 ad=11.6  as=11.6  pd=81.16 ps=81.16  ; 4 uA in weak inversion, 4x the bias replica
Xmpc2   outn  vbpc  foldn vdd sky130_fd_pr__pfet_01v8 w=80   l=2   nf=4 ad=11.6  as=11.6  pd=81.16 ps=81.16
Xmnc1   outp  vbnc  sinkp vss sky130_fd_pr__nfet_01v8 w=24   l=2   nf=4 ad=3.48  as=3.48  pd=25.16 ps=25.16  ; 4x the bias replica
Xmnc2   outn  vbnc  sinkn vss sky130_fd_pr__nfet_01v8 w=24   l=2   nf=4 ad=3.48  as=3.48  pd=25.16 ps=25.16

* ----------------------------------------------------------------------------
* Sinks, 2 units fixed and 2 steered by vcntl
* ----------------------------------------------------------------------------

* Long narrow units run at low gm/Id, which keeps their noise and offset
* below the input pair's at the same 14 um2 each.

Xmkp1   sinkp vbn   vss   vss sky130_fd_pr__nfet_01v8 w=2    l=7   ad=0.58  as=0.58  pd=4.58  ps=4.58
Xmkp2   sinkp vbn   vss   vss sky130_fd_pr__nfet_01v8 w=2    l=7   ad=0.58  as=0.58  pd=4.58  ps=4.58
Xmkp3   sinkp vcntl vss   vss sky130_fd_pr__nfet_01v8 w=2    l=7   ad=0.58  as=0.58  pd=4.58  ps=4.58
Xmkp4   sinkp vcntl vss   vss sky130_fd_pr__nfet_01v8 w=2    l=7   ad=0.58  as=0.58  pd=4.58  ps=4.58

Xmkn1   sinkn vbn   vss   vss sky130_fd_pr__nfet_01v8 w=2    l=7   ad=0.58  as=0.58  pd=4.58  ps=4.58
Xmkn2   sinkn vbn   vss   vss sky130_fd_pr__nfet_01v8 w=2    l=7   ad=0.58  as=0.58  pd=4.58  ps=4.58
Xmkn3   sinkn vcntl vss   vss sky130_fd_pr__nfet_01v8 w=2    l=7   ad=0.58  as=0.58  pd=4.58  ps=4.58
Xmkn4   sinkn vcntl vss   vss sky130_fd_pr__nfet_01v8 w=2    l=7   ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends bg_ota
