* ----------------------------------------------------------------------------
* slew_step.inc  1.2 V output step and its 20% to 80% slew
* ----------------------------------------------------------------------------
* Shared by benches/slew.sp and the model's slew fit. The slope is taken over
* the middle of each edge. The steepest point of v(out) is no slew figure:
* during the 5 ns input edge the step couples through the resistors and the
* Miller capacitors and OUT moves at about 5 V/us for a few nanoseconds,
* whatever the bias current.
.include analog_fixture.inc

* ---- Step times ----
.param step_down = 2u
.param step_up   = 7u
.param step_end  = 12u
.param edge      = 5n

* ---- Signal ----
* IN rises at step_down and falls at step_up. OUT falls at step_down in
* the inverting mode and rises there in the follower.
VIN     INSRC   0       pwl(0 {vdd/2-0.6} {step_down} {vdd/2-0.6} {step_down+edge} {vdd/2+0.6}
+                           {step_up} {vdd/2+0.6} {step_up+edge} {vdd/2-0.6})

.csparam step_down = {step_down}
.csparam step_up   = {step_up}
.csparam step_end  = {step_end}

.save v(out) v(in)

.control
set noaskquit
set num_threads=1
tran 1n $&step_end 0 2n

* ---- Settled levels before each edge and at the end ----
let first_start  = step_down - 0.5u
let second_start = step_up - 0.5u
let end_start    = step_end - 0.5u
meas tran out_first  avg v(out) from=$&first_start  to=$&step_down
meas tran out_second avg v(out) from=$&second_start to=$&step_up
meas tran out_end    avg v(out) from=$&end_start    to=$&step_end

* ---- Edge directions ----
if out_first > out_second
  let out_high = out_first
  let out_low  = out_second
  let fall_at  = step_down
  let rise_at  = step_up
else
  let out_high = out_second
  let out_low  = out_first
  let fall_at  = step_up
  let rise_at  = step_down
end

* ---- 20% and 80% crossings ----
let out_step  = out_high - out_low
let fall_20   = out_high - 0.2*out_step
let fall_80   = out_high - 0.8*out_step
let rise_20   = out_low + 0.2*out_step
let rise_80   = out_low + 0.8*out_step
let t_fall_20 = -1
let t_fall_80 = -1
let t_rise_20 = -1
let t_rise_80 = -1
meas tran t_fall_20 when v(out)=$&fall_20 fall=1 from=$&fall_at
meas tran t_fall_80 when v(out)=$&fall_80 fall=1 from=$&fall_at
meas tran t_rise_20 when v(out)=$&rise_20 rise=1 from=$&rise_at
meas tran t_rise_80 when v(out)=$&rise_80 rise=1 from=$&rise_at

* ---- Figures ----
if out_step < 1.0 or abs(out_end - out_first) > 10m
  echo "Error: OUT does not step by 1.2 V and return"
else
  if t_fall_20 < 0 or t_fall_80 < t_fall_20 or t_rise_20 < 0 or t_rise_80 < t_rise_20
    echo "Error: an output edge does not cross 20% and 80% of the step"
  else
    let slew_fall_v_us = 0.6*out_step/(t_fall_80 - t_fall_20)/1e6
    let slew_rise_v_us = 0.6*out_step/(t_rise_80 - t_rise_20)/1e6
    let out_step_v     = out_step
    print slew_rise_v_us
    print slew_fall_v_us
    print out_step_v
  end
end
.endc
