# helpers.tcl: shared set-up of the test files: paths, the code under test, the
# raw-file generator and builders of synthetic bench outputs.

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$::argv
# knownMiss is off unless -constraints knownMiss is given (tests/all.tcl does).

set ::tdir [file dirname [file normalize [info script]]]
set ::root [file dirname $::tdir]
set ::cases [file join $::tdir cases]
set ::outroot [file join $::cases out]
source [file join $::root meas common.tcl]
source [file join $::cases gen_raw.tcl]

# Output folder of one test file, emptied first.
proc outdir {name} {
    set d [file join $::outroot $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# Run a post script as the sign-off tool does; returns {rc stdout stderr}.
proc run_post {script dir args} {
    set env_old [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $dir
    set errf [file join $::outroot stderr.txt]
    set rc [catch {exec [info nameofexecutable] [file join $::root meas $script] {*}$args 2>$errf} so]
    unset ::env(SIGNOFF_DIR)
    if {[llength $env_old]} {array set ::env $env_old}
    set fh [open $errf r]; set se [read $fh]; close $fh
    if {$rc} {
        # exec puts "child process exited abnormally" after stdout; keep stdout.
        regsub {\n?child process exited abnormally$} $so {} so
    }
    return [list $rc $so [string trim $se]]
}

# Figures printed as "name = number" lines: a dict.
proc figures {text} {
    set d [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line -> n v]} {
            dict set d $n $v
        }
    }
    return $d
}

# |a - b| <= tol
proc near {a b tol} {
    expr {abs($a - $b) <= $tol}
}

# Synthetic mix bench output: gate tone of amplitude arf at 1.9 GHz, the
# differential IF at 100 MHz of amplitude arf * 10^(gain_db/20), split half a
# side, with LO and RF feedthrough on both outputs.  opts: grow (relative
# growth of the IF amplitude per second), swap (ifp and ifn swapped).
proc mix_file {path gain_db args} {
    set o [dict merge {arf 3.16e-3 grow 0.0 phase 0.3 cm 0.7 outcm 0.9 tstop 45e-9 \
        dt 8e-12 format binary swap 0 idd0 5e-3 i1dc 400e-6} $args]
    dict with o {}
    set t [gen::grid 0 $tstop $dt]
    set aif [expr {$arf * pow(10.0, $gain_db / 20.0)}]
    set pi [expr {acos(-1.0)}]
    set half [lmap tc $t {expr {0.5 * $aif * (1.0 + $grow * $tc) * sin(2 * $pi * 100e6 * $tc + $phase)}}]
    set feed [gen::wave $t [list [list $cm 0] {0.02 1.8e9} {0.005 1.9e9} {0.003 3.6e9}]]
    set ifp [lmap h $half c $feed {expr {$c + $h}}]
    set ifn [lmap h $half c $feed {expr {$c - $h}}]
    set vg [gen::wave $t [list {0.6 0} [list $arf 1.9e9] {0.001 1.8e9}]]
    set vdd [gen::wave $t {{1.2 0}}]
    set idd [gen::wave $t [list [list $idd0 0] {1e-3 1.8e9} {0.5e-3 100e6}]]
    # Tail: 0.3 V with a 50 mV swing at 100 MHz; a dip to 0.1 V before 20 ns
    # that the last window must not see.
    set tail [lmap tc $t {expr {0.3 + 0.05 * cos(2 * $pi * 100e6 * $tc) - ($tc < 20e-9 ? 0.2 : 0.0)}}]
    set outp [gen::wave $t [list [list $outcm 0] {0.1 1.8e9}]]
    set outn [gen::wave $t [list [list $outcm 0] {-0.1 1.8e9} {0.01 3.6e9}]]
    set i1 [gen::wave $t [list [list $i1dc 0] {50e-6 1.9e9}]]
    set iref [gen::wave $t {{100e-6 0}}]
    if {$swap} {
        lassign [list $ifn $ifp] ifp ifn
    }
    gen::tran $path $t [list v(ifp) $ifp v(ifn) $ifn v(vg) $vg v(vdd) $vdd \
        i(idd) $idd v(tail) $tail v(outp) $outp v(outn) $outn i(i1) $i1 i(iref) $iref] $format
}
