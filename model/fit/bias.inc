* ----------------------------------------------------------------------------
* bias.inc  Bias lines after BIAS_EN, for the model's wake timing
* ----------------------------------------------------------------------------
.include ../../circuits/citob_analog.spice

* AMP_EN and OUT_EN stay low, so only the bias generator starts.
VDD     VDD     0       {vdd}
VMID    MID     0       {vdd/2}
RVCM    MID     VCM     5k
VREF    REFSUP  0       {vdd}
IREF    REFSUP  IREF    10u
VBEN    BIAS_EN 0       pulse(0 {vdd} 1u 1n 1n 20u 40u)
VAEN    AMP_EN  0       0
VOEN    OUT_EN  0       0
VPD     PD      0       0
VUNITY  UNITY   0       0
VIN     IN      0       {vdd/2}
RL      OUT     0       10k

XDUT    VDD 0 IN OUT OUT VCM IREF PD BIAS_EN AMP_EN OUT_EN POR_N UNITY citob_analog

.control
set num_threads=1
tran 5n 12u 0 5n

* ---- Last entry into a 1% band about each line's final level ----
let worst = 1e-6
foreach line vbn vbp vcn vcp
  meas tran final avg v(xdut.$line) from=10e-6 to=12e-6
  let band     = 0.01*abs(final - v(xdut.$line)[0])
  let distance = abs(v(xdut.$line) - final) - band
  meas tran entry when distance=0 cross=last from=1e-6
  if entry > worst
    let worst = entry
  end
end
let bias_settle_us = (worst - 1e-6)*1e6
print bias_settle_us
.endc
