# post_iip3.tcl: two-tone third-order input intercept.
#
# Run after the iip3 bench as  tclsh meas/post_iip3.tcl PIN  with SIGNOFF_DIR
# set, PIN the available power of each RF tone in dBm (e.g. -25).  Reads
# iip3.raw (transient; vectors time, ifp, ifn, vg).  RF tones 1.900 and
# 1.905 GHz, LO 1.8 GHz: IF tones at 100 and 105 MHz, third-order products at
# 95 and 110 MHz, all whole over the 200 ns common period.
#   iip3_dbm   PIN + (Pfund - Pim3) / 2, Pfund the level of the mean of the two
#              IF tones' amplitudes and Pim3 that of the LARGER of the two
#              products: the conservative side when they differ
#   im3_dbc    Pim3 - Pfund

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval post_iip3 {
    # Largest change of the fundamental's level between the last 200 ns
    # window and the one before it, dB.
    variable settle_db 0.05
    # Window: the tones' common period, 200 ns.
    variable span 200e-9
    variable f_fund {100e6 105e6}
    variable f_im3 {95e6 110e6}
    # A product more than this far below the fundamentals is no product at all
    # (a zero bin): it is the DFT's numerical floor, not the circuit, and an
    # intercept from it would mean nothing.
    variable im3_floor_dbc -140.0
}

# Levels over [t0, t1]: {pfund pim3} in dB (re 1 V) of the differential IF.
proc post_iip3::levels {t x t0 t1} {
    variable f_fund
    variable f_im3
    set a [lmap f $f_fund {dict get [dft::bin $t $x $f $t0 $t1] mag}]
    set b [lmap f $f_im3 {dict get [dft::bin $t $x $f $t0 $t1] mag}]
    set fund [expr {0.5 * ([lindex $a 0] + [lindex $a 1])}]
    set im3 [tcl::mathfunc::max {*}$b]
    variable im3_floor_dbc
    set pf [meas::db20 $fund 1.0 "fundamental level"]
    foreach f $f_im3 m $b {
        if {!($m > 0) || 20.0 * log10($m) - $pf < $im3_floor_dbc} {
            error "third-order product at $f Hz is zero (below $im3_floor_dbc dBc)"
        }
    }
    set pi [meas::db20 $im3 1.0 "third-order level"]
    return [list $pf $pi]
}

proc post_iip3::run {dir argv} {
    variable settle_db
    variable span
    if {[llength $argv] != 1 || ![string is double -strict [lindex $argv 0]]} {
        error "give the available power of each tone in dBm as the one argument"
    }
    set pin [lindex $argv 0]
    set d [meas::load $dir iip3.raw]
    foreach v {time ifp ifn vg} {
        raw::vector $d $v
    }
    set t [raw::vector $d time]
    set x [meas::sub [raw::vector $d ifp] [raw::vector $d ifn]]
    lassign [meas::windows $t $span] t0 t1 s0 s1
    lassign [levels $t $x $t0 $t1] pf pi
    lassign [levels $t $x $s0 $s1] pfp
    meas::settled "fundamental level" $pf $pfp $settle_db dB
    return [list iip3_dbm [expr {$pin + ($pf - $pi) / 2.0}] im3_dbc [expr {$pi - $pf}]]
}

if {[meas::is_main [info script]]} {
    meas::main post_iip3 {post_iip3::run [meas::rundir] $::argv}
}
