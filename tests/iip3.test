# iip3.test: two-tone intercept from synthetic IF spectra, post_iip3.tcl end to end.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# IF: fundamentals a1 at 100 MHz and a2 at 105 MHz, products b1 at 95 MHz and
# b2 at 110 MHz, LO feedthrough; the gate carries the two RF tones.
proc iip3_file {path a1 a2 b1 b2 args} {
    set o [dict merge {grow 0.0 dt 50e-12 uniform 0} $args]
    if {[dict get $o uniform]} {
        set t {}
        set n [expr {round(400e-9 / [dict get $o dt])}]
        for {set i 0} {$i <= $n} {incr i} {lappend t [expr {$i * 400e-9 / $n}]}
    } else {
        set t [gen::grid 0 400e-9 [dict get $o dt]]
    }
    set pi [expr {acos(-1.0)}]
    set g [dict get $o grow]
    set h [lmap tc $t {expr {0.5 * ((1 + $g * $tc) * ($a1 * sin(2 * $pi * 100e6 * $tc) + $a2 * sin(2 * $pi * 105e6 * $tc + 0.4)) \
        + $b1 * sin(2 * $pi * 95e6 * $tc + 1.1) + $b2 * sin(2 * $pi * 110e6 * $tc + 2.0))}}]
    set c [gen::wave $t {{0.7 0} {0.02 1.8e9}}]
    set vg [gen::wave $t {{0.6 0} {0.01 1.9e9} {0.01 1.905e9}}]
    gen::tran $path $t [list v(ifp) [lmap a $c b $h {expr {$a + $b}}] \
        v(ifn) [lmap a $c b $h {expr {$a - $b}}] v(vg) $vg]
}

set d [outdir iip3]
iip3_file $d/iip3.raw 0.1 0.08 0.5e-3 1.5e-3

test iip3-1.1 {iip3 from the mean fundamental and the larger product} -body {
    lassign [run_post post_iip3.tcl $d -25] rc so se
    set f [figures $so]
    set pf [expr {20 * log10(0.09)}]
    set pi [expr {20 * log10(1.5e-3)}]
    list $rc [lsort [dict keys $f]] [near [dict get $f iip3_dbm] [expr {-25 + ($pf - $pi) / 2}] 0.01] \
        [near [dict get $f im3_dbc] [expr {$pi - $pf}] 0.01]
} -result {0 {iip3_dbm im3_dbc} 1 1}

test iip3-1.2 {the larger product is taken whichever side it is on} -body {
    set e [outdir iip3_b]
    iip3_file $e/iip3.raw 0.1 0.08 1.5e-3 0.5e-3
    lassign [run_post post_iip3.tcl $e -25] rc so se
    set pf [expr {20 * log10(0.09)}]
    set pi [expr {20 * log10(1.5e-3)}]
    list $rc [near [dict get [figures $so] iip3_dbm] [expr {-25 + ($pf - $pi) / 2}] 0.01]
} -result {0 1}

test iip3-2.1 {no third-order product (a zero bin) is an error} -body {
    set e [outdir iip3_zero]
    iip3_file $e/iip3.raw 0.1 0.1 0 0 uniform 1 dt 100e-12
    lassign [run_post post_iip3.tcl $e -25] rc so se
    list $rc [string match {post_iip3: third-order product at * is zero*} $se]
} -result {1 1}

test iip3-2.2 {growing fundamentals fail 'not settled'} -body {
    set e [outdir iip3_grow]
    iip3_file $e/iip3.raw 0.1 0.1 1e-3 1e-3 grow 1e5
    lassign [run_post post_iip3.tcl $e -25] rc so se
    list $rc [string match {post_iip3: not settled: fundamental level*} $se]
} -result {1 1}

test iip3-2.3 {no input power given is an error} -body {
    lassign [run_post post_iip3.tcl $d] rc so se
    list $rc [string match {post_iip3: give the available power*} $se]
} -result {1 1}

cleanupTests
