* ----------------------------------------------------------------------------
* follow_dc.inc  Follower transfer over the whole input range
* ----------------------------------------------------------------------------
* IN ramps from VSS to VDD with UNITY high, so OUT - IN carries the offset
* of each pair, the step between them at the handover and the loop's DC
* error near the rails. At 0.45 V/ms the loop's lag is under 1 uV.
.include ../../benches/analog_fixture.inc
.param unity=1

* ---- Rail, ramp, rail ----
VIN     INSRC   0       pwl(0 0 20u 0 4.02m {vdd} 4.04m {vdd})

.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
set num_threads=1
tran 2u 4.04m 0 2u
wrdata follow_dc.dat v(insrc) v(out)
meas tran follow_out_low  avg v(out) from=10u to=20u
meas tran follow_out_high avg v(out) from=4.03m to=4.04m
print follow_out_low follow_out_high
.endc
