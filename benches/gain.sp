gain: closed-loop gain from full-scale steps
* ----------------------------------------------------------------------------
* gain.sp   closed-loop gain error, offset removed
* ----------------------------------------------------------------------------

.param vdd=1.8
.include steps.inc
.include routes.inc

.control
save outp outn
tran 2n 44.1u 0 2n
let vodw = v(outp) - v(outn)

* final values of the +0.5 V and -0.5 V samples
meas tran final_pos find vodw at=21.994u
meas tran final_neg find vodw at=43.994u
let gain = (final_pos - final_neg)/1.0
let error_pct = 100*abs(gain/2 - 1)
print gain error_pct
.endc
