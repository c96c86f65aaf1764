* ----------------------------------------------------------------------------
* follow_slew.inc  Follower slew rate of a 1.2 V output step
* ----------------------------------------------------------------------------
.include ../../benches/slew_step.inc
.param unity=1
