# bench.tcl: the model bench.  Fits the behavioural model to the mixer at one
# corner, then runs model and transistors with the mix bench's tones.
#
# Run by signoff as a command bench (cell madder) from the project's root:
#   tclsh model/bench.tcl [ifresp]
# with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set.
# Needs build/model/madder.osdi (make model).  Prints "name = number" lines;
# any failed run, unreadable output or unconverged fit exits 1.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root meas common.tcl]
source [file join $here fit.tcl]
source [file join $here spice.tcl]

namespace eval bench {
    variable pi [expr {acos(-1.0)}]
    # k from -30 dBm, compared at the mix bench's -40 dBm
    variable p_fit 1e-6
    variable p_mix 1e-7
    # the drains' triode coupling from its compression at one strong level a range,
    # checked at another, each range's below the weakest corner's P1dB there
    variable p_comp {hi 1.259e-5 lo 6.310e-5}
    variable p_check {hi 7.943e-6 lo 3.981e-5}
    # A/V^2.  The compression rises with gtr to a peak and falls beyond, where the
    # coupling at rest swamps the signal's, so the bracket grows by only 1.5 a step;
    # no root below gtr_max means the form cannot reach the transistors' compression.
    variable gtr_guess {hi 0.03 lo 0.03}
    variable gtr_max 10.0
    variable gtr_grow 1.5
    variable comp_tol_db 0.005
    variable k_tol_db 0.001
    # the levels deck's powers (W) and read windows: the last 10 RF periods of each 10 ns
    variable levels {1e-7 1e-5 2.512e-5 6.310e-5 1.585e-4 3.981e-4}
    variable period [expr {1 / 1.9e9}]
    # load fit band: above the buffer's AC corner, up to twice the pole; the buffer's
    # own pole from 100 MHz up
    variable load_band {20e6 1e9}
    variable buffer_band {100e6 1e9}
    variable settle_db 0.05
    # the RF current's lag from the gain's fall between the mix bench's 100 MHz IF and
    # 400 MHz (RF 2.2 GHz) at -40 dBm; tx_guess about a 3 GHz pole
    variable f_high_if 400e6
    variable tx_guess 5e-11
    variable tx_max 1e-9
    variable drop_tol_db 0.01
}

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# ngspice init for the run folder: the kit's compact models, beside the header's
# model files, and the behavioural model.
proc bench::spiceinit {dir header osdi} {
    set f [open $header r]
    set text [read $f]
    close $f
    if {![regexp -line {^\.lib\s+(\S+)/models/cornerMOSlv\.lib} $text -> ngdir]} {
        error "$header: no cornerMOSlv.lib line to find the kit's ngspice folder"
    }
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach m {psp103 psp103_nqs r3_cmc mosvar} {
        set p [file join $ngdir osdi $m.osdi]
        if {![file exists $p]} {
            error "missing $p"
        }
        lappend lines "osdi $p"
    }
    lappend lines "osdi $osdi"
    set f [open [file join $dir .spiceinit] w]
    puts $f [join $lines \n]
    close $f
}

# Conversion gain of a conv deck's raw file, settled over its last two windows.
proc bench::gain {dir name} {
    variable settle_db
    set d [meas::load $dir $name]
    return [dict get [meas::settled_gain $d $name $settle_db] gain_db]
}

# LO ripple a side at the drains (V): half of outp - outn at 1.8 GHz over the
# last 10 ns of a conv deck's raw file.
proc bench::ripple {dir name} {
    set d [meas::load $dir $name]
    set t [raw::vector $d time]
    lassign [meas::windows $t 10e-9] t0 t1
    set x [meas::sub [raw::vector $d outp] [raw::vector $d outn]]
    return [expr {[dict get [dft::bin $t $x 1.8e9 $t0 $t1] mag] / 2}]
}

# Read window at IF fif: whole periods of the IF, 10 ns at least (whole periods of
# the RF at 1.8 GHz + fif too, for the IFs run here).
proc bench::if_window {fif} {
    return [expr {max(10e-9, 1.0 / $fif)}]
}

