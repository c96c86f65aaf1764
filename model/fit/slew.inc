* ----------------------------------------------------------------------------
* slew.inc  Steepest edges of a 1.2 V output step
* ----------------------------------------------------------------------------
.include ../../benches/analog_fixture.inc

VIN     INSRC   0       pulse({vdd/2+0.6} {vdd/2-0.6} 1u 5n 5n 4u 10u)

.control
set num_threads=1
tran 1n 10u 0 1n

* ---- Steepest edge, rising then falling ----
let slope = deriv(v(out))
meas tran rise_max max slope from=1e-6 to=5e-6
meas tran fall_min min slope from=5e-6 to=10e-6
let slew_rise_v_us = rise_max/1e6
let slew_fall_v_us = -fall_min/1e6
print slew_rise_v_us slew_fall_v_us
.endc
