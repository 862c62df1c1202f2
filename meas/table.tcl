# table.tcl: results table for the README and the datasheet.
#
#   tclsh meas/table.tcl ?--run TEXT? ?--date DATE? ?--commit HASH?
#       ?--corners "tt ss_cold ..."? ?--extra LIMITS2? VALUES.csv LIMITS
#
# VALUES.csv is the sign-off tool's values file, header
# row,where,value,unit,netlist; 'where' (a corner or a sample) is an opaque
# label.  LIMITS (and LIMITS2, for the project's own rows) are TOML files whose
# [[spec]] tables give name, figure, min, max, unit, about, stretch, corners,
# reason, samples, statistic; other tables are skipped.  For every spec row the
# entry with the least margin to its nearer limit is shown, met or missed;
# a spec row with no entry reads 'not measured'; an entry whose row no limits
# file names is shown with no limit.  Markdown goes to stdout.

package require csv

namespace eval table {
    variable keys {name figure min max unit about stretch corners reason samples statistic}
    variable header {row where value unit netlist}
}

# Parse one TOML value at the start of s; return {value rest}.
proc table::TomlValue {s} {
    set s [string trimleft $s]
    if {[regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $s -> str rest]} {
        return [list [subst -nocommands -novariables $str] $rest]
    }
    if {[regexp {^'([^']*)'(.*)$} $s -> str rest]} {
        return [list $str $rest]
    }
    if {[regexp {^(true|false)(?![A-Za-z0-9_])(.*)$} $s -> b rest]} {
        return [list [expr {$b eq "true"}] $rest]
    }
    if {[regexp {^([+-]?(?:[0-9][0-9_]*)(?:\.[0-9_]+)?(?:[eE][+-]?[0-9]+)?)(.*)$} $s -> num rest]} {
        return [list [string map {_ {}} $num] $rest]
    }
    if {[string index $s 0] eq "\["} {
        set s [string range $s 1 end]
        set items {}
        while {1} {
            set s [string trimleft $s]
            if {[string index $s 0] eq "\]"} {
                return [list $items [string range $s 1 end]]
            }
            lassign [TomlValue $s] item s
            lappend items $item
            set s [string trimleft $s]
            if {[string index $s 0] eq ","} {
                set s [string range $s 1 end]
            } elseif {[string index $s 0] ne "\]"} {
                error "unparseable array"
            }
        }
    }
    error "unparseable value"
}

# Spec tables of a limits file: a list of dicts.
proc table::read_limits {path} {
    variable keys
    if {![file exists $path]} {
        error "limits file missing: $path"
    }
    set fh [open $path r]
    set lines [split [read $fh] "\n"]
    close $fh
    set specs {}
    set cur ""
    set inspec 0
    set ln 0
    foreach line $lines {
        incr ln
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $l -> tname]} {
            if {$inspec} {lappend specs $cur}
            set inspec [expr {$tname eq "spec"}]
            set cur [dict create]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $l]} {
            if {$inspec} {lappend specs $cur}
            set inspec 0
            continue
        }
        if {!$inspec} continue
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $l -> key rest] ||
                [catch {TomlValue $rest} vr]} {
            error "$path line $ln: unparseable line under \[\[spec\]\]: $l"
        }
        lassign $vr value tail
        if {![regexp {^\s*(#.*)?$} $tail]} {
            error "$path line $ln: unparseable line under \[\[spec\]\]: $l"
        }
        if {$key ni $keys} {
            error "$path line $ln: unknown key '$key' under \[\[spec\]\]"
        }
        if {[dict exists $cur $key]} {
            error "$path line $ln: key '$key' given twice"
        }
        if {$key in {min max} && ![string is double -strict $value]} {
            error "$path line $ln: $key is not a number"
        }
        dict set cur $key $value
    }
    if {$inspec} {lappend specs $cur}
    foreach s $specs {
        if {![dict exists $s name]} {
            error "$path: a \[\[spec\]\] table has no name"
        }
    }
    return $specs
}

# Entries of a values.csv: a list of dicts row, where, value, unit, netlist.
proc table::read_values {path} {
    variable header
    if {![file exists $path]} {
        error "values file missing: $path"
    }
    set fh [open $path r]
    set lines [split [read $fh] "\n"]
    close $fh
    set rows {}
    set ln 0
    set seen_header 0
    foreach line $lines {
        incr ln
        set line [string trimright $line "\r"]
        if {[string trim $line] eq ""} continue
        set f [lmap x [csv::split $line] {string trim $x}]
        if {!$seen_header} {
            if {$f ne $header} {
                error "$path line $ln: header is '$line', not '[join $header ,]'"
            }
            set seen_header 1
            continue
        }
        if {[llength $f] != [llength $header]} {
            error "$path line $ln: [llength $f] fields, not [llength $header]: $line"
        }
        set d [dict create]
        foreach k $header v $f {dict set d $k $v}
        lappend rows $d
    }
    if {!$seen_header} {
        error "values file empty: $path"
    }
    return $rows
}

# Margin of a value to the nearer of the spec's limits; "" when the spec has
# no limit; -Inf when the value is not a number (it can't be judged: missed).
proc table::margin {spec value} {
    set m ""
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        return -Inf
    }
    if {[dict exists $spec min]} {
        set m [expr {$value - [dict get $spec min]}]
    }
    if {[dict exists $spec max]} {
        set mx [expr {[dict get $spec max] - $value}]
        if {$m eq "" || $mx < $m} {set m $mx}
    }
    return $m
}

