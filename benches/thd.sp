CITOB harmonic distortion at 10 kHz
* ----------------------------------------------------------------------------
* thd.sp  THD by fourier over the last whole period
* ----------------------------------------------------------------------------
* fsig = 20k gives the follower's THD at 20 kHz, where its loop error is
* twice that at 10 kHz. The run keeps its 300 us, six periods at 20 kHz.
.include analog_fixture.inc
.param vdd=1.8
.param vpp=1.2
.param fsig=10k

* ---- Signal ----
VIN     INSRC   0       sin({vdd/2} {vpp/2} {fsig})

.csparam fsig_hz = {fsig}

.save v(out) v(in)
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
set noaskquit

* Three periods, the first two for settling. The step is capped at 100 ns,
* a thousand points a period, since a 10 ns cap cost ten times the points
* and moved THD by 0.005 dB at most (design notes 7.1).
tran 100n 300u 0 100n
fourier $&fsig_hz v(out)
let thd_db  = 20*log10(thd11/100)
let hd2_db  = 20*log10(fourier11[1][2]/fourier11[1][1])
let hd3_db  = 20*log10(fourier11[1][3]/fourier11[1][1])
let out_vpp = 2*fourier11[1][1]
print thd_db hd2_db hd3_db out_vpp
.endc
.end
