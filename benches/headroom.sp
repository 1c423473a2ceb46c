headroom: OTA gain against output level in the static amplify phase
* ----------------------------------------------------------------------------
* headroom.sp   OTA gain at the ends of the swing
* ----------------------------------------------------------------------------

.param vdd=1.8

.control
set op_check
.endc

.include headroom.inc
