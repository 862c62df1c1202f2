# corners.tcl: the datasheet's per-corner table from mix bench runs at each corner
#   tclsh meas/corners.tcl RUNDIR CORNER...
# RUNDIR/CORNER/spec/mix/CORNER holds one run of `signoff sim ... mix` (post.log and
# the raw files).  Prints a Markdown table: gain in both ranges, power in both ranges
# and the LO at the IF output (1.8 GHz in ifp - ifn over the last 20 ns, both ranges).

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc figures {path} {
    if {![file exists $path]} {
        error "$path: missing"
    }
    set f [open $path r]
    set d [dict create]
    foreach line [split [read $f] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set d $name [meas::finite $value "$path: $name"]
        }
    }
    close $f
    return $d
}

proc figure {d name path} {
    if {![dict exists $d $name]} {
        error "$path: no $name"
    }
    return [dict get $d $name]
}

lassign $argv rundir
set corners [lrange $argv 1 end]
if {$rundir eq "" || ![llength $corners]} {
    puts stderr "usage: tclsh meas/corners.tcl RUNDIR CORNER..."
    exit 2
}
set rows {}
if {[catch {
    foreach c $corners {
        set dir [file join $rundir $c spec mix $c]
        set log [file join $dir post.log]
        set d [figures $log]
        set row [list $c]
        foreach name {gain_hi_db gain_lo_db step_db power_mw power_lo_mw} {
            lappend row [format %.2f [figure $d $name $log]]
        }
        foreach r {hi lo} {
            set data [meas::load $dir mix_$r.raw]
            set t [raw::vector $data time]
            lassign [meas::windows $t $meas::span] t0 t1
            set x [meas::sub [raw::vector $data ifp] [raw::vector $data ifn]]
            set lo [dict get [dft::bin $t $x $meas::f_lo $t0 $t1] mag]
            set if [dict get [dft::bin $t $x $meas::f_if $t0 $t1] mag]
            lappend row [format %.1f [expr {$lo * 1e3}]] [format %.1f [meas::db20 $lo $if "LO over IF, $c $r"]]
        }
        lappend rows $row
    }
} msg]} {
    puts stderr "corners: $msg"
    exit 1
}
puts "| Corner | Gain, high (dB) | Gain, low (dB) | Step (dB) | Power, high (mW) | Power, low (mW) | LO at IF, high (mV peak) | LO over IF at -40 dBm, high (dB) | LO at IF, low (mV peak) | LO over IF at -40 dBm, low (dB) |"
puts "|---|---|---|---|---|---|---|---|---|---|"
foreach row $rows {
    puts "| [join $row { | }] |"
}
