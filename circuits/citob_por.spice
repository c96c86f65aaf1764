* ----------------------------------------------------------------------------
* citob_por.spice  Power-on reset, silent in power-down
* ----------------------------------------------------------------------------

.subckt citob_por VDD VSS PD POR_N

* ---- Divider, 11 x 200 kOhm ----
* Tap at 7/10 of VDD, and at 8/11 once released.
xrdiv1  VDD        divider1     VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrdiv2  divider1   divider2     VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrdiv3  divider2   tap          VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrdiv4  tap        divider4     VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrdiv5  divider4   divider5     VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrdiv6  divider5   divider6     VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrdiv7  divider6   divider7     VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrdiv8  divider7   divider8     VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrdiv9  divider8   divider9     VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrdiv10 divider9   hysteresis   VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrdiv11 hysteresis divider_foot VSS sky130_fd_pr__res_high_po w=0.35 l=200

* Hysteresis and power-down switches
* The hysteresis switch shorts the bottom unit, where its gate sees the
* whole supply even near 1 V.
xmhyst  hysteresis   ready_n divider_foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdivpd divider_foot pd_n    VSS          VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- Detector ----
* Load, 10 x 200 kOhm
xrload1  VDD   load1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrload2  load1 load2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrload3  load2 load3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrload4  load3 load4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrload5  load4 load5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrload6  load5 load6 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrload7  load6 load7 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrload8  load7 load8 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrload9  load8 load9 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrload10 load9 sense VSS sky130_fd_pr__res_high_po w=0.35 l=200

* The load gives the sense device about 0.3 uA at the trip point, close to
* its zero-temperature-coefficient current, so the trip VGS only moves from
* 0.72 to 0.83 V over process and temperature.
xmsense   sense      tap  sense_foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.122 as=0.122 pd=1.42 ps=1.42

* The tap floats up to VDD in power-down, so the sense device needs a
* footer of its own.
xmsensepd sense_foot pd_n VSS        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- Logic ----
* Regular devices at L = 0.5 um keep the leakage at ff_hot in the pA range.
* A short PMOS there leaks tens of nA per um, and an LVT one more.

* PD inverter
xppd    pd_n      PD      VDD       VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnpd    pd_n      PD      VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Ready, both polarities
xpready ready     sense   VDD       VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnready ready     sense   VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpreadn ready_n   ready   VDD       VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnreadn ready_n   ready   VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* POR_N = not (ready_n or PD)
xpnor1  nor_stack ready_n VDD       VDD sky130_fd_pr__pfet_01v8 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58
xpnor2  POR_N     PD      nor_stack VDD sky130_fd_pr__pfet_01v8 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58
xnnor1  POR_N     ready_n VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnnor2  POR_N     PD      VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends citob_por
