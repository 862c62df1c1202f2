# table.tcl: Markdown tables of the model bench's figures, one column a corner
#   tclsh model/table.tcl LOG...
# Each LOG is a model bench's command.log (spec/model/CORNER/command.log of a
# signoff run); the corner is the name of its folder.

set sections {
    "Agreement" {
        model_gain_db {model gain, high range (dB)} %.2f
        trans_gain_db {transistor gain, high range (dB)} %.2f
        gain_err_db {model less transistors, high range (dB)} %+.3f
        model_gain_lo_db {model gain, low range (dB)} %.2f
        trans_gain_lo_db {transistor gain, low range (dB)} %.2f
        gain_lo_err_db {model less transistors, low range (dB)} %+.3f
        model_strong_hi_db {model gain, high range, -21 dBm (dB)} %.2f
        trans_strong_hi_db {transistor gain, high range, -21 dBm (dB)} %.2f
        strong_err_hi_db {model less transistors, high range, -21 dBm (dB)} %+.3f
        model_strong_lo_db {model gain, low range, -14 dBm (dB)} %.2f
        trans_strong_lo_db {transistor gain, low range, -14 dBm (dB)} %.2f
        strong_err_lo_db {model less transistors, low range, -14 dBm (dB)} %+.3f
        trans_drop_hi_db {transistors' fall from 100 to 400 MHz IF, high range (dB)} %.2f
        drop_err_hi_db {model less transistors, that fall, high range (dB)} %+.3f
        trans_drop_lo_db {transistors' fall from 100 to 400 MHz IF, low range (dB)} %.2f
        drop_err_lo_db {model less transistors, that fall, low range (dB)} %+.3f
    }
    "Fitted parameters" {
        gm_hi_ms {gm, high range (mS)} %.1f
        gm_lo_ms {gm, low range (mS)} %.1f
        g3_hi_a_v3 {g3, high range (A/V^3)} %.4f
        g3_lo_a_v3 {g3, low range (A/V^3)} %.4f
        comp_hi_db {transistors' compression, high range, -19 dBm (dB)} %.3f
        comp_lo_db {transistors' compression, low range, -12 dBm (dB)} %.3f
        gtr_hi_a_v2 {triode coupling gtr, high range (A/V^2)} %.4f
        gtr_lo_a_v2 {triode coupling gtr, low range (A/V^2)} %.4f
        vtr_hi_v {triode edge vtr, high range (V)} %.3f
        vtr_lo_v {triode edge vtr, low range (V)} %.3f
        wtr_hi_mv {edge width wtr, high range (mV)} %.1f
        wtr_lo_mv {edge width wtr, low range (mV)} %.1f
        vdr_hi_v {drains' drop at rest, high range (V)} %.3f
        vdr_lo_v {drains' drop at rest, low range (V)} %.3f
        vl_hi_mv {VL, high range (mV)} %.0f
        vl_lo_mv {VL, low range (mV)} %.0f
        ripple_hi_mv {transistors' LO ripple a side, high range (mV)} %.0f
        kl_hi {kl, high range} %.3f
        kl_lo {kl, low range} %.3f
        tx_hi_ps {tx, high range (ps)} %.1f
        tx_lo_ps {tx, low range (ps)} %.1f
        k_hi {k, high range} %.3f
        k_lo {k, low range} %.3f
        k0_hi {k before the lag and the triode coupling, high range} %.3f
        k0_lo {k before the lag and the triode coupling, low range} %.3f
        r_hi_ohm {R, high range (ohm)} %.0f
        r_lo_ohm {R, low range (ohm)} %.0f
        c_pf {C (pF)} %.3f
        fp_hi_mhz {IF pole, high range (MHz)} %.0f
        ab {A_b at 100 MHz} %.3f
        ab0 {A_b below its pole} %.3f
        fb_mhz {buffer's pole (MHz)} %.0f
        fhp_mhz {AC coupling corner (MHz)} %.2f
        i1_hi_ma {I1, high range (mA)} %.2f
        i1_lo_ma {I1, low range (mA)} %.2f
        idd_hi_ma {supply current, high range (mA)} %.2f
        idd_lo_ma {supply current, low range (mA)} %.2f
        tg {gate over rf at 1.9 GHz} %.3f
        cin_ff {input capacitance at rf (fF)} %.0f
        vcm_v {IF common mode (V)} %.3f
        vos_mv {IF offset, no mismatch (mV)} %.3f
    }
    "Gain chain (design review R14)" {
        rds_hi_ohm {pair's rds in R (ohm)} %.0f
        hand_gain_db {(2/pi) gm abs(Z) A_b (dB)} %.2f
        rf_loss_db {M1 and the tail at 1.9 GHz (dB)} %+.2f
        static_switch_db {static tanh switching (dB)} %+.2f
        dynamic_db {rest of k: running LO (dB)} %+.2f
        trans_gain_db {transistors (dB)} %.2f
    }
}

source [file join [file dirname [file dirname [file normalize [info script]]]] meas common.tcl]

set corners {}
foreach log $argv {
    set corner [file tail [file dirname $log]]
    if {[catch {meas::figures $log} d]} {
        puts stderr "model table: $d"
        exit 1
    }
    dict for {name value} $d {
        set fig($corner,$name) $value
    }
    lappend corners $corner
}
if {![llength $corners]} {
    puts stderr "usage: tclsh model/table.tcl LOG..."
    exit 2
}
foreach {title rows} $sections {
    puts "**$title**\n"
    puts "| | [join $corners { | }] |"
    puts "|---[string repeat |--- [llength $corners]]|"
    foreach {name label fmt} $rows {
        set cells {}
        foreach c $corners {
            if {![info exists fig($c,$name)]} {
                puts stderr "model table: no $name at $c"
                exit 1
            }
            lappend cells [format $fmt $fig($c,$name)]
        }
        puts "| $label | [join $cells { | }] |"
    }
    puts ""
}
