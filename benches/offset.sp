CITOB input-referred offset
* ----------------------------------------------------------------------------
* offset.sp  Offset from the output at IN = VCM
* ----------------------------------------------------------------------------
.include analog_fixture.inc
.param vdd=1.8

* ---- Signal ----
VIN     INSRC   0       {vdd/2}

.save v(out) v(mid)

.control
set noaskquit
op

* Noise gain is 2 with IN held at VCM
let vos_mv = 1000*(v(out) - v(mid))/2
print vos_mv
.endc
.end
