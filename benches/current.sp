current: supply current of the stage at 250 kS/s
* ----------------------------------------------------------------------------
* current.sp   average supply current over one cycle
* ----------------------------------------------------------------------------

.param vdd=1.8
.include stage.inc
.include short_start.inc
.include gain2.inc
.include routes.inc

* full-scale samples of alternating sign
Vclk   clkin 0 PULSE({vdd} 0 1.999u 2n 2n 1.998u 4u)
Vinp   srcp  0 PWL(0 1.15 3u 1.15 3.001u 0.65 7u 0.65 7.001u 1.15)
Vinn   srcn  0 PWL(0 0.65 3u 0.65 3.001u 1.15 7u 1.15 7.001u 0.65)

.control
save vdd#branch
tran 2n 12u 0 2n

* one whole cycle, reference current included
meas tran supply avg vdd#branch from=4u to=8u
let idd_ua = -1e6*supply
print idd_ua
.endc
