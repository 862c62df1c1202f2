# Conversion gain against available RF input power for both ranges, drawn into gain_pin.png by make plots.
# The model's sweep as lines; the p1db bench's steps on the extraction (trans) as points.

if (!exists("data")) data = "build/model/pin.csv"
if (!exists("out")) out = "doc/plots/gain_pin.png"
if (!exists("trans")) trans = "build/model/pin_trans.csv"
# the runs behind the two sets, printed under the title
if (!exists("model_run")) model_run = "model: make sweeps on the card of make card"
if (!exists("trans_run")) trans_run = "transistors: p1db bench at tt, extracted, signoff run signoff/madder.toml"

set datafile separator comma
set datafile columnheaders

# 1 dB compression per range
# The reference is the first row's gain, so the sweep must start well below compression.
track(row, p, g) = (row == 0 ? (reference = g, found = 0) : 0, \
    (!found && g <= reference - 1) ? (found = 1, at = previous_p + (reference - 1 - previous_g) * (p - previous_p) / (g - previous_g)) : 0, \
    previous_p = p, previous_g = g, g)

ranges = "hi lo"
array p1db[2]
array g1db[2]
do for [i = 1:2] {
    column_name = "gain_" . word(ranges, i) . "_db"
    undefine STATS_*
    found = 0
    stats data using (track($0, column("pin_dbm"), column(column_name))) nooutput
    if (!exists("STATS_records") || STATS_records < 2) {
        exit error sprintf("%s is missing, empty or without a %s column", data, column_name)
    }
    p1db[i] = found ? at : NaN
    g1db[i] = found ? reference - 1 : NaN
}

set terminal pngcairo size 640,420 font "sans,10"
set output out

set title sprintf("%s\n%s", model_run, trans_run) font "sans,8" noenhanced
set xlabel "available RF input power (dBm)"
set ylabel "conversion gain (dB)"
set xrange [-40:0]
set xtics 5
set mxtics 5
set grid
set key bottom left
set yrange [-8:12]

do for [i = 1:2] {
    if (p1db[i] == p1db[i]) {
        set label i sprintf("model P1dB %.1f dBm", p1db[i]) at p1db[i], g1db[i] \
            point pointtype 7 pointsize 1 lc rgb "black" offset char -1, -1 right
    }
}

undefine STATS_*
stats trans using "gain_hi_db" nooutput
if (!exists("STATS_records") || STATS_records < 2) {
    exit error sprintf("%s is missing, empty or without a gain_hi_db column", trans)
}

plot data using "pin_dbm":"gain_hi_db" with lines lw 2 lc rgb "#1f5fa8" title "high range, model", \
     data using "pin_dbm":"gain_lo_db" with lines lw 2 lc rgb "#c0392b" title "low range, model", \
     trans using "pin_dbm":"gain_hi_db" with points pt 7 ps 0.8 lc rgb "#1f5fa8" title "high range, transistors", \
     trans using "pin_dbm":"gain_lo_db" with points pt 5 ps 0.8 lc rgb "#c0392b" title "low range, transistors"
