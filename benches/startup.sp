CITOB start-up from zero supply
* ----------------------------------------------------------------------------
* startup.sp  Start-up from zero supply with PD low or high
* ----------------------------------------------------------------------------

.include "../circuits/citob.spice"
.include "../circuits/citob_seq_cosim.spice"
.include "../circuits/citob_analog.spice"

* ---- Conditions ----
* pd0 = 0 holds PD low, and READY is timed from the end of the ramp.
* pd0 = 1 holds PD high until 5 us after the ramp, and READY is timed from
* the release. unity = 1 selects the follower, with UNITY rising with the
* supply.
.param pd0       = 0
.param unity     = 0
.param ramp_end  = 10u
.param pd_hold   = 5u
.param run_end   = 27u

* ---- Supplies and references ----
* Every bench source rises with the supply, as the rest of the chip would.
vdd        VDD      0        pwl(0 0 {ramp_end} {vdd})
vmid       MID      0        pwl(0 0 {ramp_end} {vdd/2})
rvcm       MID      VCM      10k
vref_sup   REF_SUP  0        pwl(0 0 {ramp_end} {vdd})
iref       REF_SUP  IREF     pwl(0 0 {ramp_end} 10u)

* ---- Clock, power-down, input and mode ----
vclk_unit  CLK_UNIT 0        pulse(0 1 50n 1n 1n 49n 100n)
bclk       CLK_SRC  0        v = v(VDD)*v(CLK_UNIT)
rclk       CLK_SRC  CLK      50
vpd        PD_SRC   0        pwl(0 0 {ramp_end} {pd0*vdd} {ramp_end+pd_hold} {pd0*vdd} {ramp_end+pd_hold+1n} 0)
rpd        PD_SRC   PD       50
vin        IN_SRC   0        pwl(0 0 {ramp_end} {vdd/2+0.6})
rin        IN_SRC   IN       50
vunity     UNITY_SRC 0       pwl(0 0 {ramp_end} {unity*vdd})
runity     UNITY_SRC UNITY   50

* ---- Load ----
vload      LOAD_MID 0        pwl(0 0 {ramp_end} {vdd/2})
rl         OUT      LOAD_MID 10k
cl         OUT      0        20p
cready     READY    0        5f

xdut VDD 0 IN OUT VCM IREF CLK PD READY UNITY citob

.csparam vdd_level  = {vdd}
.csparam ready_from = {ramp_end + pd0*pd_hold}
.csparam run_end    = {run_end}
.csparam mode_sign  = {2*unity-1}

.control
save v(OUT) v(READY)
tran 10n 27u 0 10n

let half       = vdd_level/2
let tail_start = run_end - 0.5u
let expected   = vdd_level/2 + 0.6*mode_sign
let failures   = 0

* ---- READY edge ----
let t_ready = -1
meas tran t_ready when v(READY)=$&half rise=1
meas tran out_final avg v(OUT) from=$&tail_start to=$&run_end

if t_ready < ready_from
  echo "Error: READY did not rise after the supply ramp and PD release"
  let failures = failures + 1
else
  * ---- Output validity ----
  let distance    = abs(v(OUT) - out_final)
  let ready_check = t_ready + 10n
  meas tran out_error max distance from=$&t_ready     to=$&run_end
  meas tran ready_low min v(READY) from=$&ready_check to=$&run_end
  if abs(out_final - expected) > 15m
    echo "Error: OUT settles far from its expected level"
    let failures = failures + 1
  end
  if out_error > 1m
    echo "Error: OUT is more than 1 mV from final at or after READY"
    let failures = failures + 1
  end
  if ready_low < 0.9*vdd_level
    echo "Error: READY fell after it rose"
    let failures = failures + 1
  end
end

* ---- Figures ----
if failures = 0
  let ready_us = (t_ready - ready_from)*1e6
  print ready_us
end
.endc

.end
