CITOB mode change while awake, curve data
* ----------------------------------------------------------------------------
* mode_trace.sp  Mode-change waveforms with READY for the datasheet
* ----------------------------------------------------------------------------
* The stimulus is that of mode_change.sp. The record goes to build/curves,
* which must exist before the run, since a failed wrdata does not stop
* ngspice.

.include "../../circuits/citob.spice"
.include "../../circuits/citob_seq_cosim.spice"
.include "../../circuits/citob_analog.spice"

* ---- Mode changes ----
* One wake in the inverting mode, then UNITY rises and falls again, each
* change just after a clock edge. The changes come 6 us apart, closer than
* in mode_change.sp, to keep the run short. READY is back about 3 us after
* each change and about 7 us after PD release. IN sits in_offset above
* mid-supply, so OUT moves by twice that.
.param release     = 1u
.param to_follower = 10.06u
.param to_inverter = 16.06u
.param run_end     = 22u
.param in_offset   = 0.3

* ---- Supplies and references ----
vdd        VDD      0        {vdd}
vmid       MID      0        {vdd/2}
rvcm       MID      VCM      10k
vref_sup   REF_SUP  0        {vdd}
iref       REF_SUP  IREF     10u

* ---- Clock, power-down, input and mode ----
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

.control
save v(OUT) v(READY) v(UNITY)
tran 10n $&run_end 0 10n

* ---- Record: time, OUT, UNITY, READY ----
* The plot takes time from the first change at to_follower.
set wr_singlescale
wrdata $ROOT/build/curves/mode_change.txt v(OUT) v(UNITY) v(READY)

* ---- READY back after each change ----
let half       = vdd_level/2
let to_follower_us = -1
let to_inverter_us = -1
let t_rise = -1
meas tran t_rise when v(READY)=$&half rise=1 from=$&to_follower
if t_rise > 0
  let to_follower_us = (t_rise - to_follower)*1e6
end
let t_rise = -1
meas tran t_rise when v(READY)=$&half rise=1 from=$&to_inverter
if t_rise > 0
  let to_inverter_us = (t_rise - to_inverter)*1e6
end
if to_follower_us < 0 or to_inverter_us < 0
  echo "Error: READY did not return after a mode change"
else
  print to_follower_us to_inverter_us
end
.endc

.end
