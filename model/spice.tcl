# spice.tcl: write and run one ngspice deck in a run folder

namespace eval spice {}

# The deck is the body's title line, an .include for each of includes, the
# extra lines, then the rest of the body less the lines that match a pattern
# of drop.  A non-zero exit or an error line in the log is an error.
proc spice::run {dir name body includes {extra {}} {drop {}}} {
    set f [open $body r]
    set lines [split [read $f] \n]
    close $f
    set deck [list [lindex $lines 0]]
    foreach c $includes {
        lappend deck ".include $c"
    }
    lappend deck {*}$extra
    foreach line [lrange $lines 1 end] {
        set keep 1
        foreach d $drop {
            if {[string match $d $line]} {set keep 0}
        }
        if {$keep} {lappend deck $line}
    }
    set f [open [file join $dir $name.sp] w]
    puts $f [join $deck \n]
    close $f
    set log [file join $dir $name.log]
    set rc [catch {exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"} msg]
    if {$rc} {
        error "ngspice $name failed ($log): [string trim $msg]"
    }
    set f [open $log r]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted|timestep too small|singular matrix} $line]} {
            error "ngspice $name: $line ($log)"
        }
    }
}
