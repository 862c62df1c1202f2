# Conversion gain against IF frequency for both ranges, drawn into if_response.png by make plots.
# The model's sweep as lines; the transistors' (tclsh model/bench.tcl ifresp, run outside CI) as points.

if (!exists("data")) data = "build/model/ifresp.csv"
if (!exists("out")) out = "doc/plots/if_response.png"
if (!exists("trans")) trans = "build/model/ifresp_trans.csv"
# the runs behind the two sets, printed under the title
if (!exists("model_run")) model_run = "model: make sweeps on the card of make card"
if (!exists("trans_run")) trans_run = "transistors: tclsh model/bench.tcl ifresp at tt, extracted"

set datafile separator comma
set datafile columnheaders

# input check
do for [file in data . " " . trans] {
    do for [column_name in "gain_hi_db gain_lo_db"] {
        undefine STATS_*
        stats file using "f_mhz":column_name nooutput
        if (!exists("STATS_records") || STATS_records < 2) {
            exit error sprintf("%s is missing, empty or without a %s column", file, column_name)
        }
    }
}

set terminal pngcairo size 640,420 font "sans,10"
set output out

set title sprintf("%s\n%s", model_run, trans_run) font "sans,8" noenhanced
set xlabel "IF frequency (MHz)"
set ylabel "conversion gain (dB)"
set logscale x
set xrange [1:1000]
set format x "%g"
set mxtics 10
set grid xtics mxtics ytics
set key bottom center

plot data using "f_mhz":"gain_hi_db" with lines lw 2 lc rgb "#1f5fa8" title "high range, model", \
     data using "f_mhz":"gain_lo_db" with lines lw 2 lc rgb "#c0392b" title "low range, model", \
     trans using "f_mhz":"gain_hi_db" with points pt 7 ps 0.8 lc rgb "#1f5fa8" title "high range, transistors", \
     trans using "f_mhz":"gain_lo_db" with points pt 5 ps 0.8 lc rgb "#c0392b" title "low range, transistors"
