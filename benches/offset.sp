CITOB input-referred offset
* ----------------------------------------------------------------------------
* offset.sp  Offset from the output at IN = VCM
* ----------------------------------------------------------------------------
.include ../circuits/citob_analog.spice
.param vdd=1.8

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

* ---- Signal and load ----
VIN     INSRC   0       {vdd/2}
RIN     INSRC   IN      100
RL      OUT     LOADMID 10k
CL      OUT     0       20p

XDUT    VDD 0 IN OUT VCM IREF PD BIAS_EN AMP_EN OUT_EN POR_N citob_analog

.save v(out) v(mid)

.control
set noaskquit
op

* Noise gain is 2 with IN held at VCM
let vos_mv = 1000*(v(out) - v(mid))/2
print vos_mv
.endc
.end
