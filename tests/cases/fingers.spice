* Three fingers of one NMOS, the middle one drawn the other way round,
* a shorted dummy, a single PMOS with a large drain and a capacitor
.subckt fingers A B G VDD VSS
X0 A G S VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0.3 ps=2.1 w=2 l=0.5
X1 S G A VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.45 ps=3 w=2 l=0.5
X2 A G S VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.6 ps=4.2 w=2 l=0.5
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0.6 ps=4.2 w=2 l=0.5
X4 B G VDD VDD sky130_fd_pr__pfet_01v8 ad=1.2k pd=2 as=1 ps=2 w=4 l=1
C0 A VSS 1.5f
.ends
