# post_noise.tcl: noise figure referred to M1's gate, an ESTIMATE (datasheet, Noise).
#
# ngspice has no periodic noise analysis.  The bench freezes the LO at 16
# phases of one period and runs .noise at 100 MHz at each; this script averages
# the output noise power over the phases and refers it to the input with the
# conversion gain of a transient run.  It is an estimate: the frozen switching
# pair does not fold noise from the LO harmonics' sidebands the way the
# switching one does.
#
# Run after the noise bench as  tclsh meas/post_noise.tcl  with SIGNOFF_DIR set.
# Reads noise_0.raw ... noise_15.raw (.noise output: vectors frequency and
# onoise_spectrum in V/sqrt(Hz); the point at 100 MHz is taken) and
# noise_gain.raw (transient as mix_hi: time, ifp, ifn, vg).
#   nf_ssb_db   10 log10( mean_k(onoise_k^2) / (Gc^2 4 k T0 Rs) ), T0 = 290 K,
#               Rs = 50 ohm, Gc the gain from the gate to the differential IF;
#               the source's noise 4 k T0 Rs is taken at the gate in full, as
#               the gain is
#   gc_db       20 log10 Gc
#   onoise_nv   sqrt(mean_k(onoise_k^2)), nV/sqrt(Hz)

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval post_noise {
    # Largest change of the gain between the last 10 ns window and the one
    # before it, as in post_mix.
    variable settle_db 0.05
    variable phases 16
    variable rs 50.0
    # Relative tolerance when finding the 100 MHz point on the frequency axis.
    variable ftol 1e-6
}

# Output noise density at f in a .noise raw file.
proc post_noise::onoise_at {path f} {
    variable ftol
    set plot ""
    foreach p [raw::readall $path] {
        if {![catch {raw::vector $p onoise_spectrum}]} {
            set plot $p
            break
        }
    }
    if {$plot eq ""} {
        error "no plot with onoise_spectrum in [file tail $path]"
    }
    set fr [raw::vector $plot frequency]
    set on [raw::vector $plot onoise_spectrum]
    foreach fi $fr vi $on {
        if {abs($fi - $f) <= $ftol * $f} {
            return $vi
        }
    }
    error "no point at $f Hz in [file tail $path] (frequencies: [join $fr {, }])"
}

proc post_noise::run {dir} {
    variable settle_db
    variable phases
    variable rs
    for {set k 0} {$k < $phases} {incr k} {
        set f [file join $dir noise_$k.raw]
        if {![file exists $f]} {
            error "phase missing: noise_$k.raw"
        }
    }
    set on {}
    for {set k 0} {$k < $phases} {incr k} {
        lappend on [onoise_at [file join $dir noise_$k.raw] $meas::f_if]
    }
    set d [meas::load $dir noise_gain.raw]
    set gdb [dict get [meas::settled_gain $d gc_db $settle_db] gain_db]
    set gc [expr {pow(10.0, $gdb / 20.0)}]
    set nf [meas::nf_frozen $on $gc $rs]
    set ms 0.0
    foreach v $on {set ms [expr {$ms + $v * $v}]}
    set rms [expr {sqrt($ms / [llength $on])}]
    return [list nf_ssb_db $nf gc_db $gdb onoise_nv [expr {$rms * 1e9}]]
}

if {[meas::is_main [info script]]} {
    meas::main post_noise {post_noise::run [meas::rundir]}
}
