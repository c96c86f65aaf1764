* ----------------------------------------------------------------------------
* citob_bias.spice  Reference mirror and cascode bias lines
* ----------------------------------------------------------------------------
* Every bias line is a gate voltage. The core copies the units below:
* NMOS nfet_01v8 w=20 l=2 and PMOS pfet_01v8 w=40 l=1 each carry 10 uA.

.subckt citob_bias VDD VSS IREF BIAS_EN BIAS_ENB VBP VCP VCN VBN

* ---- Reference diode and filter ----
* IREF is filtered into VBN so that the reference source and the diode add
* little noise to the sinks of the folded branches.
XMN0    IREF  IREF  VSS   VSS  sky130_fd_pr__nfet_01v8     w=20   l=2   nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XRF     IREF  VBN   VSS        sky130_fd_pr__res_high_po   w=0.35 l=100
XCBN    VBN   VSS              sky130_fd_pr__cap_mim_m3_1  w=30   l=30

* ---- PMOS unit for VBP ----
XMN1    VBP   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=20   l=2   nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMP0    VBP   VBP   VDD   VDD  sky130_fd_pr__pfet_01v8     w=40   l=1   nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
XCBP    VBP   VDD              sky130_fd_pr__cap_mim_m3_1  w=30   l=30

* ---- NMOS cascode gate VCN ----
* The diode runs at about 25 times the current density of the core's
* cascodes, so the sinks keep about 0.1 V over their VDSAT.
XMP1    VCN   VBP   VDD   VDD  sky130_fd_pr__pfet_01v8     w=40   l=1   nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
XMNC    VCN   VCN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XCCN    VCN   VSS              sky130_fd_pr__cap_mim_m3_1  w=20   l=20

* ---- PMOS cascode gate VCP ----
* VCP must leave the core's loads their VDS under their source resistors'
* drop. The resistor in the diode's source drops more at the high
* resistance corners, where the loads run short at ss_cold, and less at
* the low ones, where the cascodes run short at ff_hot.
XMN2    VCP   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=20   l=2   nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMPC    VCP   VCP   PCS   VDD  sky130_fd_pr__pfet_01v8     w=20   l=1   nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XRPC    VDD   PCS   VSS        sky130_fd_pr__res_high_po   w=1.41 l=24
XCCP    VCP   VDD              sky130_fd_pr__cap_mim_m3_1  w=20   l=20

* ---- Power-down shunts ----
XSIREF  IREF  BIAS_ENB VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSVBN   VBN   BIAS_ENB VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVCN   VCN   BIAS_ENB VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVBP   VBP   BIAS_EN  VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVCP   VCP   BIAS_EN  VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends citob_bias
