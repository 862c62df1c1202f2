# post_mix.tcl: conversion gain in both ranges, power and operating point.
#
# Run after the mix bench as  tclsh meas/post_mix.tcl  with SIGNOFF_DIR set.
# Reads mix_hi.raw and mix_lo.raw (transient) with vectors time, ifp, ifn, vg,
# vdd, idd (supply current, positive into the chip), tail, outp, outn, i1,
# iref; every one must be present.  Figures over the last 10 ns:
#   gain_hi_db, gain_lo_db  20 log10 |IF (ifp - ifn) at 100 MHz| / |vg at 1.9 GHz|
#   step_db                 gain_hi_db - gain_lo_db
#   power_mw, power_lo_mw   mean of vdd * idd, high and low range
#   iref_ua, i1_ua          mean reference and M1 drain currents, high range
#   i1_ratio                mean i1 / mean iref, high range
#   i1_lo_share             mean i1 in the low range over mean i1 in the high range
#   tail_min_v              lowest tail voltage, high range
#   out_cm_v, out_cm_lo_v   mean of (outp + outn) / 2, high and low range
#   ifp_cm_v                mean of (ifp + ifn) / 2, high range

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval post_mix {
    # Largest change of either range's gain between the last 10 ns window and
    # the one before it: well below the 1.5 dB half-width of the step's limits.
    variable settle_db 0.05
    variable vectors {time ifp ifn vg vdd idd tail outp outn i1 iref}
}

proc post_mix::run {dir} {
    variable settle_db
    variable vectors
    set out {}
    foreach r {hi lo} {
        set d($r) [meas::load $dir mix_$r.raw]
        foreach v $vectors {
            raw::vector $d($r) $v
        }
        set g($r) [dict get [meas::settled_gain $d($r) "gain_${r}_db" $settle_db] gain_db]
    }
    lappend out gain_hi_db $g(hi) gain_lo_db $g(lo) step_db [expr {$g(hi) - $g(lo)}]

    foreach r {hi lo} suffix {"" _lo} {
        set tr [raw::vector $d($r) time]
        lassign [meas::windows $tr $meas::span] r0 r1
        set p [dft::mean $tr [meas::mul [raw::vector $d($r) vdd] [raw::vector $d($r) idd]] $r0 $r1]
        if {!($p > 0)} {
            error "supply power $p W ($r range) is not positive (idd must be positive into the chip)"
        }
        lappend out power${suffix}_mw [expr {$p * 1e3}]
    }
    set hi $d(hi)
    set t [raw::vector $hi time]
    lassign [meas::windows $t $meas::span] t0 t1
    set iref [dft::mean $t [raw::vector $hi iref] $t0 $t1]
    set i1 [dft::mean $t [raw::vector $hi i1] $t0 $t1]
    lappend out iref_ua [expr {$iref * 1e6}] i1_ua [expr {$i1 * 1e6}]
    lappend out i1_ratio [meas::div $i1 $iref "i1_ratio (mean i1 / mean iref)"]
    lappend out tail_min_v [dft::min $t [raw::vector $hi tail] $t0 $t1]
    lappend out out_cm_v [dft::mean $t [meas::avg [raw::vector $hi outp] [raw::vector $hi outn]] $t0 $t1]

    set tl [raw::vector $d(lo) time]
    lassign [meas::windows $tl $meas::span] l0 l1
    lappend out out_cm_lo_v [dft::mean $tl [meas::avg [raw::vector $d(lo) outp] [raw::vector $d(lo) outn]] $l0 $l1]
    set i1_lo [dft::mean $tl [raw::vector $d(lo) i1] $l0 $l1]
    lappend out i1_lo_share [meas::div $i1_lo $i1 "i1_lo_share (mean i1, low range / high range)"]
    lappend out ifp_cm_v [dft::mean $t [meas::avg [raw::vector $hi ifp] [raw::vector $hi ifn]] $t0 $t1]
    return $out
}

if {[meas::is_main [info script]]} {
    meas::main post_mix {post_mix::run [meas::rundir]}
}
