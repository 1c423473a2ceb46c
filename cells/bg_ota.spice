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

Xmin1   foldp sump  tail  vss sky130_fd_pr__nfet_01v8 w=50   l=0.5 ad=14.5  as=14.5  pd=100.6 ps=100.6  ; 3 uA in weak inversion for gm, 25 um2 for offset
Xmin2   foldn sumn  tail  vss sky130_fd_pr__nfet_01v8 w=50   l=0.5 ad=14.5  as=14.5  pd=100.6 ps=100.6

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

* 7 uA exceeds the 6 uA tail, so no cascode turns off while slewing. 400 um2
* a side keeps their share of the offset near 0.5 mV.

Xmsp1   foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=14.3 l=4   ad=4.147 as=4.147 pd=29.18 ps=29.18
Xmsp2   foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=14.3 l=4   ad=4.147 as=4.147 pd=29.18 ps=29.18
Xmsp3   foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=14.3 l=4   ad=4.147 as=4.147 pd=29.18 ps=29.18
Xmsp4   foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=14.3 l=4   ad=4.147 as=4.147 pd=29.18 ps=29.18
Xmsp5   foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=14.3 l=4   ad=4.147 as=4.147 pd=29.18 ps=29.18
Xmsp6   foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=14.3 l=4   ad=4.147 as=4.147 pd=29.18 ps=29.18
Xmsp7   foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=14.3 l=4   ad=4.147 as=4.147 pd=29.18 ps=29.18

Xmsn1   foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=14.3 l=4   ad=4.147 as=4.147 pd=29.18 ps=29.18
Xmsn2   foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=14.3 l=4   ad=4.147 as=4.147 pd=29.18 ps=29.18
Xmsn3   foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=14.3 l=4   ad=4.147 as=4.147 pd=29.18 ps=29.18
Xmsn4   foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=14.3 l=4   ad=4.147 as=4.147 pd=29.18 ps=29.18
Xmsn5   foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=14.3 l=4   ad=4.147 as=4.147 pd=29.18 ps=29.18
Xmsn6   foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=14.3 l=4   ad=4.147 as=4.147 pd=29.18 ps=29.18
Xmsn7   foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=14.3 l=4   ad=4.147 as=4.147 pd=29.18 ps=29.18

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------

Xmpc1   outp  vbpc  foldp vdd sky130_fd_pr__pfet_01v8 w=40   l=1   ad=11.6  as=11.6  pd=80.58 ps=80.58  ; 4 uA in weak inversion, 4x the bias replica
Xmpc2   outn  vbpc  foldn vdd sky130_fd_pr__pfet_01v8 w=40   l=1   ad=11.6  as=11.6  pd=80.58 ps=80.58
Xmnc1   outp  vbnc  sinkp vss sky130_fd_pr__nfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58  ; 4x the bias replica
Xmnc2   outn  vbnc  sinkn vss sky130_fd_pr__nfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58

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

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_tail  tail  vss 6f
cw_foldp foldp vss 10f
cw_foldn foldn vss 10f
cw_sinkp sinkp vss 5f
cw_sinkn sinkn vss 5f

.ends bg_ota
