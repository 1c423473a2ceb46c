* ----------------------------------------------------------------------------
* function.inc   transfer of the whole stage at seven levels
* ----------------------------------------------------------------------------

* The deck sets the parameter full, the full-scale input, and the control
* variables full and setting_gain ahead of this file, then holds the setting
* pins with gain2.inc or gain4.inc.

.include stage.inc
.include short_start.inc

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* phi1 while clk is high, 4 us period. Each level is applied in the middle of
* the amplify phase before the cycle that samples it.
Vclk   clkin 0 PULSE({vdd} 0 1.999u 2n 2n 1.998u 4u)
Vinp   srcp  0 PWL(0 {0.9+full/2}   3u {0.9+full/2}   3.001u {0.9-full/2}   7u {0.9-full/2}
+                  7.001u {0.9+full/3} 11u {0.9+full/3} 11.001u {0.9-full/3} 15u {0.9-full/3}
+                  15.001u {0.9+full/6} 19u {0.9+full/6} 19.001u {0.9-full/6} 23u {0.9-full/6}
+                  23.001u 0.9)
Vinn   srcn  0 PWL(0 {0.9-full/2}   3u {0.9-full/2}   3.001u {0.9+full/2}   7u {0.9+full/2}
+                  7.001u {0.9-full/3} 11u {0.9-full/3} 11.001u {0.9+full/3} 15u {0.9+full/3}
+                  15.001u {0.9-full/6} 19u {0.9-full/6} 19.001u {0.9+full/6} 23u {0.9+full/6}
+                  23.001u 0.9)

.control
save outp outn
tran 2n 28u 0 2n

* output 5 ns before each rising clock edge
let vodw = v(outp) - v(outn)
let full = $full
let vid = vector(7)
let vid[0] =  full
let vid[1] = -full
let vid[2] =  full/1.5
let vid[3] = -full/1.5
let vid[4] =  full/3
let vid[5] = -full/3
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

let error_mv = 1000*vecmax(abs(vod - $setting_gain*vid))
print error_mv
.endc
