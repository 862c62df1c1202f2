# fit.test: the model bench's fits against known answers, and their failures.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root model fit.tcl]

set pi [expr {acos(-1.0)}]
set vs {}
for {set i -60} {$i <= 60} {incr i} {
    lappend vs [expr {$i * 0.01}]
}

test fit-1.1 {tanh fit: s = tanh(v / 0.137) gives VL 0.137 V} -body {
    set ss [lmap v $vs {expr {tanh($v / 0.137)}}]
    lassign [fit::tanh_vl $vs $ss] vl rms
    list [near $vl 0.137 1e-5] [expr {$rms < 1e-6}]
} -result {1 1}

test fit-1.2 {tanh fit: uneven points over the LO's +-0.3 V alone give the same VL} -body {
    set vu {-0.3 -0.21 -0.12 -0.05 0.0 0.02 0.09 0.17 0.3}
    lassign [fit::tanh_vl $vu [lmap v $vu {expr {tanh($v / 0.2)}}]] vl rms
    list [near $vl 0.2 1e-5] [expr {$rms < 1e-6}]
} -result {1 1}

test fit-1.3 {tanh fit: a flat curve does not converge} -body {
    fit::tanh_vl $vs [lmap v $vs {expr {0.5}}]
} -returnCodes error -match glob -result {tanh fit did not converge*}

test fit-1.4 {tanh fit: a hard step sits on the bracket's lower edge, not converged} -body {
    fit::tanh_vl $vs [lmap v $vs {expr {$v > 0 ? 1.0 : ($v < 0 ? -1.0 : 0.0)}}]
} -returnCodes error -match glob -result {tanh fit did not converge*}

# admittance of 250 ohm || 1.3 pF
set fs {}
set yre {}
set yim {}
for {set e 60} {$e <= 95} {incr e} {
    set f [expr {pow(10, $e / 10.0)}]
    lappend fs $f
    lappend yre [expr {1 / 250.0}]
    lappend yim [expr {2 * $pi * $f * 1.3e-12}]
}

test fit-2.1 {load fit: 250 ohm || 1.3 pF over 20 MHz to 1 GHz} -body {
    lassign [fit::load $fs $yre $yim 20e6 1e9] g c rms
    list [near [expr {1 / $g}] 250 1e-6] [near [expr {$c * 1e12}] 1.3 1e-9] [expr {$rms < 1e-9}]
} -result {1 1 1}

test fit-2.2 {load fit: an inductive load (negative C) is an error} -body {
    fit::load $fs $yre [lmap y $yim {expr {-$y}}] 20e6 1e9
} -returnCodes error -match glob -result {load fit: G * and C * must both be positive}

test fit-2.3 {load fit: a band with fewer than three points is an error} -body {
    fit::load $fs $yre $yim 1e9 1.1e9
} -returnCodes error -match glob -result {load fit: * points in*}

set amps {0.005 0.05 0.1 0.15 0.2}

test fit-3.1 {cubic: r = 1 - 1.5 A^2 gives alpha 1.5 per V^2} -body {
    set rs [lmap a $amps {expr {1 - 1.5 * $a * $a}}]
    near [fit::cubic $amps $rs] 1.5 1e-9
} -result 1

test fit-3.2 {cubic: a level past 30% compression is left out} -body {
    # the last level, at 40% compression, would pull alpha up if it were used
    set rs [lmap a $amps {expr {1 - 1.5 * $a * $a}}]
    near [fit::cubic [concat $amps 0.5] [concat $rs 0.6]] 1.5 1e-9
} -result 1

test fit-3.3 {cubic: a flat gain gives alpha 0, a slight expansion a negative alpha} -body {
    list [fit::cubic $amps {1 1 1 1 1}] [expr {[fit::cubic $amps {1 1.002 1.002 1.002 1.002}] < 0}]
} -result {0.0 1}

test fit-3.4 {cubic: every level past 30% compression leaves too few, an error} -body {
    fit::cubic $amps {1 0.6 0.5 0.4 0.3}
} -returnCodes error -match glob -result {cubic fit: 0 levels*}

test fit-3.5 {cubic: a slight expansion at a middle level stays in and alpha stays near} -body {
    set rs [lmap a $amps {expr {1 - 1.5 * $a * $a}}]
    lset rs 1 1.002
    expr {abs([fit::cubic $amps $rs] / 1.5 - 1) < 0.01}
} -result 1

# first-order high-pass at 3 MHz
set hf {}
set hm {}
for {set e 50} {$e <= 90} {incr e} {
    set f [expr {pow(10, $e / 10.0)}]
    lappend hf $f
    lappend hm [expr {0.8 * $f / hypot($f, 3e6)}]
}

test fit-4.1 {rising: a 3 MHz high-pass crosses 1/sqrt(2) of its top within 1% of 3 MHz} -body {
    expr {abs([fit::rising $hf $hm [expr {0.8 / sqrt(2)}]] / 3e6 - 1) < 0.01}
} -result 1

