CITOB output isolation in power-down
* ----------------------------------------------------------------------------
* pd_out.sp  OUT movement in power-down, sine on IN
* ----------------------------------------------------------------------------
* The sequencer runs in d_cosim here. Both of its views hold every enable
* low in power-down, and the kit-cell wake of pd.sp costs several times
* this whole run, so that bench is kept to the power-down current.

.include "../circuits/citob.spice"
.include "../circuits/citob_seq_cosim.spice"
.include "../circuits/citob_analog.spice"
.include "pd_fixture.inc"

.control
save v(OUT) v(READY)
tran 50n 130u 0 50n

* ---- Power-down ----
let awake_from = ready_at + 100n
meas tran ready_awake min v(READY) from=$&awake_from to=$&pd_at
let down_from = pd_at + 1u
meas tran ready_hi max v(READY) from=$&down_from to=130u

* ---- Output swing, sine on IN ----
meas tran out_max max v(OUT) from=30u to=130u
meas tran out_min min v(OUT) from=30u to=130u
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
  print out_pp_mv
end
.endc

.end
