startup: output common mode after 50 cycles from either rail
* ----------------------------------------------------------------------------
* startup.sp   common-mode start-up from the rails
* ----------------------------------------------------------------------------

.param vdd=1.8
.include stage.inc
.include start.inc
.include gain2.inc
.include routes.inc

Vclk   clkin 0 PULSE({vdd} 0 1.999u 2n 2n 1.998u 4u)
Vinp   srcp  0 0.9
Vinn   srcn  0 0.9

.control
* start state of the short benches
op
let vout_start = (v(outp) + v(outn))/2
let vdd_start = v(vdd)
set vout_start = $&vout_start
set vdd_start = $&vdd_start
alterparam rdc = 1e18

* outputs high, sinks off
alterparam vcntl0 = 0
alterparam vout0 = $vdd_start
reset
save outp outn
tran 20n 200u 0 20n
let cm = (v(outp) + v(outn))/2
meas tran cm_high find cm at=199.994u
meas tran cm_high_sample find cm at=197.994u
let cm_error_mv = 1000*abs(cm_high - 0.9)
let start_error_mv = 1000*abs(cm_high_sample - $vout_start)
print cm_error_mv start_error_mv

* outputs low, sinks fully on
alterparam vcntl0 = $vdd_start
alterparam vout0 = 0
reset
save outp outn
tran 20n 200u 0 20n
let cm = (v(outp) + v(outn))/2
meas tran cm_low find cm at=199.994u
meas tran cm_low_sample find cm at=197.994u
let cm_error_mv = 1000*abs(cm_low - 0.9)
let start_error_mv = 1000*abs(cm_low_sample - $vout_start)
print cm_error_mv start_error_mv
.endc
