* ----------------------------------------------------------------------------
* bg_clocks.spice   non-overlapping clock generator
* ----------------------------------------------------------------------------

.subckt bg_clocks clk g4 g4b phi1 phi1b phi1e phi1eb phi2 phi2b phi2f phi2fb phi2r phi2rb vdd vss

* Logic pfets use l=0.18. At l=0.15 an off pfet leaks 45 nA per um at ff_hot,
* which took the generator past 1 uA.

* ----------------------------------------------------------------------------
* Clock input and latch
* ----------------------------------------------------------------------------

* clock input
Xin1n       clkb           clk            vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xin1p       clkb           clk            vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.18 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xin2n       clk_buffered   clkb           vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xin2p       clk_buffered   clkb           vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.18 ad=0.29   as=0.29   pd=2.58  ps=2.58

* NAND latch
Xlatch1na   latch1         clk_buffered   stack1  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xlatch1nb   stack1         phi2b          vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xlatch1pa   latch1         clk_buffered   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xlatch1pb   latch1         phi2b          vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xlatch2na   latch2         clkb           stack2  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xlatch2nb   stack2         phi1b          vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xlatch2pa   latch2         clkb           vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xlatch2pb   latch2         phi1b          vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ----------------------------------------------------------------------------
* Phase 1
* ----------------------------------------------------------------------------

* Long-channel inverters set the timing. The first stage holds most of the
* gap, and the three after the early tap set how far phi1e leads.
* delay line
Xline1_0n   line1_0        latch1         vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xline1_0p   line1_0        latch1         vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.18 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xline1_1n   line1_1        line1_0        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=9    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; most of the gap
Xline1_1p   line1_1        line1_0        vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=3.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xline1_2n   line1_2        line1_1        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; lead of phi1e
Xline1_2p   line1_2        line1_1        vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xline1_3n   line1_3        line1_2        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xline1_3p   line1_3        line1_2        vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xline1_4n   line1_4        line1_3        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xline1_4p   line1_4        line1_3        vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* sharpen and split
Xsharp1bn   sharp1b        line1_4        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xsharp1bp   sharp1b        line1_4        vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.18 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xsharp1n    sharp1         sharp1b        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xsharp1p    sharp1         sharp1b        vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.18 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdrive1bn   drive1b        sharp1         vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xdrive1bp   drive1b        sharp1         vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.18 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdrive1n    drive1         sharp1b        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xdrive1p    drive1         sharp1b        vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.18 ad=0.29   as=0.29   pd=2.58  ps=2.58

* output buffers
Xphi1n      phi1           drive1b        vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; 1.3 ns into 150 fF at ss_cold
Xphi1p      phi1           drive1b        vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.6  l=0.18 ad=0.754  as=0.754  pd=5.78  ps=5.78
Xphi1bn     phi1b          drive1         vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xphi1bp     phi1b          drive1         vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.6  l=0.18 ad=0.754  as=0.754  pd=5.78  ps=5.78

* ----------------------------------------------------------------------------
* Phase 2
* ----------------------------------------------------------------------------

* delay line
Xline2_0n   line2_0        latch2         vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xline2_0p   line2_0        latch2         vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.18 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xline2_1n   line2_1        line2_0        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=9    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; most of the gap
Xline2_1p   line2_1        line2_0        vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=3.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xline2_2n   line2_2        line2_1        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; matches phase 1
Xline2_2p   line2_2        line2_1        vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xline2_3n   line2_3        line2_2        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xline2_3p   line2_3        line2_2        vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xline2_4n   line2_4        line2_3        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xline2_4p   line2_4        line2_3        vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* sharpen and split
Xsharp2bn   sharp2b        line2_4        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xsharp2bp   sharp2b        line2_4        vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.18 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xsharp2n    sharp2         sharp2b        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xsharp2p    sharp2         sharp2b        vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.18 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdrive2bn   drive2b        sharp2         vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; also drives the gated phases
Xdrive2bp   drive2b        sharp2         vdd     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.18 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xdrive2n    drive2         sharp2b        vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xdrive2p    drive2         sharp2b        vdd     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.18 ad=0.58   as=0.58   pd=4.58  ps=4.58