test fit-4.2 {rising: a level never reached is an error} -body {
    fit::rising $hf $hm 0.9
} -returnCodes error -match glob -result {no rise through*}

# Drains' cubic: the compression that a cubic of strength x gives at a gate
# amplitude a, -20 log10(1 - 0.75 x a^2) dB, matched to a target in dB.
proc compression_miss {amps targets xs} {
    lmap a $amps t $targets x $xs {expr {-20 * log10(1 - 0.75 * $x * $a * $a) - $t}}
}

test fit-7.1 {roots: two cubics solved side by side to their known strengths} -body {
    # 1.5 and 0.4 per V^2 at 0.2 and 0.5 V give these compressions
    set t1 [expr {-20 * log10(1 - 0.75 * 1.5 * 0.04)}]
    set t2 [expr {-20 * log10(1 - 0.75 * 0.4 * 0.25)}]
    lassign [fit::roots [list compression_miss {0.2 0.5} [list $t1 $t2]] {1e-3 1e-3} 1e-6] x1 x2
    list [expr {abs($x1 / 1.5 - 1) < 1e-3}] [expr {abs($x2 / 0.4 - 1) < 1e-3}]
} -result {1 1}

test fit-7.2 {roots: a function at or above zero at x = 0 keeps x = 0, the other is solved} -body {
    lassign [fit::roots [list compression_miss {0.2 0.2} {-0.1 0.2}] {1e-3 1e-3} 1e-6] x1 x2
    list $x1 [expr {abs($x2 / ((1 - pow(10, -0.01)) / 0.03) - 1) < 1e-3}]
} -result {0.0 1}

test fit-7.3 {roots: the sign matters: a decreasing function finds no root} -body {
    proc falling {xs} {lmap x $xs {expr {-1 - $x}}}
    fit::roots falling {1e-3}
} -returnCodes error -match glob -result {roots: no root within*}

test fit-7.4 {roots: a non-finite value is an error} -body {
    proc broken {xs} {lmap x $xs {expr {$x > 0 ? "nan" : -1.0}}}
    fit::roots broken {1e-3}
} -returnCodes error -match glob -result {roots: 'nan' is not a finite number}

test fit-7.5 {roots: a missing value is an error} -body {
    proc short {xs} {list -1.0}
    fit::roots short {1e-3 1e-3}
} -returnCodes error -match glob -result {roots: 1 values for 2 unknowns}

test fit-7.6 {roots: a zero guess for an unsolved function is an error} -body {
    fit::roots [list compression_miss {0.2} {0.1}] {0}
} -returnCodes error -match glob -result {roots: guess 0 must be positive}

test fit-8.1 {worst: the error farther from zero, in both orders and signs} -body {
    list [fit::worst 0.1 -0.3] [fit::worst -0.3 0.1] [fit::worst 0.25 -0.05] [fit::worst -0.05 0.25]
} -result {-0.3 -0.3 0.25 0.25}

test fit-8.2 {worst: a garbled error is an error} -body {
    fit::worst 0.1 {}
} -returnCodes error -match glob -result {worst: '' is not a finite number}

set cdir [outdir fit]

test fit-5.1 {columns: a wrdata file by its header's names, the scale first} -body {
    set p [file join $cdir good.txt]
    set fh [open $p w]
    puts $fh " frequency  outd_re  outd_im\n 1e6 2.0 -0.5\n 2e6 1.5 -1.0"
    close $fh
    set d [fit::columns $p]
    list [dict get $d scale] [dict get $d outd_re] [dict get $d outd_im]
} -result {{1e6 2e6} {2.0 1.5} {-0.5 -1.0}}

test fit-5.2 {columns: a short line is an error} -body {
    set p [file join $cdir short.txt]
    set fh [open $p w]
    puts $fh " frequency  outd_re  outd_im\n 1e6 2.0 -0.5\n 2e6 1.5"
    close $fh
    fit::columns $p
} -returnCodes error -match glob -result {*line 3 has 2 values, not 3}

test fit-5.3 {columns: nan is an error} -body {
    set p [file join $cdir nan.txt]
    set fh [open $p w]
    puts $fh " frequency  outd_re\n 1e6 nan"
    close $fh
    fit::columns $p
} -returnCodes error -match glob -result {*is not a finite number}

test fit-5.4 {columns: a missing file is an error} -body {
    fit::columns [file join $cdir none.txt]
} -returnCodes error -match glob -result {*missing}

test fit-6.1 {model bench: without the sign-off's environment it exits 1 and prints no figure} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach k [array names ::env SIGNOFF_*] {unset ::env($k)}
    set rc [catch {exec [info nameofexecutable] [file join $::root model bench.tcl] 2>@1} out]
    array set ::env $saved
    list $rc [string match "*SIGNOFF_HEADER is not set*" $out] [regexp {^\S+ = } $out]
} -result {1 1 0}

cleanupTests
