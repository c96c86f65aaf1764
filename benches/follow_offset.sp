CITOB follower offset over the input range
* ----------------------------------------------------------------------------
* follow_offset.sp  Follower offset, its shift and its handover step
* ----------------------------------------------------------------------------
* IN ramps slowly in a transient, since a DC sweep of the closed loop runs
* gmin stepping at every point under signoff. The ramp's lag is about
* 20 uV and the same over the range, so it cancels in the shift and the
* step.
.include analog_fixture.inc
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

* A 5 us step is a thousand points over the ramp. Both nodes are ramps
* there, so the interpolated crossings do not feel the step (design
* notes 7.1).
tran 5u $&stop 0 5u

* ---- Offset, output minus input ----
* The step compares the two ends, where only one pair conducts.
let offset    = v(out) - v(in)
let low_mark  = 0.3
let high_mark = vdd_level - 0.3
let mid_mark  = vdd_level/2
meas tran off_low  find offset when v(in)=$&low_mark
meas tran off_high find offset when v(in)=$&high_mark
meas tran off_mid  find offset when v(in)=$&mid_mark
meas tran off_max  max offset from=25u to=$&stop
meas tran off_min  min offset from=25u to=$&stop

let offset_mv       = 1000*off_mid
let offset_shift_mv = 1000*(off_max - off_min)
let step_mv         = 1000*(off_high - off_low)
print offset_mv offset_shift_mv step_mv
.endc
.end
