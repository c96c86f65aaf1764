CITOB clock's share of the power-down supply current
* ----------------------------------------------------------------------------
* clock_share.sp  Supply current of the clock path in power-down
* ----------------------------------------------------------------------------
* In power-down the clock reaches no node past its first gate, so its
* share of the IP's supply current is what the clock path draws with the
* clock running over what it draws with the clock stopped. The pd bench
* drifts by more than this share over its run, so the two states are
* compared here in twin transients.

.include "../circuits/citob.spice"

.param clock_on = 1

* ---- Supply, clock and power-down ----
vdd        VDD      0        {vdd}
vclk       CLK_SRC  0        pulse(0 {clock_on*vdd} 50n 1n 1n 49n 100n)
rclk       CLK_SRC  CLK      50
vpd        PD       0        {vdd}

* ---- Load ----
* GCLK drives the fourteen flops of the sequencer.
xclock     CLK PD GCLK VDD 0 citob_clock
cgclk      GCLK     0        25f

.control
save i(vdd) v(GCLK)

* ---- Clock running ----
tran 1n 10u 0 5n
meas tran idd_running avg i(vdd)  from=5u to=10u
meas tran gclk_running max v(GCLK) from=5u to=10u
set idd_running  = $&idd_running
set gclk_running = $&gclk_running

* ---- Clock stopped ----
alterparam clock_on = 0
reset
tran 1n 10u 0 5n
meas tran idd_stopped avg i(vdd) from=5u to=10u

* ---- Figures ----
if $gclk_running > 0.1
  echo "Error: GCLK moves while PD is high"
else
  let clock_share_na = (idd_stopped - $idd_running)*1e9
  print clock_share_na
end
.endc

.end
