# all.tcl: runs every tests/*.test in a child tclsh and closes with
#   N passed, N failed[, N skipped]
# It exits 1 when a case fails that tests/misses.txt does not list, when a
# file does not run to its summary, or when a case carrying the knownMiss
# constraint is not listed.  Listed misses run (knownMiss is switched on here),
# count as failed, and do not fail the suite.

set here [file dirname [file normalize [info script]]]

# Listed misses: "test-name: reason" a line; # starts a comment.
proc read_misses {path} {
    set m [dict create]
    if {![file exists $path]} {
        return $m
    }
    set fh [open $path r]
    foreach line [split [read $fh] "\n"] {
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {![regexp {^(\S+):\s*(\S.*)$} $l -> name why]} {
            puts stderr "misses.txt: unparseable line: $l"
            exit 1
        }
        dict set m $name $why
    }
    close $fh
    return $m
}

set misses [read_misses [file join $here misses.txt]]
set passed 0
set failed 0
set skipped 0
set bad 0
set listed_failed {}

foreach f [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $f]
    set rc [catch {exec [info nameofexecutable] $f -constraints knownMiss \
        -verbose {error skip} 2>@1} out opts]
    set sum [regexp -line -inline {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out]
    if {[llength $sum] == 0} {
        puts "$name: did not run to its summary"
        puts $out
        incr failed
        incr bad
        continue
    }
    lassign $sum - t p s fl
    incr passed $p
    incr skipped $s
    incr failed $fl
    set fails [regexp -all -line -inline {^==== (\S+) .* FAILED$} $out]
    set names {}
    foreach {- n} $fails {lappend names $n}
    if {[llength $names] != $fl} {
        puts "$name: $fl failed but [llength $names] failure lines found"
        incr bad
    }
    foreach n $names {
        if {[dict exists $misses $n]} {
            lappend listed_failed $n
            puts "$name: listed miss $n: [dict get $misses $n]"
        } else {
            puts "$name: FAILED $n"
            incr bad
        }
    }
    if {$fl > 0 || $rc} {
        # Show the failure output for the log.
        puts $out
    }
}

# A listed miss that no longer fails is reported so the list is kept true.
dict for {n why} $misses {
    if {$n ni $listed_failed} {
        puts "listed miss $n did not fail: take it off tests/misses.txt"
        incr bad
    }
}

set line "$passed passed, $failed failed"
if {$skipped > 0} {
    append line ", $skipped skipped"
}
puts $line
exit [expr {$bad > 0 ? 1 : 0}]
