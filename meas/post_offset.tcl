# post_offset.tcl: differential IF DC offset.
#
# Run after the offset bench as  tclsh meas/post_offset.tcl  with SIGNOFF_DIR
# set.  Reads offset.raw (transient; vectors time, ifp, ifn).
#   vos_mv   mean of ifp - ifn over the last 10 ns (18 LO periods), mV

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval post_offset {
    # Largest change of the offset between the last 10 ns window and the one
    # before it: a four-hundredth of the 20 mV limit.
    variable settle_mv 0.05
}

proc post_offset::run {dir} {
    variable settle_mv
    set d [meas::load $dir offset.raw]
    set t [raw::vector $d time]
    set x [meas::sub [raw::vector $d ifp] [raw::vector $d ifn]]
    lassign [meas::windows $t $meas::span] t0 t1 s0 s1
    # The mean must cover whole LO periods so that LO ripple averages out.
    set n [expr {($t1 - $t0) * $meas::f_lo}]
    if {abs($n - round($n)) > 1e-6 * round($n)} {
        error "window of [expr {$t1 - $t0}] s is $n LO periods, not a whole number"
    }
    set v [expr {1e3 * [dft::mean $t $x $t0 $t1]}]
    set vp [expr {1e3 * [dft::mean $t $x $s0 $s1]}]
    meas::settled vos_mv $v $vp $settle_mv mV
    return [list vos_mv $v]
}

if {[meas::is_main [info script]]} {
    meas::main post_offset {post_offset::run [meas::rundir]}
}
