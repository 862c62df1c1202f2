# captable.tcl: wiring capacitance of madder_iq's I and Q nets
#   tclsh meas/captable.tcl NETLIST [INET/QNET ...]
# NETLIST is a flat netlist from `signoff extract`.  Magic writes every wiring
# capacitance as a Cw line and the MIM capacitors as X cap_cmim devices, so the
# Cw lines are summed and any other C line fails as unparsed.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval captable {
    # I and Q nets at madder_iq's top level
    variable pairs {
        {taili tailq}
        {outip outqp} {outin outqn}
        {loip loqp} {loin loqn}
        {gip gqp} {gin gqn}
        {ifip ifqp} {ifin ifqn}
    }
}

# Logical lines of a netlist as {number text} pairs, number being the file's
# line where the card starts.  Comments and blank lines are dropped before the
# '+' lines are joined, as ngspice does.
proc captable::cards {path} {
    if {![file exists $path]} {
        error "$path: missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set cards {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trimright $line "\r"]
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "$path: line $number: unparsed line (continuation with no card before it): $line"
            }
            lassign [lindex $cards end] start card
            lset cards end [list $start "$card [string range $line 1 end]"]
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# Wiring capacitance of every net, as a dict net -> farads.  A capacitor
# between two nets counts for both.
proc captable::nets {path} {
    set caps [dict create]
    set open {}
    foreach card [cards $path] {
        lassign $card number line
        set where "$path: line $number"
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        switch -regexp -- [string tolower $name] {
            {^\.subckt$} {
                if {[llength $fields] < 2} {
                    error "$where: unparsed line (.subckt with no name): $line"
                }
                lappend open [lindex $fields 1]
            }
            {^\.ends$} {
                if {![llength $open]} {
                    error "$where: .ends with no .subckt open"
                }
                set open [lrange $open 0 end-1]
            }
            {^x} {
                if {[llength $fields] < 3} {
                    error "$where: unparsed line: $line"
                }
            }
            {^rfloat} {
                if {[llength $fields] != 4} {
                    error "$where: unparsed line: $line"
                }
            }
            {^cw} {
                if {[llength $fields] != 4} {
                    error "$where: unparsed line: $line"
                }
                lassign $fields - a b value
                if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                    error "$where: capacitor $name value '$value' is not a number"
                }
                if {$value < 0} {
                    error "$where: capacitor $name value $value is negative"
                }
                if {$a eq $b} {
                    error "$where: capacitor $name has both ends on $a"
                }
                foreach net [list $a $b] {
                    set sum [expr {[dict exists $caps $net] ? [dict get $caps $net] : 0.0}]
                    dict set caps $net [expr {$sum + $value}]
                }
            }
            default {
                error "$where: unparsed line: $line"
            }
        }
    }
    if {[llength $open]} {
        error "$path: ends inside .subckt [lindex $open end] (no .ends)"
    }
    return $caps
}

# Rows {pair inet i_ff qnet q_ff pct}, pct being (Q - I) / I in percent.
# Every net of every pair must carry at least one capacitor.
proc captable::rows {caps pairs} {
    if {![llength $pairs]} {
        error "no pairs given"
    }
    set missing {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "pair '$pair' is not two nets"
        }
        foreach net $pair {
            if {![dict exists $caps $net] && $net ni $missing} {
                lappend missing $net
            }
        }
    }
    if {[llength $missing]} {
        error "missing: no capacitor on net [join $missing {, }]"
    }
    set rows {}
    foreach pair $pairs {
        lassign $pair i q
        set ci [expr {1e15 * [dict get $caps $i]}]
        set cq [expr {1e15 * [dict get $caps $q]}]
        set pct [expr {100.0 * [meas::div [expr {$cq - $ci}] $ci "difference of $q over $i"]}]
        lappend rows [list "$i/$q" $i $ci $q $cq $pct]
    }
    return $rows
}

# Largest absolute difference: {pair percent}.
proc captable::largest {rows} {
    if {![llength $rows]} {
        error "no rows"
    }
    set best ""
    set worst -1.0
    foreach row $rows {
        set d [expr {abs([lindex $row 5])}]
        if {$d > $worst} {
            set worst $d
            set best [lindex $row 0]
        }
    }
    return [list $best $worst]
}

proc captable::pct {x} {
    set s [format %.1f $x]
    if {$s eq "-0.0"} {
        set s 0.0
    }
    return $s
}

proc captable::markdown {rows} {
    set out {}
    lappend out "| pair | I net | I (fF) | Q net | Q (fF) | difference (%) |"
    lappend out "|---|---|---:|---|---:|---:|"
    foreach row $rows {
        lassign $row pair i ci q cq d
        lappend out [format "| %s | %s | %.2f | %s | %.2f | %s |" $pair $i $ci $q $cq [pct $d]]
    }
    return [join $out "\n"]
}

# Table and its closing line for a netlist; pairs default to madder_iq's.
proc captable::run {path {pairs ""}} {
    if {![llength $pairs]} {
        set pairs $captable::pairs
    }
    set rows [rows [nets $path] $pairs]
    lassign [largest $rows] pair d
    return "[markdown $rows]\n\nlargest difference: [pct $d] % ($pair)"
}

# INET/QNET arguments as pairs.
proc captable::parse_pairs {args} {
    set pairs {}
    foreach a $args {
        set nets [split $a /]
        if {[llength $nets] != 2 || [lindex $nets 0] eq "" || [lindex $nets 1] eq ""} {
            error "pair '$a' is not INET/QNET"
        }
        lappend pairs $nets
    }
    return $pairs
}

if {[meas::is_main [info script]]} {
    if {![llength $::argv]} {
        puts stderr "usage: tclsh meas/captable.tcl NETLIST \[INET/QNET ...\]"
        exit 2
    }
    if {[catch {
        puts [captable::run [lindex $::argv 0] [captable::parse_pairs {*}[lrange $::argv 1 end]]]
    } msg]} {
        puts stderr "captable: [lindex [split $msg "\n"] 0]"
        exit 1
    }
    exit 0
}
