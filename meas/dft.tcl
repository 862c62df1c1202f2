# dft.tcl: single-bin Fourier coefficient, mean, minimum and maximum of a
# sampled waveform over a window [t0, t1] of a non-uniform time grid.
#
# The window is cut from the samples with x linearly interpolated at t0 and t1
# when they fall between samples; integrals use the trapezoid rule.
#
#   dft::bin t x f t0 t1  -> dict mag, phase, re, im of
#                            c = (2/T) * integral x(t) exp(-j 2 pi f t) dt,
#                            T = t1 - t0, so that A cos(2 pi f t + p) gives
#                            mag A and phase p (A sin gives phase -pi/2);
#                            f = 0 gives the mean (c = (1/T) integral x dt)
#   dft::mean t x t0 t1   -> trapezoid mean
#   dft::min  t x t0 t1   -> smallest value in the window
#   dft::max  t x t0 t1   -> largest value in the window
#   dft::window t x t0 t1 -> {tw xw}, the cut samples

namespace eval dft {
    variable pi [expr {acos(-1.0)}]
    # Whole-period test: |(t1 - t0) f - n| must stay below this times n.
    variable period_tol 1e-6
}

# Cut [t0, t1] out of the samples; return {tw xw}.
proc dft::window {t x t0 t1} {
    set n [llength $t]
    if {$n != [llength $x]} {
        error "time axis has $n samples, the signal [llength $x]"
    }
    if {$n < 2} {
        error "short time axis: $n samples"
    }
    if {!($t0 < $t1)} {
        error "empty window: t0 = $t0 is not below t1 = $t1"
    }
    set ta [lindex $t 0]
    set tb [lindex $t end]
    # Window ends may sit on the first or last sample up to rounding.
    set eps [expr {1e-9 * ($tb - $ta)}]
    if {$t0 < $ta - $eps || $t1 > $tb + $eps} {
        error "short time axis: window \[$t0, $t1\] s is not inside the data \[$ta, $tb\] s"
    }
    if {$t0 < $ta} {set t0 $ta}
    if {$t1 > $tb} {set t1 $tb}
    set i0 [Locate $t $t0]
    set i1 [Locate $t $t1]
    # i0: last index with t <= t0; i1 likewise for t1.
    set tw [list $t0]
    set xw [list [Interp $t $x $i0 $t0]]
    for {set i [expr {$i0 + 1}]} {$i <= $i1} {incr i} {
        set ti [lindex $t $i]
        if {$ti < [lindex $tw end]} {
            error "time axis is not monotonic near t = $ti s"
        }
        if {$ti >= $t1} break
        lappend tw $ti
        lappend xw [lindex $x $i]
    }
    lappend tw $t1
    lappend xw [Interp $t $x $i1 $t1]
    return [list $tw $xw]
}

# Last index i with t(i) <= tq (binary search; t ascending).
proc dft::Locate {t tq} {
    set lo 0
    set hi [expr {[llength $t] - 1}]
    if {[lindex $t $hi] <= $tq} {
        return $hi
    }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $tq} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return $lo
}

proc dft::Interp {t x i tq} {
    set ta [lindex $t $i]
    set xa [lindex $x $i]
    if {$tq == $ta || $i + 1 >= [llength $t]} {
        return $xa
    }
    set tb [lindex $t [expr {$i + 1}]]
    set xb [lindex $x [expr {$i + 1}]]
    if {$tb == $ta} {
        return $xb
    }
    return [expr {$xa + ($xb - $xa) * ($tq - $ta) / ($tb - $ta)}]
}

proc dft::bin {t x f t0 t1} {
    variable pi
    variable period_tol
    if {![string is double -strict $f] || $f < 0} {
        error "frequency '$f' is not a number at or above zero"
    }
    if {$f > 0} {
        set periods [expr {($t1 - $t0) * $f}]
        set whole [expr {round($periods)}]
        if {$whole < 1 || abs($periods - $whole) > $period_tol * $whole} {
            error "window of [expr {$t1 - $t0}] s holds $periods periods of $f Hz, not a whole number"
        }
    }
    lassign [window $t $x $t0 $t1] tw xw
    set w [expr {2.0 * $pi * $f}]
    set re 0.0
    set im 0.0
    set tp [lindex $tw 0]
    set xp [lindex $xw 0]
    set cp [expr {$xp * cos($w * $tp)}]
    set sp [expr {-$xp * sin($w * $tp)}]
    foreach tc [lrange $tw 1 end] xc [lrange $xw 1 end] {
        set cc [expr {$xc * cos($w * $tc)}]
        set sc [expr {-$xc * sin($w * $tc)}]
        set h [expr {0.5 * ($tc - $tp)}]
        set re [expr {$re + $h * ($cp + $cc)}]
        set im [expr {$im + $h * ($sp + $sc)}]
        set tp $tc
        set cp $cc
        set sp $sc
    }
    set scale [expr {($f > 0 ? 2.0 : 1.0) / ($t1 - $t0)}]
    set re [expr {$re * $scale}]
    set im [expr {$im * $scale}]
    return [dict create mag [expr {hypot($re, $im)}] phase [expr {atan2($im, $re)}] \
        re $re im $im]
}

proc dft::mean {t x t0 t1} {
    lassign [window $t $x $t0 $t1] tw xw
    set s 0.0
    set tp [lindex $tw 0]
    set xp [lindex $xw 0]
    foreach tc [lrange $tw 1 end] xc [lrange $xw 1 end] {
        set s [expr {$s + 0.5 * ($tc - $tp) * ($xp + $xc)}]
        set tp $tc
        set xp $xc
    }
    return [expr {$s / ($t1 - $t0)}]
}

proc dft::min {t x t0 t1} {
    lassign [window $t $x $t0 $t1] tw xw
    return [tcl::mathfunc::min {*}$xw]
}

proc dft::max {t x t0 t1} {
    lassign [window $t $x $t0 $t1] tw xw
    return [tcl::mathfunc::max {*}$xw]
}

package provide madder::dft 1.0
