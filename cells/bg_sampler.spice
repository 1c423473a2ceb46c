* ----------------------------------------------------------------------------
* bg_sampler.spice   bottom-plate sampling network and its gates
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
* Every gate uses LVT devices on both sides, since standard devices both stop
* conducting between about 0.9 V and 1.25 V at ss_cold and 1.7 V. Each gate is
* the smallest that stays under 10 kOhm from 0.4 V to 1.4 V at that corner,
* with the NMOS and PMOS channel charges near balance at 0.9 V.

.subckt bg_gate a b on onb vdd vss
Xmn a on  b vss sky130_fd_pr__nfet_01v8_lvt w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78 ps=3.78 ; 7.5 kOhm worst at ss_cold
Xmp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 ; charge cancels NMOS at 0.9 V
.ends bg_gate

* ----------------------------------------------------------------------------
* Sampling network
* ----------------------------------------------------------------------------

.subckt bg_sampler inp inn vcm outp outn sump sumn phi1 phi1b phi1e phi1eb phi2 phi2b phi2f phi2fb phi2r phi2rb vdd vss

* capacitors, four equal 1 pF units a side
* Cs is two units, Cf1 one and Cf2 one. Cf2 joins Cf1 at gain 2 and Cs at
* gain 4, so both ratios come from equal units and carry no edge fringe.
* Four units a side hold the noise at 85 C near 125 uV, as the earlier 2 pF
* units did.
Xcs1_p sump bsp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcs2_p sump bsp  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcf1_p sump bf1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcf2_p sump bf2p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcs1_n sumn bsn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcs2_n sumn bsn  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcf1_n sumn bf1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xcf2_n sumn bf2n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* sampling phase
Xinput_sp     inp  bsp  phi1  phi1b  vdd vss bg_gate
Xinput_f1p    inp  bf1p phi1  phi1b  vdd vss bg_gate
Xinput_f2p    inp  bf2p phi1  phi1b  vdd vss bg_gate
Xinput_sn     inn  bsn  phi1  phi1b  vdd vss bg_gate
Xinput_f1n    inn  bf1n phi1  phi1b  vdd vss bg_gate
Xinput_f2n    inn  bf2n phi1  phi1b  vdd vss bg_gate
Xsumming_p    sump vcm  phi1e phi1eb vdd vss bg_gate
Xsumming_n    sumn vcm  phi1e phi1eb vdd vss bg_gate
Xshort        outp outn phi1  phi1b  vdd vss bg_gate

* amplify phase
Xreference_p  bsp  vcm  phi2  phi2b  vdd vss bg_gate
Xreference_n  bsn  vcm  phi2  phi2b  vdd vss bg_gate
Xfeedback1_p  bf1p outp phi2  phi2b  vdd vss bg_gate
Xfeedback1_n  bf1n outn phi2  phi2b  vdd vss bg_gate

* Cf2, feedback at gain 2 and reference at gain 4
Xfeedback2_p  bf2p outp phi2f phi2fb vdd vss bg_gate
Xfeedback2_n  bf2n outn phi2f phi2fb vdd vss bg_gate
Xreference2_p bf2p vcm  phi2r phi2rb vdd vss bg_gate
Xreference2_n bf2n vcm  phi2r phi2rb vdd vss bg_gate

.ends bg_sampler
