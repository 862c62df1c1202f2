# p1db.test: the 1 dB compression crossing and post_p1db.tcl end to end.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

test p1db-1.1 {a known crossing, interpolated between the steps around it} -body {
    lassign [meas::p1db_cross {-30 -20 -19 -18 -17} {5.0 5.0 4.5 3.5 2.0}] p at
    list [near $p -18.5 1e-12] $at
} -result {1 3}

test p1db-1.2 {expansion first: the first downward crossing of G0 - 1 dB counts} -body {
    # Rises to 5.6, falls through 4.0 between -17 and -16, comes back above
    # 4.0 at -15 and falls again: the first crossing is the answer.
    lassign [meas::p1db_cross {-30 -20 -19 -18 -17 -16 -15 -14} \
        {5.0 5.0 5.3 5.6 4.4 3.6 4.2 3.0}] p at
    list [near $p -16.5 1e-12] $at
} -result {1 5}

test p1db-1.3 {the reference is the gain at the first step, not the largest} -body {
    lassign [meas::p1db_cross {-30 -20 -19 -18} {5.0 6.0 4.2 3.8}] p at
    list [near $p -18.5 1e-12] $at
} -result {1 3}

test p1db-1.4 {a crossing on a step is that step} -body {
    lassign [meas::p1db_cross {-30 -20 -19 -18} {5.0 5.0 4.0 3.0}] p at
    list [near $p -19.0 1e-12] $at
} -result {1 2}

test p1db-1.5 {a crossing between the reference and the first step is an error (design review R26)} -body {
    meas::p1db_cross {-30 -20 -19} {5.0 3.0 2.0}
} -returnCodes error -match glob -result {P1dB: the gain at the first step (-20 dBm) is already 2.000 dB below*crossing lies before the first step}

test p1db-1.7 {a crossing in a gap wider than the step is an error} -body {
    meas::p1db_cross {-30 -20 -19 -17 -16} {5.0 5.0 4.5 3.5 3.0}
} -returnCodes error -result {P1dB: the crossing lies between -19 and -17 dBm, a gap wider than the 1 dB step}

test p1db-1.8 {a gap below the crossing does not stop it} -body {
    lassign [meas::p1db_cross {-30 -24 -20 -19 -18} {5.0 5.0 4.6 4.5 3.5}] p at
    list [near $p -18.5 1e-12] $at
} -result {1 4}

test p1db-1.9 {the step is an argument: 2 dB steps bracket a crossing 2 dB wide} -body {
    lassign [meas::p1db_cross {-30 -20 -18 -16} {5.0 5.0 4.5 3.5} 2] p at
    list [near $p -17.0 1e-12] $at
} -result {1 3}

test p1db-1.6 {no crossing is an error, not a bound} -body {
    meas::p1db_cross {-30 -20 -19 -18} {5.0 4.8 4.5 4.1}
} -returnCodes error -match glob -result {P1dB: no compression by 1 dB*}

# Synthetic sweep of one range: gain (dB) per step, tail minimum 0.4 V less
# 10 mV a step (a dip to 0.05 V before 15 ns that the window must not see).
set powers {-30 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6}
proc sweep {dir r gains {grow {}}} {
    set pi [expr {acos(-1.0)}]
    set t [gen::grid 0 40e-9 15e-12]
    set i 0
    foreach p $::powers g $gains {
        set arf [expr {sqrt(8 * 50 * 1e-3 * pow(10, $p / 10.0)) / 2}]
        set aif [expr {$arf * pow(10.0, $g / 20.0)}]
        # a step listed in grow has its IF rising 10% over the 40 ns: unsettled
        set k [expr {$i in $grow ? 0.1 / 40e-9 : 0.0}]
        set h [lmap tc $t {expr {0.5 * $aif * (1 + $k * $tc) * sin(2 * $pi * 100e6 * $tc + 1.0)}}]
        set c [gen::wave $t {{0.7 0} {0.02 1.8e9}}]
        set vg [gen::wave $t [list {0.6 0} [list $arf 1.9e9]]]
        set tmin [expr {0.4 - 0.01 * $i}]
        set tail [lmap tc $t {expr {$tmin + 0.05 * (1 + cos(2 * $pi * 100e6 * $tc)) - ($tc < 15e-9 ? 0.3 : 0)}}]
        gen::tran [file join $dir p1db_${r}_m[expr {-$p}].raw] $t [list \
            v(ifp) [lmap a $c b $h {expr {$a + $b}}] v(ifn) [lmap a $c b $h {expr {$a - $b}}] \
            v(vg) $vg v(tail) $tail] [expr {$i in {1 12} ? "ascii" : "binary"}]
        incr i
    }
}
set d [outdir p1db]
# Low range: crossing of 1.0 dB between -10 dBm (1.3 dB) and -9 dBm (0.8 dB):
# -9.4 dBm; the first step past it is -9 dBm, index 12, tail 0.28 V.
sweep $d lo {2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 1.7 1.3 0.8 0.2 -0.5 -1.2}
# High range: expands to 8.5 dB, crosses 7.0 dB between -13 dBm (7.6) and
# -12 dBm (6.8): -12.25 dBm, index 9, tail 0.31 V; comes back to 7.2 dB at -11.
sweep $d hi {8.0 8.0 8.0 8.0 8.0 8.0 8.3 8.5 7.6 6.8 7.2 6.0 5.0 4.0 3.0 2.0}

