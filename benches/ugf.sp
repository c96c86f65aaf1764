CITOB unity-gain frequency and closed-loop bandwidth
* ----------------------------------------------------------------------------
* ugf.sp  Loop crossover and closed-loop bandwidth at 20 pF
* ----------------------------------------------------------------------------
* The loop is broken between CORE_OUT and OUT as in stb.sp. With both
* injections at zero the break is a short, so the third sweep is the closed
* loop.
.include loop_fixture.inc
.param vdd=1.8
.param cload=20p

* ---- Signal ----
VIN     INSRC   0       dc {vdd/2} ac 0

.control
set noaskquit

* ---- Voltage, then current injection ----
ac dec 40 1k 1g
alter vx ac = 0
alter ix ac = 1
ac dec 40 1k 1g

* ---- Closed loop ----
alter ix ac = 0
alter vin ac = 1
ac dec 40 1k 1g

* ---- Loop gain, Middlebrook ----
let tv  = -ac1.v(outa)/ac1.v(outb)
let ti  = ac2.i(vx)/(1 - ac2.i(vx))
let t   = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let crossover_hz = -1
meas ac crossover_hz when tdb=0 fall=1

* ---- Closed-loop response from the source ----
let response_db = db(v(outb)/v(insrc))
let flat_db = 1000
meas ac flat_db find response_db at=1k
let corner_db = flat_db - 3
let bandwidth_hz = -1
meas ac bandwidth_hz when response_db=$&corner_db fall=1

* ---- Figures ----
if crossover_hz < 0 or bandwidth_hz < 0 or flat_db > 999
  echo "Error: loop gain or closed-loop response does not cross its level"
else
  let ugf_mhz = crossover_hz/1e6
  let bw_mhz  = bandwidth_hz/1e6
  print ugf_mhz
  print bw_mhz
end
.endc
.end
