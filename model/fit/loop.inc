* ----------------------------------------------------------------------------
* loop.inc  Loop gain at rest and against output level, 20 pF
* ----------------------------------------------------------------------------
* The loop is broken between CORE_OUT and OUT as in the stability bench,
* with the rated load.
.include ../../benches/loop_fixture.inc
.param cload=20p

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
meas ac loop_ugf_hz when tdb=0
meas ac phase_ugf find tph at=loop_ugf_hz
meas ac t1_db find tdb at=1
meas ac t10k_db find tdb at=10e3
let pm_deg = 180 + phase_ugf
print loop_ugf_hz pm_deg t1_db t10k_db

* ---- Against output level ----
* OUT is set by IN's DC level, with the gain of -1, and the fit maps each IN
* level to OUT through the DC transfer. Vectors belong to the plot that
* made them, so each pass returns to the loop's own plot.
op
set loop_plot = $curplot
let half  = vdd_level/2
let span  = half - 0.04
let count = 33
let n = 0
while n < count
  let level  = -span + 2*span*n/(count - 1)
  let vin_dc = half - level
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
  echo "level $level_text $&tm"
  setplot $loop_plot
  let n = n + 1
end
.endc
