clocks bench
* ----------------------------------------------------------------------------
* clocks.sp   phase gaps, early lead, edges and current
* ----------------------------------------------------------------------------

.param vdd=1.8

* supply and clock
vsupply  vdd      0    {vdd}
vground  vss      0    0
vclock   clk_src  0    pulse(0 {vdd} 0.2u 2n 2n 1.998u 4u)
rclock   clk_src  clk  1k

xdut clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss bg_clocks

* switch gate loads
xload1   phi1    vss  sky130_fd_pr__cap_mim_m3_1  w=8.51  l=8.51
xload1b  phi1b   vss  sky130_fd_pr__cap_mim_m3_1  w=8.51  l=8.51
xload2   phi2    vss  sky130_fd_pr__cap_mim_m3_1  w=8.51  l=8.51
xload2b  phi2b   vss  sky130_fd_pr__cap_mim_m3_1  w=8.51  l=8.51
xload1e  phi1e   vss  sky130_fd_pr__cap_mim_m3_1  w=5.33  l=5.33
xload1eb phi1eb  vss  sky130_fd_pr__cap_mim_m3_1  w=5.33  l=5.33

* Tighten the truncation error so that every output edge is stepped at about
* 0.1 ns. The 2 ns limit only bounds the flat parts of the phases.
.option trtol=1
.tran   0.1n 12.1u 0 2n

* ----------------------------------------------------------------------------
* Crossings in the last cycle
* ----------------------------------------------------------------------------

.meas tran phi1_rise    when v(phi1)={vdd/2}   rise=1 td=8.1u
.meas tran phi1_fall    when v(phi1)={vdd/2}   fall=1 td=8.1u
.meas tran phi2_rise    when v(phi2)={vdd/2}   rise=1 td=8.1u
.meas tran phi2_fall    when v(phi2)={vdd/2}   fall=1 td=8.1u
.meas tran phi1e_fall   when v(phi1e)={vdd/2}  fall=1 td=8.1u
.meas tran phi1e_rise   when v(phi1e)={vdd/2}  rise=1 td=8.1u
.meas tran phi1b_rise   when v(phi1b)={vdd/2}  rise=1 td=8.1u
.meas tran phi1b_fall   when v(phi1b)={vdd/2}  fall=1 td=8.1u
.meas tran phi2b_rise   when v(phi2b)={vdd/2}  rise=1 td=8.1u
.meas tran phi2b_fall   when v(phi2b)={vdd/2}  fall=1 td=8.1u
.meas tran phi1eb_rise  when v(phi1eb)={vdd/2} rise=1 td=8.1u
.meas tran phi1eb_fall  when v(phi1eb)={vdd/2} fall=1 td=8.1u
.meas tran clk_rise     when v(clk)={vdd/2}    rise=1 td=8.1u

* ----------------------------------------------------------------------------
* Edges, 10 to 90 percent
* ----------------------------------------------------------------------------

.meas tran phi1_up     trig v(phi1) val={0.1*vdd}   rise=1 td=8.1u targ v(phi1) val={0.9*vdd}   rise=1 td=8.1u
.meas tran phi1_down   trig v(phi1) val={0.9*vdd}   fall=1 td=8.1u targ v(phi1) val={0.1*vdd}   fall=1 td=8.1u
.meas tran phi1b_up    trig v(phi1b) val={0.1*vdd}  rise=1 td=8.1u targ v(phi1b) val={0.9*vdd}  rise=1 td=8.1u
.meas tran phi1b_down  trig v(phi1b) val={0.9*vdd}  fall=1 td=8.1u targ v(phi1b) val={0.1*vdd}  fall=1 td=8.1u
.meas tran phi2_up     trig v(phi2) val={0.1*vdd}   rise=1 td=8.1u targ v(phi2) val={0.9*vdd}   rise=1 td=8.1u
.meas tran phi2_down   trig v(phi2) val={0.9*vdd}   fall=1 td=8.1u targ v(phi2) val={0.1*vdd}   fall=1 td=8.1u
.meas tran phi2b_up    trig v(phi2b) val={0.1*vdd}  rise=1 td=8.1u targ v(phi2b) val={0.9*vdd}  rise=1 td=8.1u
.meas tran phi2b_down  trig v(phi2b) val={0.9*vdd}  fall=1 td=8.1u targ v(phi2b) val={0.1*vdd}  fall=1 td=8.1u
.meas tran phi1e_up    trig v(phi1e) val={0.1*vdd}  rise=1 td=8.1u targ v(phi1e) val={0.9*vdd}  rise=1 td=8.1u
.meas tran phi1e_down  trig v(phi1e) val={0.9*vdd}  fall=1 td=8.1u targ v(phi1e) val={0.1*vdd}  fall=1 td=8.1u
.meas tran phi1eb_up   trig v(phi1eb) val={0.1*vdd} rise=1 td=8.1u targ v(phi1eb) val={0.9*vdd} rise=1 td=8.1u
.meas tran phi1eb_down trig v(phi1eb) val={0.9*vdd} fall=1 td=8.1u targ v(phi1eb) val={0.1*vdd} fall=1 td=8.1u

* ----------------------------------------------------------------------------
* Supply current over one whole cycle
* ----------------------------------------------------------------------------

.meas tran supply_avg avg i(vsupply) from=8.1u to=12.1u

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.meas tran gap_ns  param='1e9*min(phi2_rise-phi1_fall, phi1_rise-phi2_fall)'
.meas tran lead_ns param='1e9*(phi1_fall-phi1e_fall)'
.meas tran edge_ns param='1e9*max(max(max(max(phi1_up, phi1_down), max(phi1b_up, phi1b_down)), max(max(phi2_up, phi2_down), max(phi2b_up, phi2b_down))), max(max(phi1e_up, phi1e_down), max(phi1eb_up, phi1eb_down)))'
.meas tran skew_ns param='1e9*max(max(max(abs(phi1_rise-phi1b_fall), abs(phi1_fall-phi1b_rise)), max(abs(phi2_rise-phi2b_fall), abs(phi2_fall-phi2b_rise))), max(abs(phi1e_rise-phi1eb_fall), abs(phi1e_fall-phi1eb_rise)))'
.meas tran idd_ua  param='-1e6*supply_avg'

* The SAR samples at the rising edge of clk. The outputs stay apart until the
* short closes, which starts as phi1 rises through its lower tenth.
.meas tran short_on when v(phi1)={0.1*vdd} rise=1 td=8.1u
.meas tran hold_ns param='1e9*(short_on-clk_rise)'

.end
