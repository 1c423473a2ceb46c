* ----------------------------------------------------------------------------
* bg_cmfb.spice   switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------

* Cr is charged to vcm - vcmb in phi2 and shares that charge with Cc in phi1,
* while the outputs are shorted, so the amplify phase sees Cc alone. Cc is two
* units and Cr one unit of 100 fF, so Cr = Cc/2 closes a third of the
* common-mode error each cycle.

.subckt bg_cmfb outp outn vcntl vcm vcmb phi1 phi1b phi2 phi2b vdd vss

* Cc, outputs to vcntl
Xccp1   vcntl outp  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xccp2   vcntl outp  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xccn1   vcntl outn  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xccn2   vcntl outn  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Cr, p side
Xcrp    crtopp crbotp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xsop_n  outp   phi1  crbotp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; near 0.9 V, LVT both sides
Xsop_p  outp   phi1b crbotp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsmp_n  vcm    phi2  crbotp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsmp_p  vcm    phi2b crbotp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xscp    vcntl  phi1  crtopp vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; vcntl sits near 0.6 V
Xsdp    vcntl  phi1b vcntl  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; half-size dummy
Xsbp    vcmb   phi2  crtopp vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Cr, n side
Xcrn    crtopn crbotn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xson_n  outn   phi1  crbotn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xson_p  outn   phi1b crbotn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsmn_n  vcm    phi2  crbotn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsmn_p  vcm    phi2b crbotn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xscn    vcntl  phi1  crtopn vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xsdn    vcntl  phi1b vcntl  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsbn    vcmb   phi2  crtopn vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends bg_cmfb
