ratio: charge gain of the sampler alone at gains 2 and 4
* ----------------------------------------------------------------------------
* ratio.sp   charge gain of each side, gates held in each phase
* ----------------------------------------------------------------------------

* Each state is held by DC levels on the phase ports and read by .ac at
* 1 kHz, where the gates' 7.5 kOhm against 4 pF moves the current by about
* 2e-8. The summing nodes are held at 0.9 V by sources, whose currents give
* the charge. In the sampling state the inputs carry the signal, and in the
* amplify states the outputs do, both sides driven differentially. The gain
* of a side is the sampled charge over the output's charge.

.param vdd=1.8

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

Vdd     vdd    0    {vdd}
Vss     vss    0    0
Vcm     vcm    0    0.9
Vsump   sump   0    DC 0.9 AC 0
Vsumn   sumn   0    DC 0.9 AC 0

Vinp    inp    0    DC 0.9 AC 0.5
Vinn    inn    0    DC 0.9 AC 0.5 180
Voutp   outp   0    DC 0.9 AC 0
Voutn   outn   0    DC 0.9 AC 0 180

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* sample: 1 in the sampling state; feed2 and ref2 pick the amplify setting
Vsample sample 0    1
Vfeed2  feed2  0    0
Vref2   ref2   0    0

Bphi1   phi1   0    v = {vdd}*v(sample)
Bphi1b  phi1b  0    v = {vdd}*(1 - v(sample))
Bphi1e  phi1e  0    v = {vdd}*v(sample)
Bphi1eb phi1eb 0    v = {vdd}*(1 - v(sample))
Bphi2   phi2   0    v = {vdd}*(1 - v(sample))
Bphi2b  phi2b  0    v = {vdd}*v(sample)
Bphi2f  phi2f  0    v = {vdd}*(1 - v(sample))*v(feed2)
Bphi2fb phi2fb 0    v = {vdd}*(1 - (1 - v(sample))*v(feed2))
Bphi2r  phi2r  0    v = {vdd}*(1 - v(sample))*v(ref2)
Bphi2rb phi2rb 0    v = {vdd}*(1 - (1 - v(sample))*v(ref2))

* ----------------------------------------------------------------------------
* Sampler
* ----------------------------------------------------------------------------

xsampler inp inn vcm outp outn sump sumn phi1 phi1b phi1e phi1eb phi2 phi2b phi2f phi2fb phi2r phi2rb vdd vss bg_sampler

.control
* sampling state, signal on the inputs
ac lin 1 1k 1k
let sampled_p = vsump#branch
let sampled_n = vsumn#branch

* amplify states, signal on the outputs
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = 0.5
alter @vsample[dc] = 0

alter @vfeed2[dc] = 1
ac lin 1 1k 1k
let feedback_p = vsump#branch
let feedback_n = vsumn#branch

alter @vfeed2[dc] = 0
alter @vref2[dc] = 1
ac lin 1 1k 1k
let feedback_p = vsump#branch
let feedback_n = vsumn#branch

let gain2_p = real(ac1.sampled_p/ac2.feedback_p)
let gain2_n = real(ac1.sampled_n/ac2.feedback_n)
let gain4_p = real(ac1.sampled_p/ac3.feedback_p)
let gain4_n = real(ac1.sampled_n/ac3.feedback_n)
let error_pct = 100*abs(gain2_p/2 - 1)
if 100*abs(gain2_n/2 - 1) > error_pct
  let error_pct = 100*abs(gain2_n/2 - 1)
end
if 100*abs(gain4_p/4 - 1) > error_pct
  let error_pct = 100*abs(gain4_p/4 - 1)
end
if 100*abs(gain4_n/4 - 1) > error_pct
  let error_pct = 100*abs(gain4_n/4 - 1)
end
print gain2_p gain2_n gain4_p gain4_n error_pct
.endc
