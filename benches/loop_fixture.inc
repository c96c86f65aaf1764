* ----------------------------------------------------------------------------
* loop_fixture.inc  Loop broken between CORE_OUT and OUT, with its load
* ----------------------------------------------------------------------------
* Each bench that includes this defines VIN from INSRC to ground and the
* load capacitance cload.
.include analog_supplies.inc

* ---- Source impedance and load ----
RIN     INSRC   IN      100
RL      OUTB    LOADMID 10k
CL      OUTB    0       {cload}

XDUT    VDD 0 IN OUTB OUTA VCM IREF PD BIAS_EN AMP_EN OUT_EN POR_N UNITY citob_analog

* ---- Operating point ----
* With the loop broken, a fast cold corner can leave the direct Newton,
* gmin and source stepping without an operating point, and ngspice then
* takes the end of a 10 us transient, which is not yet settled. A 1 TOhm
* shunt on every node lets source stepping finish.
.options rshunt=1e12

* ---- Injection at the break ----
VX      OUTB    OUTA    dc 0 ac 1
IX      0       OUTB    dc 0 ac 0
