# post_offset.tcl: differential IF DC offset.
#
# Run after the offset bench as  tclsh meas/post_offset.tcl  with SIGNOFF_DIR
# set.  Reads offset.raw (transient; vectors time, ifp, ifn).
#   vos_mv   mean of ifp - ifn over the last 10 ns (18 LO periods), mV
# With the argument extrapolate, vos_mv is the settled value of the AC
# coupling's decay, from the means of the last three 40 ns windows, where that
# decay is resolved; elsewhere it is the 10 ns mean as above.  The log says
# which was taken.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval post_offset {
    # Largest change of the offset between the last 10 ns window and the one
    # before it: a four-hundredth of the 20 mV limit.
    variable settle_mv 0.05

    # Extrapolation windows: 72 LO periods each, about half the coupling's 84 ns.
    variable window 40e-9
    # The LO ripple leaves under 0.01 uV in a 40 ns mean on the 20 ps grid, and the
    # smallest steps' means scatter by about 0.05 uV on the schematic.
    variable residue_mv 1e-4
    # The decay counts as resolved when its second difference is this many
    # residues, so the residue moves the correction by a fifth of itself at most.
    variable resolved 40
    # A correction past this many last steps (ratio above 0.8) is no settling.
    variable most_steps 4
}

# Mean of x over [t0, t1], mV; the window must cover whole LO periods so that
# the LO ripple averages out.
proc post_offset::mean {t x t0 t1} {
    set n [expr {($t1 - $t0) * $meas::f_lo}]
    if {abs($n - round($n)) > 1e-6 * round($n)} {
        error "window of [expr {$t1 - $t0}] s is $n LO periods, not a whole number"
    }
    return [expr {1e3 * [dft::mean $t $x $t0 $t1]}]
}

# The last 10 ns, checked against the 10 ns before it.
proc post_offset::two_window {t x} {
    variable settle_mv
    lassign [meas::windows $t $meas::span] t0 t1 s0 s1
    set v [mean $t $x $t0 $t1]
    set vp [mean $t $x $s0 $s1]
    meas::settled vos_mv $v $vp $settle_mv mV
    return $v
}

# Settled value of one exponential from three equal windows' means:
# m2 + d2 r / (1 - r), with d1 = m1 - m0, d2 = m2 - m1 and r = d2 / d1.
# Returns {value note}, value empty where the decay is not resolved.
proc post_offset::settle {m0 m1 m2} {
    variable residue_mv
    variable resolved
    variable most_steps
    foreach m [list $m0 $m1 $m2] {
        meas::finite $m "window mean"
    }
    set d1 [expr {$m1 - $m0}]
    set d2 [expr {$m2 - $m1}]
    set second [expr {abs($d2 - $d1)}]
    set floor [expr {$resolved * $residue_mv}]
    if {$second < $floor} {
        return [list {} [format "second difference %.3g mV is below %.3g mV" $second $floor]]
    }
    if {$d1 == 0} {
        return [list {} "the first step is zero"]
    }
    set r [expr {$d2 / $d1}]
    if {!($r > 0 && $r < 1)} {
        return [list {} [format "ratio %.4g of the steps lies outside 0 to 1" $r]]
    }
    set correction [expr {$d2 * $r / (1 - $r)}]
    if {abs($correction) > $most_steps * abs($d2)} {
        error [format "extrapolated correction %.4g mV is more than %d times the last step %.4g mV (ratio %.4g): no settling exponential" \
            $correction $most_steps $d2 $r]
    }
    return [list [expr {$m2 + $correction}] \
        [format "ratio %.4g, correction %.4g mV" $r $correction]]
}

proc post_offset::extrapolated {dir t x} {
    variable window
    set t2 [lindex $t end]
    set means {}
    foreach k {3 2 1} {
        set a [expr {$t2 - $k * $window}]
        lappend means [mean $t $x $a [expr {$a + $window}]]
    }
    lassign [settle {*}$means] v note
    set where "offset ([file tail $dir])"
    set shown [join [lmap m $means {format %.6g $m}] " "]
    if {$v ne ""} {
        puts "$where: extrapolated from the last three [expr {round($window * 1e9)}] ns windows ($shown mV): $note"
        return $v
    }
    puts "$where: two-window check, not extrapolated ($shown mV): $note"
    return [two_window $t $x]
}

proc post_offset::run {dir {argv {}}} {
    if {[llength $argv] > 1 || ([llength $argv] == 1 && [lindex $argv 0] ne "extrapolate")} {
        error "unknown argument '$argv': give none or extrapolate"
    }
    set d [meas::load $dir offset.raw]
    set t [raw::vector $d time]
    set x [meas::sub [raw::vector $d ifp] [raw::vector $d ifn]]
    if {[llength $argv]} {
        return [list vos_mv [extrapolated $dir $t $x]]
    }
    return [list vos_mv [two_window $t $x]]
}

if {[meas::is_main [info script]]} {
    meas::main post_offset {post_offset::run [meas::rundir] $::argv}
}
