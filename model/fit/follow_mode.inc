* ----------------------------------------------------------------------------
* follow_mode.inc  Output move and settling when UNITY changes
* ----------------------------------------------------------------------------
* The blocks stay enabled, and UNITY steps as the sequencer's synchronised
* copy does. IN sits 0.3 V above VCM, so OUT moves by 0.6 V each way.
.include ../../circuits/citob_analog.spice

.param to_follower = 2u
.param to_inverter = 7u
.param run_end     = 12u

VDD     VDD     0       {vdd}
VMID    MID     0       {vdd/2}
RVCM    MID     VCM     5k
VREF    REFSUP  0       {vdd}
IREF    REFSUP  IREF    10u
VLOAD   LOADMID 0       {vdd/2}
VBEN    BIAS_EN 0       {vdd}
VAEN    AMP_EN  0       {vdd}
VOEN    OUT_EN  0       {vdd}
VPD     PD      0       0
VUNITY  UNITY   0       pwl(0 0 {to_follower} 0 {to_follower+1n} {vdd}
+                           {to_inverter} {vdd} {to_inverter+1n} 0)
VIN     INSRC   0       {vdd/2+0.3}
RIN     INSRC   IN      100
RL      OUT     LOADMID 10k
CL      OUT     0       20p

XDUT    VDD 0 IN OUT OUT VCM IREF PD BIAS_EN AMP_EN OUT_EN POR_N UNITY citob_analog

.csparam to_follower = {to_follower}
.csparam to_inverter = {to_inverter}
.csparam run_end     = {run_end}

.save v(out)
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
set num_threads=1
tran 2n $&run_end 0 2n

* ---- Each change: OUT leaves by 10 mV, then stays within 1 mV ----
let starts = vector(2)
let starts[0] = to_follower
let starts[1] = to_inverter
let ends = vector(2)
let ends[0] = to_inverter
let ends[1] = run_end
let k = 0
while k < 2
  let start    = starts[k]
  let finish   = ends[k]
  let before   = start - 0.5u
  let settled  = finish - 0.5u
  meas tran old_level avg v(out) from=$&before to=$&start
  meas tran new_level avg v(out) from=$&settled to=$&finish
  let leave_distance  = abs(v(out) - old_level) - 10m
  let settle_distance = abs(v(out) - new_level) - 1m
  let t_leave  = -1
  let t_settle = -1
  meas tran t_leave  when leave_distance=0 cross=1 from=$&start to=$&finish
  meas tran t_settle when settle_distance=0 cross=last from=$&start to=$&finish
  if t_leave < 0 or t_settle < 0 or abs(new_level - old_level) < 0.5
    echo "Error: OUT does not move between the modes' levels at change $&k"
  end
  if k = 0
    let follow_delay_ns  = 1e9*(t_leave - start)
    let follow_settle_us = 1e6*(t_settle - start)
  else
    let invert_delay_ns  = 1e9*(t_leave - start)
    let invert_settle_us = 1e6*(t_settle - start)
  end
  let k = k + 1
end
print follow_delay_ns follow_settle_us invert_delay_ns invert_settle_us
wrdata follow_mode.dat v(out)
.endc
