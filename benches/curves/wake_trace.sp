CITOB wake-up from power-down, curve data
* ----------------------------------------------------------------------------
* wake_trace.sp  Wake-up waveforms with READY for the datasheet
* ----------------------------------------------------------------------------
* The record goes to build/curves, which must exist before the run, since a
* failed wrdata does not stop ngspice.

.include "../../circuits/citob.spice"
.include "../../circuits/citob_seq_cosim.spice"
.include "../../circuits/citob_analog.spice"

.param release = 1u
.param unity   = 0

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
vin        IN_SRC   0        {vdd/2+0.6}
rin        IN_SRC   IN       50
vunity     UNITY_SRC 0       {unity*vdd}
runity     UNITY_SRC UNITY   50

* ---- Load ----
vload      LOAD_MID 0        {vdd/2}
rl         OUT      LOAD_MID 10k
cl         OUT      0        20p
cready     READY    0        5f

xdut VDD 0 IN OUT VCM IREF CLK PD READY UNITY citob

.csparam release   = {release}
.csparam vdd_level = {vdd}

.control
save v(OUT) v(xdut.out_en) v(READY)
tran 10n 11u 0 10n

* ---- Record: time, OUT, OUT_EN, READY ----
* The plot takes time from PD release at 1 us.
set wr_singlescale
wrdata $ROOT/build/curves/wake.txt v(OUT) v(xdut.out_en) v(READY)

* ---- READY edge ----
let half     = vdd_level/2
let ready_at = -1
meas tran ready_at when v(READY)=$&half rise=1 from=$&release
if ready_at < 0
  echo "Error: READY never rose"
else
  let ready_us = (ready_at - release)*1e6
  print ready_us
end
.endc

.end
