* CITOB feedback network ratio, switch resistance, leakage and noise
* ----------------------------------------------------------------------------
* fb_match.sp  Feedback ratio, switches, leakage and noise
* ----------------------------------------------------------------------------
* Set the corner with the three lines below (tt, 1.8 V, 27 C as written).
* For a mismatch sample use section tt_mm and change the seed.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.option seed=1

.include ../../circuits/citob_fb.spice
* KLU gives wrong .noise results.
.options sparse

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* ---- Closed loop, ideal amplifier ----
vin   in   vcm dc 0 ac 1
eamp  out  0   vcm inm 1e7
xfb   in   inm out vdd 0 vdd 0 citob_fb

* ---- Noise reference, ideal resistors ----
vinref  inref  vcm dc 0 ac 1
eampref outref 0   vcm inmref 1e7
rinref  inref  inmref 20k
rfref   outref inmref 20k

* ---- Sine for distortion, 1.2 Vpp at 10 kHz ----
vsine  sine   vcm dc 0 sin(0 0.6 10k)
eampsine outsine 0 vcm inmsine 1e7
xsine  sine   inmsine outsine vdd 0 vdd 0 citob_fb

* ---- INM loading, IN and OUT held ----
vinload  inload  vcm 0
voutload outload vcm 0
iinm     0 inmload dc 0 ac 1
xload    inload inmload outload vdd 0 vdd 0 citob_fb

* ---- Output disabled, OUT at VCM +- 0.6 V, IN opposite ----
vinoffa  inoffa  0 {vdd/2-0.6}
voutoffa outoffa 0 {vdd/2+0.6}
xoffa    inoffa  inmoffa outoffa vdd 0 0 vdd citob_fb
vinoffb  inoffb  0 {vdd/2+0.6}
voutoffb outoffb 0 {vdd/2-0.6}
xoffb    inoffb  inmoffb outoffb vdd 0 0 vdd citob_fb

.control
op
let off_na = 1e9*max(abs(i(voutoffa)),abs(i(voutoffb)))
print off_na

* Gain from one instance, IN at VCM - 0.6 V and VCM + 0.6 V
dc vin -0.6 0.6 1.2
let fb_gain = (v(out)[1]-v(out)[0])/(v(in)[1]-v(in)[0])
let gain_err_pct = 100*(abs(fb_gain)-1)
let current = -i(vin)[1]
let ron_in = (v(xfb.rin_end)[1]-v(inm)[1])/current
let ron_f = (v(xfb.rf_end)[1]-v(inm)[1])/(-current)
let ron_diff = abs(ron_in-ron_f)
let rin_k = (v(in)[1]-v(xfb.rin_end)[1])/current/1000
let rf_k = (v(out)[1]-v(xfb.rf_end)[1])/(-current)/1000
let rtotal = 1000*(rin_k+rf_k)+ron_in+ron_f
print fb_gain gain_err_pct ron_in ron_f ron_diff rin_k rf_k

ac lin 1 10meg 10meg
let inm_ff = 1e15*imag(1/v(inmload))/(2*pi*10e6)
print inm_ff

* Output noise against ideal resistors of the same total
noise v(out) vin dec 1 1k 10k
noise v(outref) vinref dec 1 1k 10k
setplot noise3
let vnref = onoise_spectrum[0]
setplot noise1
let vn_nv = 1e9*onoise_spectrum[0]
let noise_ratio = onoise_spectrum[0]/noise3.vnref*sqrt(40k/dc1.rtotal)
print vn_nv noise_ratio

* Harmonics of the last period, ten of them
tran 0.1u 250u 150u 0.1u
linearize v(outsine)
let wave = v(outsine)-mean(v(outsine))
let phase = 2*pi*10k*time
let h1 = sqrt(mean(wave*cos(phase))^2+mean(wave*sin(phase))^2)
let harm = 0
let k = 2
while k le 10
  let hk = mean(wave*cos(k*phase))^2+mean(wave*sin(k*phase))^2
  let harm = harm + hk
  let k = k + 1
end
let fb_thd_db = 10*log10(harm)-20*log10(h1)
print fb_thd_db
.endc
.end
