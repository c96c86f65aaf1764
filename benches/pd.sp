CITOB power-down supply current and output isolation
* ----------------------------------------------------------------------------
* pd.sp  Power-down supply current and output isolation
* ----------------------------------------------------------------------------

.include "../circuits/citob.spice"
.include "../circuits/citob_analog.spice"

* ---- Mode ----
* unity = 0 is the inverting amplifier and unity = 1 the follower.
.param unity = 0

* ---- Supplies and references ----
* IREF has its own supply, so IDD holds only what the IP draws.
vdd        VDD      0        {vdd}
vmid       MID      0        {vdd/2}
rvcm       MID      VCM      10k
vref_sup   REF_SUP  0        {vdd}
iref       REF_SUP  IREF     10u

* ---- Clock, power-down, input and mode ----
* The clock keeps running in power-down. IN rests at VCM until 5 us, then
* carries a 10 kHz, 1.2 Vpp sine.
vclk       CLK_SRC  0        pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk       CLK_SRC  CLK      50
vpd        PD_SRC   0        {vdd}
rpd        PD_SRC   PD       50
vin        IN_SRC   0        sin({vdd/2} 0.6 10k 5u)
rin        IN_SRC   IN       50
vunity     UNITY_SRC 0       {unity*vdd}
runity     UNITY_SRC UNITY   50

* ---- Load ----
* vout_meter reads the current out of OUT, which RL holds at mid-supply.
vout_meter OUT      OUT_M    0
rl         OUT_M    LOAD_MID 10k
vload      LOAD_MID 0        {vdd/2}
cl         OUT      0        20p
cready     READY    0        5f

xdut VDD 0 IN OUT VCM IREF CLK PD READY UNITY citob

.control
save i(vdd) i(vout_meter) v(OUT) v(READY)
tran 50n 105u 0 50n

* ---- Supply and output current, IN at VCM ----
meas tran idd_avg  avg i(vdd)        from=2u to=4u
meas tran iout_avg avg i(vout_meter) from=2u to=4u

* ---- Output swing, sine on IN ----
meas tran out_max  max v(OUT)        from=5u to=105u
meas tran out_min  min v(OUT)        from=5u to=105u
meas tran ready_hi max v(READY)      from=0  to=105u
let out_pp_mv = (out_max - out_min)*1e3

* ---- Figures ----
* A broken power-down prints nothing, so every row on this bench fails.
let failures = 0
if ready_hi > 0.1
  echo "Error: READY rose during power-down"
  let failures = failures + 1
end
if out_pp_mv > 1
  echo "Error: OUT follows IN in power-down"
  let failures = failures + 1
end
if failures = 0
  let idd_ua  = -idd_avg*1e6
  let iout_ua = abs(iout_avg)*1e6
  print idd_ua
  print iout_ua
  print out_pp_mv
end
.endc

.end
