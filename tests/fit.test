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

test fit-7.7 {roots: a bracket not found below xmax is an error, before maxit} -body {
    proc flat {xs} {lmap x $xs {expr {-1.0 + 0.0 * $x}}}
    fit::roots flat {1e-3} 0.005 30 1.0
} -returnCodes error -match glob -result {roots: no root below 1.0*}

test fit-7.8 {roots: a root below xmax is found as without it} -body {
    set t [expr {-20 * log10(1 - 0.75 * 1.5 * 0.04)}]
    lassign [fit::roots [list compression_miss {0.2} [list $t]] {1e-3} 1e-6 30 10.0] x
    expr {abs($x / 1.5 - 1) < 1e-3}
} -result 1

test fit-7.9 {roots: a function that peaks and falls: fourfold steps over it, 1.5 finds its first root} -body {
    # positive only between 1.2 and 1.8; from 0.5, fourfold goes to 2 and beyond
    proc hump {xs} {lmap x $xs {expr {0.09 - ($x - 1.5) * ($x - 1.5)}}}
    set rc [catch {fit::roots hump {0.5} 1e-6 30 10.0} msg]
    lassign [fit::roots hump {0.5} 1e-6 60 10.0 1.5] x
    list $rc [string match "roots: no root below 10.0*" $msg] [near $x 1.2 1e-4]
} -result {1 1 1}

test fit-8.1 {worst: the error farther from zero, in both orders and signs} -body {
    list [fit::worst 0.1 -0.3] [fit::worst -0.3 0.1] [fit::worst 0.25 -0.05] [fit::worst -0.05 0.25]
} -result {-0.3 -0.3 0.25 0.25}

test fit-8.2 {worst: a garbled error is an error} -body {
    fit::worst 0.1 {}
} -returnCodes error -match glob -result {worst: '' is not a finite number}

# Triode edge: a tail whose slope against the drain is a logistic step down,
# 0.5 at 0.5 V and 0.25 at 0.5 + 0.06 ln 3 V, swept downwards as the deck does.
proc edge_tail {v} {
    expr {0.2 + $v - 0.06 * log(1 + exp(($v - 0.5) / 0.06))}
}
set ev {}
for {set i 240} {$i >= 20} {incr i -1} {
    lappend ev [expr {$i * 0.005}]
}

test fit-9.1 {edge: a logistic slope gives its half and quarter points} -body {
    lassign [fit::edge $ev [lmap v $ev {edge_tail $v}]] half quarter
    list [expr {abs($half - 0.5) < 1e-3}] [expr {abs($quarter - (0.5 + 0.06 * log(3))) < 2e-3}]
} -result {1 1}

