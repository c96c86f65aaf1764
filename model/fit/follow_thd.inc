* ----------------------------------------------------------------------------
* follow_thd.inc  Follower transistor THD on the model's sine
* ----------------------------------------------------------------------------
.include ../../benches/analog_fixture.inc
.param unity=1

VIN     INSRC   0       sin({vdd/2} 0.6 10k)

.save v(out)
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
set num_threads=1
set fourgridsize = 4096
tran 100n 300u 0 100n
fourier 10k v(out)
let follow_transistor_thd_db = 20*log10(thd11/100)
print follow_transistor_thd_db
wrdata follow_transistor.dat v(out)
.endc
