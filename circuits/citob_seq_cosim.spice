* ----------------------------------------------------------------------------
* citob_seq_cosim.spice  Sequencer RTL in d_cosim, with its bridges
* ----------------------------------------------------------------------------
* The ports are those of the kit-cell netlist that make rtl writes, so the
* top cell takes either. The logic draws no supply current here.

.subckt citob_seq amp_en bias_en clk out_en pd por_n ready unity unity_sync
+ VPWR VGND

* d_cosim takes one vector each way, with the first node in its most
* significant bit.
abridge_in  [clk pd por_n unity] [clk_d pd_d por_n_d unity_d] citob_seq_in
asequencer  [clk_d pd_d por_n_d unity_d]
+           [bias_en_d amp_en_d out_en_d ready_d unity_sync_d] citob_seq_rtl
abridge_out [bias_en_d amp_en_d out_en_d ready_d unity_sync_d]
+           [bias_en amp_en out_en ready unity_sync] citob_seq_out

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

.ends citob_seq
