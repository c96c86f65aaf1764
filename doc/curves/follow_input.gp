# ----------------------------------------------------------------------------
# follow_input.gp  Generates doc/follow_input.png from the follower records
# ----------------------------------------------------------------------------
# Run from the project root after benches/curves/follow_gm.sp and
# benches/curves/follow_offset_trace.sp.

# ---- Records ----
# A missing record must stop the script before the PNG is opened, since
# gnuplot only warns about it and would write an empty picture.
gm_record     = "build/curves/follow_gm.txt"
offset_record = "build/curves/follow_offset.txt"
do for [record in gm_record." ".offset_record] {
    undefine STATS_records
    stats record using 1 nooutput
    if (!exists("STATS_records") || STATS_records < 2) {
        print "Error: record ".record." is missing or empty"
        exit status 1
    }
}

set terminal pngcairo size 640,400 font "Sans,9"
set output "doc/follow_input.png"

# ---- Shared axes ----
# IN ramps from 20 us in follow_offset_trace.sp. The ramp's lag takes a
# few microseconds to build, so the points before 25 us are left out.
vdd        = 1.8
ramp_start = 25e-6
set xrange [0:vdd]
set xtics 0.2
set grid xtics ytics
set lmargin at screen 0.11
set rmargin at screen 0.97
set arrow 1 from vdd/2, graph 0 to vdd/2, graph 1 nohead dt 2 lc rgb "gray40"

set multiplot title "Follower input stage against IN (tt)"

# ---- Transconductance ----
# Columns: IN, gm_p, gm_n, sum in uS
set tmargin at screen 0.90
set bmargin at screen 0.48
set format x ""
unset xlabel
set ylabel "gm (uS)"
set yrange [0:300]
set label 1 "VDD/2" at vdd/2, graph 1 offset 0.5,-1 left textcolor rgb "gray40"
set label 2 "Schematic, whose DC point the C-only\nextraction keeps" at graph 0.98, graph 0.45 right
set key left center
plot gm_record using 1:4 with lines lw 2 lc rgb "#7b2d8e" title "gm\\_p + gm\\_n", \
     ""        using 1:2 with lines lw 1.5 dt 2 lc rgb "#1a7f37" title "gm\\_p", \
     ""        using 1:3 with lines lw 1.5 dt 4 lc rgb "#d9730d" title "gm\\_n"

# ---- Offset ----
# Columns: time, IN, OUT - IN in mV
set tmargin at screen 0.44
set bmargin at screen 0.11
set format x "%g"
set xlabel "IN (V)"
set ylabel "OUT - IN (mV)"
set autoscale y
set format y "%.2f"
unset label 1
set label 2 "Extracted core, 10 kOhm || 20 pF" at graph 0.98, graph 0.85 right
unset key
plot offset_record using ($1 < ramp_start ? NaN : $2):3 with lines lw 2 lc rgb "#1f5fa8"

unset multiplot
