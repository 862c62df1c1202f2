# High-range gain and gain step at the five corners, drawn into corners.png by make plots.

if (!exists("data")) data = "build/signoff/madder/spec/values.csv"
if (!exists("out")) out = "doc/plots/corners.png"

# limits, as in signoff/madder.limits.toml
gain_min = 4
step_min = 4.5
step_max = 7.5

corners = "tt ss_cold ss_hot ff_cold ff_hot"
position(where) = sum [i = 1:words(corners)] (word(corners, i) eq where ? i : 0)
x_of(where) = position(where) > 0 ? position(where) : NaN
pick(row_name, shift) = strcol(1) eq row_name ? x_of(strcol(2)) + shift : NaN

set datafile separator comma
set datafile columnheaders

# every corner must have both rows
do for [row_name in "gain_high gain_step"] {
    do for [i = 1:words(corners)] {
        undefine STATS_*
        stats data using (strcol(1) eq row_name && strcol(2) eq word(corners, i) ? column("value") : NaN) nooutput
        if (!exists("STATS_records") || STATS_records < 1) {
            exit error sprintf("%s is missing or has no %s value at %s", data, row_name, word(corners, i))
        }
    }
}

set terminal pngcairo size 640,420 font "sans,10" noenhanced
set output out

set xlabel "corner"
set ylabel "conversion gain, gain step (dB)"
set xrange [0.5:words(corners) + 0.5]
set yrange [0:*]
set xtics () scale 0
do for [i = 1:words(corners)] {
    set xtics add (word(corners, i) i)
}
set grid ytics
set key bottom right maxrows 2 width -2

plot data using (pick("gain_high", -0.12)):"value" with points pt 7 ps 1.4 lc rgb "#1f5fa8" title "gain, high range", \
     data using (pick("gain_step", 0.12)):"value" with points pt 5 ps 1.3 lc rgb "#c0392b" title "gain step", \
     gain_min with lines dt 2 lw 1.5 lc rgb "#1f5fa8" title sprintf("gain limit, %g dB", gain_min), \
     step_min with lines dt 2 lw 1.5 lc rgb "#c0392b" title sprintf("step limits, %g to %g dB", step_min, step_max), \
     step_max with lines dt 2 lw 1.5 lc rgb "#c0392b" notitle
