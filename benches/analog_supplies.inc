* ----------------------------------------------------------------------------
* analog_supplies.inc  Supplies and static enables for citob_analog
* ----------------------------------------------------------------------------
.include ../circuits/citob_analog.spice

* ---- Supplies and references ----
VDD     VDD     0       {vdd}
VMID    MID     0       {vdd/2}
RVCM    MID     VCM     5k
VREF    REFSUP  0       {vdd}
IREF    REFSUP  IREF    10u
VLOAD   LOADMID 0       {vdd/2}

* ---- Enables and mode, static ----
* A bench that sets enabled = 0 after this file holds the blocks in
* power-down, with PD high. unity = 1 selects the follower.
.param enabled = 1
.param unity   = 0
VBEN    BIAS_EN 0       {enabled*vdd}
VAEN    AMP_EN  0       {enabled*vdd}
VOEN    OUT_EN  0       {enabled*vdd}
VPD     PD      0       {(1-enabled)*vdd}
VUNITY  UNITY   0       {unity*vdd}
