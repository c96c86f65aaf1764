CITOB output noise, 100 Hz to 1 MHz
* ----------------------------------------------------------------------------
* noise.sp  Integrated output noise at OUT
* ----------------------------------------------------------------------------
.include analog_fixture.inc
.param vdd=1.8

* ---- Signal ----
VIN     INSRC   0       {vdd/2} ac 1

* KLU gives wrong .noise results, so the sparse solver is used here.
.options sparse

.control
set noaskquit
noise v(out) vin dec 20 100 1meg 1
setplot noise2

let vn_uv = 1e6*onoise_total
print vn_uv
.endc
.end
