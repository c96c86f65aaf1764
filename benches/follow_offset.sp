CITOB follower offset over the input range
* ----------------------------------------------------------------------------
* follow_offset.sp  Follower offset, its shift and its handover step
* ----------------------------------------------------------------------------
.include analog_fixture.inc
.param vdd=1.8
.param unity=1

* ---- Signal ----
VIN     INSRC   0       {vdd/2}

.csparam vdd_level = {vdd}
.save v(out) v(in)

.control
set noaskquit
let low       = 0.2
let high      = vdd_level - 0.2
let step_low  = 0.3
let step_high = vdd_level - 0.3
dc vin $&low $&high 0.01

* ---- Offset, output minus input ----
* The step compares the two ends, where only one pair conducts.
let offset = v(out) - v(in)
meas dc off_low  find offset at=$&step_low
meas dc off_high find offset at=$&step_high

let offset_mv       = 1000*offset[length(offset)/2]
let offset_shift_mv = 1000*(vecmax(offset) - vecmin(offset))
let step_mv         = 1000*(off_high - off_low)
print offset_mv offset_shift_mv step_mv
.endc
.end
