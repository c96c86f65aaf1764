CITOB follower input-stage gm over the input range, curve data
* ----------------------------------------------------------------------------
* follow_gm.sp  Follower input-stage gm against IN for the datasheet
* ----------------------------------------------------------------------------
* The device gm exists only in the schematic's netlist, so this deck runs
* on citob_schematic.toml. The extraction is capacitance only and leaves
* the DC operating point unchanged, so these are the drawn core's gm too.
* The output is held at VDD/2 as in follow_op.sp. The record goes to
* build/curves, which must exist before the run, since a failed wrdata does
* not stop ngspice.
.include ../analog_supplies.inc
.param vdd=1.8
.param unity=1

* ---- Signal and sense ----
VIN     IN      0       {vdd/2}
ESENSE  SENSE   0       vol = 'v(CORE_OUT) - v(MID) + v(IN)'

XDUT    VDD 0 IN SENSE CORE_OUT VCM IREF PD BIAS_EN AMP_EN OUT_EN POR_N UNITY citob_analog

* ---- Saved device quantities ----
.save @m.xdut.xcore.xmfp1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xcore.xmfp2.msky130_fd_pr__pfet_01v8_lvt[gm]
.save @m.xdut.xcore.xmfn1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xcore.xmfn2.msky130_fd_pr__nfet_01v8_lvt[gm]

.csparam vdd_level = {vdd}

.control
set noaskquit

* Steps of 20 mV, half those of follow_op.sp, since every point runs gmin
* stepping under signoff and the curve needs no finer grid.
dc vin 0 $&vdd_level 0.02

* ---- Transconductance of each pair ----
* One side's gm each, as in follow_op.sp.
let gm_p_us  = 1e6*(@m.xdut.xcore.xmfp1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xcore.xmfp2.msky130_fd_pr__pfet_01v8_lvt[gm])/2
let gm_n_us  = 1e6*(@m.xdut.xcore.xmfn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.xmfn2.msky130_fd_pr__nfet_01v8_lvt[gm])/2
let gm_in_us = gm_p_us + gm_n_us

* ---- Record: IN, gm_p, gm_n, sum ----
set wr_singlescale
wrdata $ROOT/build/curves/follow_gm.txt gm_p_us gm_n_us gm_in_us

let middle    = floor(length(gm_in_us)/2)
let gm_mid_us = gm_in_us[middle]
print gm_mid_us
.endc
.end
