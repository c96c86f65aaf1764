* ----------------------------------------------------------------------------
* analog_fixture.inc  Supplies, enables and load for citob_analog benches
* ----------------------------------------------------------------------------
* Each bench that includes this defines its own VIN from INSRC to ground.
.include ../circuits/citob_analog.spice

* ---- Supplies and references ----
VDD     VDD     0       {vdd}
VMID    MID     0       {vdd/2}
RVCM    MID     VCM     5k
VREF    REFSUP  0       {vdd}
IREF    REFSUP  IREF    10u
VLOAD   LOADMID 0       {vdd/2}

* ---- Enables, static ----
VBEN    BIAS_EN 0       {vdd}
VAEN    AMP_EN  0       {vdd}
VOEN    OUT_EN  0       {vdd}
VPD     PD      0       0

* ---- Source impedance and load ----
RIN     INSRC   IN      100
RL      OUT     LOADMID 10k
CL      OUT     0       20p

XDUT    VDD 0 IN OUT VCM IREF PD BIAS_EN AMP_EN OUT_EN POR_N citob_analog
