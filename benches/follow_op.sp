CITOB follower input stage and output pair over the input range
* ----------------------------------------------------------------------------
* follow_op.sp  Input-stage gm and output Iq over the input range
* ----------------------------------------------------------------------------
* The pad node is driven by ESENSE at CORE_OUT - VDD/2 + IN, so the loop
* holds the core's output at VDD/2 while the pairs see IN as their common
* level from 0 to VDD. The core's output carries no load, so the output
* pair's drain current is its quiescent current.
.include analog_supplies.inc
.param vdd=1.8
.param unity=1

* ---- Signal and sense ----
VIN     IN      0       {vdd/2}
ESENSE  SENSE   0       vol = 'v(CORE_OUT) - v(MID) + v(IN)'

XDUT    VDD 0 IN SENSE CORE_OUT VCM IREF PD BIAS_EN AMP_EN OUT_EN POR_N UNITY citob_analog

* ---- Saved device quantities ----
.save @m.xdut.xcore.xmfp1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xcore.xmfp2.msky130_fd_pr__pfet_01v8_lvt[gm]
.save @m.xdut.xcore.xmfn1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xcore.xmfn2.msky130_fd_pr__nfet_01v8_lvt[gm]
.save @m.xdut.xcore.xmfp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xmfn1.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xcore.xmon.msky130_fd_pr__nfet_01v8_lvt[id] v(core_out) v(in)

.csparam vdd_level = {vdd}

.control
set noaskquit
* The DC sweep's own iteration limit is raised. At ff_cold three low inputs
* fell back to a transient operating point, which reads the stage's gm 5 %
* low, and with the higher limit one of them still does (0.14 V).
option itl2=200
dc vin 0 $&vdd_level 0.01

* ---- Input stage transconductance ----
* Each pair's differential gm is that of one side, and the mirrors add
* the NMOS pair's to the PMOS pair's at the folding nodes.
let gm_p  = (@m.xdut.xcore.xmfp1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xcore.xmfp2.msky130_fd_pr__pfet_01v8_lvt[gm])/2
let gm_n  = (@m.xdut.xcore.xmfn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.xmfn2.msky130_fd_pr__nfet_01v8_lvt[gm])/2
let gm_in = gm_p + gm_n
let gm_mean = mean(gm_in)

* ---- Output pair quiescent current ----
let iq     = @m.xdut.xcore.xmon.msky130_fd_pr__nfet_01v8_lvt[id]
let middle = length(iq)/2
let iq_mid = iq[middle]

* ---- Handover ----
* The input at which one PMOS and one NMOS pair device carry equal current,
* from mid-supply.
let split = abs(@m.xdut.xcore.xmfp1.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xdut.xcore.xmfn1.msky130_fd_pr__nfet_01v8_lvt[id])
meas dc handover_v when split=0 cross=1

let follow_gm_us     = 1e6*gm_mean
let follow_gm_spread = vecmax(abs(gm_in/gm_mean - 1))
let follow_iq_ua     = 1e6*iq_mid
let follow_iq_spread = vecmax(abs(iq/iq_mid - 1))
let core_out_shift_mv = 1000*(vecmax(v(core_out)) - vecmin(v(core_out)))
let handover_mv      = 1000*(handover_v - vdd_level/2)
print follow_gm_us follow_gm_spread follow_iq_ua follow_iq_spread core_out_shift_mv handover_mv
print gm_p[0] gm_n[0] gm_p[middle] gm_n[middle] gm_p[length(iq)-1] gm_n[length(iq)-1]

* ---- Input range of the transconductance ----
* The contiguous inputs about mid-supply where gm_in stays within 15 % of
* its mean, each end interpolated between the last point inside and the
* first outside. An end that reaches a rail reads as the rail.
let gm_band      = 0.15
let input        = v(in)
let deviation    = abs(gm_in/gm_mean - 1)
let last         = length(deviation) - 1
let middle_index = floor(length(deviation)/2)

let low_index = middle_index
while low_index > 0
  if deviation[low_index - 1] > gm_band
    break
  end
  let low_index = low_index - 1
end

let high_index = middle_index
while high_index < last
  if deviation[high_index + 1] > gm_band
    break
  end
  let high_index = high_index + 1
end

let follow_gm_low_v  = input[low_index]
let follow_gm_high_v = input[high_index]
if low_index > 0 and deviation[low_index] <= gm_band
  let outside = low_index - 1
  let follow_gm_low_v = input[outside] + (input[low_index] - input[outside])*(deviation[outside] - gm_band)/(deviation[outside] - deviation[low_index])
end
if high_index < last and deviation[high_index] <= gm_band
  let outside = high_index + 1
  let follow_gm_high_v = input[outside] + (input[high_index] - input[outside])*(deviation[outside] - gm_band)/(deviation[outside] - deviation[high_index])
end
print follow_gm_low_v follow_gm_high_v
.endc
.end
