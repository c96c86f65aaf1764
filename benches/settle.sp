CITOB settling of a 1.2 V output step
* ----------------------------------------------------------------------------
* settle.sp  OUT records of a 1.2 V step at 20 pF and 50 pF
* ----------------------------------------------------------------------------
* settle.tcl measures both records from 1 us, so step_at must not move
* without it.
.include analog_fixture.inc
.param vdd=1.8

* ---- Step ----
.param step_at = 1u
.param edge    = 5n

* ---- Signal ----
* OUT rises from VCM - 0.6 V to VCM + 0.6 V in both modes, so IN falls in
* the inverting mode and rises in the follower. Over the five corners the
* follower's rising edge, which crosses the handover while slewing, is its
* slower one.
VIN     INSRC   0       pwl(0 {vdd/2+0.6*(1-2*unity)} {step_at} {vdd/2+0.6*(1-2*unity)}
+                           {step_at+edge} {vdd/2-0.6*(1-2*unity)})

.save v(out)
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
set noaskquit

* ---- 20 pF ----
tran 1n 11u 0 2n
wrdata settle_20p.txt v(out)

* ---- 50 pF ----
alterparam cload = 50p
reset
tran 1n 11u 0 2n
wrdata settle_50p.txt v(out)
.endc
.end
