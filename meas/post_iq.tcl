# post_iq.tcl: madder_iq's channels, their quadrature and the image rejection.
#
# Run after the iq bench as  tclsh meas/post_iq.tcl  with SIGNOFF_DIR set.
# Reads iq_R_T.raw for the ranges R (hi, lo) and the tones T (w, the wanted at
# 1.9 GHz; m, the image at 1.7 GHz), with vectors time, ifip, ifin, ifqp, ifqn,
# vg, vdd, idd, taili, tailq, outip, outin, outqp, outqn, i1i, i1q, iref and
# the follower currents fip, fin, fqp, fqn.  Figures over the last 10 ns:
#   gain_R_C_db          channel C (i, q) at the wanted: IF at 100 MHz over vg
#   step_C_db            gain_hi_C_db - gain_lo_C_db
#   gain_err_db, phase_err_deg      Q against I at the wanted, high range: the
#                        gain of Q over I, and the angle of Q over I less its
#                        nominal +90 or -90 degrees (whichever the wanted shows)
#   gain_err_lo_db, phase_err_lo_deg    the same, low range
#   irr_db, irr_lo_db    the ideal quadrature combination, wanted over image
#   power_mw, power_lo_mw
#   iref_ua, i1_ua, i1_ratio, i1_split (Q over I), i1_lo_share, tail_min_v,
#   out_cm_v, out_cm_lo_v, ifp_cm_v   operating point, high range unless named
#   fol_ip_min_ma to fol_qn_min_ma, fol_min_ma   each follower's least current, both ranges
#   lo_amp_i_db_pct, lo_amp_q_db_pct   each channel's gain change with the Q LO 5 %
#                        larger (iq_hi_w_qamp.raw), in dB per percent
#   lo_cm_i_db, lo_cm_q_db, lo_cm_phase_deg   each channel's gain change and the
#                        change of Q's angle against I with the Q LO's common mode
#                        20 mV higher (iq_hi_w_qcm.raw)
# Both LO runs are the high range at the wanted, against iq_hi_w.raw.
#
# As  tclsh meas/post_iq.tcl mismatch  it reads iq_hi_w.raw and iq_hi_m.raw
# alone, with time, ifip, ifin, ifqp, ifqn and vg, and prints gain_err_db,
# phase_err_deg and irr_db of the high range (the mm bench, one a seed).
# The IF's slow drift is taken out before each DFT (detrend below).

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval post_iq {
    variable settle_db 0.05
    # The Q IF must sit within this of 90 degrees from the I IF, either way.
    variable quad_tol_deg 45.0
    variable vectors {time ifip ifin ifqp ifqn vg vdd idd taili tailq outip outin outqp outqn
        i1i i1q iref fip fin fqp fqn}
    variable tones {w 1.9e9 m 1.7e9}
    # the mismatch mode's files and the LO runs hold these alone
    variable short_vectors {time ifip ifin ifqp ifqn vg}
    variable lo_amp_pct 5.0
}

# Complex helpers on {re im} pairs.
proc post_iq::cdiv {a b what} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {!($d > 0)} {
        error "zero denominator in $what"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}
proc post_iq::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}
proc post_iq::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc post_iq::cabs {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}
proc post_iq::carg {a} {
    lassign $a ar ai
    return [expr {atan2($ai, $ar)}]
}

# One channel's IF over the gate's tone, as {re im}, over [t0, t1].  x is the
# channel's differential IF with its drift taken out.
proc post_iq::phasor {t x vg c f t0 t1} {
    set cif [dft::bin $t $x $meas::f_if $t0 $t1]
    set crf [dft::bin $t $vg $f $t0 $t1]
    set h [cdiv [list [dict get $cif re] [dict get $cif im]] \
        [list [dict get $crf re] [dict get $crf im]] "channel $c (IF over gate at $f Hz)"]
    if {!([cabs $h] > 0)} {
        error "channel $c: no IF tone at $meas::f_if Hz"
    }
    return $h
}

