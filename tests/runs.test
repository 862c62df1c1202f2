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

proc figure_log {top bench corner log lines} {
    set dir [file join $top spec $bench $corner]
    file mkdir $dir
    set f [open [file join $dir $log] w]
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

test runs-1.5 {two runs on one time line, by start, samples as one line} -body {
    bench_run $d/f/one p1db ss_cold 300
    bench_run $d/f/two offset tt_sample_1 50
    bench_run $d/f/two offset tt_sample_2 60
    file mtime $d/f/two/spec/offset/tt_sample_1/run.sp 1000010
    file mtime $d/f/two/spec/offset/tt_sample_2/run.sp 1000070
    file mtime $d/f/two/spec/offset/tt_sample_2/run.log 1000130
    file mtime $d/f/two/spec/offset/tt_sample_2/post.log 1000130
    order a=$d/f/one b=$d/f/two
} -output "| start (s) | end (s) | run | bench | corner |
|---|---|---|---|---|
| 0 | 300 | a | p1db | ss_cold |
| 10 | 130 | b | offset | tt, samples (2 runs) |
"

test runs-1.6 {an unfinished run in the time line is an error} -body {
    bench_run $d/g p1db tt 5 {}
    order $d/g
} -returnCodes error -match glob -result {*did not finish}

test runs-2.1 {figures of two runs, the named ones, with the difference} -body {
    figure_log $d/old mix tt post.log {{gain_hi_db = 8.6433} {step_db = 6.3198}}
    figure_log $d/new mix tt post.log {{gain_hi_db = 8.6522} {step_db = 6.3288}}
    figures before=$d/old after=$d/new mix.gain_hi_db
} -output "| bench | corner | figure | before | after | new less old |
|---|---|---|---|---|---|
| mix | tt | gain_hi_db | 8.6433 | 8.6522 | +0.0089 |
"

test runs-2.2 {a command bench's figures, and one the old run lacks} -body {
    figure_log $d/new model tt command.log {{strong_err_db = 0.0098}}
    figures before=$d/old after=$d/new model.strong_err_db
} -output "*| model | tt | strong_err_db | not run | 0.0098 | - |*" -match glob

test runs-2.3 {a figure that is not a number is an error} -body {
    figure_log $d/bad mix tt post.log {{gain_hi_db = nan}}
    printed $d/bad/spec/mix/tt
} -returnCodes error -match glob -result {*gain_hi_db*}

cleanupTests
