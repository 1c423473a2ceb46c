clocks: phase timing at the gates of the whole stage
* ----------------------------------------------------------------------------
* clocks.sp   phase gaps, early lead, edges and output hold
* ----------------------------------------------------------------------------

* The generator drives the real gates of bg_sampler and bg_cmfb inside the
* stage, with the phase wire loads of bg_stage. A gate conducts while its
* phase is high or its complement low, so each gap runs from the later of
* the two turning off to the earlier of the next two turning on. The run is
* made at gain 2 and again at gain 4, since each gated phase moves in one
* setting only, and every figure is printed for both.

.param vdd=1.8 setting4=0
.include stage.inc
.include short_start.inc
.include routes.inc

Vclk   clkin    0 PULSE({vdd} 0 1.999u 2n 2n 1.998u 4u)
Vinp   srcp     0 1.15
Vinn   srcn     0 0.65
Vgain4 gain4src 0 {vdd*setting4}
Vrst   rstsrc   0 {vdd}

.control
* Tighten the truncation error so that every phase edge is stepped at about
* 0.1 ns. The 2 ns limit only bounds the flat parts of the phases.
option trtol=1

foreach setting 0 1
if $setting = 0
  set gated = phi2f
  set gatedb = phi2fb
  set idle = phi2r
else
  set gated = phi2r
  set gatedb = phi2rb
  set idle = phi2f
end
alterparam setting4 = $setting
reset
save vdd clk xdut.phi1 xdut.phi1b xdut.phi1e xdut.phi1eb xdut.phi2 xdut.phi2b xdut.$gated xdut.$gatedb xdut.$idle
tran 0.1n 12.1u 0 2n
let supply = vecmax(v(vdd))
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* ----------------------------------------------------------------------------
* Crossings in the last cycle
* ----------------------------------------------------------------------------

meas tran phi1_rise    when v(xdut.phi1)=$&half   rise=1 td=8.1u
meas tran phi1_fall    when v(xdut.phi1)=$&half   fall=1 td=8.1u
meas tran phi1b_rise   when v(xdut.phi1b)=$&half  rise=1 td=8.1u
meas tran phi1b_fall   when v(xdut.phi1b)=$&half  fall=1 td=8.1u
meas tran phi2_rise    when v(xdut.phi2)=$&half   rise=1 td=8.1u
meas tran phi2_fall    when v(xdut.phi2)=$&half   fall=1 td=8.1u
meas tran phi2b_rise   when v(xdut.phi2b)=$&half  rise=1 td=8.1u
meas tran phi2b_fall   when v(xdut.phi2b)=$&half  fall=1 td=8.1u
meas tran gated_rise   when v(xdut.$gated)=$&half rise=1 td=8.1u
meas tran gated_fall   when v(xdut.$gated)=$&half fall=1 td=8.1u
meas tran gatedb_rise  when v(xdut.$gatedb)=$&half rise=1 td=8.1u
meas tran gatedb_fall  when v(xdut.$gatedb)=$&half fall=1 td=8.1u
meas tran phi1e_rise   when v(xdut.phi1e)=$&half  rise=1 td=8.1u
meas tran phi1e_fall   when v(xdut.phi1e)=$&half  fall=1 td=8.1u
meas tran phi1eb_rise  when v(xdut.phi1eb)=$&half rise=1 td=8.1u
meas tran phi1eb_fall  when v(xdut.phi1eb)=$&half fall=1 td=8.1u
meas tran clk_rise     when v(clk)=$&half         rise=1 td=8.1u

* ----------------------------------------------------------------------------
* Edges, 10 to 90 percent
* ----------------------------------------------------------------------------

