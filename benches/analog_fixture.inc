* ----------------------------------------------------------------------------
* analog_fixture.inc  Supplies, enables and load for citob_analog benches
* ----------------------------------------------------------------------------
* Each bench that includes this defines its own VIN from INSRC to ground.
* The load capacitance is 20 pF unless the bench sets cload after this.
.include analog_supplies.inc

* ---- Source impedance and load ----
.param cload = 20p
RIN     INSRC   IN      100
RL      OUT     LOADMID 10k
CL      OUT     0       {cload}

XDUT    VDD 0 IN OUT OUT VCM IREF PD BIAS_EN AMP_EN OUT_EN POR_N UNITY citob_analog
