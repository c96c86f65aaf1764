CITOB quiescent supply current after wake-up
* ----------------------------------------------------------------------------
* iq.sp  Quiescent supply current after wake-up
* ----------------------------------------------------------------------------

.include "../circuits/citob.spice"
.include "../circuits/citob_seq_cosim.spice"
.include "../circuits/citob_analog.spice"

* ---- Mode and input level ----
* unity = 0 is the inverting amplifier and unity = 1 the follower. The
* follower's run wakes in the inverting mode and changes mode just after a
* clock edge, with IN and the load's return moved by in_offset at the same
* time, so that the load carries no current in either window.
.param unity       = 0
.param in_offset   = 0
.param to_follower = 12.06u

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
vin        IN_SRC   0        pwl(0 {vdd/2} {to_follower} {vdd/2}
+                                {to_follower+1n} {vdd/2+in_offset})
rin        IN_SRC   IN       50
vunity     UNITY_SRC 0       pwl(0 0 {to_follower} 0 {to_follower+1n} {unity*vdd})
runity     UNITY_SRC UNITY   50

* ---- Load ----
vload      LOAD_MID 0        pwl(0 {vdd/2} {to_follower} {vdd/2}
+                                {to_follower+1n} {vdd/2+in_offset})
rl         OUT      LOAD_MID 10k
cl         OUT      0        20p
cready     READY    0        5f

xdut VDD 0 IN OUT VCM IREF CLK PD READY UNITY citob

.csparam vdd_level = {vdd}
.csparam unity_on  = {unity}
.csparam in_level  = {vdd/2+in_offset}

.control
save i(vdd) v(READY) v(OUT)
if unity_on > 0.5
  tran 10n 19.3u 0 10n
else
  tran 10n 12u 0 10n
end

* ---- Inverting mode ----
* The window is 20 clock periods long and opens about 2 us after READY.
let failures = 0
meas tran idd_avg  avg i(vdd)    from=10u to=12u
meas tran ready_lo min v(READY)  from=10u to=12u
if ready_lo < 0.9*vdd_level
  echo "Error: READY is not high in the inverting mode's window"
  let failures = failures + 1
end

* ---- Follower ----
* READY rises again about 3.2 us after UNITY, and this window opens about
* 2 us after that.
if unity_on > 0.5
  meas tran follow_avg avg i(vdd)   from=17.3u to=19.3u
  meas tran follow_lo  min v(READY) from=17.3u to=19.3u
  meas tran out_level  avg v(OUT)   from=17.3u to=19.3u
  if follow_lo < 0.9*vdd_level
    echo "Error: READY is not high in the follower's window"
    let failures = failures + 1
  end
  if abs(out_level - in_level) > 15m
    echo "Error: OUT does not follow IN in the follower's window"
    let failures = failures + 1
  end
end

* ---- Figures ----
if failures > 0
  echo "Error: $&failures checks failed, no figures"
else
  if unity_on > 0.5
    let idd_ua          = -follow_avg*1e6
    let follow_added_ua = (idd_avg - follow_avg)*1e6
    print idd_ua
    print follow_added_ua
  else
    let idd_ua = -idd_avg*1e6
    print idd_ua
  end
end
.endc

.end
