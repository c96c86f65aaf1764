CITOB output slew rate for a 1.2 V step
* ----------------------------------------------------------------------------
* slew.sp  Output slew rate, 20% to 80%, both edges
* ----------------------------------------------------------------------------
.include slew_step.inc
.param vdd=1.8
.end
