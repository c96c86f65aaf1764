# ----------------------------------------------------------------------------
# citob_core.tcl  Core layout from the kit's device generators
# ----------------------------------------------------------------------------

drc off
snap internal
load citob_core
box 0 0 1um 1um
set unit [lindex [box values] 2]
source [file join [file dirname [info script]] rows.tcl]

# ---- Floorplan ----
# Two device rows face a routing channel. The P row hangs from the VDD rail
# and the N row stands on the VSS rail. Fingers are strapped on metal2, and
# metal3 drops run straight from the straps to the net's metal2 track in the
# channel or to the row's rail. The follower's input stage takes the left
# end and the Miller capacitors close the right end.
set grid        1.4     ;# metal3 drop pitch, N row offset by half
set rail        3.0     ;# rail width
set rail_gap    0.7     ;# rail edge to the row's ring line
set p_depth     13.1    ;# ring line to the channel, 11 um fingers
set n_depth     12.1    ;# ring line to the channel, 10 um fingers
set track_gap   0.2     ;# space between channel tracks
set strap       0.36    ;# metal2 strap height
set via1_size   0.32    ;# via1 box
set via2_size   0.37    ;# via2 box
set via3_size   0.40    ;# via3 box
set drop        0.30    ;# metal3 drop width

# Channel lanes, top (P row) to bottom (N row). Nets share a lane left to
# right, and each lane ends in at most one net of the output stage or the
# stacks, so resizing those moves nothing into a neighbour. Follower nets
# may lead a lane, since the follower's stage ends before the rest begins.
set lanes {
    0.8  {VSS}
    0.6  {WF PG}
    0.4  {PR VAP}
    0.4  {IN VCN SN0}
    0.4  {INP SP0}
    0.4  {SENSE INM L2F RZP}
    0.8  {CSF VBN FS}
    0.4  {VBF CFP}
    0.4  {VCP NGF SPN SN2}
    0.4  {L1 SN1}
    0.4  {SPEC_ENB}
    0.4  {FR}
    0.4  {PL OUT_ENB CFN}
    1.2  {VBP OUT}
    0.8  {NTD CS AMP_EN SNP HS}
    0.4  {FL L2 RZN}
    0.4  {SL1 RD2B}
    0.4  {SL2 SP1}
    0.4  {RD1A}
    0.4  {RD1B RD2A}
    0.4  {OUT_EN}
    0.4  {FOL_EN}
    0.4  {FOL_ENB}
    0.4  {VAN CFNS}
    0.4  {CSN TS NS}
    0.8  {VDD}
    0.6  {TF NG}
}

# ---- Channel and rails ----
set n_ring      [expr {$rail + $rail_gap}]
set channel     [expr {$n_ring + $n_depth}]
set y           $channel
set order       {}
foreach {width nets} $lanes {set order [linsert $order 0 $width $nets]}
foreach {width nets} $order {
    set y [expr {$y + $track_gap + $width / 2.0}]
    foreach net $nets {set track($net) $y}
    set y [expr {$y + $width / 2.0}]
}
set channel_top [expr {$y + $track_gap}]
set p_ring      [expr {$channel_top + $p_depth}]
set vdd_rail    [expr {$p_ring + $rail_gap + $rail / 2.0}]
set vss_rail    [expr {$rail / 2.0}]

# ---- Follower stage, P row ----
set cursor 4.0

# PMOS pair in common centroid, the current switch beside it in its well
fet P XMSW   sky130_fd_pr__pfet_01v8_lvt  200  1    19   NTD INP CSF WF abut
matched P sky130_fd_pr__pfet_01v8_lvt 3.5 10.5 WF {- XMFP1 XMFP2 XMFP2 XMFP1 -} {
    XMFP1 {560 FL SENSE CSF WF}
    XMFP2 {560 FR IN    CSF WF}
}
set p_follower [expr {$cursor + 1.4}]

# ---- Follower stage, N row ----
set cursor 4.0

# Follower tail and its switch
fet N XMFTSW sky130_fd_pr__pfet_01v8       40  0.15  4   TF  FOL_ENB VDD VDD
set cursor [expr {$cursor + 0.7}]
fet N XMFT   sky130_fd_pr__pfet_01v8      120  1    12   CSF VBP TF  VDD abut
set cursor [expr {$cursor + 0.7}]

