# post_p1db.tcl: input 1 dB compression point of each range named.
#
# Run after the p1db bench as  tclsh meas/post_p1db.tcl lo hi  with
# SIGNOFF_DIR set.  For each range R named (lo, hi) it reads p1db_R_m30.raw,
# the -30 dBm reference, and the steps p1db_R_mN.raw that the deck ran, which
# must rise in 1 dB steps with none missing.  Vectors: time, ifp, ifn, vg,
# tail.  Gain per step as in post_mix over the last 10 ns.
#   p1db_dbm, p1db_tail_v        low range: P1dB (dBm) and the lowest tail
#                                voltage in the first step at or past it
#   p1db_hi_dbm, p1db_hi_tail_v  the same, high range
#   p1db_gain_db                 p1db_dbm - p1db_hi_dbm, when both were named

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval post_p1db {
    # Largest change of a step's gain between the last 10 ns window and the one
    # before it; looser than post_mix's 0.05 dB because steps near compression
    # settle slower, yet a tenth of the 1 dB being located.
    variable settle_db 0.1
    variable reference -30
    variable step 1
    variable vectors {time ifp ifn vg tail}
}

# Input powers (dBm) of a range's files, ascending: the reference, then the
# steps, each 1 dB above the one before.
proc post_p1db::powers {dir r} {
    variable reference
    variable step
    set ref [file join $dir "p1db_${r}_m[expr {-$reference}].raw"]
    if {![file exists $ref]} {
        error "reference missing: [file tail $ref]"
    }
    set levels {}
    foreach f [glob -nocomplain -directory $dir "p1db_${r}_m*.raw"] {
        if {![regexp {^p1db_[a-z]+_m(\d+)\.raw$} [file tail $f] -> a]} {
            error "unexpected file [file tail $f]"
        }
        set p [expr {-[scan $a %d]}]
        if {$p != $reference} {
            lappend levels $p
        }
    }
    set levels [lsort -integer $levels]
    if {![llength $levels]} {
        error "range $r: no step after the reference"
    }
    if {[lindex $levels 0] <= $reference} {
        error "range $r: a step at [lindex $levels 0] dBm lies at or below the reference"
    }
    for {set i 1} {$i < [llength $levels]} {incr i} {
        set a [lindex $levels [expr {$i - 1}]]
        if {[lindex $levels $i] - $a != $step} {
            error "step missing: p1db_${r}_m[expr {-($a + $step)}].raw"
        }
    }
    return [linsert $levels 0 $reference]
}

# One range: returns {p1db_dbm tail_v gains}.  Settling is judged on the steps
# up to the first one at or past the crossing, the steps that locate it; deeper
# steps settle slower and do not enter the figure.
proc post_p1db::range {dir r} {
    variable settle_db
    variable step
    variable vectors
    set powers [powers $dir $r]
    set gains {}
    set before {}
    set tails {}
    foreach p $powers {
        set d [meas::load $dir "p1db_${r}_m[expr {-$p}].raw"]
        foreach v $vectors {
            raw::vector $d $v
        }
        set t [raw::vector $d time]
        lassign [meas::windows $t $meas::span] t0 t1 s0 s1
        lappend gains [dict get [meas::gain $d $t0 $t1] gain_db]
        lappend before [dict get [meas::gain $d $s0 $s1] gain_db]
        lappend tails [dft::min $t [raw::vector $d tail] $t0 $t1]
    }
    lassign [meas::p1db_cross $powers $gains $step] p1 at
    for {set i 0} {$i <= $at} {incr i} {
        meas::settled "gain at [lindex $powers $i] dBm, range $r" \
            [lindex $gains $i] [lindex $before $i] $settle_db dB
    }
    return [list $p1 [lindex $tails $at] $gains]
}

proc post_p1db::run {dir ranges} {
    if {[llength $ranges] == 0} {
        error "name the ranges to process: lo, hi or both"
    }
    set out {}
    foreach r $ranges {
        if {$r ni {lo hi}} {
            error "unknown range '$r' (lo or hi)"
        }
        if {[info exists p($r)]} {
            error "range '$r' named twice"
        }
        lassign [range $dir $r] p($r) tail($r)
    }
    if {[info exists p(lo)]} {
        lappend out p1db_dbm $p(lo) p1db_tail_v $tail(lo)
    }
    if {[info exists p(hi)]} {
        lappend out p1db_hi_dbm $p(hi) p1db_hi_tail_v $tail(hi)
    }
    if {[info exists p(lo)] && [info exists p(hi)]} {
        lappend out p1db_gain_db [expr {$p(lo) - $p(hi)}]
    }
    return $out
}

if {[meas::is_main [info script]]} {
    meas::main post_p1db {post_p1db::run [meas::rundir] $::argv}
}
