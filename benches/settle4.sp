settle4: settling and gain error at gain 4 from steps of both signs
* ----------------------------------------------------------------------------
* settle4.sp   settling and closed-loop gain at gain 4
* ----------------------------------------------------------------------------

.param vdd=1.8
.include steps4.inc
.include routes.inc

.control
save outp outn vdd xdut.phi2
tran 2n 44.1u 0 2n
let vodw = v(outp) - v(outn)
let half = 0.5*vecmax(v(vdd))

* final values of the +0.25 V and -0.25 V samples
meas tran final_pos find vodw at=21.994u
meas tran final_neg find vodw at=43.994u
let gain = (final_pos - final_neg)/0.5
let gain_error_pct = 100*abs(gain/4 - 1)
print gain gain_error_pct

* positive step, 1.5 us into the amplify phase
meas tran start_pos when v(xdut.phi2)=$&half rise=1
let t_pos = start_pos + 1.5u
meas tran early_pos find vodw at=$&t_pos
let error_pct = 100*abs(early_pos - final_pos)/abs(final_pos)
print error_pct

* negative step
meas tran start_neg when v(xdut.phi2)=$&half rise=2
let t_neg = start_neg + 1.5u
meas tran early_neg find vodw at=$&t_neg
let error_pct = 100*abs(early_neg - final_neg)/abs(final_neg)
print error_pct
.endc
