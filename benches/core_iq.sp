CITOB core quiescent current
* ----------------------------------------------------------------------------
* core_iq.sp  Quiescent supply current of the core alone
* ----------------------------------------------------------------------------
.include ../circuits/citob_bias.spice
.include ../circuits/citob_core.spice
.param vdd=1.8

* ---- Supplies and references ----
VDD     VDD      0        {vdd}
VCORE   VDD      VDDCORE  0
VMID    MID      0        {vdd/2}
RVCM    MID      VCM      5k
VREF    REFSUP   0        {vdd}
IREF    REFSUP   IREF     10u

* ---- Enables, static ----
VBEN    BIAS_EN  0        {vdd}
VBENB   BIAS_ENB 0        0
VAEN    AMP_EN   0        {vdd}
VAENB   AMP_ENB  0        0
VOEN    OUT_EN   0        {vdd}
VOENB   OUT_ENB  0        0
VFEN    FOL_EN   0        0
VFENB   FOL_ENB  0        {vdd}

* ---- Bias and core as a unity follower ----
* The follower's stage is off, with its inputs at VCM and OUT.
XBIAS   VDD 0 IREF BIAS_EN BIAS_ENB VBP VCP VCN VBN citob_bias
XDUT    VDDCORE 0 VCM OUT OUT VBP VCP VCN VBN AMP_EN AMP_ENB OUT_EN OUT_ENB
+       VCM OUT FOL_EN FOL_ENB citob_core

* ---- Load at mid-supply ----
RL      OUT      MID      10k
CL      OUT      0        20p

.control
set noaskquit
op
let iq = i(vcore) * 1e6
echo "iq_core_ua = $&iq"
.endc
.end
