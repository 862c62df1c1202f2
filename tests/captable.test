# captable.test: wiring capacitance sums and the I/Q table of meas/captable.tcl.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root meas captable.tcl]

set d [outdir captable]

proc netlist {name text} {
    set path [file join $::d $name.spice]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Every line form of a Magic extraction; taili and tailq share Cw0.
set small [netlist small {* small, extracted by Magic
.subckt small vdd vss taili tailq
X0 taili g xgm_s vss sg13_lv_nmos ad=0.7125p pd=4.13u
+ as=0.7125p ps=4.13u w=3.75u l=0.3u pre_layout=0
X1 taili tailq cap_cmim l=26u w=26u
Cw0 taili tailq 2e-15
Cw1 taili vss 8e-15
Cw2 tailq vss 9e-15
Cw3 g net_70_35_6
+ 1.5e-16
Rfloat0 net_70_35_6 0 1e15

.ends small
}]

test captable-1.1 {sums: a shared capacitor counts for both nets, an X device counts for neither} -body {
    set c [captable::nets $small]
    list [near [dict get $c taili] 10e-15 1e-24] [near [dict get $c tailq] 11e-15 1e-24] \
        [near [dict get $c vss] 17e-15 1e-24] [lsort [dict keys $c]]
} -result {1 1 1 {g net_70_35_6 taili tailq vss}}

test captable-1.2 {a value on a continuation line is read} -body {
    near [dict get [captable::nets $small] g] 1.5e-16 1e-26
} -result 1

test captable-1.3 {the percent is (Q - I) / I} -body {
    set r [lindex [captable::rows [captable::nets $small] {{taili tailq}}] 0]
    lassign $r pair i ci q cq pct
    list $pair $i [near $ci 10.0 1e-9] $q [near $cq 11.0 1e-9] [near $pct 10.0 1e-9]
} -result {taili/tailq taili 1 tailq 1 1}

test captable-1.4 {largest absolute difference and its pair: a negative one wins} -body {
    lassign [captable::largest [captable::rows [captable::nets $small] {{taili tailq} {vss taili}}]] pair pct
    list $pair [near $pct [expr {100.0 * 7 / 17}] 1e-9]
} -result {vss/taili 1}

# Every default pair of madder_iq; loin/loqn differs most (-12.5 %).
set iq [netlist iq {.subckt madder_iq vdd vss rf loip loin loqp loqn rng ifip ifin ifqp ifqn
Cw0 taili tailq 2e-15
Cw1 taili vss 8e-15
Cw2 tailq vss 9e-15
Cw3 outip vss 20e-15
Cw4 outqp vss 19e-15
Cw5 outin vss 20e-15
Cw6 outqn vss 20e-15
Cw7 loip vss 8e-15
Cw8 loqp vss 8.2e-15
Cw9 loin vss 8e-15
Cw10 loqn vss 7e-15
Cw11 gip vdd 30e-15
Cw12 gqp vdd 30.3e-15
Cw13 gin vdd 30e-15
Cw14 gqn vdd 29.97e-15
Cw15 ifip ifin 50e-15
Cw16 ifqp ifqn 52e-15
.ends madder_iq
}]

test captable-1.5 {the script on default pairs: table and closing line} -body {
    lassign [run_post captable.tcl $d $iq] rc so se
    list $rc $se $so
} -result {0 {} {| pair | I net | I (fF) | Q net | Q (fF) | difference (%) |
|---|---|---:|---|---:|---:|
| taili/tailq | taili | 10.00 | tailq | 11.00 | 10.0 |
| outip/outqp | outip | 20.00 | outqp | 19.00 | -5.0 |
| outin/outqn | outin | 20.00 | outqn | 20.00 | 0.0 |
| loip/loqp | loip | 8.00 | loqp | 8.20 | 2.5 |
| loin/loqn | loin | 8.00 | loqn | 7.00 | -12.5 |
| gip/gqp | gip | 30.00 | gqp | 30.30 | 1.0 |
| gin/gqn | gin | 30.00 | gqn | 29.97 | -0.1 |
| ifip/ifqp | ifip | 50.00 | ifqp | 52.00 | 4.0 |
| ifin/ifqn | ifin | 50.00 | ifqn | 52.00 | 4.0 |

largest difference: 12.5 % (loin/loqn)}}

test captable-1.6 {pairs given on the command line replace the defaults} -body {
    lassign [run_post captable.tcl $d $small taili/tailq] rc so se
    list $rc [lindex [split $so "\n"] 2] [lindex [split $so "\n"] end]
} -result {0 {| taili/tailq | taili | 10.00 | tailq | 11.00 | 10.0 |} {largest difference: 10.0 % (taili/tailq)}}

test captable-2.1 {a net with no capacitor fails and is named} -body {
    lassign [run_post captable.tcl $d $small taili/tailq gip/gqp] rc so se
    list $rc $so $se
} -result {1 {} {captable: missing: no capacitor on net gip, gqp}}

test captable-2.2 {the default pairs on a netlist without them fail} -body {
    lassign [run_post captable.tcl $d $small] rc so se
    list $rc [string match {captable: missing: no capacitor on net outip, outqp, *} $se]
} -result {1 1}

test captable-2.3 {an unparsed line fails with its number: an inductor} -body {
    set p [netlist inductor ".subckt t a b\nCw0 a b 1e-15\nL0 a b 1n\n.ends t\n"]
    captable::nets $p
} -returnCodes error -result "$d/inductor.spice: line 3: unparsed line: L0 a b 1n"

test captable-2.4 {a capacitor not named Cw is not a wiring capacitor: unparsed} -body {
    set p [netlist plain_c ".subckt t a b\nC0 a b 1e-15\n.ends t\n"]
    captable::nets $p
} -returnCodes error -result "$d/plain_c.spice: line 2: unparsed line: C0 a b 1e-15"

test captable-2.5 {a Cw line with a fifth field is unparsed, not truncated} -body {
    set p [netlist fifth ".subckt t a b\nCw0 a b 1e-15 m=2\n.ends t\n"]
    captable::nets $p
} -returnCodes error -result "$d/fifth.spice: line 2: unparsed line: Cw0 a b 1e-15 m=2"

test captable-2.6 {other dot cards and a leading continuation are unparsed} -body {
    set p [netlist option ".option scale=0.01u\n.subckt t a b\nCw0 a b 1e-15\n.ends t\n"]
    set q [netlist lead "+ a b\n.subckt t a b\nCw0 a b 1e-15\n.ends t\n"]
    list [catch {captable::nets $p} m1] $m1 [catch {captable::nets $q} m2] [string match "*line 1: unparsed line*" $m2]
} -result [list 1 "$d/option.spice: line 1: unparsed line: .option scale=0.01u" 1 1]

test captable-2.7 {a garbled value fails} -body {
    set p [netlist garbled ".subckt t a b\nCw0 a vss 1e-15\nCw1 a b 1.2e-1x5\n.ends t\n"]
    lassign [run_post captable.tcl $d $p a/b] rc so se
    list $rc $so $se
} -result [list 1 {} "captable: $d/garbled.spice: line 3: capacitor Cw1 value '1.2e-1x5' is not a number"]

test captable-2.8 {a SPICE suffix, nan, hex and a negative value fail too} -body {
    set r {}
    foreach v {1.5f nan 0x10 -1e-15} {
        set p [netlist value ".subckt t a b\nCw0 a b $v\n.ends t\n"]
        lappend r [catch {captable::nets $p} m] [regsub {^.*: capacitor } $m {}]
    }
    set r
} -result {1 {Cw0 value '1.5f' is not a number} 1 {Cw0 value 'nan' is not a number} 1 {Cw0 value '0x10' is not a number} 1 {Cw0 value -1e-15 is negative}}

test captable-2.9 {a missing file fails} -body {
    lassign [run_post captable.tcl $d $d/none.spice] rc so se
    list $rc $so $se
} -result [list 1 {} "captable: $d/none.spice: missing"]

test captable-2.10 {a netlist cut off inside its .subckt fails} -body {
    set p [netlist cut ".subckt t a b\nCw0 a b 1e-15\n"]
    captable::nets $p
} -returnCodes error -result "$d/cut.spice: ends inside .subckt t (no .ends)"

test captable-2.11 {a pair argument that is not INET/QNET fails} -body {
    lassign [run_post captable.tcl $d $small taili] rc so se
    list $rc $se
} -result {1 {captable: pair 'taili' is not INET/QNET}}

cleanupTests
