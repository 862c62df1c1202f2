# iq.test: quadrature figures of known phasors and of synthetic iq bench
# output, and post_iq.tcl end to end.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas post_iq.tcl]

set pi [expr {acos(-1.0)}]

# Closed-form IRR (dB) of a Q channel q_db above I and err_deg off quadrature
proc irr_closed {q_db err_deg} {
    set a [expr {pow(10.0, $q_db / 20.0)}]
    set c [expr {cos($err_deg * acos(-1.0) / 180.0)}]
    expr {10.0 * log10((1 + 2 * $a * $c + $a * $a) / (1 - 2 * $a * $c + $a * $a))}
}

# Complex number of magnitude m and angle deg, as {re im}
proc polar {m deg} {
    set r [expr {$deg * acos(-1.0) / 180.0}]
    list [expr {$m * cos($r)}] [expr {$m * sin($r)}]
}

# Phasors of one range: I gain g, Q a_db above it, Q's angle psi degrees from
# I at the wanted and -psi at the image, the mirror a real LO gives.
proc phasors {g a_db psi {image_db 0.0} {image_psi ""}} {
    set a [expr {pow(10.0, $a_db / 20.0)}]
    set gm [expr {$g * pow(10.0, $image_db / 20.0)}]
    if {$image_psi eq ""} {set image_psi [expr {-$psi}]}
    set w [dict create i [polar $g 37.0] q [polar [expr {$a * $g}] [expr {37.0 + $psi}]]]
    set m [dict create i [polar $gm -81.0] q [polar [expr {$a * $gm}] [expr {-81.0 + $image_psi}]]]
    list $w $m
}

test iq-1.1 {known phasors, Q 0.2 dB above I and 1.5 degrees past quadrature: the closed form} -body {
    lassign [phasors 2.5 0.2 91.5] w m
    lassign [post_iq::quadrature $w $m hi] e_db e_deg irr
    list [near $e_db 0.2 1e-9] [near $e_deg 1.5 1e-9] [near $irr [irr_closed 0.2 1.5] 1e-9] \
        [near $irr 35.1727 1e-4]
} -result {1 1 1 1}

test iq-1.2 {known phasors, Q 0.1 dB below I and 0.7 degrees short of quadrature: the closed form} -body {
    lassign [phasors 1.25 -0.1 89.3] w m
    lassign [post_iq::quadrature $w $m lo] e_db e_deg irr
    list [near $e_db -0.1 1e-9] [near $e_deg -0.7 1e-9] [near $irr [irr_closed -0.1 -0.7] 1e-9]
} -result {1 1 1}

test iq-2.1 {Q lagging I at the wanted: the same three figures} -body {
    set r {}
    foreach {a_db err} {0.2 1.5 -0.1 -0.7} {
        lassign [phasors 2.5 $a_db [expr {90.0 + $err}]] w m
        set lead [post_iq::quadrature $w $m hi]
        lassign [phasors 2.5 $a_db [expr {-90.0 + $err}]] w m
        set lag [post_iq::quadrature $w $m hi]
        foreach x $lead y $lag {
            lappend r [near $x $y 1e-9]
        }
    }
    set r
} -result {1 1 1 1 1 1}

test iq-2.2 {the mirror image, Q lagging by 90 degrees plus the error: the phase error changes sign, nothing else} -body {
    # phase_err_deg is the angle of Q over I less its nominal quarter turn,
    # so mirroring the quadrature turns its sign; the IRR goes as cos(theta).
    lassign [phasors 2.5 0.2 91.5] w m
    lassign [post_iq::quadrature $w $m hi] e_db e_deg irr
    lassign [phasors 2.5 0.2 -91.5] w m
    lassign [post_iq::quadrature $w $m hi] f_db f_deg jrr
    list [near $f_db $e_db 1e-9] [near $f_deg -1.5 1e-9] [near $jrr $irr 1e-9]
} -result {1 1 1}

