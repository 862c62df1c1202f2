# sweep.tcl: long sweeps on the behavioural model at the typical corner
#   tclsh model/sweep.tcl pin|im3|ifresp CARD OUTDIR
# CARD is a model card (model/madder_tt.spice); each writes OUTDIR/MODE.csv
# and prints its summary figures as "name = number".

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root meas common.tcl]
source [file join $here spice.tcl]

namespace eval sweep {}

# A deck on the model at the typical corner: the body less its own .include
# and the lines that extra replaces (drop).
proc sweep::deck {dir name body card extra {drop {}}} {
    spice::run $dir $name $body [list $card [file join $::here madder_model.spice]] \
        [linsert $extra 0 ".temp 27" ".param vdd = 1.2"] [linsert $drop 0 ".include*"]
}

proc sweep::init {dir} {
    set osdi [file join $::root build model madder.osdi]
    if {![file exists $osdi]} {
        error "missing $osdi: run make model"
    }
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nosdi $osdi"
    close $f
}

# gain against available power, -40 to 0 dBm, both ranges
proc sweep::pin {dir card} {
    set rows [list "pin_dbm,gain_hi_db,gain_lo_db"]
    for {set p -40} {$p <= 0} {incr p} {
        set w [expr {1e-3 * pow(10, $p / 10.0)}]
        deck $dir pin [file join $::here conv.sp] $card [list ".param prf_hi = $w" ".param prf_lo = $w"]
        foreach r {hi lo} {
            set d [meas::load $dir conv_$r.raw]
            set t [raw::vector $d time]
            lassign [meas::windows $t $meas::span] t0 t1
            set g($r) [dict get [meas::gain $d $t0 $t1] gain_db]
        }
        lappend rows [format "%d,%.4f,%.4f" $p $g(hi) $g(lo)]
        lappend ps $p
        lappend gh $g(hi)
        lappend gl $g(lo)
    }
    set out {}
    foreach r {hi lo} gs [list $gh $gl] {
        if {[catch {meas::p1db_cross $ps $gs} res]} {
            lappend out p1db_${r}_dbm "none up to 0 dBm"
        } else {
            lappend out p1db_${r}_dbm [format %.2f [lindex $res 0]]
        }
        lappend out gain_${r}_db [lindex $gs 0]
    }
    return [list $rows $out]
}

# two tones 5 MHz apart, low range: fundamental and third-order products at the IF
proc sweep::im3 {dir card} {
    set rows [list "pin_dbm,fund_dbv,im3_dbv,iip3_dbm"]
    for {set p -40} {$p <= -10} {incr p 2} {
        deck $dir im3 [file join $::root benches iip3.sp] $card [list ".param pin = $p"] [list {.param pin =*}]
        set d [meas::load $dir iip3.raw]
        set t [raw::vector $d time]
        set x [meas::sub [raw::vector $d ifp] [raw::vector $d ifn]]
        set t1 [lindex $t end]
        set t0 [expr {$t1 - 200e-9}]
        set a [expr {([dict get [dft::bin $t $x 100e6 $t0 $t1] mag] + [dict get [dft::bin $t $x 105e6 $t0 $t1] mag]) / 2}]
        set b [expr {max([dict get [dft::bin $t $x 95e6 $t0 $t1] mag], [dict get [dft::bin $t $x 110e6 $t0 $t1] mag])}]
        set fund [expr {20 * log10($a)}]
        set im3 [expr {20 * log10($b)}]
        lappend rows [format "%d,%.4f,%.4f,%.4f" $p $fund $im3 [expr {$p + ($fund - $im3) / 2}]]
        lappend ps $p
        lappend fs $fund
        lappend is $im3
        if {$p == -26} {set iip3_26 [expr {$p + ($fund - $im3) / 2}]}
    }
    # slopes by least squares over -30 to -14 dBm: below, the products reach the simulator's floor
    set out {}
    foreach name {fund im3} ys [list $fs $is] {
        set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
        foreach p $ps y $ys {
            if {$p < -30 || $p > -14} continue
            incr n
            set sx [expr {$sx + $p}]
            set sy [expr {$sy + $y}]
            set sxx [expr {$sxx + $p * $p}]
            set sxy [expr {$sxy + $p * $y}]
        }
        lappend out ${name}_slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    }
    return [list $rows $out]
}

# conversion gain against IF frequency, -40 dBm, both ranges
proc sweep::ifresp {dir card} {
    set rows [list "f_mhz,gain_hi_db,gain_lo_db"]
    foreach fif {1 2 3 5 10 20 30 50 100 150 200 300 400 450 600 900 1000} {
        # window: the common period of LO, RF and IF; settle 500 ns for the AC coupling
        set base [expr {1e6 * [Gcd 1800 $fif]}]
        set win [expr {1.0 / $base}]
        while {$win < 20e-9} {set win [expr {2 * $win}]}
        set tstop [expr {500e-9 + $win}]
        deck $dir ifresp [file join $::here ifresp.sp] $card \
            [list ".param frf = [expr {1.8e9 + $fif * 1e6}]" ".csparam tstop = $tstop"]
        foreach r {hi lo} {
            set d [meas::load $dir ifresp_$r.raw]
            set t1 [lindex [raw::vector $d time] end]
            set g($r) [dict get [meas::gain $d [expr {$t1 - $win}] $t1 [expr {1.8e9 + $fif * 1e6}] [expr {$fif * 1e6}]] gain_db]
        }
        lappend rows [format "%g,%.4f,%.4f" $fif $g(hi) $g(lo)]
        set gh($fif) $g(hi)
    }
    set out [list gain_100_db $gh(100) gain_1_db $gh(1) gain_1000_db $gh(1000)]
    return [list $rows $out]
}

proc sweep::Gcd {a b} {
    while {$b} {
        set t [expr {$a % $b}]
        set a $b
        set b $t
    }
    return $a
}

lassign $argv mode card outdir
if {$mode ni {pin im3 ifresp} || $card eq "" || $outdir eq ""} {
    puts stderr "usage: tclsh model/sweep.tcl pin|im3|ifresp CARD OUTDIR"
    exit 2
}
set card [file normalize $card]
set dir [file join [file normalize $outdir] $mode]
file mkdir $dir
if {[catch {
    sweep::init $dir
    lassign [sweep::$mode $dir $card] rows out
    set f [open [file join [file normalize $outdir] $mode.csv] w]
    puts $f [join $rows \n]
    close $f
} msg]} {
    puts stderr "model sweep $mode: $msg"
    exit 1
}
foreach {name value} $out {
    if {[string is double -strict $value]} {
        set value [format %.4g $value]
    }
    puts "$name = $value"
}