# Conversion gain of an ifresp deck's raw file at IF fif (RF 1.8 GHz + fif),
# settled within tol dB (settle_db unless given) over its last two windows.
proc bench::if_gain {dir name fif {tol ""}} {
    variable settle_db
    if {$tol eq ""} {
        set tol $settle_db
    }
    set d [meas::load $dir $name]
    set frf [expr {1.8e9 + $fif}]
    lassign [meas::windows [raw::vector $d time] [if_window $fif]] t0 t1 s0 s1
    set g [dict get [meas::gain $d $t0 $t1 $frf $fif] gain_db]
    set b [dict get [meas::gain $d $s0 $s1 $frf $fif] gain_db]
    meas::settled "gain at [expr {$fif * 1e-6}] MHz IF in $name" $g $b $tol dB
    return $g
}

# The ifresp deck at IF fif on the netlists of includes; its raw files renamed
# to NAME_hi.raw and NAME_lo.raw.  The settling time covers the buffer's AC
# coupling at the lower IFs.
proc bench::if_run {dir name includes fif} {
    global here
    set tstop [expr {max(10e-9, 250e-9 * 20e6 / $fif) + 2 * [if_window $fif]}]
    spice::run $dir $name [file join $here ifresp.sp] $includes \
        [list ".param frf = [expr {1.8e9 + $fif}]" ".csparam tstop = $tstop"]
    foreach r {hi lo} {
        file rename -force [file join $dir ifresp_$r.raw] [file join $dir ${name}_$r.raw]
    }
}

# Model card: the wrapper subcircuit and a .model line with every parameter.
proc bench::card {path params} {
    set f [open $path w]
    puts $f "* madder model card, written by model/bench.tcl from the fit at $::env(SIGNOFF_CORNER)"
    puts $f ".param tg = [dict get $params tg]"
    set line ".model madder_va madder"
    dict for {k v} $params {
        append line "\n+ $k = $v"
    }
    puts $f $line
    close $f
}

# Model gains (dB) at the available powers {hi P lo P}, from the card of params.
proc bench::model_gains {dir name params powers} {
    global here
    variable header
    card [file join $dir card.spice] $params
    spice::run $dir $name [file join $here conv.sp] \
        [list $header [file join $dir card.spice] [file join $here madder_model.spice]] \
        [list ".param prf_hi = [dict get $powers hi]" ".param prf_lo = [dict get $powers lo]"]
    return [list hi [gain $dir conv_hi.raw] lo [gain $dir conv_lo.raw]]
}

# k of each range so that the model's gain at -30 dBm is the transistors' (target,
# {hi dB lo dB}).  The drains' triode coupling makes the gain less than
# proportional to k, so each step divides the miss by the slope of gain against
# 20 log k that the last two steps show (1 at first, and kept within 0.2 to 2).
# Returns params with k set.
proc bench::match_k {dir params target} {
    variable p_fit
    variable k_tol_db
    foreach r {hi lo} {
        set slope($r) 1.0
        set last($r) {}
    }
    for {set i 0} {$i < 12} {incr i} {
        set g [model_gains $dir model_k $params [list hi $p_fit lo $p_fit]]
        set worst 0.0
        foreach r {hi lo} {
            set k [dict get $params k_$r]
            set gr [dict get $g $r]
            if {[llength $last($r)]} {
                lassign $last($r) k_was g_was
                if {$k != $k_was} {
                    set s [expr {($gr - $g_was) / (20 * log10($k / $k_was))}]
                    set slope($r) [expr {min(2.0, max(0.2, $s))}]
                }
            }
            set last($r) [list $k $gr]
            set miss [expr {[dict get $target $r] - $gr}]
            set worst [expr {max($worst, abs($miss))}]
            dict set params k_$r [expr {$k * pow(10, $miss / (20 * $slope($r)))}]
        }
        if {$worst <= $k_tol_db} {
            return $params
        }
    }
    error "k did not converge: the model's gain at -30 dBm is still $worst dB off"
}

