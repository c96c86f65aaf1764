* ----------------------------------------------------------------------------
* follow_loop.inc  Follower loop gain at rest and over the input range
* ----------------------------------------------------------------------------
* The loop is broken between CORE_OUT and OUT, with the rated load. OUT
* follows IN at DC, so each IN level sets the input stage's common level
* and the output's level together.
.include ../../benches/loop_fixture.inc
.param cload=20p
.param unity=1

VIN     INSRC   0       {vdd/2}

.csparam vdd_level = {vdd}
.options reltol=1e-6

.control
set num_threads=1

* ---- At rest ----
ac dec 20 1 1g
set voltage_plot = $curplot
alter vx ac = 0
alter ix ac = 1
ac dec 20 1 1g
let tv = -{$voltage_plot}.v(outa)/{$voltage_plot}.v(outb)
let ti = i(vx)/(1 - i(vx))
let t  = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac follow_ugf_hz when tdb=0
meas ac phase_ugf find tph at=follow_ugf_hz
meas ac follow_t1_db find tdb at=1
meas ac follow_t10k_db find tdb at=10e3
let follow_pm_deg = 180 + phase_ugf
print follow_ugf_hz follow_pm_deg follow_t1_db follow_t10k_db

* ---- Over the input range ----
* The handover moves the input stage's transconductance within about
* 0.1 V of mid-supply, so the levels are 36 mV apart at 1.8 V.
op
set loop_plot = $curplot
let count = 49
let low   = 0.04
let span  = vdd_level - 2*low
let n = 0
while n < count
  let vin_dc = low + span*n/(count - 1)
  alter @vin[dc] = $&vin_dc
  set level_text = "$&vin_dc"
  alter vx ac = 1
  alter ix ac = 0
  ac lin 1 10e3 10e3
  set voltage_plot = $curplot
  alter vx ac = 0
  alter ix ac = 1
  ac lin 1 10e3 10e3
  let tv = -{$voltage_plot}.v(outa)/{$voltage_plot}.v(outb)
  let ti = i(vx)/(1 - i(vx))
  let tm = abs((tv*ti - 1)/(tv + ti + 2))
  echo "follow_level $level_text $&tm"
  setplot $loop_plot
  let n = n + 1
end
.endc
