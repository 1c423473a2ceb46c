function4: whole stage over seven input levels at gain 4
* ----------------------------------------------------------------------------
* function4.sp   transfer of the whole stage at gain 4
* ----------------------------------------------------------------------------

.param vdd=1.8 full=0.25

.control
set full = 0.25
set setting_gain = 4
.endc

.include function.inc
.include gain4.inc
.include routes.inc
