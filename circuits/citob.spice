* ----------------------------------------------------------------------------
* citob.spice  CITOB top cell with its sequencer
* ----------------------------------------------------------------------------

.subckt citob VDD VSS IN OUT VCM IREF CLK PD READY UNITY

* ---- Analog blocks ----
xanalog     VDD VSS IN OUT OUT VCM IREF PD BIAS_EN AMP_EN OUT_EN POR_N UNITY_SYNC citob_analog

* ---- Clock gate ----
* GCLK stays low while PD is high, so the flops see no edge in power-down.
xpd_inv     PD        VSS VSS VDD VDD PD_N     sky130_fd_sc_hd__inv_1
xclock_gate CLK PD_N  VSS VSS VDD VDD GCLK     sky130_fd_sc_hd__dlclkp_1

* ---- Sequencer ----
* d_cosim takes one vector each way, with the first node in its most
* significant bit.
abridge_in  [GCLK PD POR_N UNITY] [gclk_d pd_d por_n_d unity_d] citob_seq_in
asequencer  [gclk_d pd_d por_n_d unity_d]
+           [bias_en_d amp_en_d out_en_d ready_d unity_sync_d] citob_seq_rtl
abridge_out [bias_en_d amp_en_d out_en_d ready_d unity_sync_d]
+           [BIAS_EN_Q AMP_EN_Q OUT_EN_Q READY_Q UNITY_SYNC_Q] citob_seq_out

* ---- Enable buffers ----
* The bridge outputs reach only kit cells, so every enable and the
* synchronised mode have a real edge and a level that follows VDD.
xbias_buf   BIAS_EN_Q    VSS VSS VDD VDD BIAS_EN    sky130_fd_sc_hd__buf_2
xamp_buf    AMP_EN_Q     VSS VSS VDD VDD AMP_EN     sky130_fd_sc_hd__buf_2
xout_buf    OUT_EN_Q     VSS VSS VDD VDD OUT_EN     sky130_fd_sc_hd__buf_2
xready_buf  READY_Q      VSS VSS VDD VDD READY      sky130_fd_sc_hd__buf_2
xunity_buf  UNITY_SYNC_Q VSS VSS VDD VDD UNITY_SYNC sky130_fd_sc_hd__buf_2

* ---- Bridge and sequencer models ----
* The input delay stands for a kit flop's clock to output, and the output
* edge for that flop driving one buffer.
.model citob_seq_in adc_bridge
+ in_low     = {0.3*vdd}
+ in_high    = {0.7*vdd}
+ rise_delay = 300p
+ fall_delay = 300p

.model citob_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/citob_seq.vvp"]

.model citob_seq_out dac_bridge
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {0.5*vdd}
+ t_rise     = 100p
+ t_fall     = 100p

.ends citob
