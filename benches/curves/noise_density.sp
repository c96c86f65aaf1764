CITOB output noise density, 10 Hz to 10 MHz, curve data
* ----------------------------------------------------------------------------
* noise_density.sp  Output noise density data for the datasheet
* ----------------------------------------------------------------------------
* The record goes to build/curves, which must exist before the run, since a
* failed wrdata does not stop ngspice.
.include ../analog_fixture.inc
.param vdd=1.8

* ---- Signal ----
VIN     INSRC   0       {vdd/2} ac 1

* KLU gives wrong .noise results, so the sparse solver is used here.
.options sparse

.control
set noaskquit
noise v(out) vin dec 20 10 10meg
setplot noise1

* ---- Record: frequency, density in V/sqrt(Hz) ----
wrdata $ROOT/build/curves/noise_density.txt onoise_spectrum

* ---- Spot densities ----
* At 20 points a decade from 10 Hz, 1 kHz and 100 kHz are points 40 and 80.
let spot_1k   = frequency[40]
let spot_100k = frequency[80]
if abs(spot_1k/1e3 - 1) > 1e-3 or abs(spot_100k/1e5 - 1) > 1e-3
  echo "Error: the noise sweep misses 1 kHz or 100 kHz"
else
  let density_1k_nv   = 1e9*onoise_spectrum[40]
  let density_100k_nv = 1e9*onoise_spectrum[80]
  print density_1k_nv
  print density_100k_nv
end
.endc
.end
