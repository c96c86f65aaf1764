CITOB supply rejection from VDD to OUT
* ----------------------------------------------------------------------------
* psrr.sp  Supply rejection from VDD, closed loop, rated load
* ----------------------------------------------------------------------------
.include analog_fixture.inc
.param vdd=1.8

* ---- Signal ----
* VCM, IREF and the load return have their own sources, so only the VDD
* pin carries the ripple.
VIN     INSRC   0       {vdd/2}

.control
set noaskquit
alter vdd ac = 1
ac dec 20 100 10meg

* ---- Supply to output ----
let supply_gain_db = db(v(out)/v(vdd))
let gain_1k_db   = 1000
let gain_100k_db = 1000
meas ac gain_1k_db   find supply_gain_db at=1k
meas ac gain_100k_db find supply_gain_db at=100k

* ---- Figures ----
if gain_1k_db > 999 or gain_100k_db > 999
  echo "Error: supply gain not found at 1 kHz or 100 kHz"
else
  let psrr_1k_db   = -gain_1k_db
  let psrr_100k_db = -gain_100k_db
  print psrr_1k_db
  print psrr_100k_db
end
.endc
.end
