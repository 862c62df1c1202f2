# dft.test: single-bin DFT, mean, minimum and maximum on a non-uniform grid.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set pi [expr {acos(-1.0)}]
set t [gen::grid 0 30e-9 7e-12]
# 0.3 sin at 1.9 GHz and 0.6 sin at 100 MHz over a DC of 0.25.
set x [gen::wave $t {{0.25 0} {0.3 1.9e9} {0.6 100e6} {0.1 1.8e9}}]

test dft-1.1 {tone ratio on a non-uniform grid: 0.6 at 100 MHz over 0.3 at 1.9 GHz is 2.0} -body {
    set a [dict get [dft::bin $t $x 100e6 10e-9 30e-9] mag]
    set b [dict get [dft::bin $t $x 1.9e9 10e-9 30e-9] mag]
    list [near [expr {$a / $b}] 2.0 1e-3] [near $a 0.6 1e-3] [near $b 0.3 1e-3]
} -result {1 1 1}

test dft-1.2 {window ends between samples: interpolated, still the right amplitude} -body {
    # 3.3 ns to 23.3 ns is 2 periods of 100 MHz and 38 of 1.9 GHz.
    set a [dict get [dft::bin $t $x 100e6 3.3e-9 23.3e-9] mag]
    set b [dict get [dft::bin $t $x 1.9e9 3.3e-9 23.3e-9] mag]
    list [near $a 0.6 1e-3] [near $b 0.3 1e-3]
} -result {1 1}

test dft-1.3 {phase: a sine reads -pi/2, a cosine 0, a negated sine +pi/2} -body {
    set c [gen::wave $t {{0.2 100e6 1.5707963267948966}}]
    set m [lmap v $x {expr {-$v}}]
    list [near [dict get [dft::bin $t $x 100e6 0 20e-9] phase] [expr {-$pi / 2}] 1e-3] \
        [near [dict get [dft::bin $t $c 100e6 0 20e-9] phase] 0.0 1e-3] \
        [near [dict get [dft::bin $t $m 100e6 0 20e-9] phase] [expr {$pi / 2}] 1e-3]
} -result {1 1 1}

test dft-2.1 {f = 0 gives the DC mean, and dft::mean agrees} -body {
    list [near [dict get [dft::bin $t $x 0 10e-9 30e-9] re] 0.25 1e-6] \
        [near [dft::mean $t $x 10e-9 30e-9] 0.25 1e-6]
} -result {1 1}

test dft-2.2 {mean of a ramp over an inner window with interpolated ends} -body {
    set r [lmap tc $t {expr {1e9 * $tc}}]
    near [dft::mean $t $r 4.1234e-9 17.5e-9] [expr {(4.1234 + 17.5) / 2}] 1e-9
} -result 1

test dft-2.3 {min and max over a window see only that window} -body {
    set s [lmap tc $t {expr {$tc < 9e-9 ? -5.0 : ($tc > 21e-9 ? 5.0 : sin(2 * $pi * 100e6 * $tc))}}]
    list [near [dft::min $t $s 10e-9 20e-9] -1.0 1e-3] [near [dft::max $t $s 10e-9 20e-9] 1.0 1e-3] \
        [dft::min $t $s 0 30e-9] [dft::max $t $s 0 30e-9]
} -result {1 1 -5.0 5.0}

test dft-3.1 {a window of non-whole periods fails} -body {
    dft::bin $t $x 100e6 10e-9 25e-9
} -returnCodes error -match glob -result {*not a whole number*}

test dft-3.2 {a window past the data fails: short time axis} -body {
    dft::bin $t $x 100e6 20e-9 40e-9
} -returnCodes error -match glob -result {short time axis*}

test dft-3.3 {a window before the data fails: short time axis} -body {
    dft::mean $t $x -10e-9 10e-9
} -returnCodes error -match glob -result {short time axis*}

test dft-3.4 {t0 not below t1 fails} -body {
    dft::mean $t $x 20e-9 10e-9
} -returnCodes error -match glob -result {empty window*}

cleanupTests
