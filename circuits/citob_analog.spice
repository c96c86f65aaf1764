* ----------------------------------------------------------------------------
* citob_analog.spice  CITOB analog blocks with enable drivers
* ----------------------------------------------------------------------------

.subckt citob_analog VDD VSS IN OUT CORE_OUT VCM IREF PD BIAS_EN AMP_EN OUT_EN POR_N UNITY

* CORE_OUT is the core's output and OUT the pad node with Rf and the
* follower's sense input. The level above ties them, and the loop-gain bench
* breaks the loop between them, in both modes.

* ---- Enable drivers ----
* Each enable is inverted once for its low-active copy and again for the
* high-active one, so the blocks never load the sequencer's buffers directly.
XIBB    BIAS_EN  VSS VSS VDD VDD BIAS_ENB  sky130_fd_sc_hd__inv_2
XIBI    BIAS_ENB VSS VSS VDD VDD BIAS_ENI  sky130_fd_sc_hd__inv_2
XIAB    AMP_EN   VSS VSS VDD VDD AMP_ENB   sky130_fd_sc_hd__inv_2
XIAI    AMP_ENB  VSS VSS VDD VDD AMP_ENI   sky130_fd_sc_hd__inv_2
XIOB    OUT_EN   VSS VSS VDD VDD OUT_ENB   sky130_fd_sc_hd__inv_2
XIOI    OUT_ENB  VSS VSS VDD VDD OUT_ENI   sky130_fd_sc_hd__inv_2
XIPD    PD       VSS VSS VDD VDD PDI       sky130_fd_sc_hd__buf_2

* ---- Mode selection ----
* Each input stage gets its tail only while the amplifier is enabled and
* UNITY selects it.
XIUB    UNITY    VSS VSS VDD VDD UNITYB    sky130_fd_sc_hd__inv_2
XISP    AMP_ENI UNITYB VSS VSS VDD VDD SPEC_ENB sky130_fd_sc_hd__nand2_1
XIFO    AMP_ENI UNITY  VSS VSS VDD VDD FOL_ENB  sky130_fd_sc_hd__nand2_1
XIFI    FOL_ENB  VSS VSS VDD VDD FOL_EN    sky130_fd_sc_hd__inv_2

* ---- Blocks ----
XBIAS   VDD VSS IREF BIAS_ENI BIAS_ENB VBP VCP VCN VBN citob_bias
XCORE   VDD VSS VCM INM CORE_OUT VBP VCP VCN VBN AMP_ENI SPEC_ENB OUT_ENI OUT_ENB
+       IN OUT FOL_EN FOL_ENB citob_core
XFB     IN INM OUT VDD VSS OUT_ENI OUT_ENB citob_fb
XPOR    VDD VSS PDI POR_N citob_por

* ---- Wire estimates ----
* About 0.1 fF/um of metal over the planned routes between the blocks.
* These routes stay undrawn, while the drawn core's own wiring on the same
* nets comes from its extraction, so the estimates remain.
CWVBP   VBP  VDD  20f
CWVCP   VCP  VDD  20f
CWVCN   VCN  VSS  20f
CWVBN   VBN  VSS  20f
CWINM   INM  VSS  15f
CWOUT   OUT  VSS  50f
CWIN    IN   VSS  15f
CWVCM   VCM  VSS  15f

.ends citob_analog
