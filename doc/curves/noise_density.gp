# ----------------------------------------------------------------------------
# noise_density.gp  Generates doc/noise_density.png from the noise record
# ----------------------------------------------------------------------------
# Run from the project root after benches/curves/noise_density.sp.

# ---- Record ----
# A missing record must stop the script before the PNG is opened, since
# gnuplot only warns about it and would write an empty picture.
record = "build/curves/noise_density.txt"
stats record using 1 nooutput
if (!exists("STATS_records") || STATS_records < 2) {
    print "Error: record ".record." is missing or empty"
    exit status 1
}

set terminal pngcairo size 640,400 font "Sans,9"
set output "doc/noise_density.png"

# ---- Axes ----
set title "Output noise density, 10 kOhm in parallel with 20 pF (tt, extracted core)"
set logscale xy
set format x "10^{%L}"
set xlabel "Frequency (Hz)"
set ylabel "Density (nV/sqrt(Hz))"
set grid xtics ytics mxtics mytics
set nokey

# ---- Curve ----
# Columns: frequency, density in V/sqrt(Hz)
plot record using 1:($2*1e9) with lines lw 2
