* ----------------------------------------------------------------------------
* citob.spice  CITOB top cell and its clock gate
* ----------------------------------------------------------------------------
* The sequencer is the subcircuit citob_seq: its d_cosim model
* (citob_seq_cosim.spice) or its kit-cell netlist (build/rtl/citob_seq.spice,
* made by make rtl). A deck includes one of the two beside this file.

.subckt citob VDD VSS IN OUT VCM IREF CLK PD READY UNITY

* ---- Analog blocks ----
xanalog     VDD VSS IN OUT OUT VCM IREF PD BIAS_EN AMP_EN OUT_EN POR_N UNITY_SYNC citob_analog

* ---- Clock ----
xclock      CLK PD GCLK VDD VSS citob_clock

* ---- Sequencer ----
xseq        AMP_EN_Q BIAS_EN_Q GCLK OUT_EN_Q PD POR_N READY_Q UNITY UNITY_SYNC_Q
+           VDD VSS citob_seq

* ---- Enable buffers ----
* Every enable and the synchronised mode reach the blocks through kit
* buffers, so each has a real edge and a level that follows VDD.
xbias_buf   BIAS_EN_Q    VSS VSS VDD VDD BIAS_EN    sky130_fd_sc_hd__buf_2
xamp_buf    AMP_EN_Q     VSS VSS VDD VDD AMP_EN     sky130_fd_sc_hd__buf_2
xout_buf    OUT_EN_Q     VSS VSS VDD VDD OUT_EN     sky130_fd_sc_hd__buf_2
xready_buf  READY_Q      VSS VSS VDD VDD READY      sky130_fd_sc_hd__buf_2
xunity_buf  UNITY_SYNC_Q VSS VSS VDD VDD UNITY_SYNC sky130_fd_sc_hd__buf_2

.ends citob

.subckt citob_clock CLK PD GCLK VDD VSS

* ---- Clock stop and clock gate ----
* CLK is stopped at the first gate that it meets while PD is high, so its
* edges reach no internal node. Into the clock gate directly they toggled
* its latch clock and drew 0.2 uA at ff_hot. Every flop is held in reset
* by PD, so a clock cut short as PD changes reaches only the
* synchronisers' first stages. GCLK stays low while PD is high.
xpd_inv     PD           VSS VSS VDD VDD PD_N     sky130_fd_sc_hd__inv_1
xclock_stop PD_N CLK     VSS VSS VDD VDD CLK_RUN  sky130_fd_sc_hd__and2_1
xclock_gate CLK_RUN PD_N VSS VSS VDD VDD GCLK     sky130_fd_sc_hd__dlclkp_1

.ends citob_clock
