# common.tcl: helpers shared by the post scripts (meas/post_*.tcl).
#
# A post script reads the raw files its deck wrote into $SIGNOFF_DIR, prints
# its figures as "name = number" lines on stdout and exits non-zero with a
# one-line message on stderr at the first fault.

set meas_dir [file dirname [file normalize [info script]]]
source [file join $meas_dir raw.tcl]
source [file join $meas_dir dft.tcl]

namespace eval meas {
    # Tones of the mixer: RF, LO and IF; their common period is 10 ns.
    variable f_rf 1.9e9
    variable f_lo 1.8e9
    variable f_if 100e6
    # Measurement window at the end of a transient, and the settling window
    # is the one just before it: one common period each.
    variable span 10e-9
}

# Folder of the run, from SIGNOFF_DIR.
proc meas::rundir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set d $::env(SIGNOFF_DIR)
    if {![file isdirectory $d]} {
        error "SIGNOFF_DIR '$d' is not a folder"
    }
    return $d
}

# A figure must be a finite number.
proc meas::finite {x what} {
    if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} {
        error "$what is not a finite number ($x)"
    }
    return $x
}

# a / b, failing on a zero or non-finite denominator.
proc meas::div {a b what} {
    finite $a "numerator of $what"
    finite $b "denominator of $what"
    if {$b == 0} {
        error "zero denominator in $what"
    }
    return [finite [expr {double($a) / $b}] $what]
}

# 20 log10 of a ratio of magnitudes; both must be positive.
proc meas::db20 {num den what} {
    finite $num "numerator of $what"
    finite $den "denominator of $what"
    if {$den <= 0} {
        error "zero denominator in $what"
    }
    if {$num <= 0} {
        error "zero numerator in $what (no tone found)"
    }
    return [expr {20.0 * log10(double($num) / $den)}]
}

# Element-wise a - b, a + b, a * b and (a + b) / 2 of two equal-length lists.
proc meas::sub {a b} {lmap x $a y $b {expr {$x - $y}}}
proc meas::add {a b} {lmap x $a y $b {expr {$x + $y}}}
proc meas::mul {a b} {lmap x $a y $b {expr {$x * $y}}}
proc meas::avg {a b} {lmap x $a y $b {expr {0.5 * ($x + $y)}}}

# Last window and the one before it: {t0 t1 s0 s1}, where [t0, t1] ends at the
# last sample and [s0, s1] = [t0 - span, t0].
proc meas::windows {t span} {
    set t1 [lindex $t end]
    set t0 [expr {$t1 - $span}]
    return [list $t0 $t1 [expr {$t0 - $span}] $t0]
}

# Settling check: the figure over the last window (a) and over the window
# before it (b) must agree within tol.
proc meas::settled {name a b tol unit} {
    finite $a "$name over the last window"
    finite $b "$name over the window before it"
    set d [expr {abs($a - $b)}]
    if {$d > $tol} {
        error [format "not settled: %s is %.6g %s over the last window and %.6g %s over the one before (difference %.3g %s, tolerance %g %s)" \
            $name $a $unit $b $unit $d $unit $tol $unit]
    }
    return $d
}

# Conversion gain from a transient plot over [t0, t1]: the differential IF
# (ifp - ifn) at f_if over the gate voltage vg at f_rf.  Returns a dict with
# gain_db, the two complex coefficients (if, rf) as dft::bin dicts.
proc meas::gain {data t0 t1 {f_in ""} {f_out ""}} {
    variable f_rf
    variable f_if
    if {$f_in eq ""} {set f_in $f_rf}
    if {$f_out eq ""} {set f_out $f_if}
    set t [raw::vector $data time]
    set d [sub [raw::vector $data ifp] [raw::vector $data ifn]]
    set vg [raw::vector $data vg]
    set cif [dft::bin $t $d $f_out $t0 $t1]
    set crf [dft::bin $t $vg $f_in $t0 $t1]
    set g [db20 [dict get $cif mag] [dict get $crf mag] "gain (IF at $f_out Hz over gate at $f_in Hz)"]
    return [dict create gain_db $g if $cif rf $crf]
}

# Gain of a transient plot over the last window, checked for settling against
# the window before it.  Returns the dict of meas::gain for the last window.
proc meas::settled_gain {data name tol_db} {
    variable span
    set t [raw::vector $data time]
    lassign [windows $t $span] t0 t1 s0 s1
    set last [gain $data $t0 $t1]
    set prev [gain $data $s0 $s1]
    settled $name [dict get $last gain_db] [dict get $prev gain_db] $tol_db dB
    return $last
}

