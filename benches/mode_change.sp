CITOB mode change while awake, READY and settling
* ----------------------------------------------------------------------------
* mode_change.sp  READY and OUT across UNITY changes while awake
* ----------------------------------------------------------------------------

.include "../circuits/citob.spice"
.include "../circuits/citob_seq_cosim.spice"
.include "../circuits/citob_analog.spice"

* ---- Mode changes ----
* One wake in the inverting mode, then UNITY rises and falls again. Each
* change comes just after a clock edge, so that edge misses it and READY
* returns as late as it can.
.param release     = 1u
.param to_follower = 12.06u
.param to_inverter = 24.06u
.param run_end     = 36u
.param in_offset   = 0.3

* ---- Supplies and references ----
vdd        VDD      0        {vdd}
vmid       MID      0        {vdd/2}
rvcm       MID      VCM      10k
vref_sup   REF_SUP  0        {vdd}
iref       REF_SUP  IREF     10u

* ---- Clock, power-down, input and mode ----
* IN sits in_offset above mid-supply, so OUT moves by twice that between the
* inverting and the follower level.
vclk       CLK_SRC  0        pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk       CLK_SRC  CLK      50
vpd        PD_SRC   0        pwl(0 {vdd} {release} {vdd} {release+1n} 0)
rpd        PD_SRC   PD       50
vin        IN_SRC   0        {vdd/2+in_offset}
rin        IN_SRC   IN       50
vunity     UNITY_SRC 0       pwl(0 0 {to_follower} 0 {to_follower+1n} {vdd}
+                                {to_inverter} {vdd} {to_inverter+1n} 0)
runity     UNITY_SRC UNITY   50

* ---- Load ----
vload      LOAD_MID 0        {vdd/2}
rl         OUT      LOAD_MID 10k
cl         OUT      0        20p
cready     READY    0        5f

xdut VDD 0 IN OUT VCM IREF CLK PD READY UNITY citob

.csparam vdd_level   = {vdd}
.csparam to_follower = {to_follower}
.csparam to_inverter = {to_inverter}
.csparam run_end     = {run_end}
.csparam in_offset   = {in_offset}

.control
save v(OUT) v(READY) v(UNITY) v(CLK)
tran 10n 36u 0 10n

* ---- Change table ----
* Change 0 goes to the follower, change 1 back to the inverting amplifier.
let change   = vector(2)
let finish   = vector(2)
let expected = vector(2)
let change[0]   = to_follower
let change[1]   = to_inverter
let finish[0]   = to_inverter
let finish[1]   = run_end
let expected[0] = vdd_level/2 + in_offset
let expected[1] = vdd_level/2 - in_offset
let half = vdd_level/2

let edges_worst  = 0
let error_worst  = 0
let ready_worst  = 0
let settle_worst = 0
let step_least   = 10
let failures     = 0
let index        = 0

while index < 2
  let from_time  = change[index]
  let to_time    = finish[index]
  let tail_start = to_time - 0.5u
  let lead_start = from_time - 0.5u

  * Level before the change, and READY high up to it
  meas tran out_before avg v(OUT)   from=$&lead_start to=$&from_time
  meas tran ready_before min v(READY) from=$&lead_start to=$&from_time
  if ready_before < 0.9*vdd_level
    echo "Error: mode change $&index: READY is not high before UNITY changes"
    let failures = failures + 1
  end

  * Edges after the change, preset so that a failed measure is seen
  let t_unity = -1
  let t_drop  = -1
  let t_rise  = -1
  meas tran t_unity when v(UNITY)=$&half cross=1 from=$&lead_start
  meas tran t_drop  when v(READY)=$&half fall=1  from=$&from_time
  if t_unity < 0 or t_drop < 0
    echo "Error: mode change $&index: UNITY did not change or READY never fell"
    let failures = failures + 1
  else
    meas tran t_rise when v(READY)=$&half rise=1 from=$&t_drop
  end

  * Final level, the last 0.5 us before the next change or the end
  meas tran out_final avg v(OUT) from=$&tail_start to=$&to_time

  if t_rise < 0
    echo "Error: mode change $&index: READY did not rise again"
    let failures = failures + 1
  else
    * Rising clock edges from the UNITY edge up to READY low
    let edges = 0
    let number = 1
    while number <= 10
      let t_edge = -1
      meas tran t_edge when v(CLK)=$&half rise=$&number from=$&t_unity
      if t_edge > 0 and t_edge < t_drop
        let edges = number
      end
      let number = number + 1
    end

    * Largest distance from the final level, READY onward
    let distance = abs(v(OUT) - out_final)
    meas tran out_error max distance from=$&t_rise to=$&to_time

    * Last time OUT leaves the 1 mV band, for the count's margin
    let t_settle = -1
    meas tran t_settle when distance=1m cross=last from=$&t_unity to=$&to_time
    if t_settle < 0
      echo "Error: mode change $&index: OUT never crossed the 1 mV band"
      let failures = failures + 1
    end

    if abs(out_final - expected[index]) > 15m
      echo "Error: mode change $&index: OUT settles far from its expected level"
      let failures = failures + 1
    end
    if out_error > 1m
      echo "Error: mode change $&index: OUT is more than 1 mV from final at or after READY"
      let failures = failures + 1
    end
    let ready_check = t_rise + 10n
    meas tran ready_low min v(READY) from=$&ready_check to=$&to_time
    if ready_low < 0.9*vdd_level
      echo "Error: mode change $&index: READY fell again before the next change"
      let failures = failures + 1
    end

    if edges > edges_worst
      let edges_worst = edges
    end
    if out_error > error_worst
      let error_worst = out_error
    end
    if t_rise - t_unity > ready_worst
      let ready_worst = t_rise - t_unity
    end
    if t_settle - t_unity > settle_worst
      let settle_worst = t_settle - t_unity
    end
    if abs(out_final - out_before) < step_least
      let step_least = abs(out_final - out_before)
    end
  end
  let index = index + 1
end

* ---- Figures ----
if failures = 0
  let ready_drop_edges = edges_worst
  let mode_error_mv    = error_worst*1e3
  let mode_ready_us    = ready_worst*1e6
  let mode_settle_us   = settle_worst*1e6
  let mode_step_mv     = step_least*1e3
  print ready_drop_edges
  print mode_error_mv
  print mode_ready_us
  print mode_settle_us
  print mode_step_mv
else
  echo "Error: $&failures mode change checks failed, no figures"
end
.endc

.end
