noise: input-referred noise over both phases, a .noise estimate
* ----------------------------------------------------------------------------
* noise.sp   sampled and amplified noise from .noise
* ----------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so each phase is held static and its
* noise integrated from 1 kHz to 10 GHz. The sampling phase gives the noise
* across the sampling capacitors, frozen when the summing nodes open, which is
* the input-referred sampled noise. The charge on the summing-node parasitic
* adds a few percent to it and is left out. The amplify phase gives the output
* noise, divided by the gain of 2. Both add in power.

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

let vamplify_uv = $vamplify_uv
let vn_uv = sqrt(vsample_uv^2 + vamplify_uv^2)
print vsample_uv vamplify_uv vn_uv
.endc
