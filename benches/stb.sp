CITOB loop gain by double injection
* ----------------------------------------------------------------------------
* stb.sp  Phase and gain margin, loop broken at OUT
* ----------------------------------------------------------------------------
* The blocks of citob_analog are placed here one by one, because the loop
* must be broken between the core's output and the pad node that carries
* Rf and the load.
.param vdd=1.8

* ---- Supplies and references ----
VDD     VDD     0       {vdd}
VMID    MID     0       {vdd/2}
RVCM    MID     VCM     5k
VREF    REFSUP  0       {vdd}
IREF    REFSUP  IREF    10u
VLOAD   LOADMID 0       {vdd/2}

* ---- Enables, static, through kit inverters ----
VEN     EN      0       {vdd}
XIENB   EN      0 0 VDD VDD ENB  sky130_fd_sc_hd__inv_2
XIENI   ENB     0 0 VDD VDD ENI  sky130_fd_sc_hd__inv_2

* ---- Blocks ----
XBIAS   VDD 0 IREF ENI ENB VBP VCP VCN VBN citob_bias
XCORE   VDD 0 VCM INM OUTA VBP VCP VCN VBN ENI ENB ENI ENB citob_core
XFB     IN INM OUTB VDD 0 ENI ENB citob_fb

* ---- Wire estimates, as in citob_analog ----
CWVBP   VBP     VDD     20f
CWVCP   VCP     VDD     20f
CWVCN   VCN     0       20f
CWVBN   VBN     0       20f
CWINM   INM     0       15f
CWOUT   OUTB    0       50f
CWIN    IN      0       15f
CWVCM   VCM     0       15f

* ---- Signal source and load, 50 pF ----
VIN     INSRC   0       {vdd/2}
RIN     INSRC   IN      100
RL      OUTB    LOADMID 10k
CL      OUTB    0       50p

* ---- Injection at the break ----
VX      OUTB    OUTA    dc 0 ac 1
IX      0       OUTB    dc 0 ac 0

.control
set noaskquit

* Voltage injection, then current injection
ac dec 40 1k 1g
alter vx ac = 0
alter ix ac = 1
ac dec 40 1k 1g

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(outa)/ac1.v(outb)
let ti = i(vx)/(1 - i(vx))
let t  = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hz when tdb=0
meas ac phase_ugf find tph at=ugf_hz
meas ac f180_hz when tph=-180
meas ac t180_db find tdb at=f180_hz
meas ac t30k_db find tdb at=30e3
let pm_deg = 180 + phase_ugf
let gm_db  = -t180_db
print pm_deg gm_db t30k_db
.endc
.end
