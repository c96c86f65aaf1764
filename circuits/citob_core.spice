* ----------------------------------------------------------------------------
* citob_core.spice  Folded-cascode class-AB amplifier core
* ----------------------------------------------------------------------------

.subckt citob_core VDD VSS INP INM OUT VBP VCP VCN VBN AMP_EN SPEC_ENB OUT_EN OUT_ENB
+ IN SENSE FOL_EN FOL_ENB

* ---- Input stage ----
* The pair runs in weak inversion (W/L 400) with its well on the common
* source, so VSG stays near 0.6 V and the tail keeps its headroom at ss_cold.
XMTSW   TS    SPEC_ENB VDD VDD  sky130_fd_pr__pfet_01v8     w=40  l=0.15 nf=4  ad=7.25 as=7.25 pd=51.45 ps=51.45
XMT     CS    VBP   TS    VDD   sky130_fd_pr__pfet_01v8     w=120 l=1    nf=12 ad=18.85 as=18.85 pd=133.77 ps=133.77
XM1     FL    INM   CS    CS    sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5  nf=20 ad=30.45 as=30.45 pd=216.09 ps=216.09
XM2     FR    INP   CS    CS    sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5  nf=20 ad=30.45 as=30.45 pd=216.09 ps=216.09

* ---- Follower input stage, PMOS pair ----
* Same tail as the inverting pair, so every folded branch carries the same
* current in both modes. W/L 160 matches its gm at VCM - 0.5 V to the NMOS
* pair's at VCM + 0.5 V. Each device is 1960 um2, since the two pairs'
* own mismatch is most of the offset step at the handover.
XMFTSW  TF    FOL_ENB VDD  VDD  sky130_fd_pr__pfet_01v8     w=40  l=0.15 nf=4  ad=7.25 as=7.25 pd=51.45 ps=51.45
XMFT    CSF   VBP   TF    VDD   sky130_fd_pr__pfet_01v8     w=120 l=1    nf=12 ad=18.85 as=18.85 pd=133.77 ps=133.77
XMFP1   FL    SENSE CSF   WF    sky130_fd_pr__pfet_01v8_lvt w=560 l=3.5  nf=28 ad=84.1 as=84.1 pd=588.41 ps=588.41
XMFP2   FR    IN    CSF   WF    sky130_fd_pr__pfet_01v8_lvt w=560 l=3.5  nf=28 ad=84.1 as=84.1 pd=588.41 ps=588.41

* ---- Idle follower pair ----
* Both gates swing in the inverting mode while FL and FR sit near VSS. The
* idle pair's common source goes to VSS and its well to VDD, where the
* body effect keeps it off at the troughs. A floating common source
* follows the gates and pumps charge into FL and FR instead, and in
* power-down its channels couple IN to OUT. The well switch is long, since
* its leakage flows through the clamp.
XCFDN   CSF   FOL_ENB VSS  VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29 as=0.29 pd=2.58 ps=2.58
XWFS    WF    FOL_ENB CSF  WF   sky130_fd_pr__pfet_01v8     w=1   l=0.5        ad=0.29 as=0.29 pd=2.58 ps=2.58
XWFU    WF    FOL_EN  VDD  VDD  sky130_fd_pr__pfet_01v8     w=2   l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Current switch and NMOS tail ----
* The switch takes the tail once CSF rises a switch VSG above VCM, and the
* NMOS mirror hands the same current to the NMOS pair. Its gate on VCM puts
* the handover near mid-supply at every corner, where the 1.2 Vpp sine
* crosses it at its steepest and both half-waves see the same
* transconductance. A gate a fixed drop below VDD put the handover 0.17 V
* below mid-supply at ss_cold and 0.23 V above it at ff_hot.
XMSW    NTD   INP   CSF   WF    sky130_fd_pr__pfet_01v8_lvt w=200 l=1    nf=10 ad=31.9 as=31.9 pd=223.19 ps=223.19
XMNTD   NTD   NTD   VSS   VSS   sky130_fd_pr__nfet_01v8     w=80  l=2    nf=8  ad=13.05 as=13.05 pd=92.61 ps=92.61
XMNT    CSN   NTD   VSS   VSS   sky130_fd_pr__nfet_01v8     w=80  l=2    nf=8  ad=13.05 as=13.05 pd=92.61 ps=92.61
XMNTOFF NTD   FOL_ENB VSS VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29 as=0.29 pd=2.58 ps=2.58
XCNUP   CSN   FOL_EN  VDD  VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Follower input stage, NMOS pair ----
* The drains fold straight into the load's nodes PL and PR, with no mirror
* between, so only the pairs themselves differ between the two sides of
* the handover. PL and PR sit a load's drop below VDD, which leaves the
* pair saturated with IN at VDD. At W/L 14 in moderate inversion its gm
* sits just above the PMOS pair's, where the follower's THD is lowest at
* the hot corners (W 145 um gave 1.1 dB more at ss_hot, W 175 um 0.2 dB
* more at ff_hot).
XMFN1   PL    SENSE CSN   VSS   sky130_fd_pr__nfet_01v8_lvt w=160 l=11.2 nf=5  ad=27.84 as=27.84 pd=193.74 ps=193.74
XMFN2   PR    IN    CSN   VSS   sky130_fd_pr__nfet_01v8_lvt w=160 l=11.2 nf=5  ad=27.84 as=27.84 pd=193.74 ps=193.74

