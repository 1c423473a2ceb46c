noise: input-referred noise over both phases, a .noise estimate
* ----------------------------------------------------------------------------
* noise.sp   sampled and amplified noise from .noise
* ----------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so each phase is held static and its
* noise integrated from 1 kHz to 10 GHz. The sampling phase gives the noise
* across the sampling capacitors, frozen when the summing nodes open, which is
* the input-referred sampled noise. The amplify phase gives the output noise,
* divided by the gain of 2. Both add in power.

* The kit's gate channel noise at zero drain-source voltage is about 83% of
* kT/C in power, so the sampled part is taken no lower than the analytic kT/C
* of Cs and Cf as the netlist gives them, kT (1/(Cs + Cf)) for each side. The
* summing-node parasitic would add a few percent more and is left out.

.param vdd=1.8
.include amplify.inc

xcore   sump   sumn  outp  outn  outp outn vcm iref phi1 phi1b phi2 phi2b vdd vss bg_core

* reference for .noise, which needs an input source
Vnref   nref   0    DC 0 AC 1
Rnref   nref   0    1k noisy=0

* probe of the sampled charge, differential
Eprobe  sampled 0 vol='v(sump) - v(sumn) - (v(xsampler.bsp) + v(xsampler.bfp) - v(xsampler.bsn) - v(xsampler.bfn))/2'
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
let vamplify_uv = 1e6*onoise_total/2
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
let side_p = @c.xsampler.xcs_p.c1[capacitance] + @c.xsampler.xcf_p.c1[capacitance]
let side_n = @c.xsampler.xcs_n.c1[capacitance] + @c.xsampler.xcf_n.c1[capacitance]
let vsample_ktc_uv = 1e6*sqrt(kt*(1/side_p + 1/side_n))
compose sampled_parts values $&vsample_uv $&vsample_ktc_uv
let vsampled_uv = vecmax(sampled_parts)

let vamplify_uv = $vamplify_uv
let vn_uv = sqrt(vsampled_uv^2 + vamplify_uv^2)
print vsample_uv vsample_ktc_uv vamplify_uv vn_uv
.endc
