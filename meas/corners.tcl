# corners.tcl: the datasheet's per-corner tables
#   tclsh meas/corners.tcl VALUES RUNDIR CORNER...
# VALUES is signoff's spec/values.csv of a `signoff run signoff/madder.toml`;
# RUNDIR/CORNER/spec/mix/CORNER holds one `signoff sim ... mix` run a corner
# (post.log and the raw files).  Prints two Markdown tables: the rows of the
# sign-off run by corner, then power and the LO at the IF output (1.8 GHz in
# ifp - ifn over the last 10 ns) in both ranges.

package require csv
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc need {d key what} {
    if {![dict exists $d $key]} {
        error "no $what"
    }
    return [dict get $d $key]
}

lassign $argv values rundir
set corners [lrange $argv 2 end]
if {$values eq "" || $rundir eq "" || ![llength $corners]} {
    puts stderr "usage: tclsh meas/corners.tcl VALUES RUNDIR CORNER..."
    exit 2
}
if {[catch {
    # rows of the sign-off run
    if {![file exists $values]} {
        error "$values: missing"
    }
    set f [open $values r]
    set rows [dict create]
    foreach line [lrange [split [string trim [read $f]] \n] 1 end] {
        lassign [csv::split $line] row where value
        dict set rows $row,$where [meas::finite $value "$values: $row at $where"]
    }
    close $f
    set first {}
    foreach c $corners {
        set g [need $rows gain_high,$c "gain_high at $c in $values"]
        set s [need $rows gain_step,$c "gain_step at $c in $values"]
        set p [need $rows p1db_low,$c "p1db_low at $c in $values"]
        set h [need $rows p1db_headroom,$c "p1db_headroom at $c in $values"]
        set e [need $rows model_gain,$c "model_gain at $c in $values"]
        set fp [need $rows model_if_pole,$c "model_if_pole at $c in $values"]
        lappend first [list $c [format %.2f $g] [format %.2f [expr {$g - $s}]] [format %.2f $s] \
            [format %.2f $p] [format %.2f [expr {$p - $h}]] [format %.2f $h] [format %+.3f $e] [format %.0f $fp]]
    }

    # power and LO feedthrough from the mix runs
    set second {}
    foreach c $corners {
        set dir [file join $rundir $c spec mix $c]
        set log [file join $dir post.log]
        set d [meas::figures $log]
        set row [list $c]
        foreach name {gain_hi_db power_mw power_lo_mw} {
            lappend row [format %.2f [need $d $name "$name in $log"]]
        }
        foreach r {hi lo} {
            set data [meas::load $dir mix_$r.raw]
            set t [raw::vector $data time]
            lassign [meas::windows $t $meas::span] t0 t1
            set x [meas::sub [raw::vector $data ifp] [raw::vector $data ifn]]
            set lo [dict get [dft::bin $t $x $meas::f_lo $t0 $t1] mag]
            set if [dict get [dft::bin $t $x $meas::f_if $t0 $t1] mag]
            lappend row [format %.1f [expr {$lo * 1e3}]] [format %+.1f [meas::db20 $lo $if "LO over IF, $c $r"]]
        }
        lappend second $row
    }
} msg]} {
    puts stderr "corners: $msg"
    exit 1
}
puts "| Corner | Gain, high (dB) | Gain, low (dB) | Step (dB) | P1dB, low (dBm) | P1dB, high (dBm) | Headroom (dB) | Model less transistors (dB) | Model IF pole (MHz) |"
puts "|---|---|---|---|---|---|---|---|---|"
foreach row $first {
    puts "| [join $row { | }] |"
}
puts ""
puts "| Corner | Gain, high (dB) | Power, high (mW) | Power, low (mW) | LO at IF, high (mV peak) | LO over IF at -40 dBm, high (dB) | LO at IF, low (mV peak) | LO over IF at -40 dBm, low (dB) |"
puts "|---|---|---|---|---|---|---|---|"
foreach row $second {
    puts "| [join $row { | }] |"
}
