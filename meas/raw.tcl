# raw.tcl: reader for ngspice raw files, binary and ASCII, real data.
#
# A raw file holds one or more plots one after another.  Each plot is a header
# of "Key: value" lines (Title, Date, Command, Plotname, Flags, No. Variables,
# No. Points, Variables:) followed either by "Binary:" and little-endian
# doubles, point by point, every variable of a point in turn, or by "Values:"
# and text, each point opening with its index and then one value a line.
#
#   raw::read path ?plotname?   -> dict: plotname, flags, names, types, npoints,
#                                  vectors (name -> list of values)
#   raw::readall path           -> list of such dicts, one a plot
#   raw::vector data name       -> list of values; exact name first, then,
#                                  ignoring case, the name or the name inside
#                                  v(...) or i(...); every value must be finite
#
# Every fault is a Tcl error with a one-line message naming the file.

namespace eval raw {
    namespace export read readall vector
}

# Read the whole file and return its plots.
proc raw::readall {path} {
    if {![file exists $path]} {
        error "raw file missing: $path"
    }
    if {[file size $path] == 0} {
        error "raw file empty: $path"
    }
    set fh [open $path rb]
    set bytes [::read $fh]
    close $fh

    set plots {}
    set pos 0
    set len [string length $bytes]
    while {$pos < $len} {
        # Skip blank lines between plots.
        while {$pos < $len && [string is space [string index $bytes $pos]]} {
            incr pos
        }
        if {$pos >= $len} break
        lassign [ParsePlot $path $bytes $pos] plot pos
        lappend plots $plot
    }
    if {[llength $plots] == 0} {
        error "raw file holds no plot: $path"
    }
    return $plots
}

# Read one plot: the first, or the one whose Plotname is given.
proc raw::read {path {plotname ""}} {
    set plots [readall $path]
    if {$plotname eq ""} {
        return [lindex $plots 0]
    }
    set seen {}
    foreach p $plots {
        if {[dict get $p plotname] eq $plotname} {
            return $p
        }
        lappend seen [dict get $p plotname]
    }
    error "raw file $path has no plot named '$plotname' (plots: [join $seen {; }])"
}

# Parse the plot that begins at byte offset pos; return {plot newpos}.
proc raw::ParsePlot {path bytes pos} {
    set len [string length $bytes]
    set hdr [dict create]
    set names {}
    set types {}
    set mode ""
    while {1} {
        set eol [string first "\n" $bytes $pos]
        if {$eol < 0} {
            error "raw file $path: header ends before Binary: or Values:"
        }
        set line [string trimright [string range $bytes $pos [expr {$eol - 1}]] "\r"]
        set pos [expr {$eol + 1}]
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z][A-Za-z. ]*):(.*)$} $line -> key value]} {
            error "raw file $path: garbled header line '[Short $line]'"
        }
        set key [string trim $key]
        set value [string trim $value]
        switch -- $key {
            Binary - Values {
                set mode $key
                break
            }
            Variables {
                # Variable lines follow, one a variable; the first may share
                # the Variables: line in some writers.
                if {![dict exists $hdr nvars]} {
                    error "raw file $path: Variables: before No. Variables"
                }
                set nv [dict get $hdr nvars]
                set lines {}
                if {$value ne ""} {
                    lappend lines $value
                }
                while {[llength $lines] < $nv} {
                    set eol [string first "\n" $bytes $pos]
                    if {$eol < 0} {
                        error "raw file $path: variable list ends early"
                    }
                    set vl [string trim [string range $bytes $pos [expr {$eol - 1}]]]
                    set pos [expr {$eol + 1}]
                    if {$vl eq ""} continue
                    lappend lines $vl
                }
                set i 0
                foreach vl $lines {
                    set f [regexp -all -inline {\S+} $vl]
                    if {[llength $f] < 3 || [lindex $f 0] ne $i} {
                        error "raw file $path: garbled variable line '[Short $vl]' (expected index $i, name, type)"
                    }
                    lappend names [lindex $f 1]
                    lappend types [lindex $f 2]
                    incr i
                }
                dict set hdr variables 1
            }
            "No. Variables" {
                if {![string is integer -strict $value] || $value < 1} {
                    error "raw file $path: unparseable No. Variables '[Short $value]'"
                }
                dict set hdr nvars $value
            }
            "No. Points" {
                if {![string is integer -strict $value] || $value < 0} {
                    error "raw file $path: unparseable No. Points '[Short $value]'"
                }
                dict set hdr npoints $value
            }
            Plotname {dict set hdr plotname $value}
            Flags {dict set hdr flags $value}
            Title {dict set hdr title $value}
            default {
                # Date, Command, Option and other informative lines.
            }
        }
    }
    foreach need {nvars npoints variables} what {"No. Variables" "No. Points" "Variables:"} {
        if {![dict exists $hdr $need]} {
            error "raw file $path: header lacks $what"
        }
    }
    if {![dict exists $hdr plotname]} {
        dict set hdr plotname ""
    }
    set flags [expr {[dict exists $hdr flags] ? [dict get $hdr flags] : "real"}]
    if {[regexp -nocase {complex} $flags]} {
        error "raw file $path: complex data (Flags: $flags) is not supported"
    }
    set nv [dict get $hdr nvars]
    set np [dict get $hdr npoints]
    if {[llength $names] != $nv} {
        error "raw file $path: No. Variables says $nv, Variables: lists [llength $names]"
    }
    if {[llength [lsort -unique $names]] != $nv} {
        error "raw file $path: a variable name repeats"
    }
    set total [expr {$nv * $np}]
    if {$mode eq "Binary"} {
        set need [expr {8 * $total}]
        if {$len - $pos < $need} {
            error "raw file $path: truncated data ([expr {$len - $pos}] bytes where the header promises $need)"
        }
        if {$total > 0} {
            binary scan $bytes @${pos}q$total flat
        } else {
            set flat {}
        }
        set pos [expr {$pos + $need}]
    } else {
        lassign [AsciiValues $path $bytes $pos $nv $np] flat pos
    }
    # Point-major to one list a variable.
    set vectors [dict create]
    for {set k 0} {$k < $nv} {incr k} {
        set v {}
        for {set i $k} {$i < $total} {incr i $nv} {
            lappend v [lindex $flat $i]
        }
        dict set vectors [lindex $names $k] $v
    }
    set plot [dict create plotname [dict get $hdr plotname] flags $flags \
        names $names types $types npoints $np vectors $vectors file $path]
    return [list $plot $pos]
}

