# ----------------------------------------------------------------------------
# mode_change.gp  Generates doc/mode_change.png from the mode-change record
# ----------------------------------------------------------------------------
# Run from the project root after benches/curves/mode_trace.sp.

# ---- Record ----
# A missing record must stop the script before the PNG is opened, since
# gnuplot only warns about it and would write an empty picture.
record = "build/curves/mode_change.txt"
stats record using 1 nooutput
if (!exists("STATS_records") || STATS_records < 2) {
    print "Error: record ".record." is missing or empty"
    exit status 1
}

set terminal pngcairo size 640,400 font "Sans,9"
set output "doc/mode_change.png"

# ---- Shared axes ----
# UNITY rises at 10.06 us and falls at 16.06 us in mode_trace.sp. The
# first change is time zero here.
vdd         = 1.8
to_follower = 10.06e-6
to_inverter = 16.06e-6
set xrange [-1.5:12]
set grid xtics ytics
set lmargin at screen 0.11
set rmargin at screen 0.97
set arrow 1 from 0, graph 0 to 0, graph 1 nohead dt 2 lc rgb "gray40"
set arrow 2 from (to_inverter - to_follower)*1e6, graph 0 \
          to (to_inverter - to_follower)*1e6, graph 1 nohead dt 2 lc rgb "gray40"

set multiplot title "Mode change while awake, IN at VCM + 0.3 V (tt, extracted core)"

# ---- Output ----
# Columns: time, OUT, UNITY, READY
set tmargin at screen 0.90
set bmargin at screen 0.36
set format x ""
unset xlabel
set ylabel "OUT (V)"
set yrange [0.4:1.4]
set ytics 0.2
set label 1 "Inverting" at -1.4, 0.68 left
set label 2 "Follower" at 0.2, 1.3 left
set label 3 "Inverting" at (to_inverter - to_follower)*1e6 + 0.2, 1.3 left
plot record using (($1 - to_follower)*1e6):2 with lines lw 2 lc rgb "#7b2d8e" notitle

# ---- Logic ----
# Each trace is scaled to 0.8 of a row, so the edges keep their shape.
set tmargin at screen 0.32
set bmargin at screen 0.11
set format x "%g"
set xlabel "Time from the first UNITY change (us)"
unset ylabel
set yrange [-0.2:2.2]
set ytics ("READY" 0.4, "UNITY" 1.6)
set grid noytics
unset label
plot record using (($1 - to_follower)*1e6):(0.8*$4/vdd) with lines lw 1.5 lc rgb "#d9730d" notitle, \
     ""     using (($1 - to_follower)*1e6):(1.2 + 0.8*$3/vdd) with lines lw 1.5 lc rgb "#1a7f37" notitle

unset multiplot
