* ----------------------------------------------------------------------------
* steps.inc   full-scale steps with stretched amplify phases
* ----------------------------------------------------------------------------

.include stage.inc
.include short_start.inc
.include gain2.inc

* Each amplify phase lasts 20 us, so the output reaches its final value.
* +0.5 V is sampled in the first cycle and -0.5 V in the second.
Vclk   clkin 0 PWL(0 {vdd} 1.999u {vdd} 2.001u 0 21.999u 0 22.001u {vdd}
+                  23.999u {vdd} 24.001u 0 43.999u 0 44.001u {vdd})
Vinp   srcp  0 PWL(0 1.15 12u 1.15 12.001u 0.65)
Vinn   srcn  0 PWL(0 0.65 12u 0.65 12.001u 1.15)