meas tran phi1_up     trig v(xdut.phi1)   val=$&low  rise=1 td=8.1u targ v(xdut.phi1)   val=$&high rise=1 td=8.1u
meas tran phi1_down   trig v(xdut.phi1)   val=$&high fall=1 td=8.1u targ v(xdut.phi1)   val=$&low  fall=1 td=8.1u
meas tran phi1b_up    trig v(xdut.phi1b)  val=$&low  rise=1 td=8.1u targ v(xdut.phi1b)  val=$&high rise=1 td=8.1u
meas tran phi1b_down  trig v(xdut.phi1b)  val=$&high fall=1 td=8.1u targ v(xdut.phi1b)  val=$&low  fall=1 td=8.1u
meas tran phi2_up     trig v(xdut.phi2)   val=$&low  rise=1 td=8.1u targ v(xdut.phi2)   val=$&high rise=1 td=8.1u
meas tran phi2_down   trig v(xdut.phi2)   val=$&high fall=1 td=8.1u targ v(xdut.phi2)   val=$&low  fall=1 td=8.1u
meas tran phi2b_up    trig v(xdut.phi2b)  val=$&low  rise=1 td=8.1u targ v(xdut.phi2b)  val=$&high rise=1 td=8.1u
meas tran phi2b_down  trig v(xdut.phi2b)  val=$&high fall=1 td=8.1u targ v(xdut.phi2b)  val=$&low  fall=1 td=8.1u
meas tran gated_up    trig v(xdut.$gated) val=$&low  rise=1 td=8.1u targ v(xdut.$gated) val=$&high rise=1 td=8.1u
meas tran gated_down  trig v(xdut.$gated) val=$&high fall=1 td=8.1u targ v(xdut.$gated) val=$&low  fall=1 td=8.1u
meas tran gatedb_up   trig v(xdut.$gatedb) val=$&low  rise=1 td=8.1u targ v(xdut.$gatedb) val=$&high rise=1 td=8.1u
meas tran gatedb_down trig v(xdut.$gatedb) val=$&high fall=1 td=8.1u targ v(xdut.$gatedb) val=$&low  fall=1 td=8.1u
meas tran phi1e_up    trig v(xdut.phi1e)  val=$&low  rise=1 td=8.1u targ v(xdut.phi1e)  val=$&high rise=1 td=8.1u
meas tran phi1e_down  trig v(xdut.phi1e)  val=$&high fall=1 td=8.1u targ v(xdut.phi1e)  val=$&low  fall=1 td=8.1u
meas tran phi1eb_up   trig v(xdut.phi1eb) val=$&low  rise=1 td=8.1u targ v(xdut.phi1eb) val=$&high rise=1 td=8.1u
meas tran phi1eb_down trig v(xdut.phi1eb) val=$&high fall=1 td=8.1u targ v(xdut.phi1eb) val=$&low  fall=1 td=8.1u

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* gate turn-off and turn-on times of each phase pair, the gated pair with phi2
compose off1   values $&phi1_fall  $&phi1b_rise
compose on1    values $&phi1_rise  $&phi1b_fall
compose off2   values $&phi2_fall  $&phi2b_rise $&gated_fall $&gatedb_rise
compose on2    values $&phi2_rise  $&phi2b_fall $&gated_rise $&gatedb_fall
compose off1e  values $&phi1e_fall $&phi1eb_rise
compose start1 values $&phi1_fall  $&phi1b_rise

* phi1 to phi2, then phi2 to phi1
let gap_ns = 1e9*(vecmin(on2) - vecmax(off1))
print gap_ns
let gap_ns = 1e9*(vecmin(on1) - vecmax(off2))
print gap_ns

* phi1e fully off before either phi1 gate begins to open
let lead_ns = 1e9*(vecmin(start1) - vecmax(off1e))
print lead_ns

compose edges values $&phi1_up $&phi1_down $&phi1b_up $&phi1b_down $&phi2_up $&phi2_down $&phi2b_up $&phi2b_down $&gated_up $&gated_down $&gatedb_up $&gatedb_down $&phi1e_up $&phi1e_down $&phi1eb_up $&phi1eb_down
let edge_ns = 1e9*vecmax(edges)
print edge_ns

* The SAR samples at the rising edge of clk. The outputs stay apart until the
* short begins to close, as phi1 rises through its lower tenth or phi1b falls
* through its upper tenth.
meas tran short_n when v(xdut.phi1)=$&low rise=1 td=8.1u
meas tran short_p when v(xdut.phi1b)=$&high fall=1 td=8.1u
compose short_on values $&short_n $&short_p
let hold_ns = 1e9*(vecmin(short_on) - clk_rise)
print hold_ns

* the gated phase of the other setting must stay low
let idle_high = vecmax(v(xdut.$idle))
if idle_high > low
  echo "Error: $idle moves in this setting"
end

destroy all
end
.endc
