CITOB wake-up from power-down with the sequencer
* ----------------------------------------------------------------------------
* wake.sp  Wake-up time from power-down, both output levels
* ----------------------------------------------------------------------------

.include "../circuits/citob.spice"
.include "../circuits/citob_seq_cosim.spice"
.include "../circuits/citob_analog.spice"

* ---- Wake cycles ----
* Two wakes in one transient, since d_cosim can't restart Icarus for a
* second analysis. IN steps during the power-down between them.
.param release_high = 1u
.param end_high     = 14u
.param release_low  = 20u
.param end_low      = 33u
.param in_swap      = 16u

* ---- Mode ----
* unity = 0 is the inverting amplifier and unity = 1 the follower.
.param unity        = 0

* ---- Supplies and references ----
vdd        VDD      0        {vdd}
vmid       MID      0        {vdd/2}
rvcm       MID      VCM      10k
vref_sup   REF_SUP  0        {vdd}
iref       REF_SUP  IREF     10u

* ---- Clock, power-down, input and mode ----
vclk       CLK_SRC  0        pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk       CLK_SRC  CLK      50
vpd        PD_SRC   0        pwl(0 {vdd} {release_high} {vdd} {release_high+1n} 0
+                                {end_high} 0 {end_high+1n} {vdd}
+                                {release_low} {vdd} {release_low+1n} 0)
rpd        PD_SRC   PD       50
vin        IN_SRC   0        pwl(0 {vdd/2+0.6} {in_swap} {vdd/2+0.6} {in_swap+1n} {vdd/2-0.6})
rin        IN_SRC   IN       50
vunity     UNITY_SRC 0       {unity*vdd}
runity     UNITY_SRC UNITY   50

* ---- Load ----
vload      LOAD_MID 0        {vdd/2}
rl         OUT      LOAD_MID 10k
cl         OUT      0        20p
cready     READY    0        5f

xdut VDD 0 IN OUT VCM IREF CLK PD READY UNITY citob

* ---- Supply current sense ----
* IDD is low-passed over about one clock period, so the kit cells' edge
* spikes don't hide a wake current that lasts microseconds.
fidd       0        IDD_SENSE vdd    -1
ridd       IDD_SENSE 0       1k
cidd       IDD_SENSE 0       100p

.csparam vdd_level    = {vdd}
.csparam release_high = {release_high}
.csparam end_high     = {end_high}
.csparam release_low  = {release_low}
.csparam end_low      = {end_low}
.csparam mode_sign    = {2*unity-1}

.control
save v(OUT) v(READY) v(IDD_SENSE) v(xdut.out_en) v(xdut.xanalog.xcore.pg) v(xdut.xanalog.xcore.ng)
tran 10n 33u 0 10n

* ---- Cycle table ----
let release  = vector(2)
let finish   = vector(2)
let expected = vector(2)
let release[0]  = release_high
let release[1]  = release_low
let finish[0]   = end_high
let finish[1]   = end_low
let expected[0] = vdd_level/2 + 0.6*mode_sign
let expected[1] = vdd_level/2 - 0.6*mode_sign
let half = vdd_level/2

let wake_worst = 0
let pg_worst   = 0
let ng_worst   = 0
let idd_worst  = 0
let error_worst = 0
let step_least  = 10
let failures   = 0
let cycle      = 0

while cycle < 2
  let from_time  = release[cycle]
  let to_time    = finish[cycle]
  let tail_start = to_time - 0.5u

  * Edges after release, preset so that a failed measure is seen
  let t_ready  = -1
  let t_out_en = -1
  meas tran t_ready  when v(READY)=$&half       rise=1 from=$&from_time
  meas tran t_out_en when v(xdut.out_en)=$&half rise=1 from=$&from_time

  * Final level, the last 0.5 us of the cycle
  meas tran out_final avg v(OUT) from=$&tail_start to=$&to_time

  if t_ready < 0 or t_out_en < 0
    echo "Error: wake cycle $&cycle: READY or OUT_EN never rose"
    let failures = failures + 1
  else
    * Largest distance from the final level, READY onward
    let distance = abs(v(OUT) - out_final)
    meas tran out_error max distance from=$&t_ready to=$&to_time
    if abs(out_final - expected[cycle]) > 15m
      echo "Error: wake cycle $&cycle: OUT settles far from its expected level"
      let failures = failures + 1
    end
    if out_error > 1m
      echo "Error: wake cycle $&cycle: OUT is more than 1 mV from final at or after READY"
      let failures = failures + 1
    end
    let ready_check = t_ready + 10n
    meas tran ready_low min v(READY) from=$&ready_check to=$&to_time
    if ready_low < 0.9*vdd_level
      echo "Error: wake cycle $&cycle: READY fell before power-down"
      let failures = failures + 1
    end
    if out_error > error_worst
      let error_worst = out_error
    end
    meas tran out_start find v(OUT) at=$&from_time
    if abs(out_final - out_start) < step_least
      let step_least = abs(out_final - out_start)
    end
    if t_ready - from_time > wake_worst
      let wake_worst = t_ready - from_time
    end

    * Output gates against their rails, up to 10 ns before OUT_EN
    let gates_end = t_out_en - 10n
    let pg_drop = vdd_level - v(xdut.xanalog.xcore.pg)
    meas tran pg_max max pg_drop                  from=$&from_time to=$&gates_end
    meas tran ng_max max v(xdut.xanalog.xcore.ng) from=$&from_time to=$&gates_end
    if pg_max > pg_worst
      let pg_worst = pg_max
    end
    if ng_max > ng_worst
      let ng_worst = ng_max
    end
  end

  meas tran idd_max max v(IDD_SENSE) from=$&from_time to=$&to_time
  if idd_max > idd_worst
    let idd_worst = idd_max
  end
  let cycle = cycle + 1
end

* ---- Figures ----
if failures = 0
  let wake_us     = wake_worst*1e6
  let pg_drop_mv  = pg_worst*1e3
  let ng_rise_mv  = ng_worst*1e3
  let peak_idd_ua = idd_worst*1e3
  let ready_error_mv = error_worst*1e3
  let out_step_mv    = step_least*1e3
  print wake_us
  print ready_error_mv
  print out_step_mv
  print pg_drop_mv
  print ng_rise_mv
  print peak_idd_ua
end
.endc

.end