test p1db-2.1 {post_p1db lo hi end to end} -body {
    lassign [run_post post_p1db.tcl $d lo hi] rc so se
    set f [figures $so]
    list $rc [lsort [dict keys $f]] [near [dict get $f p1db_dbm] -9.4 0.02] \
        [near [dict get $f p1db_tail_v] 0.28 1e-4] [near [dict get $f p1db_hi_dbm] -12.25 0.02] \
        [near [dict get $f p1db_hi_tail_v] 0.31 1e-4] [near [dict get $f p1db_gain_db] 2.85 0.03]
} -result {0 {p1db_dbm p1db_gain_db p1db_hi_dbm p1db_hi_tail_v p1db_tail_v} 1 1 1 1 1}

test p1db-2.2 {post_p1db hi alone prints only the high range} -body {
    lassign [run_post post_p1db.tcl $d hi] rc so se
    list $rc [lsort [dict keys [figures $so]]]
} -result {0 {p1db_hi_dbm p1db_hi_tail_v}}

test p1db-2.3 {a missing step is an error} -body {
    file rename $d/p1db_lo_m12.raw $d/held.raw
    lassign [run_post post_p1db.tcl $d lo] rc so se
    list $rc $so $se
} -cleanup {
    file rename $d/held.raw $d/p1db_lo_m12.raw
} -result {1 {} {post_p1db: step missing: p1db_lo_m12.raw}}

test p1db-2.5 {an unsettled step past the crossing does not enter the figure} -body {
    set u [outdir p1db_unsettled]
    sweep $u lo {2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 1.7 1.3 0.8 0.2 -0.5 -1.2} {14}
    lassign [run_post post_p1db.tcl $u lo] rc so se
    list $rc [near [dict get [figures $so] p1db_dbm] -9.4 0.02]
} -result {0 1}

test p1db-2.6 {an unsettled step before the crossing is an error} -body {
    set u [outdir p1db_unsettled]
    sweep $u lo {2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 1.7 1.3 0.8 0.2 -0.5 -1.2} {5}
    lassign [run_post post_p1db.tcl $u lo] rc so se
    list $rc [string match {post_p1db: not settled: gain at -16 dBm, range lo*} $se]
} -result {1 1}

test p1db-2.7 {an unsettled step at the crossing is an error} -body {
    set u [outdir p1db_unsettled]
    sweep $u lo {2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 1.7 1.3 0.8 0.2 -0.5 -1.2} {12}
    lassign [run_post post_p1db.tcl $u lo] rc so se
    list $rc [string match {post_p1db: not settled: gain at -9 dBm, range lo*} $se]
} -result {1 1}

test p1db-2.4 {no range named is an error} -body {
    lassign [run_post post_p1db.tcl $d] rc so se
    list $rc [string match {post_p1db: name the ranges*} $se]
} -result {1 1}

test p1db-2.8 {steps that stop before the crossing are an error, not a bound} -body {
    set u [outdir p1db_short]
    sweep $u lo {2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 1.7 1.3 0.8 0.2 -0.5 -1.2}
    foreach m {9 8 7 6} {file delete [file join $u p1db_lo_m$m.raw]}
    lassign [run_post post_p1db.tcl $u lo] rc so se
    list $rc [string match {post_p1db: P1dB: no compression by 1 dB up to -10 dBm*} $se]
} -result {1 1}

test p1db-2.9 {a first step already past the crossing is an error} -body {
    set u [outdir p1db_late]
    sweep $u lo {2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 1.7 1.3 0.8 0.2 -0.5 -1.2}
    foreach m {20 19 18 17 16 15 14 13 12 11 10 9} {file delete [file join $u p1db_lo_m$m.raw]}
    lassign [run_post post_p1db.tcl $u lo] rc so se
    list $rc [string match {post_p1db: P1dB: the gain at the first step (-8 dBm)*before the first step} $se]
} -result {1 1}

test p1db-2.10 {a missing reference is an error} -body {
    set u [outdir p1db_noref]
    sweep $u lo {2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 1.7 1.3 0.8 0.2 -0.5 -1.2}
    file delete [file join $u p1db_lo_m30.raw]
    lassign [run_post post_p1db.tcl $u lo] rc so se
    list $rc $se
} -result {1 {post_p1db: reference missing: p1db_lo_m30.raw}}

test p1db-2.11 {the steps need not start at -20 dBm: a sweep from -12 dBm gives the same crossing} -body {
    set u [outdir p1db_from12]
    sweep $u lo {2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 1.7 1.3 0.8 0.2 -0.5 -1.2}
    foreach m {20 19 18 17 16 15 14 13} {file delete [file join $u p1db_lo_m$m.raw]}
    lassign [run_post post_p1db.tcl $u lo] rc so se
    list $rc [near [dict get [figures $so] p1db_dbm] -9.4 0.02]
} -result {0 1}

test p1db-3.1 {the plot's points: each range's own steps, NaN where a range has none} -body {
    set u [outdir p1db_points]
    sweep $u lo {2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 1.7 1.3 0.8 0.2 -0.5 -1.2}
    sweep $u hi {8.0 8.0 8.0 8.0 8.0 8.0 8.3 8.5 7.6 6.8 7.2 6.0 5.0 4.0 3.0 2.0}
    foreach m {20 19 18 17 16 15 14 13} {file delete [file join $u p1db_lo_m$m.raw]}
    set rows [split [string trim [exec [info nameofexecutable] [file join $::root meas p1db_points.tcl] $u]] \n]
    lassign [split [lindex $rows 2] ,] p20 h20 l20
    lassign [split [lindex $rows 10] ,] p12 h12 l12
    list [lindex $rows 0] [llength $rows] $p20 [near $h20 8.0 0.02] $l20 $p12 [near $h12 6.8 0.02] [near $l12 2.0 0.02]
} -result {pin_dbm,gain_hi_db,gain_lo_db 17 -20 1 NaN -12 1 1}

cleanupTests
