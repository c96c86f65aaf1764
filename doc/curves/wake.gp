# ----------------------------------------------------------------------------
# wake.gp  Generates doc/wake.png from the wake-up record
# ----------------------------------------------------------------------------
# Run from the project root after benches/curves/wake_trace.sp.

# ---- Record ----
# A missing record must stop the script before the PNG is opened, since
# gnuplot only warns about it and would write an empty picture.
record = "build/curves/wake.txt"
stats record using 1 nooutput
if (!exists("STATS_records") || STATS_records < 2) {
    print "Error: record ".record." is missing or empty"
    exit status 1
}

set terminal pngcairo size 640,400 font "Sans,9"
set output "doc/wake.png"

# ---- Axes ----
# PD is released at 1 us in wake_trace.sp, which is time zero here.
release = 1e-6
set title "Wake-up from PD release, IN at VCM + 0.6 V (tt, extracted core)"
set xlabel "Time from PD release (us)"
set ylabel "Voltage (V)"
set xrange [-1:10]
set yrange [-0.1:2.0]
set grid xtics ytics
set key top left

# ---- Curves ----
# Columns: time, OUT, OUT_EN, READY
plot record using (($1 - release)*1e6):2 with lines lw 2 lc rgb "#7b2d8e" title "OUT", \
     ""     using (($1 - release)*1e6):3 with lines lw 1 dt 2 lc rgb "#1a7f37" title "OUT\\_EN", \
     ""     using (($1 - release)*1e6):4 with lines lw 1 lc rgb "#d9730d" title "READY"
