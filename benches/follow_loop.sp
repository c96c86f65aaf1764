CITOB follower loop gain over the input range
* ----------------------------------------------------------------------------
* follow_loop.sp  Follower margins and crossover over the input range
* ----------------------------------------------------------------------------
* The loop is broken between CORE_OUT and OUT as in stb.sp. The follower's
* sense gate sits on OUT, so the break opens its loop too.
.include loop_fixture.inc
.param vdd=1.8
.param cload=50p
.param unity=1

* ---- Signal ----
VIN     INSRC   0       {vdd/2}

.csparam vdd_level = {vdd}

.control
set noaskquit

* ---- Inputs from 0.2 V to VDD - 0.2 V ----
let points   = 9
let low      = 0.2
let span     = vdd_level - 0.4
let pm_all   = vector(points)
let gm_all   = vector(points)
let ugf_all  = vector(points)
let failures = 0

let k = 0
while k < points
  let level = low + span*k/(points - 1)
  alter vin dc = level

  * Voltage, then current injection
  alter vx ac = 1
  alter ix ac = 0
  ac dec 40 1k 1g
  let tv = -v(outa)/v(outb)
  set voltage_plot = $curplot
  alter vx ac = 0
  alter ix ac = 1
  ac dec 40 1k 1g

  * Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
  let tv  = {$voltage_plot}.tv
  let ti  = i(vx)/(1 - i(vx))
  let t   = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let ugf_hz  = -1
  let f180_hz = -1
  meas ac ugf_hz when tdb=0 fall=1
  meas ac f180_hz when tph=-180
  if ugf_hz < 0 or f180_hz < 0
    echo "Error: loop gain does not cross 0 dB or -180 deg at input $&level V"
    let failures = failures + 1
  else
    meas ac phase_ugf find tph at=ugf_hz
    meas ac t180_db find tdb at=f180_hz
    let pm_all[k]  = 180 + phase_ugf
    let gm_all[k]  = -t180_db
    let ugf_all[k] = ugf_hz
  end
  let k = k + 1
end

* ---- Worst margins and crossover spread ----
if failures = 0
  let follow_pm_deg     = vecmin(pm_all)
  let follow_gm_db      = vecmin(gm_all)
  let ugf_mean          = mean(ugf_all)
  let follow_ugf_mhz    = ugf_mean/1e6
  let follow_ugf_spread = vecmax(abs(ugf_all/ugf_mean - 1))
  print follow_pm_deg follow_gm_db follow_ugf_mhz follow_ugf_spread
end
.endc
.end
