# runs.test: bench times and row tables of meas/runs.tcl on made-up run folders.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas runs.tcl]

set d [outdir runs]

proc bench_run {top bench corner seconds {logs {run.log post.log}}} {
    set dir [file join $top spec $bench $corner]
    file mkdir $dir
    close [open [file join $dir run.sp] w]
    file mtime [file join $dir run.sp] 1000000
    foreach log $logs {
        close [open [file join $dir $log] w]
        file mtime [file join $dir $log] [expr {1000000 + $seconds}]
    }
}

proc values_file {top lines} {
    file mkdir [file join $top spec]
    set f [open [file join $top spec values.csv] w]
    puts $f "row,where,value,unit,netlist"
    foreach l $lines {puts $f $l}
    close $f
}

test runs-1.1 {a run's time is from its deck to its last log} -body {
    bench_run $d/a mix tt 17
    run_seconds $d/a/spec/mix/tt
} -result 17

test runs-1.2 {a run without run.log did not finish: an error, not a zero} -body {
    bench_run $d/b p1db tt 5 {}
    run_seconds $d/b/spec/p1db/tt
} -returnCodes error -match glob -result {*did not finish}

test runs-1.3 {mismatch samples add up in one line} -body {
    bench_run $d/c offset tt_sample_1 90
    bench_run $d/c offset tt_sample_2 100
    times $d/c
} -output "*| offset | tt, samples | 190 (2 runs) |*" -match glob

test runs-1.4 {a command bench runs from its command line to command.log} -body {
    set dir [file join $d e spec model tt]
    file mkdir $dir
    close [open [file join $dir command.log.cmd] w]
    file mtime [file join $dir command.log.cmd] 1000000
    close [open [file join $dir command.log] w]
    file mtime [file join $dir command.log] 1000124
    run_seconds $dir
} -result 124

test runs-2.1 {rows of two runs, with the difference} -body {
    values_file $d/old {{gain_high,tt,8.6433,dB,configured}}
    values_file $d/new {{gain_high,tt,8.6522,dB,configured}}
    rows $d/old $d/new
} -output "*| gain_high | tt | dB | 8.6433 | 8.6522 | +0.0089 |*" -match glob

test runs-2.2 {a value that is not a number is an error} -body {
    values_file $d/bad {{gain_high,tt,nan,dB,configured}}
    values $d/bad
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
