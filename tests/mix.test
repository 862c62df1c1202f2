# mix.test: conversion gain from synthetic mix bench output, settling, and
# post_mix.tcl and post_offset.tcl run end to end.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set pi [expr {acos(-1.0)}]
set d [outdir mix]
mix_file $d/mix_hi.raw 8.0
mix_file $d/mix_lo.raw 2.0 format ascii outcm 0.85 idd0 4e-3 i1dc 360e-6
set hi [raw::read $d/mix_hi.raw]
set lo [raw::read $d/mix_lo.raw]

test mix-1.1 {gain of a known pair: 8.0 dB and 2.0 dB, a 6.0 dB step} -body {
    set gh [dict get [meas::settled_gain $hi gain_hi_db 0.05] gain_db]
    set gl [dict get [meas::settled_gain $lo gain_lo_db 0.05] gain_db]
    list [near $gh 8.0 0.01] [near $gl 2.0 0.01] [near [expr {$gh - $gl}] 6.0 0.01]
} -result {1 1 1}

test mix-1.2 {swapped ifp and ifn: the same |gain|, the IF phase turned by pi} -body {
    mix_file $d/mix_sw.raw 8.0 swap 1
    set sw [raw::read $d/mix_sw.raw]
    set a [meas::gain $hi 25e-9 45e-9]
    set b [meas::gain $sw 25e-9 45e-9]
    set dp [expr {[dict get $b if phase] - [dict get $a if phase]}]
    # Fold into (-pi, pi].
    set dp [expr {atan2(sin($dp), cos($dp))}]
    list [near [dict get $a gain_db] [dict get $b gain_db] 1e-9] [near [expr {abs($dp)}] $pi 1e-6] \
        [near [dict get $a if phase] [expr {0.3 - $pi / 2}] 1e-3]
} -result {1 1 1}

test mix-2.1 {settling: an IF growing 5 % in 10 ns fails 'not settled'} -body {
    mix_file $d/grow.raw 8.0 grow 5e6
    meas::settled_gain [raw::read $d/grow.raw] gain_hi_db 0.05
} -returnCodes error -match glob -result {not settled: gain_hi_db *}

test mix-2.2 {settling: a drift of 0.03 dB between windows passes, 0.08 dB fails} -body {
    # Growth g per second changes the gain between window centres (10 ns apart)
    # by about 20 log10(1 + g 10 ns) dB.
    mix_file $d/d1.raw 8.0 grow [expr {(pow(10, 0.03 / 20) - 1) / 10e-9}]
    mix_file $d/d2.raw 8.0 grow [expr {(pow(10, 0.08 / 20) - 1) / 10e-9}]
    list [catch {meas::settled_gain [raw::read $d/d1.raw] g 0.05}] \
        [catch {meas::settled_gain [raw::read $d/d2.raw] g 0.05}]
} -result {0 1}

test mix-3.1 {post_mix end to end: every figure} -body {
    lassign [run_post post_mix.tcl $d] rc so se
    set f [figures $so]
    set r [list $rc [lsort [dict keys $f]]]
    foreach {n want tol} {gain_hi_db 8.0 0.01 gain_lo_db 2.0 0.01 step_db 6.0 0.01
            power_mw 6.0 0.01 iref_ua 100 0.01 i1_ua 400 0.1 i1_ratio 4.0 1e-3
            tail_min_v 0.25 1e-3 out_cm_v 0.9 1e-4 out_cm_lo_v 0.85 1e-4 ifp_cm_v 0.7 1e-4
            power_lo_mw 4.8 0.01 i1_lo_share 0.9 1e-4} {
        if {![near [dict get $f $n] $want $tol]} {
            lappend r "$n = [dict get $f $n], wanted $want"
        }
    }
    set r
} -result {0 {gain_hi_db gain_lo_db i1_lo_share i1_ratio i1_ua ifp_cm_v iref_ua out_cm_lo_v out_cm_v power_lo_mw power_mw step_db tail_min_v}}

