# iq_corners.tcl: the datasheet's per-corner table of madder_iq
#   tclsh meas/iq_corners.tcl SPECDIR CORNER...
# SPECDIR is the spec/ folder of a `signoff run signoff/madder_iq.toml`; its
# iq/CORNER/post.log and p1db/CORNER/post.log give each corner's figures, and the
# iq bench's LO interface runs a second table.

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc need {d key what} {
    if {![dict exists $d $key]} {
        error "no $key in $what"
    }
    return [dict get $d $key]
}

lassign $argv spec
set corners [lrange $argv 1 end]
if {$spec eq "" || ![llength $corners]} {
    puts stderr "usage: tclsh meas/iq_corners.tcl SPECDIR CORNER..."
    exit 2
}
if {[catch {
    puts "| corner | gain high I / Q (dB) | step I / Q (dB) | P1dB low I / Q (dBm) | headroom I / Q (dB) | gain error (dB) | phase error (deg) | IRR high / low (dB) | power high / low (mW) |"
    puts "|---|---|---|---|---|---|---|---|---|"
    foreach c $corners {
        set iq [file join $spec iq $c post.log]
        set p1 [file join $spec p1db $c post.log]
        set a [meas::figures $iq]
        set b [meas::figures $p1]
        set v {}
        foreach {d keys fmt} {
            a {gain_hi_i_db gain_hi_q_db} "%.2f / %.2f"
            a {step_i_db step_q_db} "%.2f / %.2f"
            b {p1db_dbm_i p1db_dbm_q} "%.2f / %.2f"
            b {p1db_gain_db_i p1db_gain_db_q} "%.2f / %.2f"
            a {gain_err_db} "%+.3f"
            a {phase_err_deg} "%+.3f"
            a {irr_db irr_lo_db} "%.1f / %.1f"
            a {power_mw power_lo_mw} "%.2f / %.2f"
        } {
            set src [expr {$d eq "a" ? $iq : $p1}]
            set args {}
            foreach k $keys {
                lappend args [need [set $d] $k $src]
            }
            lappend v [format $fmt {*}$args]
        }
        puts "| $c | [join $v { | }] |"
    }

    # the LO interface: the Q LO 5% larger, then its common mode 20 mV higher
    puts ""
    puts "| corner | Q LO 5% larger: I / Q (dB per %) | Q LO common mode +20 mV: I / Q (dB) | Q's phase against I (deg) |"
    puts "|---|---|---|---|"
    foreach c $corners {
        set iq [file join $spec iq $c post.log]
        set a [meas::figures $iq]
        set v {}
        foreach {keys fmt} {
            {lo_amp_i_db_pct lo_amp_q_db_pct} "%+.4f / %+.4f"
            {lo_cm_i_db lo_cm_q_db} "%+.3f / %+.3f"
            {lo_cm_phase_deg} "%+.3f"
        } {
            set args {}
            foreach k $keys {
                lappend args [need $a $k $iq]
            }
            lappend v [format $fmt {*}$args]
        }
        puts "| $c | [join $v { | }] |"
    }
} err]} {
    puts stderr "iq_corners: $err"
    exit 1
}