# The entry of least margin; ties go to the first.
proc table::worst {spec entries} {
    set best ""
    set bm ""
    foreach e $entries {
        set m [margin $spec [dict get $e value]]
        if {$best eq "" || ($m ne "" && ($bm eq "" || $m < $bm))} {
            set best $e
            set bm $m
        }
    }
    return [list $best $bm]
}

proc table::limit_text {spec} {
    set hasmin [dict exists $spec min]
    set hasmax [dict exists $spec max]
    if {$hasmin && $hasmax} {
        return "[dict get $spec min] to [dict get $spec max]"
    } elseif {$hasmin} {
        return "at least [dict get $spec min]"
    } elseif {$hasmax} {
        return "at most [dict get $spec max]"
    }
    return "none"
}

proc table::cell {s} {
    return [string map {| \\| \n " "} $s]
}

# The whole table as text.
proc table::render {values_path limits_paths opts} {
    set entries [read_values $values_path]
    set specs {}
    foreach p $limits_paths {
        lappend specs {*}[read_limits $p]
    }
    set names {}
    foreach s $specs {
        set n [dict get $s name]
        if {$n in $names} {
            error "spec row '$n' is defined twice"
        }
        lappend names $n
    }
    set out {}
    set run [expr {[dict exists $opts run] ? [dict get $opts run] : "a sign-off run"}]
    set head "Results of $run"
    foreach {k label} {date "on" commit "at commit" corners "over corners"} {
        if {[dict exists $opts $k]} {
            append head ", $label [dict get $opts $k]"
        }
    }
    lappend out "$head."
    lappend out "Generated by meas/table.tcl from the sign-off values; worst entry of each row, least margin to its nearer limit."
    lappend out ""
    lappend out "| Row | Limit | Worst | Unit | Where | Netlist | Result |"
    lappend out "|---|---|---|---|---|---|---|"
    foreach s $specs {
        set n [dict get $s name]
        set about [expr {[dict exists $s about] ? [dict get $s about] : $n}]
        set stretch [expr {[dict exists $s stretch] && [dict get $s stretch] eq "1"}]
        set unit [expr {[dict exists $s unit] ? [dict get $s unit] : ""}]
        set mine [lmap e $entries {expr {[dict get $e row] eq $n ? $e : [continue]}}]
        if {[llength $mine] == 0} {
            set res "not measured"
            if {$stretch} {append res " (stretch)"}
            lappend out "| [cell $about] | [cell [limit_text $s]] | | [cell $unit] | | | $res |"
            continue
        }
        foreach e $mine {
            if {$unit ne "" && [dict get $e unit] ne $unit} {
                error "row '$n': unit '[dict get $e unit]' in the values, '$unit' in the limits"
            }
        }
        lassign [worst $s $mine] e m
        if {$m eq ""} {
            set res "no limit"
        } elseif {$m >= 0} {
            set res "met"
        } else {
            set res "missed"
        }
        if {$stretch} {append res " (stretch)"}
        if {$unit eq ""} {set unit [dict get $e unit]}
        lappend out "| [cell $about] | [cell [limit_text $s]] | [cell [dict get $e value]] | [cell $unit] | [cell [dict get $e where]] | [cell [dict get $e netlist]] | $res |"
    }
    # Rows of the values that no limits file names, in order of first sight.
    set extra {}
    foreach e $entries {
        set n [dict get $e row]
        if {$n ni $names && $n ni $extra} {
            lappend extra $n
        }
    }
    foreach n $extra {
        set mine [lmap e $entries {expr {[dict get $e row] eq $n ? $e : [continue]}}]
        foreach e $mine {
            set where [dict get $e where]
            lappend out "| [cell $n] | none | [cell [dict get $e value]] | [cell [dict get $e unit]] | [cell $where] | [cell [dict get $e netlist]] | no limit |"
        }
    }
    return [join $out "\n"]
}

proc table::main {argv} {
    set opts [dict create]
    set limits {}
    set pos {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            --run - --date - --commit - --corners - --extra {
                incr i
                if {$i >= [llength $argv]} {
                    error "$a needs a value"
                }
                set v [lindex $argv $i]
                if {$a eq "--extra"} {
                    lappend extra $v
                } else {
                    dict set opts [string range $a 2 end] $v
                }
            }
            default {
                if {[string match --* $a]} {
                    error "unknown option $a"
                }
                lappend pos $a
            }
        }
    }
    if {[llength $pos] != 2} {
        error "usage: tclsh meas/table.tcl ?--run TEXT? ?--date DATE? ?--commit HASH? ?--corners LIST? ?--extra LIMITS2? VALUES.csv LIMITS"
    }
    lassign $pos values lim
    set limits [list $lim]
    if {[info exists extra]} {
        lappend limits {*}$extra
    }
    return [render $values $limits $opts]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {table::main $::argv} text]} {
        puts stderr "table: [lindex [split $text \n] 0]"
        exit 1
    }
    puts $text
    exit 0
}