test iq-3.1 {an image that comes out of the combination larger than the wanted is an error} -body {
    # The image converts as the wanted does (Q not mirrored), 0.5 dB stronger.
    lassign [phasors 2.5 0.2 91.5 0.5 91.5] w m
    post_iq::quadrature $w $m lo
} -returnCodes error -match glob -result {range lo: the image comes out of the combination at *, not below the wanted's *}

test iq-4.1 {Q not in quadrature: in phase, in antiphase, 46 degrees off either way} -body {
    set r {}
    foreach psi {0.0 180.0 -180.0 136.0 44.0 -44.0 -136.0} {
        lassign [phasors 2.5 0.0 $psi] w m
        catch {post_iq::quadrature $w $m hi} msg
        lappend r [string match {range hi: Q is * degrees from I at the wanted tone, not in quadrature} $msg]
    }
    set r
} -result {1 1 1 1 1 1 1}

test iq-4.2 {Q 44 degrees off quadrature is still taken, either way, with its phase error} -body {
    set r {}
    foreach psi {134.0 46.0 -46.0 -134.0} want {44.0 -44.0 44.0 -44.0} {
        lassign [phasors 2.5 0.0 $psi] w m
        lappend r [near [lindex [post_iq::quadrature $w $m hi] 1] $want 1e-9]
    }
    set r
} -result {1 1 1 1}

test iq-4.3 {no Q at all is an error} -body {
    set w [dict create i {1.0 0.5} q {0.0 0.0}]
    post_iq::quadrature $w $w hi
} -returnCodes error -result {range hi: Q is 0.0 degrees from I at the wanted tone, not in quadrature}

# Synthetic iq bench output.  A range is a dict: I gain (dB), Q over I (dB),
# Q's quarter turn (1: Q leads I at the wanted) and its error (degrees); the
# image's Q mirrors the wanted's unless image is "same", and the image's gain
# is image_db above.  Operating point: 5.0 mA high and 5.5 mA low from 1.2 V,
# I1 2.55 mA high and 1.1 times that low, Iref 250 uA; fol holds each
# follower's sink current (ip, in, qp, qn), under a 0.45 mA LO current.
set ranges {
    hi {gain 8.0 q_db 0.2 err 1.5 sign 1 image mirror image_db 0.0 idd 5.0e-3 i1 1.0 cm 0.9
        fol {0.70e-3 0.72e-3 0.74e-3 0.69e-3}}
    lo {gain 2.0 q_db -0.1 err -0.7 sign 1 image mirror image_db 0.0 idd 5.5e-3 i1 1.1 cm 0.85
        fol {0.68e-3 0.74e-3 0.78e-3 0.77e-3}}
}

# Time grids of 30 ns: 9 ps on average for the figures; a uniform 20 ps (the
# bench's step) where a case only has to fail.  A non-uniform grid as coarse
# as that moves the gate tone's DFT by 0.2 dB between windows.
set grids(9e-12) [gen::grid 0 30e-9 9e-12]
set grids(20e-12) {}
for {set i 0} {$i <= 1500} {incr i} {
    lappend grids(20e-12) [expr {$i * 20e-12}]
}

# One file.  opts: step, grow (relative growth of Q's IF per second), drop (a
# vector left out), only (the vectors kept, all when empty), idd_sign, name
# (the file's, in place of iq_RANGE_TONE.raw).
proc iq_file {dir range tone set args} {
    set o [dict merge {step 9e-12 grow 0.0 drift 0.0 drop "" only "" idd_sign 1 name ""} $args]
    set t $::grids([dict get $o step])
    set pi $::pi
    set f [dict get {w 1.9e9 m 1.7e9} $tone]
    set lo 1.8e9
    set arf 3.16e-3

    # gate tone and IF phasors
    set pr [expr {$tone eq "w" ? 0.4 : 1.3}]
    set phi [expr {$tone eq "w" ? $pr - 0.9 : 0.9 - $pr}]
    set gain [dict get $set gain]
    set psi [expr {[dict get $set sign] * 90.0 + [dict get $set err]}]
    if {$tone eq "m"} {
        set gain [expr {$gain + [dict get $set image_db]}]
        if {[dict get $set image] eq "mirror"} {set psi [expr {-$psi}]}
    }
    set ai [expr {$arf * pow(10.0, $gain / 20.0)}]
    set aq [expr {$ai * pow(10.0, [dict get $set q_db] / 20.0)}]
    set pq [expr {$phi + $psi * $pi / 180.0}]
    set grow [dict get $o grow]
    set vg [gen::wave $t [list {0.62 0} [list $arf $f $pr] [list 1e-3 $lo]]]
    set half_i [lmap tc $t {expr {0.5 * $ai * sin(2 * $pi * 100e6 * $tc + $phi)}}]
    set half_q [lmap tc $t {expr {0.5 * $aq * (1 + $grow * $tc) * sin(2 * $pi * 100e6 * $tc + $pq)}}]

    # IF sides, LO feedthrough common to both
    set feed [gen::wave $t [list [list 0.02 $lo] {0.004 3.6e9}]]
    # I's DC may decay as after a step through the buffer's AC coupling (57 ns)
    set drift [dict get $o drift]
    set ifip [lmap h $half_i c $feed tc $t {expr {0.75 + $c + $h + 0.5 * $drift * exp(-$tc / 57e-9)}}]
    set ifin [lmap h $half_i c $feed tc $t {expr {0.75 + $c - $h - 0.5 * $drift * exp(-$tc / 57e-9)}}]
    set ifqp [lmap h $half_q c $feed {expr {0.74 + $c + $h}}]
    set ifqn [lmap h $half_q c $feed {expr {0.74 + $c - $h}}]

    # drains and tails
    set cm [dict get $set cm]
    set cq [expr {$cm + 0.01}]
    set outip [gen::wave $t [list [list $cm 0] [list 0.06 $lo] {0.01 100e6}]]
    set outin [gen::wave $t [list [list $cm 0] [list -0.06 $lo] {-0.01 100e6}]]
    set outqp [gen::wave $t [list [list $cq 0] [list 0.06 $lo [expr {-$pi / 2}]] {0.01 100e6 0.3}]]
    set outqn [gen::wave $t [list [list $cq 0] [list -0.06 $lo [expr {-$pi / 2}]] {-0.01 100e6 0.3}]]
    # Both tails dip 0.2 V before 15 ns, which the windows must not see.
    set taili [lmap tc $t {expr {0.30 + 0.05 * cos(2 * $pi * 100e6 * $tc) - ($tc < 15e-9 ? 0.2 : 0.0)}}]
    set tailq [lmap tc $t {expr {0.32 + 0.05 * cos(2 * $pi * 100e6 * $tc) - ($tc < 15e-9 ? 0.2 : 0.0)}}]

    # supply and bias
    set vdd [gen::wave $t {{1.2 0}}]
    set idd0 [expr {[dict get $o idd_sign] * [dict get $set idd]}]
    set idd [gen::wave $t [list [list $idd0 0] {1e-3 3.6e9} {0.3e-3 100e6}]]
    set k [dict get $set i1]
    set i1i [gen::wave $t [list [list [expr {1.25e-3 * $k}] 0] [list 40e-6 $f]]]
    set i1q [gen::wave $t [list [list [expr {1.30e-3 * $k}] 0] [list 40e-6 $f 0.5]]]
    set iref [gen::wave $t {{250e-6 0} {2e-6 100e6}}]

    # followers
    foreach name {fip fin fqp fqn} sink [dict get $set fol] ph {0.0 3.1416 -1.5708 1.5708} {
        set $name [gen::wave $t [list [list $sink 0] [list 0.45e-3 $lo $ph]]]
    }

    set vecs {}
    foreach {n v} [list v(vdd) $vdd v(ifip) $ifip v(ifin) $ifin v(ifqp) $ifqp v(ifqn) $ifqn \
            vg $vg taili $taili tailq $tailq outip $outip outin $outin outqp $outqp outqn $outqn \
            idd $idd i1i $i1i i1q $i1q iref $iref fip $fip fin $fin fqp $fqp fqn $fqn] {
        if {$n eq [dict get $o drop]} continue
        if {[llength [dict get $o only]] && $n ni [dict get $o only]} continue
        lappend vecs $n $v
    }
    set name [dict get $o name]
    if {$name eq ""} {set name iq_${range}_$tone.raw}
    gen::tran [file join $dir $name] $t $vecs
}

# The vectors of the LO runs and of the mm bench
set short {v(ifip) v(ifin) v(ifqp) v(ifqn) vg}

# The LO runs, high range at the wanted: the I gain's step (dB), Q over I's
# (dB) and the phase error's (degrees).  The Q LO 5 % larger moves I by
# -0.01 dB and Q by +0.2 dB; its common mode 20 mV higher moves I by +0.02 dB,
# Q by -0.53 dB and Q's angle against I by 0.72 degrees.
set lo_runs {
    qamp {gain -0.01 q_db 0.21 err 0.0}
    qcm {gain 0.02 q_db -0.55 err 0.72}
}

# A range's settings with one LO run's steps added
proc lo_set {set steps} {
    dict for {k v} $steps {
        dict set set $k [expr {[dict get $set $k] + $v}]
    }
    return $set
}

# All six files; changes is a dict range -> {key value ...} over the ranges'
# settings.
proc iq_set {dir {changes {}} args} {
    foreach r {hi lo} {
        set s [dict get $::ranges $r]
        if {[dict exists $changes $r]} {set s [dict merge $s [dict get $changes $r]]}
        foreach tone {w m} {
            iq_file $dir $r $tone $s {*}$args
        }
        set settings($r) $s
    }
    foreach {run steps} $::lo_runs {
        iq_file $dir hi w [lo_set $settings(hi) $steps] name iq_hi_w_$run.raw only $::short {*}$args
    }
}

# A copy of the coarse set in its own folder
proc coarse_copy {name} {
    set e [outdir $name]
    foreach n [glob -directory $::coarse *.raw] {file copy $n $e}
    return $e
}

set d [outdir iq]
iq_set $d
lassign [run_post post_iq.tcl $d] rc so se
set base [figures $so]
set coarse [outdir iq_coarse]
iq_set $coarse {} step 20e-12

test iq-5.1 {end to end: every figure, and nothing on stderr} -body {
    list $rc $se [lsort [dict keys $base]]
} -result {0 {} {fol_in_min_ma fol_ip_min_ma fol_min_ma fol_qn_min_ma fol_qp_min_ma gain_err_db gain_err_lo_db gain_hi_i_db gain_hi_q_db gain_lo_i_db gain_lo_q_db i1_lo_share i1_ratio i1_split i1_ua ifp_cm_v iref_ua irr_db irr_lo_db lo_amp_i_db_pct lo_amp_q_db_pct lo_cm_i_db lo_cm_phase_deg lo_cm_q_db out_cm_lo_v out_cm_v phase_err_deg phase_err_lo_deg power_lo_mw power_mw step_i_db step_q_db tail_min_v}}

test iq-5.2 {end to end: the errors put in come out, and the IRR is the closed form's} -body {
    # The gate tone's DFT on this grid holds about 5e-4 of error, which the
    # IRR's normalisation to the gate carries: 0.006 dB here.
    set r {}
    foreach {n want tol} [list gain_err_db 0.2 1e-4 phase_err_deg 1.5 1e-3 irr_db [irr_closed 0.2 1.5] 0.01 \
            gain_err_lo_db -0.1 1e-4 phase_err_lo_deg -0.7 1e-3 irr_lo_db [irr_closed -0.1 -0.7] 0.01] {
        if {![near [dict get $base $n] $want $tol]} {
            lappend r "$n = [dict get $base $n], wanted $want"
        }
    }
    set r
} -result {}

test iq-5.3 {end to end: each channel's gain and step, tight enough for a factor of 2 or a swap} -body {
    set r {}
    foreach {n want} {gain_hi_i_db 8.0 gain_hi_q_db 8.2 gain_lo_i_db 2.0 gain_lo_q_db 1.9
            step_i_db 6.0 step_q_db 6.3} {
        if {![near [dict get $base $n] $want 0.01]} {
            lappend r "$n = [dict get $base $n], wanted $want"
        }
    }
    set r
} -result {}

test iq-5.4 {end to end: power, operating point and the followers' least currents} -body {
    set r {}
    foreach {n want tol} {power_mw 6.0 0.01 power_lo_mw 6.6 0.01 iref_ua 250 0.01 i1_ua 2550 0.1
            i1_ratio 10.2 1e-3 i1_split 1.04 1e-4 i1_lo_share 1.1 1e-4 tail_min_v 0.25 1e-4
            out_cm_v 0.9 1e-4 out_cm_lo_v 0.85 1e-4 ifp_cm_v 0.74 1e-4
            fol_ip_min_ma 0.23 0.003 fol_in_min_ma 0.27 0.003 fol_qp_min_ma 0.29 0.003
            fol_qn_min_ma 0.24 0.003 fol_min_ma 0.23 0.003} {
        if {![near [dict get $base $n] $want $tol]} {
            lappend r "$n = [dict get $base $n], wanted $want"
        }
    }
    set r
} -result {}

test iq-6.1 {end to end, Q lagging I at the wanted in both ranges: the same figures} -body {
    set e [outdir iq_lag]
    iq_set $e {hi {sign -1} lo {sign -1}}
    lassign [run_post post_iq.tcl $e] rc2 so2 se2
    set f [figures $so2]
    set r [list $rc2]
    dict for {n v} $base {
        if {![near [dict get $f $n] $v 1e-4]} {
            lappend r "$n = [dict get $f $n], wanted $v"
        }
    }
    set r
} -result {0}

test iq-7.1 {end to end on the uniform grid, where the DFT is exact: the IRR is the closed form's within 1e-3 dB} -body {
    lassign [run_post post_iq.tcl $coarse] rc2 so2 se2
    set f [figures $so2]
    set r [list $rc2]
    foreach {n want} [list irr_db [irr_closed 0.2 1.5] irr_lo_db [irr_closed -0.1 -0.7] \
            gain_err_db 0.2 phase_err_deg 1.5 gain_err_lo_db -0.1 phase_err_lo_deg -0.7] {
        if {![near [dict get $f $n] $want 1e-3]} {
            lappend r "$n = [dict get $f $n], wanted $want"
        }
    }
    set r
} -result {0}

test iq-7.2 {end to end: an image larger than the wanted in the low range fails, one line on stderr} -body {
    set e [coarse_copy iq_image]
    set s [dict merge [dict get $ranges lo] {image same image_db 0.5}]
    iq_file $e lo m $s step 20e-12
    lassign [run_post post_iq.tcl $e] rc2 so2 se2
    list $rc2 $so2 [llength [split $se2 \n]] \
        [string match {post_iq: range lo: the image comes out of the combination at *, not below the wanted's *} $se2]
} -result {1 {} 1 1}

test iq-7.3 {end to end: no ifqn in the last file read fails} -body {
    set e [coarse_copy iq_noifqn]
    iq_file $e lo m [dict get $ranges lo] step 20e-12 drop v(ifqn)
    lassign [run_post post_iq.tcl $e] rc2 so2 se2
    list $rc2 $so2 [string match {post_iq: vector 'ifqn' missing in *iq_lo_m.raw*} $se2]
} -result {1 {} 1}

test iq-7.4 {end to end: no follower current fails} -body {
    set e [coarse_copy iq_nofqn]
    iq_file $e hi m [dict get $ranges hi] step 20e-12 drop fqn
    lassign [run_post post_iq.tcl $e] rc2 so2 se2
    list $rc2 [string match {post_iq: vector 'fqn' missing in *iq_hi_m.raw*} $se2]
} -result {1 1}

test iq-7.5 {end to end: a truncated raw file fails} -body {
    set e [coarse_copy iq_trunc]
    set fh [open $e/iq_hi_m.raw rb]; set s [read $fh]; close $fh
    set fh [open $e/iq_hi_m.raw wb]; puts -nonewline $fh [string range $s 0 end-80]; close $fh
    lassign [run_post post_iq.tcl $e] rc2 so2 se2
    list $rc2 $so2 [string match {post_iq: raw file *iq_hi_m.raw: truncated data*} $se2]
} -result {1 {} 1}

test iq-7.6 {end to end: a missing file fails} -body {
    set e [coarse_copy iq_nofile]
    file delete $e/iq_lo_w.raw
    lassign [run_post post_iq.tcl $e] rc2 so2 se2
    list $rc2 [string match {post_iq: raw file missing:*iq_lo_w.raw} $se2]
} -result {1 1}

test iq-7.7 {end to end: Q's IF growing 1 % in 10 ns fails 'not settled'} -body {
    set e [coarse_copy iq_grow]
    iq_file $e hi w [dict get $ranges hi] step 20e-12 grow 1e6
    lassign [run_post post_iq.tcl $e] rc2 so2 se2
    list $rc2 [string match {post_iq: not settled: gain of channel q, range hi, tone w *} $se2]
} -result {1 1}

test iq-7.8 {end to end: a negative supply current fails} -body {
    set e [coarse_copy iq_neg]
    iq_file $e lo w [dict get $ranges lo] step 20e-12 idd_sign -1
    lassign [run_post post_iq.tcl $e] rc2 so2 se2
    list $rc2 [string match {post_iq: supply power * (lo range) is not positive*} $se2]
} -result {1 1}

test iq-8.1 {a DC step decaying through the AC coupling: the plain DFT would not settle, the post takes the drift out} -body {
    set e [outdir iq_drift]
    # 5 mV decaying with 57 ns: the plain DFT's two windows differ by 0.063 dB
    iq_set $e {} drift 5e-3
    # the plain single-bin DFT of the low range's wanted, I channel, two windows
    set dl [raw::read $e/iq_lo_w.raw]
    set t [raw::vector $dl time]
    set x [meas::sub [raw::vector $dl ifip] [raw::vector $dl ifin]]
    lassign [meas::windows $t $meas::span] t0 t1 s0 s1
    set a [dict get [dft::bin $t $x 100e6 $t0 $t1] mag]
    set b [dict get [dft::bin $t $x 100e6 $s0 $s1] mag]
    lassign [run_post post_iq.tcl $e] rc so se
    set f [figures $so]
    set worst 0.0
    foreach n {gain_hi_i_db gain_lo_i_db gain_err_db gain_err_lo_db} {
        set worst [expr {max($worst, abs([dict get $f $n] - [dict get $base $n]))}]
    }
    list [expr {abs(20 * log10($a / $b)) > 0.05}] $rc $se [expr {$worst < 0.002}] \
        [expr {abs([dict get $f phase_err_deg] - [dict get $base phase_err_deg]) < 0.005}]
} -result {1 0 {} 1 1}


test iq-9.1 {LO change from known phasors: each channel's gain step and Q's turn against I, a common turn left out} -body {
    lassign [phasors 2.5 0.2 91.5] w
    set common 11.0
    set c [dict create \
        i [post_iq::cmul [dict get $w i] [polar [expr {pow(10.0, -0.01 / 20.0)}] $common]] \
        q [post_iq::cmul [dict get $w q] [polar [expr {pow(10.0, 0.2 / 20.0)}] [expr {$common + 0.72}]]]]
    lassign [post_iq::lo_change $w $c "test"] di dq turn
    list [near $di -0.01 1e-9] [near $dq 0.2 1e-9] [near $turn 0.72 1e-9]
} -result {1 1 1}

test iq-9.2 {LO change across the half turn: Q over I from 179.6 to -179.7 degrees is +0.7, and back -0.7} -body {
    set a [dict create i {1.0 0.0} q [polar 1.0 179.6]]
    set b [dict create i {1.0 0.0} q [polar 1.0 -179.7]]
    list [near [lindex [post_iq::lo_change $a $b up] 2] 0.7 1e-9] \
        [near [lindex [post_iq::lo_change $b $a down] 2] -0.7 1e-9]
} -result {1 1}

test iq-9.3 {LO change with no I tone in the changed run is an error} -body {
    lassign [phasors 2.5 0.2 91.5] w
    post_iq::lo_change $w [dict create i {0.0 0.0} q [dict get $w q]] "Q LO 5 % larger"
} -returnCodes error -result {zero numerator in gain of channel i, Q LO 5 % larger over nominal (no tone found)}

test iq-9.4 {end to end: the LO runs' steps come out, the amplitude's per percent of its 5 % step} -body {
    set r {}
    foreach {n want} {lo_amp_i_db_pct -0.002 lo_amp_q_db_pct 0.04 lo_cm_i_db 0.02 lo_cm_q_db -0.53
            lo_cm_phase_deg 0.72} {
        if {![near [dict get $base $n] $want 1e-4]} {
            lappend r "$n = [dict get $base $n], wanted $want"
        }
    }
    set r
} -result {}

test iq-9.5 {end to end: the LO figures do not depend on the quadrature's sign} -body {
    set e [outdir iq_lo_lag]
    iq_set $e {hi {sign -1} lo {sign -1}}
    lassign [run_post post_iq.tcl $e] rc2 so2 se2
    set f [figures $so2]
    set r [list $rc2]
    foreach n {lo_amp_i_db_pct lo_amp_q_db_pct lo_cm_i_db lo_cm_q_db lo_cm_phase_deg} {
        if {![near [dict get $f $n] [dict get $base $n] 1e-6]} {
            lappend r "$n = [dict get $f $n], wanted [dict get $base $n]"
        }
    }
    set r
} -result {0}

test iq-9.6 {end to end: either LO run missing fails, and nothing is printed} -body {
    set r {}
    foreach run {qamp qcm} {
        set e [coarse_copy iq_no$run]
        file delete $e/iq_hi_w_$run.raw
        lassign [run_post post_iq.tcl $e] rc2 so2 se2
        lappend r $rc2 $so2 [string match "post_iq: raw file missing:*iq_hi_w_$run.raw" $se2]
    }
    set r
} -result {1 {} 1 1 {} 1}

test iq-9.7 {end to end: an LO run without the gate's voltage fails} -body {
    set e [coarse_copy iq_lo_novg]
    iq_file $e hi w [lo_set [dict get $ranges hi] [dict get $lo_runs qcm]] step 20e-12 \
        name iq_hi_w_qcm.raw only $short drop vg
    lassign [run_post post_iq.tcl $e] rc2 so2 se2
    list $rc2 [string match {post_iq: vector 'vg' missing in *iq_hi_w_qcm.raw*} $se2]
} -result {1 1}

test iq-9.8 {end to end: Q's IF growing in the amplitude run fails 'not settled'} -body {
    set e [coarse_copy iq_lo_grow]
    iq_file $e hi w [lo_set [dict get $ranges hi] [dict get $lo_runs qamp]] step 20e-12 \
        name iq_hi_w_qamp.raw only $short grow 1e6
    lassign [run_post post_iq.tcl $e] rc2 so2 se2
    list $rc2 [string match {post_iq: not settled: gain of channel q, range hi, tone w, qamp *} $se2]
} -result {1 1}

# The mm bench's output: the high range's two files, with its vectors alone
proc mm_set {dir args} {
    foreach tone {w m} {
        iq_file $dir hi $tone [dict get $::ranges hi] only $::short {*}$args
    }
}

test iq-10.1 {mismatch mode: exactly the high range's three figures, as the full post prints them} -body {
    set e [outdir iq_mm]
    mm_set $e
    lassign [run_post post_iq.tcl $e mismatch] rc2 so2 se2
    set f [figures $so2]
    set same [lmap n {gain_err_db phase_err_deg irr_db} {expr {[dict get $f $n] eq [dict get $base $n]}}]
    list $rc2 $se2 $same [lsort [dict keys $f]]
} -result {0 {} {1 1 1} {gain_err_db irr_db phase_err_deg}}

test iq-10.2 {mismatch mode: the errors put in come out on the uniform grid} -body {
    set e [outdir iq_mm_coarse]
    mm_set $e step 20e-12
    lassign [run_post post_iq.tcl $e mismatch] rc2 so2 se2
    set f [figures $so2]
    set r [list $rc2]
    foreach {n want} [list gain_err_db 0.2 phase_err_deg 1.5 irr_db [irr_closed 0.2 1.5]] {
        if {![near [dict get $f $n] $want 1e-3]} {
            lappend r "$n = [dict get $f $n], wanted $want"
        }
    }
    set r
} -result {0}

test iq-10.3 {mismatch mode: no image file fails} -body {
    set e [outdir iq_mm_noimage]
    mm_set $e step 20e-12
    file delete $e/iq_hi_m.raw
    lassign [run_post post_iq.tcl $e mismatch] rc2 so2 se2
    list $rc2 $so2 [string match {post_iq: raw file missing:*iq_hi_m.raw} $se2]
} -result {1 {} 1}

test iq-10.4 {mismatch mode: a wanted tone without ifqp fails} -body {
    set e [outdir iq_mm_noifqp]
    mm_set $e step 20e-12
    iq_file $e hi w [dict get $ranges hi] step 20e-12 only $short drop v(ifqp)
    lassign [run_post post_iq.tcl $e mismatch] rc2 so2 se2
    list $rc2 [string match {post_iq: vector 'ifqp' missing in *iq_hi_w.raw*} $se2]
} -result {1 1}

test iq-10.5 {an unknown mode fails before reading anything} -body {
    lassign [run_post post_iq.tcl $d lo] rc2 so2 se2
    list $rc2 $so2 $se2
} -result {1 {} {post_iq: unknown mode 'lo': give none, or mismatch}}

cleanupTests
