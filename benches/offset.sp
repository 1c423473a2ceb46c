offset: input-referred offset of the whole stage
* ----------------------------------------------------------------------------
* offset.sp   offset with zero input, one mismatch sample
* ----------------------------------------------------------------------------

.param vdd=1.8
.param mc_mm_switch=1
.include stage.inc
.include short_start.inc

Vclk   clkin 0 PULSE({vdd} 0 1.999u 2n 2n 1.998u 4u)
Vinp   srcp  0 0.9
Vinn   srcn  0 0.9

.control
save outp outn
tran 2n 12u 0 2n
let vodw = v(outp) - v(outn)

* output at the end of the third amplify phase, over the gain of 2
meas tran vod find vodw at=11.994u
let vos_mv = 1000*vod/2
print vos_mv
.endc
