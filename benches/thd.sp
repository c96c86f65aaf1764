CITOB harmonic distortion at 10 kHz
* ----------------------------------------------------------------------------
* thd.sp  THD by fourier over the last whole period
* ----------------------------------------------------------------------------
.include ../circuits/citob_analog.spice
.param vdd=1.8
.param vpp=1.2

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
VIN     INSRC   0       sin({vdd/2} {vpp/2} 10k)
RIN     INSRC   IN      100
RL      OUT     LOADMID 10k
CL      OUT     0       20p

XDUT    VDD 0 IN OUT VCM IREF PD BIAS_EN AMP_EN OUT_EN POR_N citob_analog

.save v(out) v(in)
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
set noaskquit

* Three periods, the first two for settling
tran 10n 300u 0 10n
fourier 10k v(out)
let thd_db  = 20*log10(thd11/100)
let hd2_db  = 20*log10(fourier11[1][2]/fourier11[1][1])
let hd3_db  = 20*log10(fourier11[1][3]/fourier11[1][1])
let out_vpp = 2*fourier11[1][1]
print thd_db hd2_db hd3_db out_vpp
.endc
.end
