# raw.test: the raw-file reader.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set d [outdir raw]
set t [gen::grid 0 10e-9 50e-12]
set x [gen::wave $t {{0.5 0} {0.3 1.9e9}}]
set y [gen::wave $t {{1e-3 0} {-2e-4 100e6}}]
gen::tran $d/b.raw $t [list v(ifp) $x i(idd) $y] binary
gen::tran $d/a.raw $t [list v(ifp) $x i(idd) $y] ascii

proc slurp {p} {set fh [open $p rb]; set s [read $fh]; close $fh; return $s}
proc spit {p s} {set fh [open $p wb]; puts -nonewline $fh $s; close $fh}

test raw-1.1 {binary and ASCII of the same data agree} -body {
    set b [raw::read $d/b.raw]
    set a [raw::read $d/a.raw]
    set worst 0.0
    foreach n {time ifp idd} {
        foreach u [raw::vector $a $n] v [raw::vector $b $n] {
            set e [expr {abs($u - $v)}]
            if {$e > $worst} {set worst $e}
        }
    }
    list [dict get $b names] [dict get $a npoints] [expr {$worst < 1e-15}] \
        [expr {[llength [raw::vector $b time]] == [llength $t]}]
} -result [list {time v(ifp) i(idd)} [llength $t] 1 1]

test raw-1.2 {values come back in point order: first and last of each vector} -body {
    set b [raw::read $d/b.raw]
    list [expr {[lindex [raw::vector $b time] end] == 10e-9}] \
        [expr {abs([lindex [raw::vector $b ifp] 0] - 0.5) < 1e-15}] \
        [expr {abs([lindex [raw::vector $b idd] 0] - 1e-3) < 1e-15}]
} -result {1 1 1}

test raw-2.1 {v(name) and i(name) are found by the bare name, any case} -body {
    set b [raw::read $d/b.raw]
    list [expr {[raw::vector $b ifp] eq [raw::vector $b v(ifp)]}] \
        [expr {[raw::vector $b IDD] eq [dict get $b vectors i(idd)]}]
} -result {1 1}

test raw-2.2 {a missing vector fails} -body {
    raw::vector [raw::read $d/b.raw] ifn
} -returnCodes error -match glob -result {vector 'ifn' missing in *}

test raw-3.1 {a truncated binary file fails} -body {
    set s [slurp $d/b.raw]
    spit $d/bt.raw [string range $s 0 end-8]
    raw::read $d/bt.raw
} -returnCodes error -match glob -result {*truncated data*}

test raw-3.2 {a truncated ASCII file fails} -body {
    set s [slurp $d/a.raw]
    set lines [split [string trimright $s] "\n"]
    spit $d/at.raw [join [lrange $lines 0 end-1] "\n"]\n
    raw::read $d/at.raw
} -returnCodes error -match glob -result {*truncated data*}

test raw-4.1 {a garbled No. Points fails} -body {
    set s [slurp $d/b.raw]
    regsub {No. Points: \d+} $s {No. Points: many} s
    spit $d/g1.raw $s
    raw::read $d/g1.raw
} -returnCodes error -match glob -result {*unparseable No. Points*}

test raw-4.2 {a header without Variables fails} -body {
    set s [slurp $d/a.raw]
    regsub {Variables:\n(\t[^\n]*\n)+} $s {} s
    spit $d/g2.raw $s
    raw::read $d/g2.raw
} -returnCodes error -match glob -result {*lacks Variables:*}

test raw-4.3 {a variable count that disagrees with the list fails} -body {
    set s [slurp $d/b.raw]
    regsub {No. Variables: 3} $s {No. Variables: 4} s
    spit $d/g3.raw $s
    raw::read $d/g3.raw
} -returnCodes error -match glob -result {*garbled variable line*}

test raw-4.4 {a header with no Binary: or Values: fails} -body {
    spit $d/g4.raw [gen::header p {time v(x)} {time voltage} 2]
    raw::read $d/g4.raw
} -returnCodes error -match glob -result {*header ends before Binary: or Values:*}

test raw-4.5 {a line that is no header line fails} -body {
    set s [slurp $d/b.raw]
    regsub {Flags: real\n} $s "Flags: real\n%%garbage\n" s
    spit $d/g5.raw $s
    raw::read $d/g5.raw
} -returnCodes error -match glob -result {*garbled header line*}

test raw-5.1 {a missing file and an empty file fail} -body {
    spit $d/empty.raw ""
    list [catch {raw::read $d/none.raw} e1] $e1 [catch {raw::read $d/empty.raw} e2] $e2
} -match glob -result {1 {raw file missing:*} 1 {raw file empty:*}}

test raw-5.2 {complex data fails cleanly} -body {
    spit $d/c.raw "[gen::header ac {frequency v(x)} {frequency voltage} 1 complex]Binary:\n[binary format q4 {1 0 2 3}]"
    raw::read $d/c.raw
} -returnCodes error -match glob -result {*complex data*not supported*}

test raw-6.1 {a non-finite value fails when its vector is used, not before} -body {
    set xs [lreplace $x 5 5 NaN]
    gen::tran $d/nan.raw $t [list v(ifp) $xs i(idd) $y] binary
    set b [raw::read $d/nan.raw]
    list [llength [raw::vector $b idd]] [catch {raw::vector $b ifp} e] $e
} -match glob -result [list [llength $t] 1 {*non-finite*}]

test raw-7.1 {several plots: the first by default, another by its name} -body {
    set p1 [gen::plot first {time v(a)} {time voltage} {{0 1} {1 2}} binary]
    set p2 [gen::plot second {time v(a)} {time voltage} {{0 1 2} {5 6 7}} ascii]
    set p3 [gen::plot third {time v(a)} {time voltage} {{0} {9}} binary]
    spit $d/multi.raw $p1$p2$p3
    list [raw::vector [raw::read $d/multi.raw] a] \
        [raw::vector [raw::read $d/multi.raw second] a] \
        [raw::vector [raw::read $d/multi.raw third] a] \
        [catch {raw::read $d/multi.raw fourth}]
} -result {{1.0 2.0} {5.0 6.0 7.0} 9.0 1}

cleanupTests
