# Bench times and row figures of signoff runs, as Markdown tables for the design notes.
#   tclsh meas/runs.tcl times DIR ...      seconds of each bench run, by bench and corner
#   tclsh meas/runs.tcl order DIR ...      every bench run on one time line, by its start
#   tclsh meas/runs.tcl figures OLD NEW [BENCH.FIGURE ...]
#       each printed figure (or those named) by bench and corner in both runs,
#       mismatch samples left out
# DIR is a run's folder (build/signoff/madder, or the --out of signoff sim), or
# LABEL=DIR to head its column with LABEL.

# {label dir} of an argument
proc run_arg {arg} {
    if {[regexp {^([^=/]+)=(.+)$} $arg -> label dir]} {
        return [list $label $dir]
    }
    return [list $arg $arg]
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

# A run's time is from its deck (or a command bench's command line) to its last log;
# mismatch samples add up.
proc run_seconds {dir} {
    lassign [run_span $dir] start end
    return [expr {$end - $start}]
}

# {start end} of a run, in the clock's seconds
proc run_span {dir} {
    set start ""
    foreach first {run.sp command.log.cmd} {
        set path [file join $dir $first]
        if {[file exists $path]} {
            set start [file mtime $path]
            break
        }
    }
    if {$start eq ""} {
        error "$dir: neither run.sp nor command.log.cmd"
    }
    set end 0
    foreach log {run.log post.log command.log} {
        set path [file join $dir $log]
        if {[file exists $path]} {
            set end [expr {max($end, [file mtime $path])}]
        }
    }
    if {$end == 0} {
        error "$dir: no log, so the run did not finish"
    }
    return [list $start $end]
}

# {run bench corner} of every bench run under a run folder's spec/; a mismatch
# sample's corner reads "CORNER, samples"
proc bench_runs {top} {
    set decks [concat [glob -nocomplain -directory [file join $top spec] */*/run.sp] \
        [glob -nocomplain -directory [file join $top spec] */*/command.log.cmd]]
    if {![llength $decks]} {
        error "$top: no bench runs under spec/"
    }
    set runs {}
    foreach deck $decks {
        set run [file dirname $deck]
        set corner [file tail $run]
        if {[regexp {^(.+)_sample_\d+$} $corner -> corner]} {
            set corner "$corner, samples"
        }
        lappend runs [list $run [file tail [file dirname $run]] $corner]
    }
    return $runs
}

# Every bench run of the given run folders on one time line, from the earliest start:
# the order in which they ran.  A bench's mismatch samples make one line.
proc order {args} {
    set spans {}
    foreach arg $args {
        lassign [run_arg $arg] label top
        foreach r [bench_runs $top] {
            lassign $r run bench corner
            lassign [run_span $run] start end
            set key [list $label $bench $corner]
            if {[dict exists $spans $key]} {
                lassign [dict get $spans $key] s0 e0 n
                dict set spans $key [list [expr {min($s0, $start)}] [expr {max($e0, $end)}] [incr n]]
            } else {
                dict set spans $key [list $start $end 1]
            }
        }
    }
    set t0 [tcl::mathfunc::min {*}[lmap v [dict values $spans] {lindex $v 0}]]
    set rows {}
    dict for {key v} $spans {
        lassign $v start end n
        lappend rows [list [expr {$start - $t0}] [expr {$end - $t0}] $n {*}$key]
    }
    puts "| start (s) | end (s) | run | bench | corner |"
    puts "|---|---|---|---|---|"
    foreach r [lsort -integer -index 0 [lsort -integer -index 1 $rows]] {
        lassign $r start end n label bench corner
        set what [expr {$n > 1 ? "$corner ($n runs)" : $corner}]
        puts "| $start | $end | $label | $bench | $what |"
    }
}

proc times {args} {
    set cells {}
    set keys {}
    set dirs {}
    set labels {}
    foreach arg $args {
        lassign [run_arg $arg] label top
        lappend labels $label
        lappend dirs $top
    }
    foreach top $dirs {
        foreach r [bench_runs $top] {
            lassign $r run bench corner
            set key [list $bench $corner]
            if {$key ni $keys} {
                lappend keys $key
            }
            dict incr cells [list $top $key] [run_seconds $run]
            dict incr cells [list $top $key n]
        }
    }
    set head "| bench | corner |"
    set rule "|---|---|"
    foreach label $labels {
        append head " $label (s) |"
        append rule "---|"
    }
    puts $head
    puts $rule
    foreach key [lsort -index 0 [lsort -index 1 $keys]] {
        set line "| [lindex $key 0] | [lindex $key 1] |"
        foreach top $dirs {
            if {[dict exists $cells [list $top $key]]} {
                set s [dict get $cells [list $top $key]]
                set n [dict get $cells [list $top $key n]]
                append line [expr {$n > 1 ? " $s ($n runs) |" : " $s |"}]
            } else {
                append line " not run |"
            }
        }
        puts $line
    }
}

# Printed figures of one run: the post's log, or a command bench's.
proc printed {dir} {
    foreach log {post.log command.log} {
        set path [file join $dir $log]
        if {[file exists $path]} {
            return [meas::figures $path]
        }
    }
    error "$dir: no post.log or command.log"
}

proc figures {old new {only {}}} {
    lassign [run_arg $old] la old
    lassign [run_arg $new] lb new
    puts "| bench | corner | figure | $la | $lb | new less old |"
    puts "|---|---|---|---|---|---|"
    foreach run [lsort [glob -nocomplain -directory [file join $new spec] */*]] {
        set corner [file tail $run]
        set bench [file tail [file dirname $run]]
        if {[string match *_sample_* $corner] || ![file isdirectory $run]} continue
        set b [printed $run]
        set before [file join $old spec $bench $corner]
        set a [expr {[file isdirectory $before] ? [printed $before] : {}}]
        foreach name [dict keys $b] {
            if {[llength $only] && "$bench.$name" ni $only} continue
            set y [dict get $b $name]
            if {[dict exists $a $name]} {
                set x [dict get $a $name]
                puts [format "| %s | %s | %s | %.5g | %.5g | %+.4f |" $bench $corner $name $x $y [expr {$y - $x}]]
            } else {
                puts [format "| %s | %s | %s | not run | %.5g | - |" $bench $corner $name $y]
            }
        }
    }
}

if {[info script] eq $::argv0} {
    lassign $argv mode
    switch -- $mode {
        times { times {*}[lrange $argv 1 end] }
        order { order {*}[lrange $argv 1 end] }
        figures {
            if {[llength $argv] < 3} {
                puts stderr "usage: tclsh meas/runs.tcl figures OLD NEW \[BENCH.FIGURE ...\]"
                exit 2
            }
            figures [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]
        }
        default {
            puts stderr "usage: tclsh meas/runs.tcl times DIR ... | order DIR ... | figures OLD NEW"
            exit 2
        }
    }
}