# The IF's DC still drifts under mismatch: the operating point holds the LO at
# its common mode, where a pair's mismatch splits the current otherwise than the
# running LO does, and that step decays through the buffer's AC coupling (about
# 57 ns).  A slope over a window leaks into the 100 MHz bin (0.26 mV of IF at
# 1 mV per 10 ns), so the drift is taken out before the DFT.  Every 10 ns window
# holds whole periods of every tone, so means over windows sliding across
# [s0, t1] see the drift alone; a quadratic fitted to them is subtracted.
proc post_iq::detrend {t x s0 t0 t1} {
    set span [expr {$t0 - $s0}]
    set n 11
    set rows {}
    set means {}
    for {set j 0} {$j < $n} {incr j} {
        set a [expr {$s0 + $j * ($t1 - $t0) / ($n - 1)}]
        set u [expr {($a + 0.5 * $span - $t0) / $span}]
        lappend rows [list 1.0 $u [expr {$u * $u + 1.0 / 12}]]
        lappend means [dft::mean $t $x $a [expr {$a + $span}]]
    }

    # least squares: the normal equations of c0 + c1 u + c2 (u^2 + 1/12)
    set ata {}
    set atb {}
    foreach r {0 1 2} {
        set line {}
        foreach k {0 1 2} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $r] * [lindex $row $k]}]
            }
            lappend line $sum
        }
        lappend ata $line
        set sum 0.0
        foreach row $rows m $means {
            set sum [expr {$sum + [lindex $row $r] * $m}]
        }
        lappend atb $sum
    }
    lassign [solve3 $ata $atb] c0 c1 c2
    return [lmap tc $t xc $x {
        set u [expr {($tc - $t0) / $span}]
        expr {$xc - ($c0 + $c1 * $u + $c2 * $u * $u)}
    }]
}

# Solve a 3 x 3 system m c = b (m a list of rows) by Cramer's rule.
proc post_iq::solve3 {m b} {
    set det {{m} {
        expr {[lindex $m 0 0] * ([lindex $m 1 1] * [lindex $m 2 2] - [lindex $m 1 2] * [lindex $m 2 1])
            - [lindex $m 0 1] * ([lindex $m 1 0] * [lindex $m 2 2] - [lindex $m 1 2] * [lindex $m 2 0])
            + [lindex $m 0 2] * ([lindex $m 1 0] * [lindex $m 2 1] - [lindex $m 1 1] * [lindex $m 2 0])}
    }}
    set d [apply $det $m]
    if {$d == 0} {
        error "drift fit: singular system"
    }
    set out {}
    foreach k {0 1 2} {
        set mk $m
        foreach r {0 1 2} {
            lset mk $r $k [lindex $b $r]
        }
        lappend out [expr {[apply $det $mk] / $d}]
    }
    return $out
}

# Both channels of one run, checked for settling: dict i -> {re im}, q -> {re im}.
proc post_iq::channels {data name f} {
    variable settle_db
    set t [raw::vector $data time]
    set vg [raw::vector $data vg]
    lassign [meas::windows $t $meas::span] t0 t1 s0 s1
    set out {}
    foreach c {i q} {
        set x [meas::sub [raw::vector $data if${c}p] [raw::vector $data if${c}n]]
        set x [detrend $t $x $s0 $t0 $t1]
        set h [phasor $t $x $vg $c $f $t0 $t1]
        set hp [phasor $t $x $vg $c $f $s0 $s1]
        meas::settled "gain of channel $c, $name" [meas::db20 [cabs $h] 1.0 $name] \
            [meas::db20 [cabs $hp] 1.0 $name] $settle_db dB
        dict set out $c $h
    }
    return $out
}

# One run's file, every vector in names checked, and both channels:
# {data channels}.
proc post_iq::read_run {dir file name f names} {
    set data [meas::load $dir $file]
    foreach v $names {
        raw::vector $data $v
    }
    return [list $data [channels $data $name $f]]
}

