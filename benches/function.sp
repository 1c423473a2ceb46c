function: whole stage over seven input levels
* ----------------------------------------------------------------------------
* function.sp   transfer of the whole stage at seven levels
* ----------------------------------------------------------------------------

.param vdd=1.8
.include stage.inc
.include short_start.inc

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* phi1 while clk is high, 4 us period. Each level is applied in the middle of
* the amplify phase before the cycle that samples it.
Vclk   clkin 0 PULSE({vdd} 0 1.999u 2n 2n 1.998u 4u)
Vinp   srcp  0 PWL(0 1.15    3u 1.15    3.001u 0.65    7u 0.65    7.001u 1.0667
+                  11u 1.0667 11.001u 0.7333 15u 0.7333 15.001u 0.9833
+                  19u 0.9833 19.001u 0.8167 23u 0.8167 23.001u 0.9)
Vinn   srcn  0 PWL(0 0.65    3u 0.65    3.001u 1.15    7u 1.15    7.001u 0.7333
+                  11u 0.7333 11.001u 1.0667 15u 1.0667 15.001u 0.8167
+                  19u 0.8167 19.001u 0.9833 23u 0.9833 23.001u 0.9)

.control
save outp outn
tran 2n 28u 0 2n

* output 5 ns before each rising clock edge
let vodw = v(outp) - v(outn)
let vid = vector(7)
let vid[0] =  0.5
let vid[1] = -0.5
let vid[2] =  0.3334
let vid[3] = -0.3334
let vid[4] =  0.1666
let vid[5] = -0.1666
let vid[6] =  0
let vod = vector(7)
meas tran vod0 find vodw at=3.994u
meas tran vod1 find vodw at=7.994u
meas tran vod2 find vodw at=11.994u
meas tran vod3 find vodw at=15.994u
meas tran vod4 find vodw at=19.994u
meas tran vod5 find vodw at=23.994u
meas tran vod6 find vodw at=27.994u
let vod[0] = vod0
let vod[1] = vod1
let vod[2] = vod2
let vod[3] = vod3
let vod[4] = vod4
let vod[5] = vod5
let vod[6] = vod6

let error_mv = 1000*vecmax(abs(vod - 2*vid))
print error_mv
.endc
