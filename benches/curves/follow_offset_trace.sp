CITOB follower offset over the input range, curve data
* ----------------------------------------------------------------------------
* follow_offset_trace.sp  Follower offset against IN for the datasheet
* ----------------------------------------------------------------------------
* IN ramps slowly as in follow_offset.sp, and the ramp's lag of about 20 uV
* stays in the record. The record goes to build/curves, which must exist
* before the run, since a failed wrdata does not stop ngspice.
.include ../analog_fixture.inc
.param vdd=1.8
.param unity=1
.param ramp=5m

* ---- Signal ----
VIN     INSRC   0       pwl(0 0.2 20u 0.2 {20u+ramp} {vdd-0.2})

.csparam vdd_level = {vdd}
.csparam ramp      = {ramp}
.save v(out) v(in)

.control
set noaskquit
let stop = 20u + ramp

* Gear integration, since the trapezoidal rule rings by a few microvolts
* for the first 0.1 V of the ramp, which the plot's scale shows.
option method=gear
tran 5u $&stop 0 5u

* ---- Record: time, IN, OUT - IN ----
* The plot leaves out the first 25 us, before the ramp and its lag.
let offset_mv = 1000*(v(out) - v(in))
set wr_singlescale
wrdata $ROOT/build/curves/follow_offset.txt v(in) offset_mv

let mid_mark = vdd_level/2
meas tran offset_mid_mv find offset_mv when v(in)=$&mid_mark
print offset_mid_mv
.endc
.end
