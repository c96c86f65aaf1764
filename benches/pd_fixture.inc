* ----------------------------------------------------------------------------
* pd_fixture.inc  Sources and load of the power-down benches
* ----------------------------------------------------------------------------
* A deck includes the top cell, one view of the sequencer and citob_analog
* before this file.

* ---- Mode and timing ----
* unity = 0 is the inverting amplifier and unity = 1 the follower. The IP
* wakes in that mode and enters power-down from it, so each mode's run
* covers its own way down to the same power-down state.
.param unity      = 0
.param release    = 1u
.param pd_at      = 12u
.param clock_stop = 13u

* ---- Supplies and references ----
* IREF has its own supply, so IDD holds only what the IP draws.
vdd        VDD      0        {vdd}
vmid       MID      0        {vdd/2}
rvcm       MID      VCM      10k
vref_sup   REF_SUP  0        {vdd}
iref       REF_SUP  IREF     10u

* ---- Clock, power-down, input and mode ----
* PD falls at 1 us and rises again at 12 us, after READY. In power-down
* the clock reaches no node past its first gate, so it stops 1 us after
* PD rises, and clock_share.sp reads its share of the current. Its edges
* would otherwise cost more than half of each run. IN rests at VCM until
* 30 us, then carries a 10 kHz, 1.2 Vpp sine. The sine's own frequency is
* kept, since OUT's coupling from IN grows with frequency.
vclk       CLK_SRC  0        pulse(0 {vdd} 50n 1n 1n 49n 100n {clock_stop/100n})
rclk       CLK_SRC  CLK      50
vpd        PD_SRC   0        pwl(0 {vdd} {release} {vdd} {release+1n} 0 {pd_at} 0 {pd_at+1n} {vdd})
rpd        PD_SRC   PD       50
vin        IN_SRC   0        sin({vdd/2} 0.6 10k 30u)
rin        IN_SRC   IN       50
vunity     UNITY_SRC 0       {unity*vdd}
runity     UNITY_SRC UNITY   50

* ---- Load ----
* vout_meter reads the current out of OUT, which RL holds at mid-supply.
vout_meter OUT      OUT_M    0
rl         OUT_M    LOAD_MID 10k
vload      LOAD_MID 0        {vdd/2}
cl         OUT      0        20p
cready     READY    0        5f

xdut VDD 0 IN OUT VCM IREF CLK PD READY UNITY citob

* ---- Wake ----
* READY rises on the 72nd clock edge after PD falls: two synchroniser
* stages and READY_COUNT.
.param ready_edges = 72

.csparam ready_at  = {release + 50n + (ready_edges - 1)*100n}
.csparam pd_at     = {pd_at}
.csparam vdd_level = {vdd}