* output buffers
Xphi2n      phi2           drive2b        vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; 1.3 ns into 150 fF at ss_cold
Xphi2p      phi2           drive2b        vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.6  l=0.18 ad=0.754  as=0.754  pd=5.78  ps=5.78
Xphi2bn     phi2b          drive2         vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xphi2bp     phi2b          drive2         vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.6  l=0.18 ad=0.754  as=0.754  pd=5.78  ps=5.78

* gated phases, phi2f = phi2 and not g4, phi2r = phi2 and g4
* Each is one gate on phi2's own drive nets, so its edges follow phi2's. Each
* drives at half the strength of its phi2 buffer into about half its load: a
* series pair of equal devices drives as one of half their width (two 2.6 um
* pfets as one 1.3 um), and each parallel device is half the buffer's width.
* The latch moves g4 only while phi2 is low, so a change of setting cannot
* cut a phase short. A clear by rst_n inside phi2 moves it there, ends phi2r
* and starts phi2f mid-phase, and changes that sample (gain_switch).
Xphi2fpa    phi2f          drive2b        stack2f vdd  sky130_fd_pr__pfet_01v8 w=2.6  l=0.18 ad=0.754  as=0.754  pd=5.78  ps=5.78
Xphi2fpb    stack2f        g4             vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.6  l=0.18 ad=0.754  as=0.754  pd=5.78  ps=5.78
Xphi2fna    phi2f          drive2b        vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xphi2fnb    phi2f          g4             vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xphi2fbna   phi2fb         drive2         stack2fb vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xphi2fbnb   stack2fb       g4b            vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xphi2fbpa   phi2fb         drive2         vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.18 ad=0.377  as=0.377  pd=3.18  ps=3.18
Xphi2fbpb   phi2fb         g4b            vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.18 ad=0.377  as=0.377  pd=3.18  ps=3.18
Xphi2rpa    phi2r          drive2b        stack2r vdd  sky130_fd_pr__pfet_01v8 w=2.6  l=0.18 ad=0.754  as=0.754  pd=5.78  ps=5.78
Xphi2rpb    stack2r        g4b            vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.6  l=0.18 ad=0.754  as=0.754  pd=5.78  ps=5.78
Xphi2rna    phi2r          drive2b        vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xphi2rnb    phi2r          g4b            vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xphi2rbna   phi2rb         drive2         stack2rb vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xphi2rbnb   stack2rb       g4             vss     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xphi2rbpa   phi2rb         drive2         vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.18 ad=0.377  as=0.377  pd=3.18  ps=3.18
Xphi2rbpb   phi2rb         g4             vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.18 ad=0.377  as=0.377  pd=3.18  ps=3.18

* ----------------------------------------------------------------------------
* Early phase
* ----------------------------------------------------------------------------

* phi1e is phi1 gated by the early tap, so it rises after phi1 and falls first
Xearly1n    early1         line1_1        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xearly1p    early1         line1_1        vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.18 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdrive1ebna drive1eb       early1         stack1e vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xdrive1ebnb stack1e        phi1           vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xdrive1ebpa drive1eb       early1         vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xdrive1ebpb drive1eb       phi1           vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xdrive1en   drive1e        drive1eb       vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xdrive1ep   drive1e        drive1eb       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.18 ad=0.29   as=0.29   pd=2.58  ps=2.58

* output buffers
Xphi1en     phi1e          drive1eb       vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  ; 60 fF load
Xphi1ep     phi1e          drive1eb       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.2  l=0.18 ad=0.348  as=0.348  pd=2.98  ps=2.98
Xphi1ebn    phi1eb         drive1e        vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xphi1ebp    phi1eb         drive1e        vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.2  l=0.18 ad=0.348  as=0.348  pd=2.98  ps=2.98

.ends bg_clocks
