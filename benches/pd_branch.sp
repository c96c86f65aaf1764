CITOB floating branch and output leakage in power-down
* ----------------------------------------------------------------------------
* pd_branch.sp  Floating branch current with every enable low
* ----------------------------------------------------------------------------
* The branch current is a device quantity, so this deck runs only in the
* schematic configuration. The enables are held low and PD high, which is
* the state that the sequencer's reset gives.
.include analog_fixture.inc
.param vdd=1.8
.param enabled=0

* ---- Signal ----
VIN     INSRC   0       {vdd/2}

.save @m.xdut.xcore.xswf.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xswfl.msky130_fd_pr__nfet_01v8[id] i(vdd)

.control
set noaskquit
op
let i_float_na = 1e9*abs(@m.xdut.xcore.xswf.msky130_fd_pr__nfet_01v8[id])
let i_float_left_na = 1e9*abs(@m.xdut.xcore.xswfl.msky130_fd_pr__nfet_01v8[id])
let idd_block_na = -1e9*i(vdd)
print i_float_na i_float_left_na idd_block_na
.endc
.end
