settle_fast: settling of full-scale steps at 500 kS/s
* ----------------------------------------------------------------------------
* settle_fast.sp   error 0.7 us into the amplify phase
* ----------------------------------------------------------------------------

.param vdd=1.8
.include stage.inc
.include short_start.inc
.include gain2.inc
.include routes.inc

* 1 us phases, then a 20 us amplify phase for the final value. +0.5 V is
* sampled in the second cycle and -0.5 V in the third.
Vclk   clkin 0 PWL(0 {vdd} 0.999u {vdd} 1.001u 0 1.999u 0 2.001u {vdd}
+                  2.999u {vdd} 3.001u 0 22.999u 0 23.001u {vdd}
+                  23.999u {vdd} 24.001u 0 43.999u 0 44.001u {vdd})
Vinp   srcp  0 PWL(0 0.65 1.5u 0.65 1.501u 1.15 13u 1.15 13.001u 0.65)
Vinn   srcn  0 PWL(0 1.15 1.5u 1.15 1.501u 0.65 13u 0.65 13.001u 1.15)

.control
save outp outn vdd xdut.phi2
tran 2n 44.1u 0 2n
let vodw = v(outp) - v(outn)
let half = 0.5*vecmax(v(vdd))

* positive step, after a -0.5 V cycle at full speed
meas tran start_pos when v(xdut.phi2)=$&half rise=2
let t_pos = start_pos + 0.7u
meas tran early_pos find vodw at=$&t_pos
meas tran final_pos find vodw at=22.994u
let error_pct = 100*abs(early_pos - final_pos)/abs(final_pos)
print error_pct

* negative step
meas tran start_neg when v(xdut.phi2)=$&half rise=3
let t_neg = start_neg + 0.7u
meas tran early_neg find vodw at=$&t_neg
meas tran final_neg find vodw at=43.994u
let error_pct = 100*abs(early_neg - final_neg)/abs(final_neg)
print error_pct
.endc
