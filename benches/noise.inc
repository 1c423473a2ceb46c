* ----------------------------------------------------------------------------
* noise.inc   sampled and amplified noise from .noise
* ----------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so each phase is held static and its
* noise integrated from 1 kHz to 10 GHz. The sampling phase gives the noise
* across the sampling capacitors, frozen when the summing nodes open, which is
* the input-referred sampled noise. The amplify phase gives the output noise,
* divided by the gain of the setting. Both add in power.

* The kit's gate channel noise at zero drain-source voltage is about 83% of
* kT/C in power, so the sampled part is taken no lower than the analytic kT/C
* of the four units of each side as the netlist gives them, kT/(Cs + Cf1 +
* Cf2) for each side. The summing-node parasitic would add a few percent more
* and is left out.
*
* The deck sets the variable setting_gain, and at gain 4 also alterparam
* gain4 = 1 and reset, in a control block ahead of this one.

.include amplify.inc

xcore   sump   sumn  outp  outn  outp outn vcm iref phi1 phi1b phi2 phi2b vdd vss bg_core

* reference for .noise, which needs an input source
Vnref   nref   0    DC 0 AC 1
Rnref   nref   0    1k noisy=0

* probe of the sampled charge, differential
Eprobe  sampled 0 vol='v(sump) - v(sumn) - (2*v(xsampler.bsp) + v(xsampler.bf1p) + v(xsampler.bf2p) - 2*v(xsampler.bsn) - v(xsampler.bf1n) - v(xsampler.bf2n))/4'
Rprobe  sampled 0 1g noisy=0

.control
* amplify phase
op
let op_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let op_vod_mv = 1000*(v(outp) - v(outn))
print op_cm_mv op_vod_mv
if abs(op_cm_mv) > 10 or abs(op_vod_mv) > 10
  echo "Error: the amplify-phase operating point is more than 10 mV off"
end
noise v(outp, outn) vnref dec 20 1k 10g
let vamplify_uv = 1e6*onoise_total/$setting_gain
set vamplify_uv = $&vamplify_uv

* sampling phase
alterparam phase1 = 1
reset
op
let op_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let op_vod_mv = 1000*(v(outp) - v(outn))
print op_cm_mv op_vod_mv
if abs(op_cm_mv) > 10 or abs(op_vod_mv) > 10
  echo "Error: the sampling-phase operating point is more than 10 mV off"
end
noise v(sampled) vnref dec 20 1k 10g
let vsample_uv = 1e6*onoise_total

* analytic floor of the sampled part
let kt = 1.380649e-23*($temp + 273.15)
let side_p = @c.xsampler.xcs1_p.c1[capacitance] + @c.xsampler.xcs2_p.c1[capacitance]
let side_p = side_p + @c.xsampler.xcf1_p.c1[capacitance] + @c.xsampler.xcf2_p.c1[capacitance]
let side_n = @c.xsampler.xcs1_n.c1[capacitance] + @c.xsampler.xcs2_n.c1[capacitance]
let side_n = side_n + @c.xsampler.xcf1_n.c1[capacitance] + @c.xsampler.xcf2_n.c1[capacitance]
let vsample_ktc_uv = 1e6*sqrt(kt*(1/side_p + 1/side_n))
compose sampled_parts values $&vsample_uv $&vsample_ktc_uv
let vsampled_uv = vecmax(sampled_parts)

let vamplify_uv = $vamplify_uv
let vn_uv = sqrt(vsampled_uv^2 + vamplify_uv^2)
print vsample_uv vsample_ktc_uv vamplify_uv vn_uv
.endc