# ASCII values: np points, each "index value" then nv-1 lines of one value.
# The block runs to the next header line (the next plot) or the end of the
# file.  Returns {values newpos}; newpos is where the next plot begins.
proc raw::AsciiValues {path bytes pos nv np} {
    if {[regexp -start $pos -indices -line {^[ \t]*[A-Za-z][A-Za-z. ]*:} $bytes hit]} {
        set stop [lindex $hit 0]
    } else {
        set stop [string length $bytes]
    }
    set tokens [regexp -all -inline {\S+} [string range $bytes $pos [expr {$stop - 1}]]]
    set need [expr {$np * ($nv + 1)}]
    set have [llength $tokens]
    if {$have < $need} {
        error "raw file $path: truncated data ($have numbers where the header promises $need, indices included)"
    }
    if {$have > $need} {
        error "raw file $path: garbled values ($have numbers where the header promises $need, indices included)"
    }
    set flat {}
    set i 0
    for {set p 0} {$p < $np} {incr p} {
        if {[lindex $tokens $i] ne $p} {
            error "raw file $path: garbled values (point $p opens with '[Short [lindex $tokens $i]]', not its index)"
        }
        incr i
        foreach val [lrange $tokens $i [expr {$i + $nv - 1}]] {
            if {![string is double -strict $val]} {
                if {[string first , $val] >= 0} {
                    error "raw file $path: complex value '[Short $val]' is not supported"
                }
                error "raw file $path: unparseable value '[Short $val]'"
            }
            if {[string match -nocase *n* $val] || [string match -nocase *i* $val]} {
                # nan or inf: kept as text, refused when its vector is used.
                lappend flat $val
            } else {
                lappend flat [expr {double($val)}]
            }
        }
        incr i $nv
    }
    return [list $flat $stop]
}

# Look a vector up and check that every value is finite.
proc raw::vector {data name} {
    set vecs [dict get $data vectors]
    set file [expr {[dict exists $data file] ? [dict get $data file] : "raw data"}]
    if {[dict exists $vecs $name]} {
        set hit $name
    } else {
        set hits {}
        set want [string tolower $name]
        foreach n [dict keys $vecs] {
            set l [string tolower $n]
            if {$l eq $want} {
                lappend hits $n
            } elseif {[regexp {^[vi]\((.*)\)$} $l -> inner] && $inner eq $want} {
                lappend hits $n
            }
        }
        if {[llength $hits] == 0} {
            error "vector '$name' missing in $file (it holds: [join [dict keys $vecs] {, }])"
        }
        if {[llength $hits] > 1} {
            error "vector '$name' is ambiguous in $file: [join $hits {, }]"
        }
        set hit [lindex $hits 0]
    }
    set v [dict get $vecs $hit]
    # A sum is NaN or infinite when any term is (and Tcl refuses NaN).
    if {[catch {::tcl::mathop::+ 0.0 {*}$v} sum] || [string match -nocase *inf* $sum]} {
        error "vector '$name' in $file holds a non-finite value"
    }
    return $v
}

proc raw::Short {s} {
    if {[string length $s] > 60} {
        return "[string range $s 0 56]..."
    }
    return $s
}

package provide madder::raw 1.0
