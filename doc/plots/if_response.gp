# Conversion gain against IF frequency for both ranges, drawn into if_response.png by make plots.

if (!exists("data")) data = "build/model/ifresp.csv"
if (!exists("out")) out = "doc/plots/if_response.png"

set datafile separator comma
set datafile columnheaders

# input check
do for [column_name in "gain_hi_db gain_lo_db"] {
    undefine STATS_*
    stats data using "f_mhz":column_name nooutput
    if (!exists("STATS_records") || STATS_records < 2) {
        exit error sprintf("%s is missing, empty or without a %s column", data, column_name)
    }
}

set terminal pngcairo size 640,420 font "sans,10"
set output out

set xlabel "IF frequency (MHz)"
set ylabel "conversion gain (dB)"
set logscale x
set xrange [1:1000]
set format x "%g"
set mxtics 10
set grid xtics mxtics ytics
set key bottom center

plot data using "f_mhz":"gain_hi_db" with lines lw 2 lc rgb "#1f5fa8" title "high range", \
     data using "f_mhz":"gain_lo_db" with lines lw 2 lc rgb "#c0392b" title "low range"