# Pair well switches and the idle CSF pull-down
fet N XWFS   sky130_fd_pr__pfet_01v8        1  0.5   1   WF  FOL_ENB CSF WF
fet N XWFU   sky130_fd_pr__pfet_01v8        2  0.15  1   WF  FOL_EN VDD VDD
fet N XCFDN  sky130_fd_pr__nfet_01v8        1  0.15  1   CSF FOL_ENB VSS VSS

# NMOS tail mirror in common centroid, the steering copy beside it, its
# pull-down and the CSN pull-up
matched N sky130_fd_pr__nfet_01v8 2 10 VSS {- XMNTD XMNT XMNT XMNTD -} {
    XMNTD {80 NTD NTD VSS VSS}
    XMNT  {80 CSN NTD VSS VSS}
}
fet N XMNTS  sky130_fd_pr__nfet_01v8      5.6  2     1   VBF NTD VSS VSS
fet N XMNTOFF sky130_fd_pr__nfet_01v8       1  0.15  1   NTD FOL_ENB VSS VSS
fet N XCNUP  sky130_fd_pr__pfet_01v8        1  0.15  1   CSN FOL_EN VDD VDD

# NMOS pair in common centroid
matched N sky130_fd_pr__nfet_01v8_lvt 11.2 9 VSS {- XMFN1 XMFN2 XMFN2 XMFN1 -} {
    XMFN1 {160 PL SENSE CSN VSS}
    XMFN2 {160 PR IN    CSN VSS}
}
set n_follower [expr {$cursor + 0.7}]

# ---- P row ----
# The inverting stage starts at one place in both rows, so its lanes hold
# whatever the follower's sizes.
set start  [expr {max($p_follower, $n_follower)}]
set cursor $start

# Input pair, common centroid with dummies, in one well on CS
# The dummies sit wholly on CS, because a VDD terminal inside the CS well
# would forward-bias its junction.
matched P sky130_fd_pr__pfet_01v8_lvt 0.5 10 CS {- XM1 XM2 XM2 XM1 -} {
    XM1  {200 FL INM CS CS}
    XM2  {200 FR INP CS CS}
}
set cursor [expr {$cursor + 0.7}]

# Load source resistors above the loads, three units each, interleaved
# from the loads towards VDD, and the sink bias source
resistor P XRD1C sky130_fd_pr__res_high_po_5p73 6   RD1B SL1  VSS
resistor P XRD2C sky130_fd_pr__res_high_po_5p73 6   RD2B SL2  VSS
resistor P XRD1B sky130_fd_pr__res_high_po_5p73 6   RD1A RD1B VSS
resistor P XRD2B sky130_fd_pr__res_high_po_5p73 6   RD2A RD2B VSS
resistor P XRD1A sky130_fd_pr__res_high_po_5p73 6   VDD  RD1A VSS
resistor P XRD2A sky130_fd_pr__res_high_po_5p73 6   VDD  RD2A VSS
fet P XMSB   sky130_fd_pr__pfet_01v8     13.5  1     2   VBF VBP VDD VDD
set cursor [expr {$cursor + 0.7}]

# Load cascodes
set cursor [expr {$cursor + 0.7}]
fet P XMLC1  sky130_fd_pr__pfet_01v8      120  0.5  12   L1  VCP PL  VDD abut
fet P XMLC2  sky130_fd_pr__pfet_01v8      120  0.5  12   PG  VCP PR  VDD abut
set cursor [expr {$cursor + 0.7}]

# Floating sources, P halves
# Each body is its own source, so the two need separate wells.
fet P XMFPL  sky130_fd_pr__pfet_01v8_lvt    8  0.5   2   L2F VAP L1  L1
fet P XMFP   sky130_fd_pr__pfet_01v8_lvt   20  0.5   2   NGF VAP PG  PG

# Gate pulls and the N stack's source
fet P XPGUP  sky130_fd_pr__pfet_01v8        2  0.15  1   PG  OUT_EN VDD VDD
fet P XAPUP  sky130_fd_pr__pfet_01v8        1  0.15  1   VAP OUT_EN VDD VDD
fet P XSNSW  sky130_fd_pr__pfet_01v8        4  0.15  1   SNP OUT_ENB VDD VDD
fet P XSNS   sky130_fd_pr__pfet_01v8       30  1     3   VAN VBP SNP VDD

