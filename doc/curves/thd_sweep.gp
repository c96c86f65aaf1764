# ----------------------------------------------------------------------------
# thd_sweep.gp  Generates doc/thd_sweep.png from the model's amplitude sweep
# ----------------------------------------------------------------------------
# Run from the project root after make sweep.

# ---- Record ----
record = "doc/records/sweep.txt"
stats record using 3 nooutput
if (!exists("STATS_records") || STATS_records < 10) {
    print "Error: record ".record." is missing or too short"
    exit status 1
}

set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set output "doc/thd_sweep.png"

# ---- Axes ----
set title "Inverting mode, THD at 10 kHz, 10 kOhm in parallel with 20 pF: model lines, transistor points"
set xlabel "Swing at IN (Vpp), gain -0.995 with the 100 Ohm source"
set ylabel "THD (dB)"
set xrange [0:1.7]
set yrange [-130:-20]
set grid xtics ytics
set key bottom right
set datafile missing "none"

# ---- Curves ----
# Columns: corner, mode, Vpp, model THD, model THD without the handover,
# transistor THD
corners = "tt ss_cold ss_hot ff_cold ff_hot"
pick(name, column) = (strcol(1) eq name && strcol(2) eq "inverting") ? column(column) : NaN
plot for [i=1:5] record using 3:(pick(word(corners, i), 4)) \
         with lines lw 1.5 lc i title word(corners, i), \
     for [i=1:5] record using 3:(pick(word(corners, i), 6)) \
         with points pt 7 ps 0.9 lc i notitle, \
     -60 with lines dt 2 lc rgb "black" title "-60 dB"
