# ----------------------------------------------------------------------------
# loop_gain.gp  Generates doc/loop_gain.png from the loop-gain record
# ----------------------------------------------------------------------------
# Run from the project root after benches/curves/loop_gain.sp.

# ---- Record ----
# A missing record must stop the script before the PNG is opened, since
# gnuplot only warns about it and would write an empty picture.
record = "build/curves/loop_gain.txt"
stats record using 1 nooutput
if (!exists("STATS_records") || STATS_records < 2) {
    print "Error: record ".record." is missing or empty"
    exit status 1
}

set terminal pngcairo size 640,400 font "Sans,9"
set output "doc/loop_gain.png"

# ---- Axes ----
set title "Loop gain, 10 kOhm in parallel with 50 pF (tt, extracted core)"
set logscale x
set format x "10^{%L}"
set xlabel "Frequency (Hz)"
set ylabel "Gain (dB)"
set y2label "Phase (deg)"
set ytics nomirror
set y2tics
set yrange [-60:100]
set y2range [-240:0]
set grid xtics ytics
set key top right

# ---- Curves ----
# Columns: frequency, gain in dB, phase in degrees
plot record using 1:2 axes x1y1 with lines lw 2 title "Gain", \
     ""     using 1:3 axes x1y2 with lines lw 2 dt 2 title "Phase"
