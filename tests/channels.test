# channels.test: post_channels.tcl runs a single-mixer post on madder_iq's i and q folders.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# One range of a p1db sweep in dir: gain (dB) per step, tail minimum 0.4 V
# less 10 mV a step, as in p1db.test.
set powers {-30 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6}
proc sweep {dir r gains} {
    set pi [expr {acos(-1.0)}]
    set t [gen::grid 0 40e-9 15e-12]
    set i 0
    foreach p $::powers g $gains {
        set arf [expr {sqrt(8 * 50 * 1e-3 * pow(10, $p / 10.0)) / 2}]
        set aif [expr {$arf * pow(10.0, $g / 20.0)}]
        set h [lmap tc $t {expr {0.5 * $aif * sin(2 * $pi * 100e6 * $tc + 1.0)}}]
        set c [gen::wave $t {{0.7 0} {0.02 1.8e9}}]
        set vg [gen::wave $t [list {0.6 0} [list $arf 1.9e9]]]
        set tmin [expr {0.4 - 0.01 * $i}]
        set tail [lmap tc $t {expr {$tmin + 0.05 * (1 + cos(2 * $pi * 100e6 * $tc))}}]
        gen::tran [file join $dir p1db_${r}_m[expr {-$p}].raw] $t [list \
            v(ifp) [lmap a $c b $h {expr {$a + $b}}] v(ifn) [lmap a $c b $h {expr {$a - $b}}] \
            v(vg) $vg v(tail) $tail]
        incr i
    }
}

# Offset file: vos differential DC with LO ripple, as in mix.test.
proc offset_file {path vos} {
    set t [gen::grid 0 45e-9 6e-12]
    set pi [expr {acos(-1.0)}]
    set h [lmap tc $t {expr {0.5 * $vos + 5e-3 * sin(2 * $pi * 1.8e9 * $tc)}}]
    set c [gen::wave $t {{0.7 0} {0.01 1.8e9}}]
    gen::tran $path $t [list v(ifp) [lmap a $c b $h {expr {$a + $b}}] v(ifn) [lmap a $c b $h {expr {$a - $b}}]]
}

# Offset file of madder_iq's length: vos under a step decaying with 84 ns.
proc decay_file {path vos step} {
    set t [gen::grid 0 200e-9 10e-12]
    set pi [expr {acos(-1.0)}]
    set h [lmap tc $t {expr {0.5 * ($vos + $step * exp(-$tc / 84e-9)) + 5e-3 * sin(2 * $pi * 1.8e9 * $tc)}}]
    set c [gen::wave $t {{0.7 0} {0.01 1.8e9}}]
    gen::tran $path $t [list v(ifp) [lmap a $c b $h {expr {$a + $b}}] v(ifn) [lmap a $c b $h {expr {$a - $b}}]]
}

# Both channels' sweeps: I crosses at -9.4 dBm (low) and -12.25 dBm (high),
# Q one step later in each range, at -8.4 and -11.25 dBm.
proc channels {d} {
    sweep $d/i lo {2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 1.7 1.3 0.8 0.2 -0.5 -1.2}
    sweep $d/i hi {8.0 8.0 8.0 8.0 8.0 8.0 8.3 8.5 7.6 6.8 7.2 6.0 5.0 4.0 3.0 2.0}
    sweep $d/q lo {2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 1.7 1.3 0.8 0.2 -0.5}
    sweep $d/q hi {8.0 8.0 8.0 8.0 8.0 8.0 8.0 8.3 8.5 7.6 6.8 7.2 6.0 5.0 4.0 3.0}
}
set d [outdir channels]
channels $d

test channels-1.1 {post_p1db lo hi on both channels: every figure once per channel, suffixed} -body {
    lassign [run_post post_channels.tcl $d post_p1db lo hi] rc so se
    set f [figures $so]
    list $rc [lsort [dict keys $f]] \
        [near [dict get $f p1db_dbm_i] -9.4 0.02] [near [dict get $f p1db_dbm_q] -8.4 0.02] \
        [near [dict get $f p1db_hi_dbm_i] -12.25 0.02] [near [dict get $f p1db_hi_dbm_q] -11.25 0.02] \
        [near [dict get $f p1db_tail_v_i] 0.28 1e-4] [near [dict get $f p1db_tail_v_q] 0.27 1e-4] \
        [near [dict get $f p1db_gain_db_i] 2.85 0.03] [near [dict get $f p1db_gain_db_q] 2.85 0.03]
} -result {0 {p1db_dbm_i p1db_dbm_q p1db_gain_db_i p1db_gain_db_q p1db_hi_dbm_i p1db_hi_dbm_q p1db_hi_tail_v_i p1db_hi_tail_v_q p1db_tail_v_i p1db_tail_v_q} 1 1 1 1 1 1 1 1}

