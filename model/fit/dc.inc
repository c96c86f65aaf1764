* ----------------------------------------------------------------------------
* dc.inc  Slow-ramp transfer and clipping levels for the model fit
* ----------------------------------------------------------------------------
* A .dc sweep of this loop falls to gmin stepping at every point under the
* HSPICE compatibility mode that the sign-off runs use, so IN is ramped
* instead. At 1.4 V/ms the loop's lag is a constant 0.1 mV or so, which
* the fit takes as offset.
.include ../../benches/analog_fixture.inc

* ---- Ramp, then both clipping levels ----
VIN     INSRC   0       pwl(0 {vdd/2-0.7} 20u {vdd/2-0.7} 1.02m {vdd/2+0.7}
+                           1.03m {vdd} 1.1m {vdd} 1.11m 0 1.2m 0)

.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
set num_threads=1
tran 1u 1.2m 0 1u
wrdata dc.dat v(insrc) v(out)
meas tran out_low  avg v(out) from=1.08m to=1.1m
meas tran out_high avg v(out) from=1.18m to=1.2m
print out_low out_high
.endc
