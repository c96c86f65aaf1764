CITOB quiescent supply current after wake-up
* ----------------------------------------------------------------------------
* iq.sp  Quiescent supply current after wake-up
* ----------------------------------------------------------------------------

.include "../circuits/citob.spice"
.include "../circuits/citob_analog.spice"

* ---- Mode ----
* unity = 0 is the inverting amplifier and unity = 1 the follower.
.param unity = 0

* ---- Supplies and references ----
vdd        VDD      0        {vdd}
vmid       MID      0        {vdd/2}
rvcm       MID      VCM      10k
vref_sup   REF_SUP  0        {vdd}
iref       REF_SUP  IREF     10u

* ---- Clock, power-down, input and mode ----
vclk       CLK_SRC  0        pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk       CLK_SRC  CLK      50
vpd        PD_SRC   0        pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd        PD_SRC   PD       50
vin        IN_SRC   0        {vdd/2}
rin        IN_SRC   IN       50
vunity     UNITY_SRC 0       {unity*vdd}
runity     UNITY_SRC UNITY   50

* ---- Load ----
vload      LOAD_MID 0        {vdd/2}
rl         OUT      LOAD_MID 10k
cl         OUT      0        20p
cready     READY    0        5f

xdut VDD 0 IN OUT VCM IREF CLK PD READY UNITY citob

.csparam vdd_level = {vdd}

.control
save i(vdd) v(READY)
tran 10n 12u 0 10n

* ---- Supply current ----
* The window is 20 clock periods long and opens about 2 us after READY.
meas tran idd_avg  avg i(vdd)    from=10u to=12u
meas tran ready_lo min v(READY)  from=10u to=12u
if ready_lo < 0.9*vdd_level
  echo "Error: READY is not high in the averaging window"
else
  let idd_ua = -idd_avg*1e6
  print idd_ua
end
.endc

.end
