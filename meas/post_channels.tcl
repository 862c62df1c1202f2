# post_channels.tcl: runs a single-mixer post on each channel of madder_iq.
#
# Run as  tclsh meas/post_channels.tcl POST ARGS...  with SIGNOFF_DIR set, e.g.
# post_p1db lo hi.  The deck writes each channel's files, under the single
# mixer's names and vectors, into the folders i and q of the run folder.  The
# wrapper sources meas/POST.tcl, runs POST::run on each folder with ARGS as
# that post's own command line gives them, and prints every figure with the
# channel as a suffix (p1db_dbm_i, p1db_dbm_q).  A missing folder, or any
# fault of the post in either channel, fails the whole run.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval post_channels {
    variable channels {i q}
    variable here [file dirname [file normalize [info script]]]
}

# Load meas/POST.tcl once, at global level as tclsh would.
proc post_channels::load {post} {
    variable here
    if {![regexp {^post_[a-z0-9]+$} $post] || $post eq "post_channels"} {
        error "name a single-mixer post, such as post_p1db (got '$post')"
    }
    set path [file join $here $post.tcl]
    if {![file exists $path]} {
        error "no post [file tail $path] in meas"
    }
    if {![llength [info commands ::${post}::run]]} {
        uplevel #0 [list source $path]
    }
    if {![llength [info commands ::${post}::run]]} {
        error "[file tail $path] has no ${post}::run"
    }
}

# Figures of one channel, as the post's own main would call its run; a
# post whose run takes only the folder takes no arguments.
proc post_channels::channel {post dir arguments} {
    if {[llength [info args ::${post}::run]] == 1} {
        return [::${post}::run $dir]
    }
    return [::${post}::run $dir $arguments]
}

proc post_channels::run {dir post arguments} {
    variable channels
    load $post
    if {[llength [info args ::${post}::run]] == 1 && [llength $arguments]} {
        error "$post takes no arguments (got: $arguments)"
    }
    foreach ch $channels {
        set sub [file join $dir $ch]
        if {![file isdirectory $sub]} {
            error "channel folder missing: $ch"
        }
    }
    set out {}
    foreach ch $channels {
        if {[catch {channel $post [file join $dir $ch] $arguments} figures]} {
            error "channel $ch: [lindex [split $figures \n] 0]"
        }
        foreach {name value} $figures {
            lappend out ${name}_$ch $value
        }
    }
    return $out
}

if {[meas::is_main [info script]]} {
    meas::main post_channels {
        post_channels::run [meas::rundir] [lindex $::argv 0] [lrange $::argv 1 end]
    }
}