# The model's fall in gain from the 100 MHz IF to f_high_if (dB, -40 dBm) less
# the transistors' (trans_drop {hi dB lo dB}), each range, for the RF current's
# lags txs {hi lo} (s).  k scales both gains alike and is left as it is.
proc bench::drop_miss {dir params trans_drop txs} {
    global here
    variable header
    variable p_mix
    variable f_high_if
    lassign $txs th tl
    dict set params tx_hi $th
    dict set params tx_lo $tl
    set g [model_gains $dir model_drop $params [list hi $p_mix lo $p_mix]]
    if_run $dir model_if [list $header [file join $dir card.spice] [file join $here madder_model.spice]] $f_high_if
    set miss {}
    foreach r {hi lo} {
        set drop [expr {[dict get $g $r] - [if_gain $dir model_if_$r.raw $f_high_if]}]
        lappend miss [expr {$drop - [dict get $trans_drop $r]}]
    }
    return $miss
}

# The model's compression (dB, -30 dBm less the strong level) less the
# transistors', each range, for the drains' triode coupling gtrs {hi lo} (A/V^2),
# k matched first.
proc bench::comp_miss {dir params target trans_comp gtrs} {
    variable p_comp
    lassign $gtrs gh gl
    dict set params gtr_hi $gh
    dict set params gtr_lo $gl
    set params [match_k $dir $params $target]
    set g [model_gains $dir model_comp $params $p_comp]
    set miss {}
    foreach r {hi lo} {
        set c [expr {[dict get $target $r] - [dict get $g $r]}]
        lappend miss [expr {$c - [dict get $trans_comp $r]}]
    }
    return $miss
}

