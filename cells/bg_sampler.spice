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

.subckt bg_sampler inp inn vcm outp outn sump sumn phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss

* capacitors, one 2 pF unit each
* Units twice the 1 pF first cut bring the noise at 85 C from 146 uV to 125 uV
* on the schematic, and cost the 500 kS/s settling.
Xcs_p sump bsp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Xcf_p sump bfp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Xcs_n sumn bsn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Xcf_n sumn bfn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* sampling phase
Xinput_sp    inp  bsp  phi1  phi1b  vdd vss bg_gate
Xinput_fp    inp  bfp  phi1  phi1b  vdd vss bg_gate
Xinput_sn    inn  bsn  phi1  phi1b  vdd vss bg_gate
Xinput_fn    inn  bfn  phi1  phi1b  vdd vss bg_gate
Xsumming_p   sump vcm  phi1e phi1eb vdd vss bg_gate
Xsumming_n   sumn vcm  phi1e phi1eb vdd vss bg_gate
Xshort       outp outn phi1  phi1b  vdd vss bg_gate

* amplify phase
Xreference_p bsp  vcm  phi2  phi2b  vdd vss bg_gate
Xreference_n bsn  vcm  phi2  phi2b  vdd vss bg_gate
Xfeedback_p  bfp  outp phi2  phi2b  vdd vss bg_gate
Xfeedback_n  bfn  outn phi2  phi2b  vdd vss bg_gate

* bottom-plate loads
* Each load holds 60 fF of plate-to-substrate parasitic, which the MIM model
* leaves out, and 40 um of route to the gates.
cw_bsp bsp vss 64f ; wire load
cw_bfp bfp vss 64f ; wire load
cw_bsn bsn vss 64f ; wire load
cw_bfn bfn vss 64f ; wire load

* summing-node loads
* The top plates reach the input pair over about 80 um. These nets are ports,
* but the load is placed here so that every bench that takes the sampler
* carries it.
cw_sump sump vss 8f ; wire load
cw_sumn sumn vss 8f ; wire load

.ends bg_sampler