test fit-9.2 {edge: a tail that never follows the drain is an error} -body {
    fit::edge $ev [lmap v $ev {expr {0.45 + 0.05 * $v}}]
} -returnCodes error -match glob -result {edge: the tail's slope does not rise through 0.5*}

test fit-9.3 {edge: a sweep that starts in triode is an error} -body {
    fit::edge $ev [lmap v $ev {expr {0.9 * $v}}]
} -returnCodes error -match glob -result {edge: the tail's slope is already 0.900 at the top*}

test fit-9.4 {edge: too few points is an error} -body {
    fit::edge {0.5 0.6 0.7} {0.4 0.45 0.5}
} -returnCodes error -match glob -result {edge: 3 drain and 3 tail voltages}

# a buffer's gain: 0.81 below a 1.2 GHz pole, with a 2 MHz AC coupling
set bf {}
set bm {}
for {set e 60} {$e <= 95} {incr e} {
    set f [expr {pow(10, $e / 10.0)}]
    lappend bf $f
    lappend bm [expr {0.81 * $f / hypot($f, 2e6) / hypot(1, $f / 1.2e9)}]
}

test fit-10.1 {pole: 0.81 below a 1.2 GHz pole, read over 100 MHz to 1 GHz} -body {
    lassign [fit::pole $bf $bm 100e6 1e9] a0 fp rms
    list [near $a0 0.81 1e-4] [expr {abs($fp / 1.2e9 - 1) < 1e-3}] [expr {$rms < 1e-4}]
} -result {1 1 1}

test fit-10.2 {pole: a flat gain has no pole, an error} -body {
    fit::pole $bf [lmap f $bf {expr {0.8}}] 100e6 1e9
} -returnCodes error -match glob -result {pole fit: a * and b * give no pole below*}

test fit-10.3 {pole: a band with fewer than three points is an error} -body {
    fit::pole $bf $bm 1e9 1.1e9
} -returnCodes error -match glob -result {pole fit: * points in*}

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

# The model bench's own procedures, in a child interpreter so that the stubs
# below stay there.
proc bench_interp {} {
    set i [interp create]
    $i eval [list set argv0 test]
    $i eval [list set argv {}]
    $i eval [list source [file join $::root model bench.tcl]]
    return $i
}

# An ifresp deck's output at 400 MHz IF (RF 2.2 GHz): the IF amplitude grows by
# grow over each 10 ns.
proc if_file {path gain_db grow} {
    set t [gen::grid 0 32.5e-9 5e-12]
    set pi [expr {acos(-1.0)}]
    set aif [expr {0.01 * pow(10, $gain_db / 20.0)}]
    set half [lmap tc $t {expr {0.5 * $aif * (1 + $grow * $tc / 10e-9) * sin(2 * $pi * 400e6 * $tc)}}]
    gen::tran $path $t [list v(vg) [gen::wave $t {{0.6 0} {0.01 2.2e9}}] \
        v(ifp) [lmap h $half {expr {0.7 + $h}}] v(ifn) [lmap h $half {expr {0.7 - $h}}]]
}

test fit-11.1 {if_gain: a 6 dB gain at 400 MHz IF, RF 2.2 GHz, read over the last 10 ns} -body {
    if_file [file join $cdir if_good.raw] 6.0 0.0
    set i [bench_interp]
    set g [$i eval [list bench::if_gain $cdir if_good.raw 400e6]]
    interp delete $i
    near $g 6.0 1e-3
} -result 1

test fit-11.2 {if_gain: an IF still growing by 2% a window is not settled} -body {
    if_file [file join $cdir if_grow.raw] 6.0 0.02
    set i [bench_interp]
    set rc [catch {$i eval [list bench::if_gain $cdir if_grow.raw 400e6]} msg]
    interp delete $i
    list $rc [string match "not settled: gain at 400.0 MHz IF*" $msg]
} -result {1 1}

test fit-11.4 {ripple: half of outp - outn at 1.8 GHz over the last 10 ns} -body {
    set t [gen::grid 0 30e-9 5e-12]
    set p [file join $cdir ripple.raw]
    gen::tran $p $t [list v(vg) [gen::wave $t {{0.6 0}}] \
        v(outp) [gen::wave $t {{0.86 0} {-0.098 1.8e9} {0.02 100e6}}] \
        v(outn) [gen::wave $t {{0.86 0} {0.098 1.8e9} {-0.02 100e6}}]]
    set i [bench_interp]
    set a [$i eval [list bench::ripple $cdir ripple.raw]]
    interp delete $i
    near $a 0.098 1e-4
} -result 1

test fit-11.5 {match_k: a gain that grows half as fast as k converges by its slope} -body {
    set i [bench_interp]
    # stub: gain 20 log10(k) / 2 + 3 dB in both ranges, k = 1 at first
    $i eval {
        proc bench::model_gains {dir name params powers} {
            set g {}
            foreach r {hi lo} {
                lappend g $r [expr {10 * log10([dict get $params k_$r]) + 3.0}]
            }
            return $g
        }
    }
    set p [$i eval {bench::match_k d {k_hi 1.0 k_lo 1.0} {hi 4.0 lo 2.0}}]
    interp delete $i
    list [near [dict get $p k_hi] [expr {pow(10, 0.1)}] 1e-3] [near [dict get $p k_lo] [expr {pow(10, -0.1)}] 1e-3]
} -result {1 1}

test fit-11.6 {match_k: a gain that k cannot move does not converge, an error} -body {
    set i [bench_interp]
    $i eval {
        proc bench::model_gains {dir name params powers} {return {hi 3.0 lo 3.0}}
    }
    set rc [catch {$i eval {bench::match_k d {k_hi 1.0 k_lo 1.0} {hi 4.0 lo 3.0}}} msg]
    interp delete $i
    list $rc [string match "k did not converge*" $msg]
} -result {1 1}

test fit-11.3 {drop_miss: the model's fall less the transistors', each range, with the lags set} -body {
    set i [bench_interp]
    # stubs: 100 MHz gains 8 and 2 dB; the 400 MHz gain falls 1 dB per 10 ps of lag
    $i eval {
        proc bench::model_gains {dir name params powers} {
            set ::seen $params
            return {hi 8.0 lo 2.0}
        }
        proc bench::if_run {dir name includes fif} {}
        proc bench::if_gain {dir name fif} {
            set r [expr {[string match *_hi.raw $name] ? "hi" : "lo"}]
            set base [expr {$r eq "hi" ? 8.0 : 2.0}]
            return [expr {$base - 1.5 - 1e11 * [dict get $::seen tx_$r]}]
        }
        set bench::header h
    }
    set miss [$i eval {bench::drop_miss d {tx_hi 0 tx_lo 0 k_hi 1} {hi 2.0 lo 1.75} {5e-12 1e-11}}]
    set seen [$i eval {set ::seen}]
    interp delete $i
    list [near [lindex $miss 0] 0.0 1e-9] [near [lindex $miss 1] 0.75 1e-9] [dict get $seen tx_lo]
} -result {1 1 1e-11}

test fit-6.1 {model bench: without the sign-off's environment it exits 1 and prints no figure} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach k [array names ::env SIGNOFF_*] {unset ::env($k)}
    set rc [catch {exec [info nameofexecutable] [file join $::root model bench.tcl] 2>@1} out]
    array set ::env $saved
    list $rc [string match "*SIGNOFF_HEADER is not set*" $out] [regexp {^\S+ = } $out]
} -result {1 1 0}

cleanupTests