* ---- Folding sinks and NMOS cascodes ----
* Above the handover the PMOS pair no longer feeds FL and FR, so the sinks
* drop by half the tail there and the folded branches keep their current.
* Their current then changes with the input level, and their mismatch
* enters the step, so they run at W/L 10 and 360 um2.
XMS1    FL    VBF   NS    VSS   sky130_fd_pr__nfet_01v8     w=60  l=6    nf=6  ad=10.15 as=10.15 pd=72.03 ps=72.03
XMS2    FR    VBF   NS    VSS   sky130_fd_pr__nfet_01v8     w=60  l=6    nf=6  ad=10.15 as=10.15 pd=72.03 ps=72.03
XMNSW   NS    AMP_EN VSS  VSS   sky130_fd_pr__nfet_01v8     w=40  l=0.15 nf=4  ad=7.25 as=7.25 pd=51.45 ps=51.45
XMC1    L2    VCN   FL    VSS   sky130_fd_pr__nfet_01v8     w=20  l=0.5  nf=2  ad=4.35 as=4.35 pd=30.87 ps=30.87
XMC2    NG    VCN   FR    VSS   sky130_fd_pr__nfet_01v8     w=20  l=0.5  nf=2  ad=4.35 as=4.35 pd=30.87 ps=30.87