proc bench::main {} {
    variable p_fit
    variable p_mix
    variable p_comp
    variable p_check
    variable f_high_if
    variable header
    global root here

    set header [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    set dir [env SIGNOFF_DIR]
    set vdd [env SIGNOFF_VDD]
    set osdi [file join $root build model madder.osdi]
    if {![file exists $osdi]} {
        error "missing $osdi: run make model"
    }
    spiceinit $dir $header $osdi
    set trans [list $header $netlist]

    # transistors: LO held, then the level steps, then conversion at four levels and
    # at a high IF
    spice::run $dir dcac [file join $here dcac.sp] $trans
    spice::run $dir levels [file join $here levels.sp] $trans
    foreach name {fit mix comp check} powers [list [list hi $p_fit lo $p_fit] \
            [list hi $p_mix lo $p_mix] $p_comp $p_check] {
        spice::run $dir conv_$name [file join $here conv.sp] $trans \
            [list ".param prf_hi = [dict get $powers hi]" ".param prf_lo = [dict get $powers lo]"]
        foreach r {hi lo} {
            file rename -force [file join $dir conv_$r.raw] [file join $dir trans_${name}_$r.raw]
        }
    }
    if_run $dir trans_if $trans $f_high_if

    return [fit $dir]
}

# The fits and the comparison, from the transistors' runs in dir.
proc bench::fit {dir} {
    variable pi
    variable p_fit
    variable p_mix
    variable p_comp
    variable p_check
    variable gtr_guess
    variable gtr_max
    variable gtr_grow
    variable comp_tol_db
    variable levels
    variable period
    variable load_band
    variable buffer_band
    variable f_high_if
    variable tx_guess
    variable tx_max
    variable drop_tol_db
    variable header
    global root here

    set out {}
    set log [open [file join $dir fit.txt] w]
    foreach r {hi lo} {
        # steering: outp - outn over its full swing, against tanh(v / VL)
        set st [fit::columns [file join $dir steer_$r.txt]]
        set v [dict get $st scale]
        set od [dict get $st outd]
        set full [expr {([lindex $od 0] - [lindex $od end]) / 2}]
        set mid [fit::interp $v $od 0.0]
        set s [lmap x $od {expr {($mid - $x) / $full}}]
        lassign [fit::tanh_vl $v $s] vl($r) rms($r)

        # operating point, LO balanced
        set op [fit::columns [file join $dir op_$r.txt]]
        foreach name {vdd outp outn idd ifp ifn tail rl r2} {
            set o($name) [lindex [dict get $op $name] 0]
        }

        # load and buffer from the current into the drains: Z a side = (outp - outn) / 2
        set ld [fit::columns [file join $dir acload_$r.txt]]
        set fl [dict get $ld scale]
        set yre {}
        set yim {}
        set abf {}
        foreach f $fl zr [dict get $ld outd_re] zi [dict get $ld outd_im] \
                ir [dict get $ld ifd_re] ii [dict get $ld ifd_im] {
            lassign [fit::cdiv {2.0 0.0} [list $zr $zi]] gr gi
            lappend yre $gr
            lappend yim $gi
            lappend abf [expr {[fit::mag $ir $ii] / [fit::mag $zr $zi]}]
        }
        lassign [fit::load $fl $yre $yim {*}$load_band] g c($r) lrms($r)
        set rl($r) [expr {1 / $g}]
        set ab($r) [fit::interp $fl $abf 100e6]
        set fhp($r) [fit::rising $fl $abf [expr {$ab($r) / sqrt(2)}]]
        lassign [fit::pole $fl $abf {*}$buffer_band] ab0($r) fb($r) brms($r)
        set zlf($r) [expr {1 / [fit::mag [fit::interp $fl $yre 100e6] [fit::interp $fl $yim 100e6]]}]
        set z19 [expr {1 / [fit::mag [fit::interp $fl $yre 1.9e9] [fit::interp $fl $yim 1.9e9]]}]

        # gm: the drains' sum over the gate, over the load a side; its fall at 1.9 GHz is the
        # loss in M1 and at the tail
        set ac [fit::columns [file join $dir acrf_$r.txt]]
        set fa [dict get $ac scale]
        set h {}
        foreach gr [dict get $ac g_re] gi [dict get $ac g_im] sr [dict get $ac outs_re] si [dict get $ac outs_im] {
            lappend h [expr {[fit::mag $sr $si] / [fit::mag $gr $gi]}]
        }
        set gm($r) [expr {[fit::interp $fa $h 100e6] / $zlf($r)}]
        set rf_loss($r) [expr {[fit::interp $fa $h 1.9e9] / $z19 / $gm($r)}]
        if {$r eq "hi"} {
            set vg19 [list [fit::interp $fa [dict get $ac g_re] 1.9e9] [fit::interp $fa [dict get $ac g_im] 1.9e9]]
            set vrf19 [list [fit::interp $fa [dict get $ac rf_re] 1.9e9] [fit::interp $fa [dict get $ac rf_im] 1.9e9]]
            set tg [expr {[fit::mag {*}$vg19] / [fit::mag {*}$vrf19]}]
            # rf source: 1 V AC behind 50 ohm
            lassign $vrf19 vr vi
            lassign [fit::cdiv [list [expr {(1 - $vr) / 50.0}] [expr {-$vi / 50.0}]] $vrf19] gin bin
            set cin [expr {$bin / (2 * $pi * 1.9e9)}]
        }

        # cubic: gain at each level over the -40 dBm gain, gate amplitude at each level
        set lv [meas::load $dir levels_$r.raw]
        set t [raw::vector $lv time]
        set vg [raw::vector $lv vg]
        set os [raw::vector $lv outs]
        set amps {}
        set ratios {}
        set i 0
        foreach pw $levels {
            set t1 [expr {($i + 1) * 10e-9}]
            set t0 [expr {$t1 - 10 * $period}]
            set a [dict get [dft::bin $t $vg 1.9e9 $t0 $t1] mag]
            set y [dict get [dft::bin $t $os 1.9e9 $t0 $t1] mag]
            set gl [meas::div $y $a "level gain at $pw W"]
            if {$i == 0} {set g0 $gl}
            lappend amps $a
            lappend ratios [expr {$gl / $g0}]
            incr i
        }
        puts $log "levels $r: gate amplitudes $amps, gain ratios $ratios"
        # no compression beyond the reading's noise (about 0.2%) leaves g3 at zero
        set alpha($r) [fit::cubic $amps $ratios]
        set g3($r) [expr {4.0 / 3.0 * $gm($r) * max(0.0, $alpha($r))}]

        # bias: M1's current from the loads' DC drops (replica resistors), LO balanced;
        # R2 is taken from vdd, its switch's drop left out
        set rdc $o(rl)
        if {$r eq "lo"} {
            set rdc [expr {$o(rl) * $o(r2) / ($o(rl) + $o(r2))}]
        }
        set rds($r) [expr {1 / (1 / $rl($r) - 1 / $rdc)}]
        set i1($r) [expr {(2 * $o(vdd) - $o(outp) - $o(outn)) / $rdc}]
        set idd($r) $o(idd)
        set vdr($r) [expr {$o(vdd) - ($o(outp) + $o(outn)) / 2}]

        # triode edge: the drain at which the tail follows it by half, and by a
        # quarter, with the LO at its crest; the model's depth is the integral of a
        # logistic slope with the same half and quarter points
        set ed [fit::columns [file join $dir edge_$r.txt]]
        lassign [fit::edge [dict get $ed outp] [dict get $ed tail]] half quarter
        set vtr($r) [expr {[lindex [dict get $ed lop] 0] - $half}]
        set wtr($r) [expr {($quarter - $half) / log(3)}]

        if {$r eq "hi"} {
            set vcm [expr {($o(ifp) + $o(ifn)) / 2}]
            set vos [expr {$o(ifp) - $o(ifn)}]
        }
    }

    # the model with k = 1, kl = 1, no lag and no triode coupling at the fitting level
    set params [dict create gin $gin cin $cin tg $tg \
        gm_hi $gm(hi) gm_lo $gm(lo) g3_hi $g3(hi) g3_lo $g3(lo) \
        gtr_hi 0.0 gtr_lo 0.0 vtr_hi $vtr(hi) vtr_lo $vtr(lo) wtr_hi $wtr(hi) wtr_lo $wtr(lo) \
        i1_hi $i1(hi) i1_lo $i1(lo) vdr_hi $vdr(hi) vdr_lo $vdr(lo) idd_hi $idd(hi) idd_lo $idd(lo) \
        vl [expr {($vl(hi) + $vl(lo)) / 2}] k_hi 1.0 k_lo 1.0 r_hi $rl(hi) r_lo $rl(lo) \
        tx_hi 0.0 tx_lo 0.0 kl_hi 1.0 kl_lo 1.0 \
        c $c(hi) ab $ab0(hi) fhp $fhp(hi) tb [expr {1 / (2 * $pi * $fb(hi))}] vcm $vcm vos $vos]
    close $log
    set static [model_gains $dir model_fit $params [list hi $p_fit lo $p_fit]]
    foreach r {hi lo} {
        set m1($r) [dict get $static $r]
        set tf($r) [gain $dir trans_fit_$r.raw]
        set tc($r) [gain $dir trans_comp_$r.raw]
        set comp($r) [expr {$tf($r) - $tc($r)}]
        set k0($r) [expr {pow(10, ($tf($r) - $m1($r)) / 20)}]
        dict set params k_$r $k0($r)

        # LO ripple at the drains, running LO at -30 dBm: the transistors' over the
        # model's with kl = 1
        set rip($r) [ripple $dir trans_fit_$r.raw]
        set kl($r) [expr {$rip($r) / [ripple $dir conv_$r.raw]}]
        dict set params kl_$r $kl($r)
    }

    # The converted RF current's lag from the model's fall in gain between 100 and
    # 400 MHz IF, then the drains' triode coupling from the model's compression at
    # the strong level (k refitted for each trial), then k last.  The lag comes
    # first: it sets how much of the RF current the drains carry converted.  The
    # coupling then loads the drains a little at rest and flattens the fall again;
    # drop_err_*_db prints what is left.
    foreach r {hi lo} {
        set tdrop($r) [expr {[gain $dir trans_mix_$r.raw] - [if_gain $dir trans_if_$r.raw $f_high_if]}]
    }
    set lag [fit::roots [list bench::drop_miss $dir $params [array get tdrop]] \
        [list $tx_guess $tx_guess] $drop_tol_db 30 $tx_max]
    dict set params tx_hi [lindex $lag 0]
    dict set params tx_lo [lindex $lag 1]

    set target [list hi $tf(hi) lo $tf(lo)]
    set coupling [fit::roots [list bench::comp_miss $dir $params $target [array get comp]] \
        [list [dict get $gtr_guess hi] [dict get $gtr_guess lo]] $comp_tol_db 40 $gtr_max $gtr_grow]
    dict set params gtr_hi [lindex $coupling 0]
    dict set params gtr_lo [lindex $coupling 1]
    set params [match_k $dir $params $target]
    lassign [drop_miss $dir $params [array get tdrop] $lag] derr(hi) derr(lo)
    foreach r {hi lo} {
        set k($r) [dict get $params k_$r]
    }
    card [file join $dir card.spice] $params

    # the model against the transistors at the mix bench's level and the check level
    set mm [model_gains $dir model_mix $params [list hi $p_mix lo $p_mix]]
    set mc [model_gains $dir model_check $params $p_check]
    foreach r {hi lo} {
        set gmod($r) [dict get $mm $r]
        set gtr($r) [gain $dir trans_mix_$r.raw]
        set cmod($r) [dict get $mc $r]
        set ctr($r) [gain $dir trans_check_$r.raw]
        set cerr($r) [expr {$cmod($r) - $ctr($r)}]
    }

    # hand formula (2/pi) gm |Z| A_b and the losses the runs name
    set hand [expr {20 * log10(2 / $pi * $gm(hi) * $zlf(hi) * $ab(hi))}]
    set tl_db [expr {20 * log10($rf_loss(hi))}]
    set static_db [expr {$m1(hi) - $hand}]

    lappend out gain_err_db [expr {$gmod(hi) - $gtr(hi)}] \
        model_gain_db $gmod(hi) trans_gain_db $gtr(hi) \
        gain_lo_err_db [expr {$gmod(lo) - $gtr(lo)}] \
        model_gain_lo_db $gmod(lo) trans_gain_lo_db $gtr(lo) \
        step_err_db [expr {($gmod(hi) - $gmod(lo)) - ($gtr(hi) - $gtr(lo))}] \
        strong_err_db [fit::worst $cerr(hi) $cerr(lo)] \
        strong_err_hi_db $cerr(hi) strong_err_lo_db $cerr(lo) \
        model_strong_hi_db $cmod(hi) trans_strong_hi_db $ctr(hi) \
        model_strong_lo_db $cmod(lo) trans_strong_lo_db $ctr(lo) \
        comp_hi_db $comp(hi) comp_lo_db $comp(lo)
    lappend out gm_hi_ms [expr {$gm(hi) * 1e3}] gm_lo_ms [expr {$gm(lo) * 1e3}] \
        g3_hi_a_v3 $g3(hi) g3_lo_a_v3 $g3(lo) alpha_hi_v2 $alpha(hi) alpha_lo_v2 $alpha(lo) \
        gtr_hi_a_v2 [dict get $params gtr_hi] gtr_lo_a_v2 [dict get $params gtr_lo] \
        vtr_hi_v $vtr(hi) vtr_lo_v $vtr(lo) wtr_hi_mv [expr {1e3 * $wtr(hi)}] wtr_lo_mv [expr {1e3 * $wtr(lo)}] \
        vdr_hi_v $vdr(hi) vdr_lo_v $vdr(lo) \
        k0_hi $k0(hi) k0_lo $k0(lo) \
        ripple_hi_mv [expr {1e3 * $rip(hi)}] ripple_lo_mv [expr {1e3 * $rip(lo)}] kl_hi $kl(hi) kl_lo $kl(lo) \
        vl_hi_mv [expr {$vl(hi) * 1e3}] vl_lo_mv [expr {$vl(lo) * 1e3}] \
        vl_rms_hi $rms(hi) \
        k_hi $k(hi) k_lo $k(lo) \
        r_hi_ohm $rl(hi) r_lo_ohm $rl(lo) rds_hi_ohm $rds(hi) c_pf [expr {$c(hi) * 1e12}] \
        c_lo_pf [expr {$c(lo) * 1e12}] load_rms_hi $lrms(hi) \
        fp_hi_mhz [expr {1e-6 / (2 * $pi * $rl(hi) * $c(hi))}] \
        ab $ab(hi) ab_lo $ab(lo) fhp_mhz [expr {$fhp(hi) * 1e-6}] \
        ab0 $ab0(hi) fb_mhz [expr {$fb(hi) * 1e-6}] buffer_rms $brms(hi) \
        tx_hi_ps [expr {1e12 * [dict get $params tx_hi]}] tx_lo_ps [expr {1e12 * [dict get $params tx_lo]}] \
        trans_drop_hi_db $tdrop(hi) trans_drop_lo_db $tdrop(lo) \
        drop_err_hi_db $derr(hi) drop_err_lo_db $derr(lo) \
        i1_hi_ma [expr {$i1(hi) * 1e3}] i1_lo_ma [expr {$i1(lo) * 1e3}] \
        idd_hi_ma [expr {$idd(hi) * 1e3}] idd_lo_ma [expr {$idd(lo) * 1e3}] \
        vr_hi_v [expr {$i1(hi) * $rl(hi) / 2}] \
        vcm_v $vcm vos_mv [expr {$vos * 1e3}] tg $tg cin_ff [expr {$cin * 1e15}] \
        gin_us [expr {$gin * 1e6}]
    lappend out hand_gain_db $hand rf_loss_db $tl_db static_switch_db $static_db \
        dynamic_db [expr {20 * log10($k0(hi)) - $tl_db}] \
        k_fit_gain_db $tf(hi)
    return $out
}

# The transistors' conversion gain against IF at -40 dBm, both ranges, for the
# model's IF response (tclsh model/bench.tcl ifresp): run outside CI.
proc bench::ifresp {} {
    global root
    set dir [env SIGNOFF_DIR]
    set header [env SIGNOFF_HEADER]
    spiceinit $dir $header [file join $root build model madder.osdi]
    set trans [list $header [env SIGNOFF_NETLIST]]
    set rows [list "f_mhz,gain_hi_db,gain_lo_db"]
    set out {}
    foreach fif {20e6 50e6 100e6 200e6 300e6 400e6} {
        set mhz [format %g [expr {$fif * 1e-6}]]
        if_run $dir ifresp_$mhz $trans $fif
        set row $mhz
        foreach r {hi lo} {
            set g [if_gain $dir ifresp_${mhz}_$r.raw $fif 0.02]
            append row [format ",%.4f" $g]
            lappend out gain_${r}_${mhz}_db $g
        }
        lappend rows $row
    }
    set f [open [file join $dir ifresp_trans.csv] w]
    puts $f [join $rows \n]
    close $f
    return $out
}

# sourced by the tests, the procedures alone
if {![meas::is_main [info script]]} {
    return
}
set mode [expr {[lindex $argv 0] eq "ifresp" ? "ifresp" : "main"}]
if {[catch {bench::$mode} out]} {
    puts stderr "model bench: $out"
    exit 1
}
foreach {name value} $out {
    puts [format "%s = %.6g" $name [meas::finite $value $name]]
}