# Read a raw file of the run's folder.
proc meas::load {dir name {plotname ""}} {
    return [raw::read [file join $dir $name] $plotname]
}

# Figures a post script or command printed to a log, as a dict name -> value;
# each must be a finite number.
proc meas::figures {path} {
    if {![file exists $path]} {
        error "$path: missing"
    }
    set f [open $path r]
    set d [dict create]
    foreach line [split [read $f] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set d $name [finite $value "$path: $name"]
        }
    }
    close $f
    return $d
}

# P1dB from a table of input powers (ascending, dBm) and gains (dB): the first
# crossing of g0 - 1 dB going up in power, g0 the gain at the first power (the
# reference), interpolated linearly between the last step at or above g0 - 1 dB
# and the first step below it.  A gain that first rises (expansion) and then
# falls still gives its first downward crossing.  Returns {p1db index}, index
# being the first step at or past the crossing.  No crossing is an error, and
# so is a crossing that is not bracketed by steps of at most step dB: one
# between the reference and the first step after it, or one in a wider gap.
proc meas::p1db_cross {powers gains {step 1.0}} {
    set n [llength $powers]
    if {$n != [llength $gains]} {
        error "P1dB: [llength $powers] powers but [llength $gains] gains"
    }
    if {$n < 2} {
        error "P1dB: fewer than two steps"
    }
    for {set i 1} {$i < $n} {incr i} {
        if {!([lindex $powers $i] > [lindex $powers [expr {$i - 1}]])} {
            error "P1dB: input powers are not ascending at step $i"
        }
    }
    set thr [expr {[lindex $gains 0] - 1.0}]
    for {set i 1} {$i < $n} {incr i} {
        set g [lindex $gains $i]
        if {$g < $thr} {
            set pa [lindex $powers [expr {$i - 1}]]
            set ga [lindex $gains [expr {$i - 1}]]
            set pb [lindex $powers $i]
            if {$i == 1} {
                error [format "P1dB: the gain at the first step (%g dBm) is already %.3f dB below the reference at %g dBm: the crossing lies before the first step" \
                    $pb [expr {[lindex $gains 0] - $g}] [lindex $powers 0]]
            }
            if {$pb - $pa > $step * (1 + 1e-9)} {
                error [format "P1dB: the crossing lies between %g and %g dBm, a gap wider than the %g dB step" $pa $pb $step]
            }
            set p [expr {$pa + ($thr - $ga) * ($pb - $pa) / ($g - $ga)}]
            set at [expr {$ga == $thr ? $i - 1 : $i}]
            return [list $p $at]
        }
    }
    error [format "P1dB: no compression by 1 dB up to %g dBm (gain %.3f dB there, reference %.3f dB)" \
        [lindex $powers end] [lindex $gains end] [lindex $gains 0]]
}

# Noise figure (dB) of a mixer whose output noise density was taken with the
# LO frozen at several phases: mean of the squared densities (power average,
# not the square of the mean density) over the source's 4 k T0 Rs referred to
# the output by the conversion gain gc (linear, voltage).
proc meas::nf_frozen {onoise gc rs} {
    set k 1.380649e-23
    set t0 290.0
    if {[llength $onoise] == 0} {
        error "noise: no phases"
    }
    set s 0.0
    foreach v $onoise {
        finite $v "output noise density"
        set s [expr {$s + $v * $v}]
    }
    set ms [expr {$s / [llength $onoise]}]
    set ref [expr {$gc * $gc * 4.0 * $k * $t0 * $rs}]
    set ratio [div $ms $ref "noise factor"]
    if {$ratio <= 0} {
        error "noise: zero output noise"
    }
    return [expr {10.0 * log10($ratio)}]
}

# Print one figure.
proc meas::figure {name value} {
    finite $value $name
    puts [format "%s = %.6g" $name $value]
}

# Run a post's main procedure: print its figures, or a one-line message on
# stderr and exit 1.  figures is a list of name value pairs.
proc meas::main {tag script} {
    if {[catch {uplevel 1 $script} figures]} {
        set msg [lindex [split $figures "\n"] 0]
        puts stderr "$tag: $msg"
        exit 1
    }
    foreach {name value} $figures {
        if {[catch {figure $name $value} err]} {
            puts stderr "$tag: $err"
            exit 1
        }
    }
    exit 0
}

# True when the file calling this is the script tclsh was started with (and
# not sourced by a test).
proc meas::is_main {script} {
    return [expr {[info exists ::argv0] &&
        [file normalize $::argv0] eq [file normalize $script]}]
}