* ---- Steered sink bias ----
* The diode is an eighth of a sink and takes about an eighth of a tail
* from VBP, so the sinks carry one tail. A copy of the switch's current
* (5.6/80, sized for the diode's VDS) is taken from the diode, which
* lowers the sinks by half of what the switch carries.
XMSB    VBF   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=13.5 l=1   nf=2  ad=2.936 as=2.936 pd=21.12 ps=21.12
XMSD    VBF   VBF   NS    VSS   sky130_fd_pr__nfet_01v8     w=7.5 l=6          ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNTS   VBF   NTD   VSS   VSS   sky130_fd_pr__nfet_01v8     w=5.6 l=2          ad=1.624 as=1.624 pd=11.78 ps=11.78

* ---- Cascoded PMOS load ----
* LVT loads keep the mirror node L1 high enough for the floating source
* below it at ss_cold, where standard-VT loads cost 20 dB of PSRR. Above
* the handover each load also carries half of the NMOS pair's tail, so the
* change of its mismatch current enters the step. The 1.24 kOhm source
* resistors take part of that change off within 35 mV of drop at the
* higher current, and each is three units that fit the row. The loads are
* 196 um2, since larger ones slow the mirror at L1 and cost the follower
* phase margin at the handover (56.6 deg at ff_hot with W 200 um, L 2 um).
XRD1A   VDD   RD1A  VSS         sky130_fd_pr__res_high_po   w=5.73 l=6
XRD1B   RD1A  RD1B  VSS         sky130_fd_pr__res_high_po   w=5.73 l=6
XRD1C   RD1B  SL1   VSS         sky130_fd_pr__res_high_po   w=5.73 l=6
XRD2A   VDD   RD2A  VSS         sky130_fd_pr__res_high_po   w=5.73 l=6
XRD2B   RD2A  RD2B  VSS         sky130_fd_pr__res_high_po   w=5.73 l=6
XRD2C   RD2B  SL2   VSS         sky130_fd_pr__res_high_po   w=5.73 l=6
XML1    PL    L1    SL1   VDD   sky130_fd_pr__pfet_01v8_lvt w=140 l=1.4  nf=14 ad=21.75 as=21.75 pd=154.35 ps=154.35
XML2    PR    L1    SL2   VDD   sky130_fd_pr__pfet_01v8_lvt w=140 l=1.4  nf=14 ad=21.75 as=21.75 pd=154.35 ps=154.35
XMLC1   L1    VCP   PL    VDD   sky130_fd_pr__pfet_01v8     w=120 l=0.5  nf=12 ad=18.85 as=18.85 pd=133.77 ps=133.77
XMLC2   PG    VCP   PR    VDD   sky130_fd_pr__pfet_01v8     w=120 l=0.5  nf=12 ad=18.85 as=18.85 pd=133.77 ps=133.77

* ---- Floating current source, left branch ----
* The PMOS is 2/5 of its twin XMFP. ML1 runs at a lower current density
* than XSP1, so a full-size PMOS here took the whole branch at ff_hot and
* cut XMFNL off. L2 was then left undriven and carried the supply ripple
* into FL.
XMFPL   L2F   VAP   L1    L1    sky130_fd_pr__pfet_01v8_lvt w=8   l=0.5  nf=2  ad=1.74 as=1.74 pd=12.87 ps=12.87
XMFNL   L1    VAN   L2F   VSS   sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5        ad=2.32 as=2.32 pd=16.58 ps=16.58
XSWFL   L2F   OUT_EN L2   VSS   sky130_fd_pr__nfet_01v8     w=6   l=0.15       ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- Class-AB control, right branch ----
XMFP    NGF   VAP   PG    PG    sky130_fd_pr__pfet_01v8_lvt w=20  l=0.5  nf=2  ad=4.35 as=4.35 pd=30.87 ps=30.87
XMFN    PG    VAN   NGF   VSS   sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5        ad=2.32 as=2.32 pd=16.58 ps=16.58
XSWF    NGF   OUT_EN NG   VSS   sky130_fd_pr__nfet_01v8     w=6   l=0.15       ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- Translinear stack, P side ----
* Copies of header, output PMOS and floating PMOS at the floating device's
* 7.5 uA. The header and output copies are 1/9 of their devices at the same
* L, so Iq tracks the output PMOS.
XSHC    SP0   VSS   VDD   VDD   sky130_fd_pr__pfet_01v8     w=13.5 l=0.15 nf=2  ad=2.936 as=2.936 pd=21.12 ps=21.12
XSP1    SP1   SP1   SP0   VDD   sky130_fd_pr__pfet_01v8_lvt w=44  l=1    nf=4  ad=7.975 as=7.975 pd=56.45 ps=56.45
XSP2    VAP   VAP   SP1   SP1   sky130_fd_pr__pfet_01v8_lvt w=20  l=0.5  nf=2  ad=4.35 as=4.35 pd=30.87 ps=30.87
XSPS    VAP   VBN   SPN   VSS   sky130_fd_pr__nfet_01v8     w=15  l=2          ad=4.35 as=4.35 pd=30.58 ps=30.58
XSPSW   SPN   OUT_EN VSS  VSS   sky130_fd_pr__nfet_01v8     w=4   l=0.15       ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- Translinear stack, N side ----
XSFC    SN0   VDD   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
XSN1    SN1   SN1   SN0   VSS   sky130_fd_pr__nfet_01v8_lvt w=3   l=0.5        ad=0.87 as=0.87 pd=6.58 ps=6.58
XSWC    SN2   VDD   SN1   VSS   sky130_fd_pr__nfet_01v8     w=3   l=0.15       ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN2    VAN   VAN   SN2   VSS   sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5        ad=2.32 as=2.32 pd=16.58 ps=16.58
XSNS    VAN   VBP   SNP   VDD   sky130_fd_pr__pfet_01v8     w=30  l=1    nf=3  ad=5.8 as=5.8 pd=41.16 ps=41.16
XSNSW   SNP   OUT_ENB VDD VDD   sky130_fd_pr__pfet_01v8     w=4   l=0.15       ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- Output stage ----
* Sized for VDSAT under 0.17 V at the 200 uA crest, with the header
* dropping 5 mV or less there.
* The output PMOS runs at L = 1 um, where the LVT threshold sits about
* 55 mV higher than at 0.5 um, so PG rests lower. With a fast PMOS at 85 C
* and 1.62 V this keeps the right cascode saturated at rest and at the
* trough, which otherwise sets HD2.
XHDR    HS    OUT_ENB VDD VDD   sky130_fd_pr__pfet_01v8     w=120 l=0.15 nf=12 ad=18.85 as=18.85 pd=133.77 ps=133.77
XMOP    OUT   PG    HS    VDD   sky130_fd_pr__pfet_01v8_lvt w=400 l=1    nf=40 ad=59.45 as=59.45 pd=421.89 ps=421.89
XMON    OUT   NG    FS    VSS   sky130_fd_pr__nfet_01v8_lvt w=40  l=0.5  nf=4  ad=7.25 as=7.25 pd=51.45 ps=51.45
XFTR    FS    OUT_EN VSS  VSS   sky130_fd_pr__nfet_01v8     w=20  l=0.15 nf=2  ad=4.35 as=4.35 pd=30.87 ps=30.87

* ---- Miller compensation ----
* The nulling resistors are 1.7 kOhm, which puts the zero below the
* crossover and lifts the phase margin to about 65 deg in both modes.
XCCP    PG    RZP               sky130_fd_pr__cap_mim_m3_1  w=45  l=45
XRZP    RZP   OUT   VSS         sky130_fd_pr__res_high_po   w=1.41 l=6
XCCN    NG    RZN               sky130_fd_pr__cap_mim_m3_1  w=45  l=45
XRZN    RZN   OUT   VSS         sky130_fd_pr__res_high_po   w=1.41 l=6

* ---- Follower Miller capacitors ----
* The follower's feedback factor is 1, so the Miller capacitance doubles
* with it and the crossover stays where the inverting mode has it. The
* switches sit on the output side, where an open switch leaves only the
* bottom-plate capacitance on PG and NG. They are wide because their
* resistance adds to RZP and RZN, and at ss_cold with OUT near mid-supply
* a T-gate barely conducts. LVT switches would leak at ff_hot in the
* inverting mode and make the idle capacitor distort.
XCFP    PG    CFP               sky130_fd_pr__cap_mim_m3_1  w=45  l=45
XSFPN   CFP   FOL_EN RZP  VSS   sky130_fd_pr__nfet_01v8     w=80  l=0.15 nf=8  ad=13.05 as=13.05 pd=92.61 ps=92.61
XSFPP   CFP   FOL_ENB RZP VDD   sky130_fd_pr__pfet_01v8     w=160 l=0.15 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93
XCFN    NG    CFN               sky130_fd_pr__cap_mim_m3_1  w=45  l=45
XSFNN   CFN   FOL_EN RZN  VSS   sky130_fd_pr__nfet_01v8     w=80  l=0.15 nf=8  ad=13.05 as=13.05 pd=92.61 ps=92.61
XSFNP   CFN   FOL_ENB RZN VDD   sky130_fd_pr__pfet_01v8     w=160 l=0.15 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93

* ---- Idle follower capacitors ----
* While the inverting amplifier drives OUT each idle capacitor is shorted
* across itself. Left floating, its lower plate rode on PG or NG into a
* junction at the crest and distorted at ff_hot. In power-down the short
* is open, since the off T-gate would leak from PG at VDD into OUT.
XCFPS   CFP   SPEC_ENB PG VDD   sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29 as=0.29 pd=2.58 ps=2.58
XCFNS   CFN   FOL_ENB CFNS VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29 as=0.29 pd=2.58 ps=2.58
XCFNE   CFNS  OUT_EN  NG  VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Output-gate pulls ----
XPGUP   PG    OUT_EN VDD  VDD   sky130_fd_pr__pfet_01v8     w=2   l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58
XNGDN   NG    OUT_ENB VSS VSS   sky130_fd_pr__nfet_01v8     w=2   l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58
XAPUP   VAP   OUT_EN VDD  VDD   sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29 as=0.29 pd=2.58 ps=2.58
XANDN   VAN   OUT_ENB VSS VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends citob_core
