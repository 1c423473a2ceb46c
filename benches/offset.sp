offset: input-referred offset and gain errors of one mismatch sample
* ----------------------------------------------------------------------------
* offset.sp   offset with zero input, then gains from full-scale cycles
* ----------------------------------------------------------------------------

.param vdd=1.8
.param mc_mm_switch=1
.include stage.inc
.include short_start.inc
.include routes.inc

* Three cycles of zero input, then +0.5 V sampled in the fourth cycle and
* -0.5 V in the fifth at gain 2. The pin moves to gain 4 inside the fifth
* amplify phase, and +0.25 V and -0.25 V follow. The mismatch of the MIM units
* enters both gains.
Vclk   clkin    0 PULSE({vdd} 0 1.999u 2n 2n 1.998u 4u)
Vinp   srcp     0 PWL(0 0.9 11u 0.9 11.001u 1.15 15u 1.15 15.001u 0.65
+                     19u 0.65 19.001u 1.025 23u 1.025 23.001u 0.775)
Vinn   srcn     0 PWL(0 0.9 11u 0.9 11.001u 0.65 15u 0.65 15.001u 1.15
+                     19u 1.15 19.001u 0.775 23u 0.775 23.001u 1.025)
Vgain4 gain4src 0 PWL(0 0 19u 0 19.002u {vdd})
Vrst   rstsrc   0 {vdd}

.control
save outp outn
tran 2n 28u 0 2n
let vodw = v(outp) - v(outn)

* output at the end of the third amplify phase, over the gain of 2
meas tran vod find vodw at=11.994u
let vos_mv = 1000*vod/2
print vos_mv

* gains from the full-scale cycles at the ordinary end of the amplify phase
meas tran vod_pos find vodw at=15.994u
meas tran vod_neg find vodw at=19.994u
let gain = (vod_pos - vod_neg)/1.0
let gain_error_pct = 100*abs(gain/2 - 1)
print gain gain_error_pct

meas tran vod4_pos find vodw at=23.994u
meas tran vod4_neg find vodw at=27.994u
let gain4 = (vod4_pos - vod4_neg)/0.5
let gain4_error_pct = 100*abs(gain4/4 - 1)
print gain4 gain4_error_pct
.endc
