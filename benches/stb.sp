CITOB loop gain by double injection
* ----------------------------------------------------------------------------
* stb.sp  Phase and gain margin, loop broken at OUT
* ----------------------------------------------------------------------------
* The loop is broken between CORE_OUT and OUT, where citob_analog keeps the
* core's output apart from the pad node that carries Rf and the load.
.include loop_fixture.inc
.param vdd=1.8
.param cload=50p

* ---- Signal ----
VIN     INSRC   0       {vdd/2}

.control
set noaskquit

* Voltage injection, then current injection
ac dec 40 1k 1g
alter vx ac = 0
alter ix ac = 1
ac dec 40 1k 1g

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(outa)/ac1.v(outb)
let ti = i(vx)/(1 - i(vx))
let t  = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hz when tdb=0
meas ac phase_ugf find tph at=ugf_hz
meas ac f180_hz when tph=-180
meas ac t180_db find tdb at=f180_hz
meas ac t30k_db find tdb at=30e3
let pm_deg = 180 + phase_ugf
let gm_db  = -t180_db
print pm_deg gm_db t30k_db
.endc
.end