# Translinear stack, P side, beside the devices it copies
# XSHC is drawn as two fingers to keep the row height.
fet P XSP2   sky130_fd_pr__pfet_01v8_lvt   20  0.5   2   VAP VAP SP1 SP1
fet P XSHC   sky130_fd_pr__pfet_01v8     13.5  0.15  2   SP0 VSS VDD VDD
set cursor [expr {$cursor + 0.7}]
fet P XSP1   sky130_fd_pr__pfet_01v8_lvt   44  1     4   SP1 SP1 SP0 VDD abut

# Output PMOS and header
fet P XHDR   sky130_fd_pr__pfet_01v8      120  0.15 12   HS  OUT_ENB VDD VDD abut
fet P XMOP   sky130_fd_pr__pfet_01v8_lvt  400  1    40   OUT PG  HS  VDD abut
set cursor [expr {$cursor + 0.7}]

# Follower Miller capacitor switches, P halves, and the idle short of XCFP
fet P XSFPP  sky130_fd_pr__pfet_01v8      160  0.15 16   CFP FOL_ENB RZP VDD
fet P XSFNP  sky130_fd_pr__pfet_01v8      160  0.15 16   CFN FOL_ENB RZN VDD
fet P XCFPS  sky130_fd_pr__pfet_01v8        1  0.15  1   CFP SPEC_ENB PG VDD
set p_end $cursor

# ---- N row ----
set cursor $start

# Tail, its switch and the load mirror
fet N XMTSW  sky130_fd_pr__pfet_01v8       40  0.15  4   TS  SPEC_ENB VDD VDD
set cursor [expr {$cursor + 0.7}]
fet N XMT    sky130_fd_pr__pfet_01v8      120  1    12   CS  VBP TS  VDD abut
fet N XML1   sky130_fd_pr__pfet_01v8_lvt  140  1.4  14   PL  L1  SL1 VDD abut
fet N XML2   sky130_fd_pr__pfet_01v8_lvt  140  1.4  14   PR  L1  SL2 VDD abut
set cursor [expr {$cursor + 0.7}]

# Folding sinks and cascodes
fet N XMNSW  sky130_fd_pr__nfet_01v8       40  0.15  4   NS  AMP_EN VSS VSS
fet N XMSD   sky130_fd_pr__nfet_01v8      7.5  6     1   VBF VBF NS  VSS
fet N XMS1   sky130_fd_pr__nfet_01v8       60  6     6   FL  VBF NS  VSS abut
fet N XMS2   sky130_fd_pr__nfet_01v8       60  6     6   FR  VBF NS  VSS abut
fet N XMC1   sky130_fd_pr__nfet_01v8       20  0.5   2   L2  VCN FL  VSS
fet N XMC2   sky130_fd_pr__nfet_01v8       20  0.5   2   NG  VCN FR  VSS

# Floating sources, N halves, and their switches
centroid N XMFNC sky130_fd_pr__nfet_01v8_lvt 4 0.5 VAN VSS {- XMFN XMFNL XMFNL XMFN -} {
    XMFN  {PG NGF}
    XMFNL {L1 L2F}
}
fet N XSWFL  sky130_fd_pr__nfet_01v8        6  0.15  1   L2F OUT_EN L2  VSS
fet N XSWF   sky130_fd_pr__nfet_01v8        6  0.15  1   NGF OUT_EN NG  VSS

# Gate pulls and the P stack's sink
fet N XNGDN  sky130_fd_pr__nfet_01v8        2  0.15  1   NG  OUT_ENB VSS VSS
fet N XANDN  sky130_fd_pr__nfet_01v8        1  0.15  1   VAN OUT_ENB VSS VSS
fet N XSPSW  sky130_fd_pr__nfet_01v8        4  0.15  1   SPN OUT_EN VSS VSS
# XSPS is drawn as two fingers to keep the row height.
fet N XSPS   sky130_fd_pr__nfet_01v8       15  2     2   VAP VBN SPN VSS

# Translinear stack, N side, beside the devices it copies
fet N XSN2   sky130_fd_pr__nfet_01v8_lvt    8  0.5   1   VAN VAN SN2 VSS
fet N XSWC   sky130_fd_pr__nfet_01v8        3  0.15  1   SN2 VDD SN1 VSS
fet N XSN1   sky130_fd_pr__nfet_01v8_lvt    3  0.5   1   SN1 SN1 SN0 VSS
fet N XSFC   sky130_fd_pr__nfet_01v8      1.5  0.15  1   SN0 VDD VSS VSS

