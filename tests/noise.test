# noise.test: the 16-phase noise estimate and post_noise.tcl end to end.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas post_noise.tcl]

set kT4R [expr {4 * 1.380649e-23 * 290.0 * 50.0}]

test noise-1.1 {mean of squares, not square of the mean} -body {
    # Densities 2 and 4: mean square 10, square of the mean 9 (0.46 dB apart).
    set on {}
    for {set k 0} {$k < 16} {incr k} {lappend on [expr {$k % 2 ? 4e-9 : 2e-9}]}
    set nf [meas::nf_frozen $on 2.0 50.0]
    list [near $nf [expr {10 * log10(10e-18 / (4.0 * $kT4R))}] 1e-9] \
        [near $nf [expr {10 * log10(9e-18 / (4.0 * $kT4R))}] 0.3]
} -result {1 0}

test noise-1.2 {a source-only output gives 0 dB: onoise^2 = Gc^2 4 k T0 Rs} -body {
    near [meas::nf_frozen [list [expr {3.0 * sqrt($kT4R)}]] 3.0 50.0] 0.0 1e-9
} -result 1

test noise-1.3 {zero gain is an error} -body {
    meas::nf_frozen {1e-9} 0.0 50.0
} -returnCodes error -match glob -result {zero denominator*}

# Noise phases: frequency 50, 100 and 200 MHz; density at 100 MHz 2 nV for even
# phases, 4 nV for odd; other points decoys.  Odd phases add an integrated-noise
# plot first, as a second plot in the file would come.
set d [outdir noise]
proc noise_file {path on100 {freqs {50e6 100e6 200e6}} {format binary}} {
    set on [lmap f $freqs {expr {$f == 100e6 ? $on100 : 99e-9}}]
    set s ""
    if {[string match *1.raw $path] || [string match *3.raw $path]} {
        append s [gen::plot "Integrated Noise" {v(inoise_total) v(onoise_total)} {voltage voltage} {{1e-6} {2e-6}} binary]
    }
    append s [gen::plot "Noise Spectral Density Curves" {frequency onoise_spectrum inoise_spectrum} \
        {frequency voltage voltage} [list $freqs $on [lmap f $freqs {expr {1e-9}}]] $format]
    gen::write_bytes $path $s
}
for {set k 0} {$k < 16} {incr k} {
    noise_file $d/noise_$k.raw [expr {$k % 2 ? 4e-9 : 2e-9}] {50e6 100e6 200e6} [expr {$k % 3 ? "binary" : "ascii"}]
}
mix_file $d/noise_gain.raw 8.0

test noise-2.1 {post_noise end to end} -body {
    lassign [run_post post_noise.tcl $d] rc so se
    set f [figures $so]
    set gc [expr {pow(10, 8.0 / 20)}]
    list $rc [lsort [dict keys $f]] \
        [near [dict get $f nf_ssb_db] [expr {10 * log10(10e-18 / ($gc * $gc * $kT4R))}] 0.01] \
        [near [dict get $f gc_db] 8.0 0.01] [near [dict get $f onoise_nv] [expr {sqrt(10)}] 1e-4]
} -result {0 {gc_db nf_ssb_db onoise_nv} 1 1 1}

test noise-2.2 {a missing phase is an error} -body {
    file rename $d/noise_7.raw $d/held.raw
    lassign [run_post post_noise.tcl $d] rc so se
    list $rc $so $se
} -cleanup {
    file rename $d/held.raw $d/noise_7.raw
} -result {1 {} {post_noise: phase missing: noise_7.raw}}

test noise-2.3 {no point at 100 MHz is an error} -body {
    noise_file $d/nof.raw 2e-9 {50e6 99e6 200e6}
    post_noise::onoise_at $d/nof.raw 100e6
} -returnCodes error -match glob -result {no point at 100e6 Hz in nof.raw*}

test noise-2.4 {the 100 MHz point is taken, not another} -body {
    noise_file $d/one.raw 3e-9 {100e6 1e9}
    near [post_noise::onoise_at $d/one.raw 100e6] 3e-9 1e-24
} -result 1

cleanupTests
