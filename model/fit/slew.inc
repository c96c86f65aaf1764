* ----------------------------------------------------------------------------
* slew.inc  Slew rate of a 1.2 V output step, between 20% and 80% of the step
* ----------------------------------------------------------------------------
* The slope is taken over the middle of each edge, as benches/slew.sp takes
* it. The steepest point of v(out) is no slew figure: during the 5 ns input
* edge the step couples through the resistors and the Miller capacitors and
* OUT moves at about 5 V/us for a few nanoseconds, whatever the bias current.
.include ../../benches/analog_fixture.inc

VIN     INSRC   0       pulse({vdd/2+0.6} {vdd/2-0.6} 1u 5n 5n 4u 10u)

.control
set num_threads=1
tran 1n 10u 0 1n

* ---- Settled levels before each edge ----
meas tran out_low  avg v(out) from=0.5e-6 to=1e-6
meas tran out_high avg v(out) from=4.5e-6 to=5e-6
let out_step = out_high - out_low
let rise_20  = out_low + 0.2*out_step
let rise_80  = out_low + 0.8*out_step
let fall_20  = out_high - 0.2*out_step
let fall_80  = out_high - 0.8*out_step

* ---- Crossings, rising then falling ----
meas tran t_rise_20 when v(out)=$&rise_20 rise=1 from=1e-6
meas tran t_rise_80 when v(out)=$&rise_80 rise=1 from=1e-6
meas tran t_fall_20 when v(out)=$&fall_20 fall=1 from=5e-6
meas tran t_fall_80 when v(out)=$&fall_80 fall=1 from=5e-6
let slew_rise_v_us = 0.6*out_step/(t_rise_80 - t_rise_20)/1e6
let slew_fall_v_us = 0.6*out_step/(t_fall_80 - t_fall_20)/1e6
print slew_rise_v_us slew_fall_v_us
.endc
