offset: input-referred offset and gain error of one mismatch sample
* ----------------------------------------------------------------------------
* offset.sp   offset with zero input, then gain from full-scale cycles
* ----------------------------------------------------------------------------

.param vdd=1.8
.param mc_mm_switch=1
.include stage.inc
.include short_start.inc

* Three cycles of zero input, then +0.5 V sampled in the fourth cycle and
* -0.5 V in the fifth. The mismatch of the MIM units enters the gain.
Vclk   clkin 0 PULSE({vdd} 0 1.999u 2n 2n 1.998u 4u)
Vinp   srcp  0 PWL(0 0.9 11u 0.9 11.001u 1.15 15u 1.15 15.001u 0.65)
Vinn   srcn  0 PWL(0 0.9 11u 0.9 11.001u 0.65 15u 0.65 15.001u 1.15)

.control
save outp outn
tran 2n 20u 0 2n
let vodw = v(outp) - v(outn)

* output at the end of the third amplify phase, over the gain of 2
meas tran vod find vodw at=11.994u
let vos_mv = 1000*vod/2
print vos_mv

* gain from the full-scale cycles at the ordinary end of the amplify phase
meas tran vod_pos find vodw at=15.994u
meas tran vod_neg find vodw at=19.994u
let gain = (vod_pos - vod_neg)/1.0
let gain_error_pct = 100*abs(gain/2 - 1)
print gain gain_error_pct
.endc
