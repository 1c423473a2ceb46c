noise4: input-referred noise at gain 4 over both phases, a .noise estimate
* ----------------------------------------------------------------------------
* noise4.sp   noise at gain 4, a .noise estimate
* ----------------------------------------------------------------------------

.param vdd=1.8

.control
set setting_gain = 4
alterparam gain4 = 1
reset
.endc

.include noise.inc
