CITOB operating point and headroom
* ----------------------------------------------------------------------------
* op.sp  Saturation margins at rest and at the swing ends
* ----------------------------------------------------------------------------
.include analog_fixture.inc
.param vdd=1.8

* ---- Signal ----
VIN     INSRC   0       {vdd/2}

* ---- Saved device quantities ----
.save @m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xcore.xms1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xms1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xms2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xms2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xmc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xmc2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xml1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xml1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xcore.xml2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xml2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xcore.xmlc1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmlc1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xsps.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xsps.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xsns.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xsns.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xmlc2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmlc2.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xmop.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xmop.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xcore.xmon.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xmon.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xcore.xmon.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.xcore.pg) v(xdut.xcore.ng) v(mid) v(out)

.control
set noaskquit
op
let low  = v(mid) - 0.6
let high = v(mid) + 0.6

* IN at VCM - 0.6 V, at VCM and at VCM + 0.6 V
dc vin $&low $&high 0.6

* VDS - VDSAT of the devices that must stay saturated
let m1 = vecmin(@m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let m2 = vecmin(@m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m3 = vecmin(@m.xdut.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m4 = vecmin(@m.xdut.xcore.xms1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xms1.msky130_fd_pr__nfet_01v8[vdsat])
let m5 = vecmin(@m.xdut.xcore.xms2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xms2.msky130_fd_pr__nfet_01v8[vdsat])
let m6 = vecmin(@m.xdut.xcore.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmc1.msky130_fd_pr__nfet_01v8[vdsat])
let m7 = vecmin(@m.xdut.xcore.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmc2.msky130_fd_pr__nfet_01v8[vdsat])
let m8 = vecmin(@m.xdut.xcore.xml1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xml1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m9 = vecmin(@m.xdut.xcore.xml2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xml2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m10 = vecmin(@m.xdut.xcore.xmlc1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xmlc1.msky130_fd_pr__pfet_01v8[vdsat])
let m11 = vecmin(@m.xdut.xcore.xsps.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xsps.msky130_fd_pr__nfet_01v8[vdsat])
let m12 = vecmin(@m.xdut.xcore.xsns.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xsns.msky130_fd_pr__pfet_01v8[vdsat])

* Right cascode at every point, since PG rises towards VDD at the trough
let m13 = vecmin(@m.xdut.xcore.xmlc2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xmlc2.msky130_fd_pr__pfet_01v8[vdsat])

* Output pair at rest only, since at a swing end the device that hands
* over to its partner leaves saturation by design.
let m14 = @m.xdut.xcore.xmop.msky130_fd_pr__pfet_01v8_lvt[vds][1] - @m.xdut.xcore.xmop.msky130_fd_pr__pfet_01v8_lvt[vdsat][1]
let m15 = @m.xdut.xcore.xmon.msky130_fd_pr__nfet_01v8_lvt[vds][1] - @m.xdut.xcore.xmon.msky130_fd_pr__nfet_01v8_lvt[vdsat][1]

* Sourcing output device at the crest, sinking one at the trough
let m16 = @m.xdut.xcore.xmop.msky130_fd_pr__pfet_01v8_lvt[vds][0] - @m.xdut.xcore.xmop.msky130_fd_pr__pfet_01v8_lvt[vdsat][0]
let m17 = @m.xdut.xcore.xmon.msky130_fd_pr__nfet_01v8_lvt[vds][2] - @m.xdut.xcore.xmon.msky130_fd_pr__nfet_01v8_lvt[vdsat][2]

let worst = m1
foreach next m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17
  if $next < worst
    let worst = $next
  end
end

let sat_mv    = 1000*worst
let crest_mv  = 1000*m16
let trough_mv = 1000*m17
let tail_mv   = 1000*m1
let stack_mv  = 1000*m11
if m12 < m11
  let stack_mv = 1000*m12
end
let pg_ng_mv  = 1000*(v(xdut.xcore.pg)[1] - v(xdut.xcore.ng)[1])
let iq_ua     = 1e6*@m.xdut.xcore.xmon.msky130_fd_pr__nfet_01v8_lvt[id][1]
print sat_mv crest_mv trough_mv tail_mv stack_mv pg_ng_mv iq_ua
.endc
.end
