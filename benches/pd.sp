CITOB power-down supply current of the whole IP
* ----------------------------------------------------------------------------
* pd.sp  Power-down supply current, sequencer as kit cells
* ----------------------------------------------------------------------------

.include "../circuits/citob.spice"
.include "../build/rtl/citob_seq.spice"
.include "../circuits/citob_analog.spice"
.include "pd_fixture.inc"

* At the default tolerance and at reltol 2e-4 or 3e-4 the kit-cell counter
* skipped states at clock edges, and READY rose early, late or never,
* while 50 ps steps gave the RTL's sequence (design notes 6.13). The deck
* asks for 1e-4.
.options reltol=1e-4

.control
save i(vdd) i(vout_meter) v(READY)
tran 50n 130u 0 50n

* ---- Wake before power-down ----
* A kit-cell counter that skips a state moves READY off its edge.
let half = vdd_level/2
meas tran ready_rise when v(READY)=$&half rise=1
let awake_from = ready_at + 100n
meas tran ready_awake min v(READY) from=$&awake_from to=$&pd_at
let down_from = pd_at + 1u
meas tran ready_hi max v(READY) from=$&down_from to=130u

* ---- Supply and output current ----
* Averaged over the sine's whole period, since its slope couples into the
* supply: windows of 10 us read 52 to 209 nA at ff_hot (design notes 6.13).
meas tran idd_avg  avg i(vdd)        from=30u to=130u
meas tran iout_avg avg i(vout_meter) from=30u to=130u

* ---- Figures ----
* A broken wake or power-down prints nothing, so every row on this bench
* fails.
let failures = 0
if abs(ready_rise - ready_at) > 50n
  echo "Error: READY did not rise on the count's clock edge"
  let failures = failures + 1
end
if ready_awake < 0.9*vdd_level
  echo "Error: READY was not high before PD rose"
  let failures = failures + 1
end
if ready_hi > 0.1
  echo "Error: READY stayed high or rose again during power-down"
  let failures = failures + 1
end
if failures = 0
  let idd_ua  = -idd_avg*1e6
  let iout_ua = abs(iout_avg)*1e6
  print idd_ua
  print iout_ua
end
.endc

.end
