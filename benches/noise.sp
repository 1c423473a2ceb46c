noise: input-referred noise over both phases, a .noise estimate
* ----------------------------------------------------------------------------
* noise.sp   noise at gain 2, a .noise estimate
* ----------------------------------------------------------------------------

.param vdd=1.8

.control
set setting_gain = 2
.endc

.include noise.inc
