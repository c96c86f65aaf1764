CITOB whole circuit woken by the sequencer, gain at 10 kHz
* ----------------------------------------------------------------------------
* system.sp  Wake-up by the sequencer, then signed gain at 10 kHz
* ----------------------------------------------------------------------------

.include "../circuits/citob.spice"
.include "../circuits/citob_seq_cosim.spice"
.include "../circuits/citob_analog.spice"

* ---- Mode ----
* unity = 0 is the inverting amplifier and unity = 1 the follower.
.param unity = 0

* ---- Supplies and references ----
vdd        VDD      0        {vdd}
vmid       MID      0        {vdd/2}
rvcm       MID      VCM      10k
vref_sup   REF_SUP  0        {vdd}
iref       REF_SUP  IREF     10u

* ---- Clock, power-down, input and mode ----
* The sine runs from the start. PD is released at 1 us, READY follows near
* 8.2 us, and fourier takes the last whole period, 10 to 110 us.
vclk       CLK_SRC  0        pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk       CLK_SRC  CLK      50
vpd        PD_SRC   0        pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd        PD_SRC   PD       50
vin        IN_SRC   0        sin({vdd/2} 0.6 10k)
rin        IN_SRC   IN       50
vunity     UNITY_SRC 0       {unity*vdd}
runity     UNITY_SRC UNITY   50

* ---- Load ----
vload      LOAD_MID 0        {vdd/2}
rl         OUT      LOAD_MID 10k
cl         OUT      0        20p
cready     READY    0        5f

xdut VDD 0 IN OUT VCM IREF CLK PD READY UNITY citob

.csparam vdd_level = {vdd}

* At each clock edge only the clock path switches. Devices whose voltages
* have not moved are bypassed, and the run takes three fifths of the time.
* The gain moves by under 1e-5, but THD under -90 dB is not resolved, so the
* bench prints the gain alone (design notes 7.3).
.options bypass=1

.control
save v(OUT) v(IN) v(READY)
tran 50n 110u 0 50n

* ---- Fundamentals, last period ----
set fourgridsize = 4096
fourier 10k v(OUT) v(IN)
let out_fund    = fourier11[1][1]
let in_fund     = fourier12[1][1]
let phase_shift = (fourier11[2][1] - fourier12[2][1])*pi/180
let in_phase    = cos(phase_shift)

* ---- Figures ----
meas tran ready_low min v(READY) from=10u to=110u
if ready_low < 0.9*vdd_level
  echo "Error: READY is not high in the analysed period"
else
  let gain = out_fund/in_fund*in_phase/abs(in_phase)
  print gain
end
.endc

.end
