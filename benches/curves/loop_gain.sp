CITOB loop gain and phase at 50 pF, curve data
* ----------------------------------------------------------------------------
* loop_gain.sp  Loop gain and phase data for the datasheet
* ----------------------------------------------------------------------------
* The loop is broken as in stb.sp. The record goes to build/curves, which
* must exist before the run, since a failed wrdata does not stop ngspice.
.include ../loop_fixture.inc
.param vdd=1.8
.param cload=50p

* ---- Signal ----
VIN     INSRC   0       {vdd/2}

.control
set noaskquit

* ---- Voltage, then current injection ----
ac dec 40 1k 1g
alter vx ac = 0
alter ix ac = 1
ac dec 40 1k 1g

* ---- Loop gain, Middlebrook ----
let tv  = -ac1.v(outa)/ac1.v(outb)
let ti  = i(vx)/(1 - i(vx))
let t   = (tv*ti - 1)/(tv + ti + 2)
let loop_gain_db    = db(t)
let loop_phase_deg  = 180/pi*cph(t)

* ---- Record: frequency, gain, phase ----
set wr_singlescale
wrdata $ROOT/build/curves/loop_gain.txt loop_gain_db loop_phase_deg

* ---- Margins, for the plot's labels ----
let crossover_hz = -1
meas ac crossover_hz when loop_gain_db=0 fall=1
if crossover_hz < 0
  echo "Error: loop gain does not cross 0 dB"
else
  meas ac crossover_phase find loop_phase_deg at=crossover_hz
  let pm_deg  = 180 + crossover_phase
  let ugf_mhz = crossover_hz/1e6
  print ugf_mhz
  print pm_deg
end
.endc
.end
