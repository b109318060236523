# Parallel signoff runs

namespace eval runs {
    variable running {}
    variable results {}
    variable changed 0
}

# Run each job {key command}, a few at once, and return key -> {text status seconds}
# The status is signoff's exit code: 0, 1 for a missed row, above 1 when it failed itself.
proc runs::run_all {jobs parallel report} {
    variable running
    variable results
    variable changed
    set running {}
    set results {}
    set waiting $jobs
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $parallel} {
            lassign [lindex $waiting 0] key command
            set waiting [lrange $waiting 1 end]
            set channel [open "|[list {*}$command 2>@1]" r]
            fconfigure $channel -blocking 0
            dict set running $channel [dict create key $key text "" start [clock milliseconds]]
            fileevent $channel readable [list runs::collect $channel $report]
            {*}$report "started $key"
        }
        vwait runs::changed
    }
    return $results
}

# Gather a run's output, and close it at the end
proc runs::collect {channel report} {
    variable running
    variable results
    variable changed
    dict with running $channel {
        append text [read $channel]
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set run [dict get $running $channel]
    dict unset running $channel
    set seconds [expr {([clock milliseconds] - [dict get $run start]) / 1000.0}]
    dict set results [dict get $run key] [dict create text [dict get $run text] \
        status $status seconds $seconds]
    {*}$report [format "finished %s in %.0f s, exit %d" [dict get $run key] $seconds $status]
    set changed 1
}

# Read every "name = value" line of a log
# Returns the numbers of each name in order, and the lines whose value is not a number.
proc runs::figures {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set figures {}
    set unreadable {}
    foreach line $lines {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            continue
        }
        if {[regexp $number $value]} {
            dict lappend figures $name $value
        } else {
            lappend unreadable [string trim $line]
        }
    }
    return [dict create figures $figures unreadable $unreadable]
}