# Each channel's gain change (dB) from the nominal run's channels to a
# changed run's, and the change of Q's angle against I (degrees, within 180).
proc post_iq::lo_change {nominal changed what} {
    set out {}
    foreach c {i q} {
        lappend out [meas::db20 [cabs [dict get $changed $c]] [cabs [dict get $nominal $c]] \
            "gain of channel $c, $what over nominal"]
    }
    set r0 [cdiv [dict get $nominal q] [dict get $nominal i] "Q over I, nominal"]
    set r1 [cdiv [dict get $changed q] [dict get $changed i] "Q over I, $what"]
    set turn [cdiv $r1 $r0 "Q over I, $what over nominal"]
    lappend out [expr {[carg $turn] * 180.0 / acos(-1.0)}]
    return $out
}

# Quadrature of one range from the wanted's and the image's channels.  The
# wanted fixes the sign s of Q's quarter turn against I; the combination
# I + Q exp(-j s pi/2) then adds the wanted and cancels the image.  Returns
# gain_err_db phase_err_deg irr_db.
proc post_iq::quadrature {wanted image range} {
    variable quad_tol_deg
    set pi [expr {acos(-1.0)}]
    set r [cdiv [dict get $wanted q] [dict get $wanted i] "Q over I, range $range"]
    set ph [expr {[carg $r] * 180.0 / $pi}]
    if {abs(abs($ph) - 90.0) > $quad_tol_deg} {
        error [format "range %s: Q is %.1f degrees from I at the wanted tone, not in quadrature" $range $ph]
    }
    set s [expr {$ph > 0 ? 1 : -1}]
    set err_deg [expr {$ph - $s * 90.0}]
    set err_db [meas::db20 [cabs $r] 1.0 "gain of Q over I, range $range"]
    set turn [list 0.0 [expr {-$s}]]
    set aw [cabs [cadd [dict get $wanted i] [cmul [dict get $wanted q] $turn]]]
    set am [cabs [cadd [dict get $image i] [cmul [dict get $image q] $turn]]]
    if {!($am < $aw)} {
        error [format "range %s: the image comes out of the combination at %.4g, not below the wanted's %.4g" $range $am $aw]
    }
    set irr [meas::db20 $aw $am "IRR, range $range"]
    return [list $err_db $err_deg $irr]
}

