CITOB output noise shares of the main device groups
* ----------------------------------------------------------------------------
* noise_shares.sp  Output noise of each device group, schematic
* ----------------------------------------------------------------------------
* Per-device noise needs the schematic's device names, so this deck runs only
* in the schematic configuration.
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

* Shares of the main device groups, uV rms
let pair  = sqrt(onoise_total.m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xdut.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt^2)
let sinks = sqrt(onoise_total.m.xdut.xcore.xms1.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xcore.xms2.msky130_fd_pr__nfet_01v8^2)
let loads = sqrt(onoise_total.m.xdut.xcore.xml1.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xdut.xcore.xml2.msky130_fd_pr__pfet_01v8_lvt^2)
let tail  = onoise_total.m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8
let bias  = onoise_total.m.xdut.xbias.xmn0.msky130_fd_pr__nfet_01v8
let rest  = sqrt(onoise_total^2 - pair^2 - sinks^2 - loads^2 - tail^2 - bias^2)
let vn_pair_uv  = 1e6*pair
let vn_sinks_uv = 1e6*sinks
let vn_loads_uv = 1e6*loads
let vn_tail_uv  = 1e6*tail
let vn_bias_uv  = 1e6*bias
let vn_rest_uv  = 1e6*rest
let vn_uv       = 1e6*onoise_total
print vn_uv vn_pair_uv vn_sinks_uv vn_loads_uv vn_tail_uv vn_bias_uv vn_rest_uv
.endc
.end
