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

# A gain magnitude ms against fs falling as one pole: 1 / m^2 = a + b f^2, least
# squares over fmin..fmax.  Returns {a0 fp rms}: the gain below the pole
# 1 / sqrt(a), the pole sqrt(a / b), and the relative rms error of the fitted m.
# Fewer than three points, or no pole below 100 fmax (no fall), is an error.
proc fit::pole {fs ms fmin fmax} {
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach f $fs m $ms {
        if {$f < $fmin || $f > $fmax} continue
        set x [expr {$f * $f}]
        set y [expr {1.0 / ($m * $m)}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
        incr n
    }
    if {$n < 3} {
        error "pole fit: $n points in \[$fmin, $fmax\] Hz"
    }
    set b [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set a [expr {($sy - $b * $sx) / $n}]
    if {!($a > 0) || !($b > 0) || sqrt($a / $b) > 100 * $fmax} {
        error "pole fit: a $a and b $b give no pole below [expr {100 * $fmax}] Hz"
    }
    set e 0.0
    foreach f $fs m $ms {
        if {$f < $fmin || $f > $fmax} continue
        set r [expr {1.0 / sqrt($a + $b * $f * $f) / $m - 1}]
        set e [expr {$e + $r * $r}]
    }
    return [list [expr {1.0 / sqrt($a)}] [expr {sqrt($a / $b)}] [expr {sqrt($e / $n)}]]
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

# Triode edge of a switch from a DC sweep of its drain: the tail's voltage ts
# against the drain's vs (any order).  The tail's slope against the drain, by
# central differences on a step (V) grid, rises from near zero in saturation
# towards one in triode.  Returns {half quarter}, the drain voltages at which,
# going down, the slope first reaches 0.5 and 0.25.  Fewer than ten points, a
# slope already at 0.25 at the top of the sweep, or no rise to 0.5 is an error.
proc fit::edge {vs ts {step 0.01}} {
    if {[llength $vs] < 10 || [llength $vs] != [llength $ts]} {
        error "edge: [llength $vs] drain and [llength $ts] tail voltages"
    }
    set pts [lsort -real -index 0 [lmap v $vs t $ts {list $v $t}]]
    set xs [lmap p $pts {lindex $p 0}]
    set ys [lmap p $pts {lindex $p 1}]
    set grid {}
    for {set v [expr {[lindex $xs 0] + $step}]} {$v <= [lindex $xs end] - $step} {set v [expr {$v + $step}]} {
        lappend grid $v
    }
    set slopes [lmap v $grid {
        expr {([interp $xs $ys [expr {$v + $step}]] - [interp $xs $ys [expr {$v - $step}]]) / (2 * $step)}
    }]
    if {[llength $grid] < 3} {
        error "edge: the sweep spans less than [expr {3 * $step}] V"
    }
    if {[lindex $slopes end] >= 0.25} {
        error "edge: the tail's slope is already [format %.3f [lindex $slopes end]] at the top of the sweep"
    }
    set out {}
    foreach level {0.5 0.25} {
        set found ""
        for {set i [expr {[llength $grid] - 1}]} {$i > 0} {incr i -1} {
            set s1 [lindex $slopes $i]
            set s0 [lindex $slopes [expr {$i - 1}]]
            if {$s0 >= $level} {
                set v1 [lindex $grid $i]
                set v0 [lindex $grid [expr {$i - 1}]]
                set found [expr {$v0 + ($v1 - $v0) * ($level - $s0) / ($s1 - $s0)}]
                break
            }
        }
        if {$found eq ""} {
            error "edge: the tail's slope does not rise through $level below [format %.3f [lindex $grid end]] V"
        }
        lappend out $found
    }
    return $out
}

# Roots of independent increasing functions f_i(x) over x >= 0, solved side
# by side: cmd takes a list of x (one a function) and returns the list of
# f_i(x_i).  A function already at or above zero at x = 0 keeps x = 0.  The
# others start at their guess, grow by grow until f_i turns positive, then
# close the bracket by regula falsi (Illinois), to |f_i| <= tol.  Returns the
# list of x.  A bracket not found within maxit calls or below xmax, a
# non-finite value or a list of the wrong length is an error.
proc fit::roots {cmd guesses {tol 0.005} {maxit 30} {xmax Inf} {grow 4.0}} {
    set n [llength $guesses]
    set calls 0
    set f0 [Call $cmd [lrepeat $n 0.0] $n]
    set x {}
    set state {}
    foreach g $guesses y $f0 {
        if {$y >= 0} {
            lappend x 0.0
            lappend state done
        } else {
            if {!($g > 0)} {
                error "roots: guess $g must be positive"
            }
            lappend x [expr {double($g)}]
            # lo, f(lo), hi, f(hi), the side kept last (-1 lo, 1 hi, 0 none)
            lappend state [list 0.0 $y {} {} 0]
        }
    }
    while {[lsearch -exact -not $state done] >= 0} {
        if {[incr calls] > $maxit} {
            error "roots: no root within $maxit steps (x $x)"
        }
        set f [Call $cmd $x $n]
        for {set i 0} {$i < $n} {incr i} {
            set s [lindex $state $i]
            if {$s eq "done"} continue
            set xi [lindex $x $i]
            set yi [lindex $f $i]
            if {abs($yi) <= $tol} {
                lset state $i done
                continue
            }
            lassign $s lo flo hi fhi side
            if {$yi < 0} {
                set lo $xi
                set flo $yi
                if {$side == -1 && $hi ne ""} {set fhi [expr {$fhi / 2}]}
                set side -1
            } else {
                set hi $xi
                set fhi $yi
                if {$side == 1} {set flo [expr {$flo / 2}]}
                set side 1
            }
            if {$hi eq ""} {
                set xn [expr {$grow * $xi}]
                if {$xn > $xmax} {
                    error "roots: no root below $xmax (x $x, f $f)"
                }
            } else {
                set xn [expr {$lo - $flo * ($hi - $lo) / ($fhi - $flo)}]
            }
            lset x $i $xn
            lset state $i [list $lo $flo $hi $fhi $side]
        }
    }
    return $x
}

proc fit::Call {cmd x n} {
    set y [{*}$cmd $x]
    if {[llength $y] != $n} {
        error "roots: [llength $y] values for $n unknowns"
    }
    foreach v $y {
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
            error "roots: '$v' is not a finite number"
        }
    }
    return $y
}

# Of two signed errors, the one farther from zero (the first on a tie).
proc fit::worst {a b} {
    foreach v [list $a $b] {
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
            error "worst: '$v' is not a finite number"
        }
    }
    return [expr {abs($b) > abs($a) ? $b : $a}]
}