test channels-1.2 {the post's arguments pass through: hi alone} -body {
    lassign [run_post post_channels.tcl $d post_p1db hi] rc so se
    list $rc [lsort [dict keys [figures $so]]]
} -result {0 {p1db_hi_dbm_i p1db_hi_dbm_q p1db_hi_tail_v_i p1db_hi_tail_v_q}}

test channels-1.3 {post_offset on both channels, signs kept} -body {
    set e [outdir channels_offset]
    offset_file $e/i/offset.raw 3e-3
    offset_file $e/q/offset.raw -12e-3
    lassign [run_post post_channels.tcl $e post_offset] rc so se
    set f [figures $so]
    list $rc [lsort [dict keys $f]] [near [dict get $f vos_mv_i] 3.0 1e-3] [near [dict get $f vos_mv_q] -12.0 1e-3]
} -result {0 {vos_mv_i vos_mv_q} 1 1}

test channels-1.4 {post_offset extrapolate on both channels: the argument passes, each channel's path logged} -body {
    set e [outdir channels_offset_decay]
    decay_file $e/i/offset.raw 3e-3 -2e-3
    decay_file $e/q/offset.raw -1e-3 0.0
    lassign [run_post post_channels.tcl $e post_offset extrapolate] rc so se
    set f [figures $so]
    list $rc [near [dict get $f vos_mv_i] 3.0 1e-3] [near [dict get $f vos_mv_q] -1.0 1e-4] \
        [llength [lsearch -all [split $so \n] {offset (i): extrapolated *}]] \
        [llength [lsearch -all [split $so \n] {offset (q): two-window check*}]]
} -result {0 1 1 1 1}

test channels-2.1 {a missing channel folder fails} -body {
    set e [outdir channels_noq]
    sweep $e/i lo {2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 1.7 1.3 0.8 0.2 -0.5 -1.2}
    lassign [run_post post_channels.tcl $e post_p1db lo] rc so se
    list $rc $so $se
} -result {1 {} {post_channels: channel folder missing: q}}

test channels-2.2 {a missing file in one channel fails the run, the other channel's figures unprinted} -body {
    file rename $d/q/p1db_lo_m12.raw $d/held.raw
    lassign [run_post post_channels.tcl $d post_p1db lo hi] rc so se
    list $rc $so $se
} -cleanup {
    file rename $d/held.raw $d/q/p1db_lo_m12.raw
} -result {1 {} {post_channels: channel q: step missing: p1db_lo_m12.raw}}

test channels-2.3 {a missing offset file in one channel fails} -body {
    set e [outdir channels_offset_noi]
    file mkdir $e/i
    offset_file $e/q/offset.raw 1e-3
    lassign [run_post post_channels.tcl $e post_offset] rc so se
    list $rc [string match {post_channels: channel i: *offset.raw*} $se]
} -result {1 1}

test channels-2.4 {arguments to a post that takes none fail} -body {
    lassign [run_post post_channels.tcl $d post_mix lo] rc so se
    list $rc $se
} -result {1 {post_channels: post_mix takes no arguments (got: lo)}}

test channels-2.6 {post_offset with an argument other than extrapolate fails} -body {
    set e [outdir channels_offset_arg]
    offset_file $e/i/offset.raw 3e-3
    offset_file $e/q/offset.raw 1e-3
    lassign [run_post post_channels.tcl $e post_offset lo] rc so se
    list $rc $so $se
} -result {1 {} {post_channels: channel i: unknown argument 'lo': give none or extrapolate}}

test channels-2.5 {an unknown or missing post name fails} -body {
    lassign [run_post post_channels.tcl $d post_none] rc1 so1 se1
    lassign [run_post post_channels.tcl $d] rc2 so2 se2
    list $rc1 $se1 $rc2 [string match {post_channels: name a single-mixer post*} $se2]
} -result {1 {post_channels: no post post_none.tcl in meas} 1 1}

cleanupTests
