CITOB power-down supply current and output isolation
* ----------------------------------------------------------------------------
* pd.sp  Power-down supply current and output isolation
* ----------------------------------------------------------------------------

.include "../circuits/citob.spice"
.include "../circuits/citob_analog.spice"

* ---- Mode and timing ----
* unity = 0 is the inverting amplifier and unity = 1 the follower. The IP
* wakes in that mode and enters power-down from it, so each mode's run
* covers its own way down to the same power-down state.
.param unity   = 0
.param release = 1u
.param pd_at   = 12u

* ---- Supplies and references ----
* IREF has its own supply, so IDD holds only what the IP draws.
vdd        VDD      0        {vdd}
vmid       MID      0        {vdd/2}
rvcm       MID      VCM      10k
vref_sup   REF_SUP  0        {vdd}
iref       REF_SUP  IREF     10u

* ---- Clock, power-down, input and mode ----
* The clock keeps running in power-down. PD falls at 1 us and rises again at
* 12 us, after READY. IN rests at VCM until 30 us, then carries a 10 kHz,
* 1.2 Vpp sine.
vclk       CLK_SRC  0        pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk       CLK_SRC  CLK      50
vpd        PD_SRC   0        pwl(0 {vdd} {release} {vdd} {release+1n} 0 {pd_at} 0 {pd_at+1n} {vdd})
rpd        PD_SRC   PD       50
vin        IN_SRC   0        sin({vdd/2} 0.6 10k 30u)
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

.csparam pd_at     = {pd_at}
.csparam vdd_level = {vdd}

.control
save i(vdd) i(vout_meter) v(OUT) v(READY)
tran 50n 130u 0 50n

* ---- Awake before power-down ----
let awake_from = pd_at - 1u
meas tran ready_awake min v(READY) from=$&awake_from to=$&pd_at

* ---- Supply and output current ----
* Averaged over the sine's whole period, since the averages of windows of
* a few microseconds scatter with the steps taken at the clock gate's
* edges (design notes 6.12).
meas tran idd_avg  avg i(vdd)        from=30u to=130u
meas tran iout_avg avg i(vout_meter) from=30u to=130u

* ---- Output swing, sine on IN ----
meas tran out_max  max v(OUT)        from=30u to=130u
meas tran out_min  min v(OUT)        from=30u to=130u
let down_from = pd_at + 1u
meas tran ready_hi max v(READY)      from=$&down_from to=130u
let out_pp_mv = (out_max - out_min)*1e3

* ---- Figures ----
* A broken power-down prints nothing, so every row on this bench fails.
let failures = 0
if ready_awake < 0.9*vdd_level
  echo "Error: READY was not high before PD rose"
  let failures = failures + 1
end
if ready_hi > 0.1
  echo "Error: READY stayed high or rose again during power-down"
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
