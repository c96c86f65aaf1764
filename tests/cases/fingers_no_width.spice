* A transistor written without its width
.subckt no_width A G S VSS
X0 A G S VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0.3 ps=2.1 ww=2 l=0.5
.ends
