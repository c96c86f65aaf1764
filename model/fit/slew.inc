* ----------------------------------------------------------------------------
* slew.inc  Slew rate of a 1.2 V output step, as the slew bench takes it
* ----------------------------------------------------------------------------
.include ../../benches/slew_step.inc
