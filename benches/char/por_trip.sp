* CITOB power-on reset trip point, current and power-down release
* ----------------------------------------------------------------------------
* por_trip.sp  Power-on reset trip, current and release
* ----------------------------------------------------------------------------
* Set the corner with the three lines below (tt, 1.8 V, 27 C as written).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

.include ../../circuits/citob_por.spice
.option reltol=1e-4 abstol=1e-14

* ---- Ramp up, hold, ramp down, PD low ----
vramp  vramp 0 pwl(0 0 10u {vdd} 20u {vdd} 30u 0.5)
vpdlow pdlow 0 0
xramp  vramp 0 pdlow porramp citob_por
cramp  porramp 0 10f
ehalframp halframp 0 vramp 0 0.5

* ---- Ramp up with PD high, PD released 5 us after the ramp ----
vsteady vsteady 0 pwl(0 0 10u {vdd})
vpdctl  pdctl   0 pwl(0 1 15u 1 15.002u 0)
bpd     pdhigh  0 v=v(vsteady)*v(pdctl)
xpd     vsteady 0 pdhigh porpd citob_por
cpd     porpd 0 10f
ehalfpd halfpd 0 vsteady 0 0.5
etenpd  tenpd  0 vsteady 0 0.1
eninepd ninepd 0 vsteady 0 0.9

* ---- Slow ramp with 40 mVpp ripple, for chatter ----
vslow  slowbase 0 pwl(0 0 100u {vdd})
vrip   vslow slowbase sin(0 0.02 1meg)
xslow  vslow 0 pdlow porslow citob_por
cslow  porslow 0 10f
ehalfslow halfslow 0 vslow 0 0.5

.control
tran 1n 100u 0 5n

* POR_N edges, counted only where VDD is above 0.3 V
let high = (v(porramp) gt v(halframp)) * (v(vramp) gt 0.3)
let n = length(high)
let por_edges = mean(abs(high[1,n-1] - high[0,n-2])) * (n-1)
let high = (v(porpd) gt v(halfpd)) * (v(vsteady) gt 0.3)
let pd_edges = mean(abs(high[1,n-1] - high[0,n-2])) * (n-1)
let high = (v(porslow) gt v(halfslow)) * (v(vslow) gt 0.3)
let ripple_edges = mean(abs(high[1,n-1] - high[0,n-2])) * (n-1)

meas tran por_trip_v find v(vramp) when v(porramp)=v(halframp) rise=1 td=1u
meas tran por_fall_v find v(vramp) when v(porramp)=v(halframp) fall=1 td=20u
meas tran iramp avg i(vramp) from=14u to=19u
meas tran ipd avg i(vsteady) from=13u to=14.9u
meas tran trelease when v(porpd)=v(halfpd) rise=1 td=1u
meas tran trise10 when v(porpd)=v(tenpd) rise=1 td=15u
meas tran trise90 when v(porpd)=v(ninepd) rise=1 td=15u
meas tran pdhold max v(porpd) from=0 to=15u

let por_ua = -iramp*1e6
let hyst_mv = (por_trip_v-por_fall_v)*1000
let pd_na = -ipd*1e9
let release_ns = (trelease-15u)*1e9
let pd_hold_mv = pdhold*1000
let edge_ns = (trise90-trise10)*1e9
print por_trip_v por_fall_v hyst_mv por_ua pd_na release_ns edge_ns pd_hold_mv por_edges pd_edges ripple_edges
.endc
.end
