# offset.test: post_offset.tcl's extrapolated settled value, madder_iq's path.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas post_offset.tcl]

# 200 ns of offset bench output: vos plus a step decaying with tau (negative
# tau grows), with 5 mV of LO ripple a side and a 1.8 GHz common mode.
proc decay_file {path vos step tau args} {
    set o [dict merge {tstop 200e-9} $args]
    set t [gen::grid 0 [dict get $o tstop] 10e-12]
    set pi [expr {acos(-1.0)}]
    set h [lmap tc $t {expr {0.5 * ($vos + $step * exp(-$tc / $tau)) + 5e-3 * sin(2 * $pi * 1.8e9 * $tc)}}]
    set c [gen::wave $t {{0.7 0} {0.01 1.8e9}}]
    gen::tran $path $t [list v(ifp) [lmap a $c b $h {expr {$a + $b}}] v(ifn) [lmap a $c b $h {expr {$a - $b}}]]
}

# Run the post with extrapolate: {rc vos_mv log-line stderr}.
proc extrapolate {dir} {
    lassign [run_post post_offset.tcl $dir extrapolate] rc so se
    set f [figures $so]
    set v [expr {[dict exists $f vos_mv] ? [dict get $f vos_mv] : ""}]
    set line [lindex [lsearch -inline -all [split $so \n] {offset (*}] 0]
    return [list $rc $v $line $se]
}

test offset-1.1 {settle: a geometric sequence gives its limit} -body {
    lassign [post_offset::settle 1.5 1.25 1.125] v note
    list [near $v 1.0 1e-12] $note
} -result {1 {ratio 0.5, correction -0.125 mV}}

test offset-1.2 {settle: the design review's three means are not resolved} -body {
    post_offset::settle -1.2872 -1.2813 -1.2760
} -result {{} {second difference 0.0006 mV is below 0.004 mV}}

test offset-1.3 {settle: growing steps and alternating steps lie outside 0 to 1} -body {
    list [post_offset::settle 1.0 1.1 1.3] [post_offset::settle 1.0 1.1 1.05]
} -result {{{} {ratio 2 of the steps lies outside 0 to 1}} {{} {ratio -0.5 of the steps lies outside 0 to 1}}}

test offset-1.4 {settle: a ratio of 0.9 wants a correction of nine last steps, an error} -body {
    post_offset::settle 1.0 1.1 1.19
} -returnCodes error -match glob -result {extrapolated correction 0.81 mV is more than 4 times the last step 0.09 mV*}

test offset-1.5 {settle: a garbled mean fails} -body {
    post_offset::settle 1.0 nan 1.2
} -returnCodes error -result {window mean is not a finite number (nan)}

test offset-2.1 {a known exponential: 2 mV settled under a -3 mV step of 84 ns, recovered to 1 uV} -body {
    set e [outdir offset_decay]
    decay_file $e/offset.raw 2e-3 -3e-3 84e-9
    lassign [extrapolate $e] rc v line se
    # The last 10 ns alone is about 0.3 mV short, yet passes the two-window check.
    lassign [run_post post_offset.tcl $e] rc2 so2
    list $rc [near $v 2.0 1e-3] [string match {offset (*): extrapolated from the last three 40 ns windows*} $line] \
        $rc2 [near [dict get [figures $so2] vos_mv] 1.7 0.02]
} -result {0 1 1 0 1}

test offset-2.2 {a run already settled takes the two-window check and passes} -body {
    set e [outdir offset_flat]
    decay_file $e/offset.raw -4e-3 0.0 84e-9
    lassign [extrapolate $e] rc v line se
    list $rc [near $v -4.0 1e-4] [string match {*two-window check*second difference*below*} $line]
} -result {0 1 1}

test offset-2.3 {a tiny step, second difference below the residue, takes the two-window check} -body {
    set e [outdir offset_tiny]
    decay_file $e/offset.raw 1e-3 20e-6 84e-9
    lassign [extrapolate $e] rc v line se
    list $rc [near $v 1.0 2e-3] [string match {*two-window check*second difference*below 0.004 mV} $line]
} -result {0 1 1}

test offset-2.4 {a growing offset: ratio above 1, the two-window check fails it} -body {
    set e [outdir offset_grow]
    decay_file $e/offset.raw 1e-3 0.1e-3 -60e-9
    lassign [extrapolate $e] rc v line se
    list $rc $v [string match {*two-window check*ratio * outside 0 to 1} $line] \
        [string match {post_offset: not settled: vos_mv*} $se]
} -result {1 {} 1 1}

test offset-2.5 {a decay too slow to extrapolate (400 ns) fails on the correction's bound} -body {
    set e [outdir offset_slow]
    decay_file $e/offset.raw 1e-3 -2e-3 400e-9
    lassign [extrapolate $e] rc v line se
    list $rc $v [string match {post_offset: extrapolated correction * mV is more than 4 times the last step*} $se]
} -result {1 {} 1}

test offset-3.1 {garbled input: a truncated raw file fails} -body {
    set e [outdir offset_trunc]
    decay_file $e/offset.raw 2e-3 -3e-3 84e-9
    set fh [open $e/offset.raw rb]; set s [read $fh]; close $fh
    set fh [open $e/offset.raw wb]; puts -nonewline $fh [string range $s 0 end-80]; close $fh
    lassign [extrapolate $e] rc v line se
    list $rc $v [string match {post_offset: raw file *offset.raw: truncated data*} $se]
} -result {1 {} 1}

test offset-3.2 {a run shorter than three 40 ns windows fails} -body {
    set e [outdir offset_short]
    decay_file $e/offset.raw 2e-3 -3e-3 84e-9 tstop 100e-9
    lassign [extrapolate $e] rc v line se
    list $rc $v [string match {post_offset: short time axis*} $se]
} -result {1 {} 1}

test offset-3.3 {an argument other than extrapolate fails} -body {
    set e [outdir offset_arg]
    decay_file $e/offset.raw 2e-3 0.0 84e-9 tstop 30e-9
    lassign [run_post post_offset.tcl $e extrapolated] rc so se
    list $rc $so $se
} -result {1 {} {post_offset: unknown argument 'extrapolated': give none or extrapolate}}

cleanupTests
