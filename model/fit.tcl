# fit.tcl: the model bench's fits; each fault is a Tcl error with a one-line message

namespace eval fit {}

# Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames:
# a dict of name -> list, the first column under "scale".
proc fit::columns {path} {
    if {![file exists $path]} {
        error "$path: missing"
    }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    set names [lassign [lindex $lines 0] scale]
    if {[llength $lines] < 2 || $scale eq ""} {
        error "$path: no data"
    }
    set keys [linsert $names 0 scale]
    set cols [lrepeat [llength $keys] {}]
    set n 0
    foreach line [lrange $lines 1 end] {
        incr n
        if {[llength $line] != [llength $keys]} {
            error "$path: line [expr {$n + 1}] has [llength $line] values, not [llength $keys]"
        }
        set i 0
        foreach x $line {
            if {![string is double -strict $x] || [string match -nocase *nan* $x] || [string match -nocase *inf* $x]} {
                error "$path: line [expr {$n + 1}]: '$x' is not a finite number"
            }
            lset cols $i [concat [lindex $cols $i] [list $x]]
            incr i
        }
    }
    set d [dict create]
    foreach k $keys c $cols {
        dict set d $k $c
    }
    return $d
}

# Linear interpolation of ys at x over ascending xs; x must lie within them.
proc fit::interp {xs ys x} {
    set n [llength $xs]
    if {$n < 2 || $x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "interpolation at $x outside \[[lindex $xs 0], [lindex $xs end]\]"
    }
    for {set i 1} {$i < $n} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            if {$x1 == $x0} {return $y1}
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# Magnitude of a complex value given as re im.
proc fit::mag {re im} {
    return [expr {hypot($re, $im)}]
}

# Complex a / b, each as {re im}.
proc fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {!($d > 0)} {
        error "complex division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Sum of squared residuals of s against tanh(v / vl).
proc fit::TanhCost {vs ss vl} {
    set e 0.0
    foreach v $vs s $ss {
        set r [expr {$s - tanh($v / $vl)}]
        set e [expr {$e + $r * $r}]
    }
    return $e
}

# VL of s = tanh(v / VL), least squares by golden section on log VL over
# [lo, hi].  Returns {vl rms}.  A minimum on the bracket's edge, or an rms
# residual above tol, is a fit that did not converge.
proc fit::tanh_vl {vs ss {lo 0.001} {hi 2.0} {tol 0.05}} {
    if {[llength $vs] < 5 || [llength $vs] != [llength $ss]} {
        error "tanh fit: [llength $vs] voltages and [llength $ss] values"
    }
    set a [expr {log($lo)}]
    set b [expr {log($hi)}]
    set phi [expr {(sqrt(5.0) - 1) / 2}]
    set c [expr {$b - $phi * ($b - $a)}]
    set d [expr {$a + $phi * ($b - $a)}]
    set fc [TanhCost $vs $ss [expr {exp($c)}]]
    set fd [TanhCost $vs $ss [expr {exp($d)}]]
    for {set i 0} {$i < 200 && $b - $a > 1e-9} {incr i} {
        if {$fc < $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $phi * ($b - $a)}]
            set fc [TanhCost $vs $ss [expr {exp($c)}]]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $phi * ($b - $a)}]
            set fd [TanhCost $vs $ss [expr {exp($d)}]]
        }
    }
    set vl [expr {exp(($a + $b) / 2)}]
    if {$vl < 1.01 * $lo || $vl > 0.99 * $hi} {
        error "tanh fit did not converge: VL $vl V at the edge of \[$lo, $hi\] V"
    }
    set rms [expr {sqrt([TanhCost $vs $ss $vl] / [llength $vs])}]
    if {$rms > $tol} {
        error "tanh fit did not converge: rms residual $rms above $tol"
    }
    return [list $vl $rms]
}

# Load admittance Y = G + j w C, least squares over fmin..fmax from
# samples of Y (f, re, im).  Returns {g c rms}, rms the relative rms error
# of the fitted |Y|.
proc fit::load {fs yre yim fmin fmax} {
    set n 0
    set sg 0.0
    set swc 0.0
    set sww 0.0
    foreach f $fs gr $yre gi $yim {
        if {$f < $fmin || $f > $fmax} continue
        set w [expr {2 * acos(-1) * $f}]
        set sg [expr {$sg + $gr}]
        set swc [expr {$swc + $w * $gi}]
        set sww [expr {$sww + $w * $w}]
        incr n
    }
    if {$n < 3} {
        error "load fit: $n points in \[$fmin, $fmax\] Hz"
    }
    set g [expr {$sg / $n}]
    set c [expr {$swc / $sww}]
    if {!($g > 0) || !($c > 0)} {
        error "load fit: G $g S and C $c F must both be positive"
    }
    set e 0.0
    foreach f $fs gr $yre gi $yim {
        if {$f < $fmin || $f > $fmax} continue
        set w [expr {2 * acos(-1) * $f}]
        set r [expr {hypot($g - $gr, $w * $c - $gi) / hypot($gr, $gi)}]
        set e [expr {$e + $r * $r}]
    }
    return [list $g $c [expr {sqrt($e / $n)}]]
}

# Cubic compression from gain ratios r = G(A) / G(small) at gate amplitudes A:
# r = 1 - (3/4) (g3 / gm) A^2, so 1 - r = alpha A^2 with alpha = (3/4) g3 / gm.
# Least squares through the origin over every level but the first (the
# reference) that compresses less than hi (as 1 - r); a slight expansion at a
# level stays in, weighted by A^4 like the rest.  Returns alpha (1/V^2), which
# is zero or negative where no level compresses beyond the reading's noise;
# fewer than two such levels is an error.
proc fit::cubic {amps ratios {hi 0.3}} {
    set n 0
    set sxy 0.0
    set sxx 0.0
    foreach a [lrange $amps 1 end] r [lrange $ratios 1 end] {
        set y [expr {1 - $r}]
        if {$y > $hi} continue
        set x [expr {$a * $a}]
        set sxy [expr {$sxy + $x * $y}]
        set sxx [expr {$sxx + $x * $x}]
        incr n
    }
    if {$n < 2} {
        error "cubic fit: $n levels compress less than [expr {100 * $hi}] %"
    }
    return [expr {$sxy / $sxx}]
}

# First frequency, going up, at which ys rises through level; log-linear
# interpolation in f.  None is an error.
proc fit::rising {fs ys level} {
    set n [llength $fs]
    for {set i 1} {$i < $n} {incr i} {
        set y0 [lindex $ys [expr {$i - 1}]]
        set y1 [lindex $ys $i]
        if {$y0 < $level && $y1 >= $level} {
            set l0 [expr {log([lindex $fs [expr {$i - 1}]])}]
            set l1 [expr {log([lindex $fs $i])}]
            return [expr {exp($l0 + ($l1 - $l0) * ($level - $y0) / ($y1 - $y0))}]
        }
    }
    error "no rise through $level between [lindex $fs 0] and [lindex $fs end] Hz"
}
