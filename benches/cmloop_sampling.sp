cmloop_sampling: common-mode loop gain in the sampling phase
* ----------------------------------------------------------------------------
* cmloop_sampling.sp   common-mode phase margin in the sampling phase
* ----------------------------------------------------------------------------

.control
alterparam phase1 = 1
reset
.endc

.include cmloop.inc