# Output NMOS and footer
fet N XFTR   sky130_fd_pr__nfet_01v8       20  0.15  2   FS  OUT_EN VSS VSS
fet N XMON   sky130_fd_pr__nfet_01v8_lvt   40  0.5   4   OUT NG  FS  VSS

# Nulling resistors
resistor N XRZP sky130_fd_pr__res_high_po_1p41 6   RZP OUT VSS
resistor N XRZN sky130_fd_pr__res_high_po_1p41 6   RZN OUT VSS

# Follower Miller capacitor switches, N halves, and the idle short of XCFN
fet N XSFPN  sky130_fd_pr__nfet_01v8       80  0.15  8   CFP FOL_EN  RZP VSS
fet N XSFNN  sky130_fd_pr__nfet_01v8       80  0.15  8   CFN FOL_EN  RZN VSS
fet N XCFNS  sky130_fd_pr__nfet_01v8        1  0.15  1   CFN FOL_ENB CFNS VSS
fet N XCFNE  sky130_fd_pr__nfet_01v8        1  0.15  1   CFNS OUT_EN NG  VSS
set n_end $cursor

# ---- Miller capacitors ----
set cursor [expr {max($p_end, $n_end)}]
capacitor XCCP sky130_fd_pr__cap_mim_m3_1 45 45 PG RZP
capacitor XCCN sky130_fd_pr__cap_mim_m3_1 45 45 NG RZN
capacitor XCFP sky130_fd_pr__cap_mim_m3_1 45 45 PG CFP
capacitor XCFN sky130_fd_pr__cap_mim_m3_1 45 45 NG CFN

# ---- Rail ties ----
# The channel's VDD and VSS tracks join their rails at the left end.
set tie 1.2
rect metal3 0.6 [expr {$track(VDD) - 0.3}] [expr {0.6 + $tie}] $vdd_rail
lappend taps(VDD) [expr {0.6 + $tie / 2.0}]
rect metal3 2.2 $vss_rail [expr {2.2 + $tie}] [expr {$track(VSS) + 0.3}]
lappend taps(VSS) [expr {2.2 + $tie / 2.0}]
foreach x {0.9 1.5} {cut via2 $x $track(VDD) $via2_size}
foreach x {2.5 3.1} {cut via2 $x $track(VSS) $via2_size}

rect metal3 0 [expr {$vdd_rail - $rail / 2.0}] $p_end [expr {$vdd_rail + $rail / 2.0}]
rect metal3 0 [expr {$vss_rail - $rail / 2.0}] [expr {max($n_end, $p_end)}] [expr {$vss_rail + $rail / 2.0}]

# ---- Tracks ----
set signals {INP INM OUT VBP VCP VCN VBN AMP_EN SPEC_ENB OUT_EN OUT_ENB IN SENSE FOL_EN FOL_ENB}
set ports   [concat VDD VSS $signals]
foreach {width nets} $lanes {
    set last -1e9
    foreach net $nets {
        set xs [lsort -real $taps($net)]
        set from [expr {[lindex $xs 0] - ($net in $ports ? 1.0 : 0.3)}]
        set to   [expr {[lindex $xs end] + 0.3}]
        if {$from < $last + 0.3} {error "lane of $nets: $net starts at $from, before its neighbour ends"}
        set last $to
        rect metal2 $from [expr {$track($net) - $width / 2.0}] $to [expr {$track($net) + $width / 2.0}]
    }
}

# ---- Port labels ----
foreach net $signals {
    set x [expr {[lindex [lsort -real $taps($net)] 0] - 0.6}]
    box [um [expr {$x - 0.1}]] [um [expr {$track($net) - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$track($net) + 0.1}]]
    label $net c metal2
}
box [um 0.2] [um [expr {$vdd_rail - 0.2}]] [um 0.6] [um [expr {$vdd_rail + 0.2}]]
label VDD c metal3
box [um 0.2] [um [expr {$vss_rail - 0.2}]] [um 0.6] [um [expr {$vss_rail + 0.2}]]
label VSS c metal3

# ---- Output ----
select top cell
lassign [select bbox] x0 y0 x1 y1
puts [format "citob_core: %.2f x %.2f um" [expr {($x1 - $x0) / $unit}] [expr {($y1 - $y0) / $unit}]]
file mkdir build/layout
cd build/layout
writeall force
gds write citob_core.gds
quit -noprompt
