# p1db_points.tcl: the p1db bench's gain at each step as CSV, for the datasheet's plot
#   tclsh meas/p1db_points.tcl RUNDIR > points.csv
# RUNDIR holds one corner's p1db run (both ranges' raw files).

source [file join [file dirname [file normalize [info script]]] post_p1db.tcl]

lassign $argv dir
if {$dir eq ""} {
    puts stderr "usage: tclsh meas/p1db_points.tcl RUNDIR"
    exit 2
}
if {[catch {
    foreach r {hi lo} {
        foreach p [post_p1db::powers $dir $r] g [lindex [post_p1db::range $dir $r] 2] {
            dict set points $p $r $g
        }
    }
} msg]} {
    puts stderr "p1db points: $msg"
    exit 1
}

# each range runs its own levels: NaN where a range has no step
puts "pin_dbm,gain_hi_db,gain_lo_db"
foreach p [lsort -integer [dict keys $points]] {
    set row $p
    foreach r {hi lo} {
        append row [expr {[dict exists $points $p $r] ? [format ",%.4f" [dict get $points $p $r]] : ",NaN"}]
    }
    puts $row
}
