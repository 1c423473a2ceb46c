clocks_block: phase gaps of the clock generator alone, at the gates of its next stage
* ----------------------------------------------------------------------------
* clocks_block.sp   phase gaps of bg_clocks driving the stage's gates
* ----------------------------------------------------------------------------

* The generator drives the gates that it meets in the stage: the 17 sampler
* gates, wired to the phases as bg_sampler wires them, and the CMFB switches
* inside bg_cmfb, both from their schematics, with the phase route loads of
* the stage beside them. Every switched terminal sits on a bench level, so
* the gates carry their channel charge but pass no signal. g4 rises once,
* inside the phi1 of the third cycle, so the second cycle is measured at
* gain 2 and the fourth at gain 4, and every figure is printed for both.

.param vdd=1.8

.include ../cells/bg_sampler.spice
.include ../cells/bg_cmfb.spice

* ----------------------------------------------------------------------------
* Supplies, levels and inputs
* ----------------------------------------------------------------------------

Vdd     vdd     0    {vdd}
Vss     vss     0    0
Vcm     vcm     0    0.9
Vcntl   vcntl   0    0.6
Vcmb    vcmb    0    0.6

Vclk    clkin   0    PULSE({vdd} 0 1.999u 2n 2n 1.998u 4u)
Rclk    clkin   clk  1k

* g4 and g4b cross at 9 us with 2 ns edges, while phi2 is low
Vg4     g4src   0    PWL(0 0 9u 0 9.002u {vdd})
Vg4b    g4bsrc  0    PWL(0 {vdd} 9u {vdd} 9.002u 0)
Rg4     g4src   g4   1k
Rg4b    g4bsrc  g4b  1k

* ----------------------------------------------------------------------------
* Generator and its next stage
* ----------------------------------------------------------------------------

xdut    clk g4 g4b phi1 phi1b phi1e phi1eb phi2 phi2b phi2f phi2fb phi2r phi2rb vdd vss bg_clocks

* sampler gates
xinput_sp     vcm vcm phi1  phi1b  vdd vss bg_gate
xinput_f1p    vcm vcm phi1  phi1b  vdd vss bg_gate
xinput_f2p    vcm vcm phi1  phi1b  vdd vss bg_gate
xinput_sn     vcm vcm phi1  phi1b  vdd vss bg_gate
xinput_f1n    vcm vcm phi1  phi1b  vdd vss bg_gate
xinput_f2n    vcm vcm phi1  phi1b  vdd vss bg_gate
xsumming_p    vcm vcm phi1e phi1eb vdd vss bg_gate
xsumming_n    vcm vcm phi1e phi1eb vdd vss bg_gate
xshort        vcm vcm phi1  phi1b  vdd vss bg_gate
xreference_p  vcm vcm phi2  phi2b  vdd vss bg_gate
xreference_n  vcm vcm phi2  phi2b  vdd vss bg_gate
xfeedback1_p  vcm vcm phi2  phi2b  vdd vss bg_gate
xfeedback1_n  vcm vcm phi2  phi2b  vdd vss bg_gate
xfeedback2_p  vcm vcm phi2f phi2fb vdd vss bg_gate
xfeedback2_n  vcm vcm phi2f phi2fb vdd vss bg_gate
xreference2_p vcm vcm phi2r phi2rb vdd vss bg_gate
xreference2_n vcm vcm phi2r phi2rb vdd vss bg_gate

* CMFB switches, outputs at the common mode
xcmfb   vcm vcm vcntl vcm vcmb phi1 phi1b phi2 phi2b vdd vss bg_cmfb

* phase routes, about 150 um from the generator to the gates
croute_phi1   phi1   vss 15f
croute_phi1b  phi1b  vss 15f
croute_phi1e  phi1e  vss 10f
croute_phi1eb phi1eb vss 10f
croute_phi2   phi2   vss 15f
croute_phi2b  phi2b  vss 15f
croute_phi2f  phi2f  vss 10f
croute_phi2fb phi2fb vss 10f
croute_phi2r  phi2r  vss 10f
croute_phi2rb phi2rb vss 10f

.control
* Tighten the truncation error so that every phase edge is stepped at about
* 0.1 ns. The 2 ns limit only bounds the flat parts of the phases.
option trtol=1
save vdd phi1 phi1b phi2 phi2b phi2f phi2fb phi2r phi2rb
tran 0.1n 16.1u 0 2n
let supply = vecmax(v(vdd))
let half = supply/2
let low = 0.1*supply

* ----------------------------------------------------------------------------
* Gaps in the second cycle, gain 2, then the fourth, gain 4
* ----------------------------------------------------------------------------

* A gate conducts while its phase is high or its complement low, so each gap
* runs from the later of the two turning off to the earlier of the next two
* turning on. The gated pair of the setting counts with phi2.
foreach setting 0 1
let start = 4.1e-6 + 8e-6*$setting
if $setting = 0
  set gated = phi2f
  set gatedb = phi2fb
else
  set gated = phi2r
  set gatedb = phi2rb
end
meas tran phi1_rise   when v(phi1)=$&half    rise=1 td=$&start
meas tran phi1_fall   when v(phi1)=$&half    fall=1 td=$&start
meas tran phi1b_rise  when v(phi1b)=$&half   rise=1 td=$&start
meas tran phi1b_fall  when v(phi1b)=$&half   fall=1 td=$&start
meas tran phi2_rise   when v(phi2)=$&half    rise=1 td=$&start
meas tran phi2_fall   when v(phi2)=$&half    fall=1 td=$&start
meas tran phi2b_rise  when v(phi2b)=$&half   rise=1 td=$&start
meas tran phi2b_fall  when v(phi2b)=$&half   fall=1 td=$&start
meas tran gated_rise  when v($gated)=$&half  rise=1 td=$&start
meas tran gated_fall  when v($gated)=$&half  fall=1 td=$&start
meas tran gatedb_rise when v($gatedb)=$&half rise=1 td=$&start
meas tran gatedb_fall when v($gatedb)=$&half fall=1 td=$&start

compose off1 values $&phi1_fall $&phi1b_rise
compose on1  values $&phi1_rise $&phi1b_fall
compose off2 values $&phi2_fall $&phi2b_rise $&gated_fall $&gatedb_rise
compose on2  values $&phi2_rise $&phi2b_fall $&gated_rise $&gatedb_fall

* phi1 to phi2, then phi2 to phi1
let gap_ns = 1e9*(vecmin(on2) - vecmax(off1))
print gap_ns
let gap_ns = 1e9*(vecmin(on1) - vecmax(off2))
print gap_ns
end

* the gated phase of the other setting must stay low
meas tran phi2r_idle max v(phi2r) from=0   to=9u
meas tran phi2f_idle max v(phi2f) from=9u to=16.1u
if phi2r_idle > low
  echo "Error: phi2r moves at gain 2"
end
if phi2f_idle > low
  echo "Error: phi2f moves at gain 4"
end
.endc
