* ----------------------------------------------------------------------------
* citob_fb.spice  Gain resistors and output disconnect switch
* ----------------------------------------------------------------------------

.subckt citob_fb IN INM OUT VDD VSS OUT_EN OUT_ENB

* ---- Rin, 4 x 5 kOhm ----
xrin1 IN   rin1    VSS sky130_fd_pr__res_high_po w=2.85 l=42.58
xrin2 rin1 rin2    VSS sky130_fd_pr__res_high_po w=2.85 l=42.58
xrin3 rin2 rin3    VSS sky130_fd_pr__res_high_po w=2.85 l=42.58
xrin4 rin3 rin_end VSS sky130_fd_pr__res_high_po w=2.85 l=42.58

* ---- Rf, 4 x 5 kOhm ----
xrf1  OUT  rf1     VSS sky130_fd_pr__res_high_po w=2.85 l=42.58
xrf2  rf1  rf2     VSS sky130_fd_pr__res_high_po w=2.85 l=42.58
xrf3  rf2  rf3     VSS sky130_fd_pr__res_high_po w=2.85 l=42.58
xrf4  rf3  rf_end  VSS sky130_fd_pr__res_high_po w=2.85 l=42.58

* ---- Switches at INM ----
* With VGS = VDD - VCM the switches have about 0.1 V of overdrive at
* ss_cold. The signal current moves their resistances in opposite
* directions, which gives a second harmonic that falls as the square of ron.
* W is set for about 55 Ohm with slow NMOS when cold, because at 110 Ohm the
* switches alone held THD near -72 dB there with low passives.
xswin rin_end VDD    INM VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=8 ad=39.15 as=39.15 pd=272.61 ps=272.61
xswf  rf_end  OUT_EN INM VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=8 ad=39.15 as=39.15 pd=272.61 ps=272.61

* OUT_ENB is left open. A PMOS in parallel would see VSG = VCM, below its
* threshold with body effect at ss_cold.

.ends citob_fb
