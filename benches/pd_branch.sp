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
* Every device of the follower's stage whose source is on VDD
.save @m.xdut.xcore.xmftsw.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xwfu.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xcnup.msky130_fd_pr__pfet_01v8[id]

.control
set noaskquit
op
let i_float_na = 1e9*abs(@m.xdut.xcore.xswf.msky130_fd_pr__nfet_01v8[id])
let i_float_left_na = 1e9*abs(@m.xdut.xcore.xswfl.msky130_fd_pr__nfet_01v8[id])
let idd_block_na = -1e9*i(vdd)

* ---- Share of the follower's stage ----
* The current that VDD gives the follower's stage through the channels of
* its devices with a source on VDD: the tail switch and the well and
* common-source pull-ups.
let share = abs(@m.xdut.xcore.xmftsw.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcore.xwfu.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcore.xcnup.msky130_fd_pr__pfet_01v8[id])
let follower_share_na = 1e9*share
print i_float_na i_float_left_na idd_block_na follower_share_na
.endc
.end
