# bench.tcl: the model bench.  Fits the behavioural model to the mixer at one
# corner, then runs model and transistors with the mix bench's tones.
#
# Run by signoff as a command bench (cell madder) from the project's root:
#   tclsh model/bench.tcl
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
    # the levels deck's powers (W) and read windows: the last 10 RF periods of each 10 ns
    variable levels {1e-7 1e-5 2.512e-5 6.310e-5 1.585e-4 3.981e-4}
    variable period [expr {1 / 1.9e9}]
    # load fit band: above the buffer's AC corner, up to twice the pole
    variable load_band {20e6 1e9}
    variable settle_db 0.05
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

proc bench::main {} {
    variable pi
    variable p_fit
    variable p_mix
    variable levels
    variable period
    variable load_band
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

    # transistors: LO held, then the level steps, then conversion at two levels
    spice::run $dir dcac [file join $here dcac.sp] $trans
    spice::run $dir levels [file join $here levels.sp] $trans
    spice::run $dir conv_fit [file join $here conv.sp] $trans [list ".param prf = $p_fit"]
    foreach r {hi lo} {
        file rename -force [file join $dir conv_$r.raw] [file join $dir trans_fit_$r.raw]
    }
    spice::run $dir conv_mix [file join $here conv.sp] $trans [list ".param prf = $p_mix"]
    foreach r {hi lo} {
        file rename -force [file join $dir conv_$r.raw] [file join $dir trans_mix_$r.raw]
    }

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
        if {$r eq "hi"} {
            set vcm [expr {($o(ifp) + $o(ifn)) / 2}]
            set vos [expr {$o(ifp) - $o(ifn)}]
        }
    }

    # the model with k = 1 at the fitting level, then k, then at the mix bench's level
    set params [dict create gin $gin cin $cin tg $tg \
        gm_hi $gm(hi) gm_lo $gm(lo) g3_hi $g3(hi) g3_lo $g3(lo) \
        i1_hi $i1(hi) i1_lo $i1(lo) idd_hi $idd(hi) idd_lo $idd(lo) \
        vl [expr {($vl(hi) + $vl(lo)) / 2}] k_hi 1.0 k_lo 1.0 r_hi $rl(hi) r_lo $rl(lo) \
        c $c(hi) ab $ab(hi) fhp $fhp(hi) vcm $vcm vos $vos]
    close $log
    set cards [list $header [file join $dir card.spice] [file join $here madder_model.spice]]
    card [file join $dir card.spice] $params
    spice::run $dir model_fit [file join $here conv.sp] $cards [list ".param prf = $p_fit"]
    foreach r {hi lo} {
        set m1($r) [gain $dir conv_$r.raw]
        set tf($r) [gain $dir trans_fit_$r.raw]
        set k($r) [expr {pow(10, ($tf($r) - $m1($r)) / 20)}]
        dict set params k_$r $k($r)
    }
    card [file join $dir card.spice] $params
    spice::run $dir model_mix [file join $here conv.sp] $cards [list ".param prf = $p_mix"]
    foreach r {hi lo} {
        set gmod($r) [gain $dir conv_$r.raw]
        set gtr($r) [gain $dir trans_mix_$r.raw]
    }

    # hand formula (2/pi) gm |Z| A_b and the losses the runs name
    set hand [expr {20 * log10(2 / $pi * $gm(hi) * $zlf(hi) * $ab(hi))}]
    set tl_db [expr {20 * log10($rf_loss(hi))}]
    set static_db [expr {$m1(hi) - $hand}]

    lappend out gain_err_db [expr {$gmod(hi) - $gtr(hi)}] \
        model_gain_db $gmod(hi) trans_gain_db $gtr(hi) \
        gain_lo_err_db [expr {$gmod(lo) - $gtr(lo)}] \
        model_gain_lo_db $gmod(lo) trans_gain_lo_db $gtr(lo) \
        step_err_db [expr {($gmod(hi) - $gmod(lo)) - ($gtr(hi) - $gtr(lo))}]
    lappend out gm_hi_ms [expr {$gm(hi) * 1e3}] gm_lo_ms [expr {$gm(lo) * 1e3}] \
        g3_hi_a_v3 $g3(hi) g3_lo_a_v3 $g3(lo) alpha_hi_v2 $alpha(hi) alpha_lo_v2 $alpha(lo) \
        vl_hi_mv [expr {$vl(hi) * 1e3}] vl_lo_mv [expr {$vl(lo) * 1e3}] \
        vl_rms_hi $rms(hi) \
        k_hi $k(hi) k_lo $k(lo) \
        r_hi_ohm $rl(hi) r_lo_ohm $rl(lo) rds_hi_ohm $rds(hi) c_pf [expr {$c(hi) * 1e12}] \
        c_lo_pf [expr {$c(lo) * 1e12}] load_rms_hi $lrms(hi) \
        fp_hi_mhz [expr {1e-6 / (2 * $pi * $rl(hi) * $c(hi))}] \
        ab $ab(hi) ab_lo $ab(lo) fhp_mhz [expr {$fhp(hi) * 1e-6}] \
        i1_hi_ma [expr {$i1(hi) * 1e3}] i1_lo_ma [expr {$i1(lo) * 1e3}] \
        idd_hi_ma [expr {$idd(hi) * 1e3}] idd_lo_ma [expr {$idd(lo) * 1e3}] \
        vr_hi_v [expr {$i1(hi) * $rl(hi) / 2}] \
        vcm_v $vcm vos_mv [expr {$vos * 1e3}] tg $tg cin_ff [expr {$cin * 1e15}] \
        gin_us [expr {$gin * 1e6}]
    lappend out hand_gain_db $hand rf_loss_db $tl_db static_switch_db $static_db \
        dynamic_db [expr {20 * log10($k(hi)) - $tl_db}] \
        k_fit_gain_db $tf(hi)
    return $out
}

if {[catch {bench::main} out]} {
    puts stderr "model bench: $out"
    exit 1
}
foreach {name value} $out {
    puts [format "%s = %.6g" $name [meas::finite $value $name]]
}
