* ----------------------------------------------------------------------------
* analog_fixture.inc  Supplies, enables and load for citob_analog benches
* ----------------------------------------------------------------------------
* Each bench that includes this defines its own VIN from INSRC to ground.
.include analog_supplies.inc

* ---- Source impedance and load ----
RIN     INSRC   IN      100
RL      OUT     LOADMID 10k
CL      OUT     0       20p

XDUT    VDD 0 IN OUT OUT VCM IREF PD BIAS_EN AMP_EN OUT_EN POR_N citob_analog
