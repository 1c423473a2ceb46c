cmloop: common-mode loop gain in the amplify phase
* ----------------------------------------------------------------------------
* cmloop.sp   common-mode phase margin in the amplify phase
* ----------------------------------------------------------------------------

.include cmloop.inc