proc post_iq::run {dir} {
    variable vectors
    variable tones
    variable short_vectors
    variable lo_amp_pct
    foreach r {hi lo} {
        foreach {tone f} $tones {
            lassign [read_run $dir iq_${r}_$tone.raw "range $r, tone $tone" $f $vectors] \
                d($r,$tone) h($r,$tone)
        }
    }

    set out {}
    foreach r {hi lo} {
        foreach c {i q} {
            set g($r,$c) [meas::db20 [cabs [dict get $h($r,w) $c]] 1.0 "gain, range $r, channel $c"]
            lappend out gain_${r}_${c}_db $g($r,$c)
        }
    }
    foreach c {i q} {
        lappend out step_${c}_db [expr {$g(hi,$c) - $g(lo,$c)}]
    }
    foreach r {hi lo} suffix {"" _lo} {
        lassign [quadrature $h($r,w) $h($r,m) $r] err_db err_deg irr
        lappend out gain_err${suffix}_db $err_db phase_err${suffix}_deg $err_deg irr${suffix}_db $irr
    }

    # power, each range at the wanted
    foreach r {hi lo} suffix {"" _lo} {
        set dr $d($r,w)
        set t [raw::vector $dr time]
        lassign [meas::windows $t $meas::span] t0 t1
        set p [dft::mean $t [meas::mul [raw::vector $dr vdd] [raw::vector $dr idd]] $t0 $t1]
        if {!($p > 0)} {
            error "supply power $p W ($r range) is not positive (idd must be positive into the chip)"
        }
        lappend out power${suffix}_mw [expr {$p * 1e3}]
        set w($r) [list $t $t0 $t1]
    }

    # operating point, high range at the wanted
    set hi $d(hi,w)
    lassign $w(hi) t t0 t1
    set iref [dft::mean $t [raw::vector $hi iref] $t0 $t1]
    set i1i [dft::mean $t [raw::vector $hi i1i] $t0 $t1]
    set i1q [dft::mean $t [raw::vector $hi i1q] $t0 $t1]
    set i1 [expr {$i1i + $i1q}]
    lappend out iref_ua [expr {$iref * 1e6}] i1_ua [expr {$i1 * 1e6}]
    lappend out i1_ratio [meas::div $i1 $iref "i1_ratio (mean i1 / mean iref)"]
    lappend out i1_split [meas::div $i1q $i1i "i1_split (mean i1, Q over I)"]
    lassign $w(lo) tl l0 l1
    set i1_lo [expr {[dft::mean $tl [raw::vector $d(lo,w) i1i] $l0 $l1] + [dft::mean $tl [raw::vector $d(lo,w) i1q] $l0 $l1]}]
    lappend out i1_lo_share [meas::div $i1_lo $i1 "i1_lo_share (mean i1, low range / high range)"]
    lappend out tail_min_v [expr {min([dft::min $t [raw::vector $hi taili] $t0 $t1], [dft::min $t [raw::vector $hi tailq] $t0 $t1])}]
    foreach r {hi lo} name {out_cm_v out_cm_lo_v} {
        lassign $w($r) tr r0 r1
        set cm {}
        foreach c {i q} {
            lappend cm [dft::mean $tr [meas::avg [raw::vector $d($r,w) out${c}p] [raw::vector $d($r,w) out${c}n]] $r0 $r1]
        }
        lappend out $name [tcl::mathfunc::min {*}$cm]
    }
    set cm {}
    foreach c {i q} {
        lappend cm [dft::mean $t [meas::avg [raw::vector $hi if${c}p] [raw::vector $hi if${c}n]] $t0 $t1]
    }
    lappend out ifp_cm_v [tcl::mathfunc::min {*}$cm]

    # followers' least current over the window, both ranges at the wanted
    set least {}
    foreach f {ip in qp qn} {
        set m {}
        foreach r {hi lo} {
            lassign $w($r) tr r0 r1
            lappend m [dft::min $tr [raw::vector $d($r,w) f$f] $r0 $r1]
        }
        set m [expr {1e3 * [tcl::mathfunc::min {*}$m]}]
        lappend out fol_${f}_min_ma $m
        lappend least $m
    }
    lappend out fol_min_ma [tcl::mathfunc::min {*}$least]

    # LO interface, high range at the wanted
    foreach run {qamp qcm} {
        lassign [read_run $dir iq_hi_w_$run.raw "range hi, tone w, $run" [dict get $tones w] \
            $short_vectors] - h($run)
    }
    lassign [lo_change $h(hi,w) $h(qamp) "Q LO $lo_amp_pct % larger"] di dq
    lappend out lo_amp_i_db_pct [expr {$di / $lo_amp_pct}] lo_amp_q_db_pct [expr {$dq / $lo_amp_pct}]
    lassign [lo_change $h(hi,w) $h(qcm) "Q LO common mode higher"] di dq turn
    lappend out lo_cm_i_db $di lo_cm_q_db $dq lo_cm_phase_deg $turn
    return $out
}

# The mm bench's seed: the high range's quadrature alone.
proc post_iq::mismatch {dir} {
    variable tones
    variable short_vectors
    foreach {tone f} $tones {
        lassign [read_run $dir iq_hi_$tone.raw "range hi, tone $tone" $f $short_vectors] - h($tone)
    }
    lassign [quadrature $h(w) $h(m) hi] err_db err_deg irr
    return [list gain_err_db $err_db phase_err_deg $err_deg irr_db $irr]
}

proc post_iq::main {dir mode} {
    switch -- $mode {
        "" {return [run $dir]}
        mismatch {return [mismatch $dir]}
    }
    error "unknown mode '$mode': give none, or mismatch"
}

if {[meas::is_main [info script]]} {
    meas::main post_iq {post_iq::main [meas::rundir] [join $::argv]}
}