test mix-3.2 {post_mix: a missing low-range file exits non-zero, one line on stderr, nothing on stdout} -body {
    set e [outdir mix_nolo]
    file copy $d/mix_hi.raw $e/mix_hi.raw
    lassign [run_post post_mix.tcl $e] rc so se
    list $rc $so [llength [split $se \n]] [string match {post_mix: raw file missing:*mix_lo.raw} $se]
} -result {1 {} 1 1}

test mix-3.3 {post_mix: an absent operating-point vector (iref) is an error} -body {
    set e [outdir mix_noiref]
    file copy $d/mix_lo.raw $e/mix_lo.raw
    set t [raw::vector $hi time]
    set vecs {}
    foreach n [lrange [dict get $hi names] 1 end] {
        if {$n ne "i(iref)"} {lappend vecs $n [dict get $hi vectors $n]}
    }
    gen::tran $e/mix_hi.raw $t $vecs
    lassign [run_post post_mix.tcl $e] rc so se
    list $rc [string match {*vector 'iref' missing*} $se]
} -result {1 1}

test mix-3.4 {post_mix: a negative supply current (wrong sign) is an error} -body {
    set e [outdir mix_neg]
    file copy $d/mix_lo.raw $e/mix_lo.raw
    set t [raw::vector $hi time]
    set vecs {}
    foreach n [lrange [dict get $hi names] 1 end] {
        set v [dict get $hi vectors $n]
        if {$n eq "i(idd)"} {set v [lmap x $v {expr {-$x}}]}
        lappend vecs $n $v
    }
    gen::tran $e/mix_hi.raw $t $vecs
    lassign [run_post post_mix.tcl $e] rc so se
    list $rc [string match {*not positive*} $se]
} -result {1 1}

test mix-3.5 {post_mix: SIGNOFF_DIR unset is an error} -body {
    set rc [catch {exec env -u SIGNOFF_DIR [info nameofexecutable] [file join $::root meas post_mix.tcl] 2>@1} out]
    list $rc [string match {*SIGNOFF_DIR is not set*} $out]
} -result {1 1}

# Offset: 3 mV differential DC with 10 mV of LO ripple.
proc offset_file {path vos args} {
    set o [dict merge {drift 0.0} $args]
    set t [gen::grid 0 45e-9 6e-12]
    set pi [expr {acos(-1.0)}]
    set h [lmap tc $t {expr {0.5 * ($vos + [dict get $o drift] * $tc) + 5e-3 * sin(2 * $pi * 1.8e9 * $tc)}}]
    set c [gen::wave $t {{0.7 0} {0.01 1.8e9}}]
    gen::tran $path $t [list v(ifp) [lmap a $c b $h {expr {$a + $b}}] v(ifn) [lmap a $c b $h {expr {$a - $b}}]]
}

test offset-1.1 {post_offset: 3 mV read as +3.000 mV (sign kept)} -body {
    set e [outdir offset]
    offset_file $e/offset.raw 3e-3
    lassign [run_post post_offset.tcl $e] rc so se
    list $rc [near [dict get [figures $so] vos_mv] 3.0 1e-3]
} -result {0 1}

test offset-1.2 {post_offset: a negative offset reads negative} -body {
    set e [outdir offset_neg]
    offset_file $e/offset.raw -12e-3
    lassign [run_post post_offset.tcl $e] rc so se
    list $rc [near [dict get [figures $so] vos_mv] -12.0 1e-3]
} -result {0 1}

test offset-1.3 {post_offset: a drift of 0.1 mV per 10 ns fails 'not settled'} -body {
    set e [outdir offset_drift]
    offset_file $e/offset.raw 3e-3 drift [expr {0.1e-3 / 10e-9}]
    lassign [run_post post_offset.tcl $e] rc so se
    list $rc [string match {post_offset: not settled: vos_mv*} $se]
} -result {1 1}

cleanupTests
