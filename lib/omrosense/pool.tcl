# ----------------------------------------------------------------------------
# pool.tcl        ngspice job pool with deck-hash cache
# ----------------------------------------------------------------------------

package require sha256

namespace eval ::omrosense::pool {
    variable limit    2
    variable dir      [file join $::omrosense::root build runs]
    variable running  0
    variable queue    {}
    variable results  {}
    variable counts   {}
    variable failures {}
    variable finished 0
    variable ledger   {}
    variable channel  stderr
    variable opened   ""
    variable patterns {
        {\merror\M}
        {timestep too small}
        {singular matrix}
        {iteration limit}
        {gmin stepping failed}
        {source stepping failed}
        {no convergence}
        {aborted}
    }
}

proc ::omrosense::pool::configure {args} {
    variable limit
    variable dir
    variable channel
    foreach {option value} $args {
        switch -- $option {
            -jobs {
                if {![string is integer -strict $value] || $value < 1 || $value > 2} {
                    error "pool: -jobs $value is outside 1 to 2"
                }
                set limit $value
            }
            -dir {
                set dir $value
            }
            -progress {
                set channel $value
            }
            default {
                error "pool: unknown option $option"
            }
        }
    }
}

proc ::omrosense::pool::key {text} {
    return [::sha2::sha256 -hex -- $text]
}

proc ::omrosense::pool::progress {word job {extra ""}} {
    variable counts
    variable queue
    variable running
    set left [expr {[llength $queue] + $running}]
    set line [format "pool: %-6s %s %s" $word [string range [dict get $job hash] 0 7] [dict get $job label]]
    if {$extra ne ""} {
        append line " ($extra)"
    }
    append line [format ", %d done, %d cached, %d failed, %d remaining" \
        [dict get $counts done] [dict get $counts cached] [dict get $counts failed] $left]
    puts $::omrosense::pool::channel $line
    flush $::omrosense::pool::channel
}

# ----------------------------------------------------------------------------
# Deck facts
# ----------------------------------------------------------------------------

proc ::omrosense::pool::measures {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.meas(?:ure)?\s+\w+\s+(\w+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

proc ::omrosense::pool::is_transient {text} {
    return [regexp -nocase -line {^\s*\.tran\M} $text]
}

# ----------------------------------------------------------------------------
# Log checks
# ----------------------------------------------------------------------------

# Returns the measured values, or raises the reason the run failed.
proc ::omrosense::pool::check {deck log status} {
    variable patterns
    if {$status ne ""} {
        error "ngspice $status"
    }
    foreach pattern $patterns {
        foreach line [split $log \n] {
            if {[regexp -nocase -- $pattern $line]} {
                error "log: [string trim $line]"
            }
        }
    }
    if {[is_transient $deck] && ![regexp {Autostop after} $log]} {
        error "transient run not ended by autostop"
    }

    set values [dict create]
    set names [measures $deck]
    if {[llength $names] == 0} {
        error "deck has no .meas"
    }
    foreach name $names {
        if {![regexp -nocase -line "^\\s*${name}\\s*=\\s*(\\S+)" $log -> value]} {
            error "measure $name missing from the log"
        }
        if {![string is double -strict $value] || $value in {nan inf -inf}} {
            error "measure $name reads '$value'"
        }
        dict set values $name $value
    }
    return $values
}

# ----------------------------------------------------------------------------
# Result files
# ----------------------------------------------------------------------------

proc ::omrosense::pool::result_path {hash} {
    variable dir
    return [file join $dir $hash result.txt]
}

# A result is written beside the run and renamed into place, so a run killed
# midway leaves no entry.
proc ::omrosense::pool::store {hash values} {
    set path [result_path $hash]
    set temporary $path.tmp
    set channel [open $temporary w]
    dict for {name value} $values {
        puts $channel "$name $value"
    }
    close $channel
    file rename -force -- $temporary $path
}

proc ::omrosense::pool::load {hash} {
    set path [result_path $hash]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: garbled line '$line'"
        }
        dict set values {*}$line
    }
    if {![dict exists $values seconds]} {
        error "$path: no seconds"
    }
    return $values
}

# ----------------------------------------------------------------------------
# Process control
# ----------------------------------------------------------------------------

proc ::omrosense::pool::start {index} {
    variable dir
    variable running
    variable results
    set job [lindex $results $index]
    set folder [file join $dir [dict get $job hash]]
    file mkdir $folder
    file delete -force -- [file join $folder result.txt]

    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [dict get $job deck]
    close $channel
    file copy -force -- [::omrosense::kit::spiceinit [dict get $job root]] [file join $folder .spiceinit]

    set command [list env -C $folder PDK=[file tail [dict get $job root]] \
        PDK_ROOT=[file dirname [dict get $job root]] {*}$::omrosense::ngspice -b deck.sp]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0 -translation auto
    incr running
    lset results $index [dict merge $job [dict create started [clock milliseconds] log ""]]
    fileevent $channel readable [list ::omrosense::pool::collect $index $channel]
}

proc ::omrosense::pool::collect {index channel} {
    variable results
    set chunk [read $channel]
    set job [lindex $results $index]
    dict append job log $chunk
    lset results $index $job
    if {![eof $channel]} {
        return
    }

    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status "exited with status [lindex $code 2]" }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            default     { set status "failed: $message" }
        }
    }
    finish $index $status
}

proc ::omrosense::pool::fail {job reason} {
    variable counts
    variable failures
    dict incr counts failed
    lappend failures "[string range [dict get $job hash] 0 7] [dict get $job label]: $reason"
    progress failed $job $reason
}

proc ::omrosense::pool::finish {index status} {
    variable dir
    variable running
    variable results
    variable counts
    variable finished
    set job [lindex $results $index]
    set hash [dict get $job hash]
    set seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]

    set channel [open [file join $dir $hash run.log] w]
    puts -nonewline $channel [dict get $job log]
    close $channel

    incr running -1
    if {[catch {check [dict get $job deck] [dict get $job log] $status} values]} {
        fail $job $values
    } else {
        dict set values seconds [format %.3f $seconds]
        store $hash $values
        dict incr counts done
        lset results $index [dict merge $job [dict create values $values]]
        progress done $job [format "%.2f s" $seconds]
    }
    incr finished
    launch
}

# A run that cannot even start is counted as failed here, because launch
# also runs inside a file event, where an error would leave vwait waiting.
proc ::omrosense::pool::launch {} {
    variable limit
    variable running
    variable queue
    variable results
    variable finished
    while {$running < $limit && [llength $queue]} {
        set index [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[catch {start $index} message]} {
            fail [lindex $results $index] $message
            incr finished
        }
    }
}

# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------

# Runs every job, at most two ngspice processes at once, and returns one
# result dict a job.  A failed run raises an error once the others end.
proc ::omrosense::pool::run {jobs} {
    variable dir
    variable queue
    variable results
    variable counts
    variable failures
    variable finished
    variable running
    variable ledger
    variable opened
    if {$running} {
        error "pool: run is not reentrant"
    }

    set results {}
    set queue {}
    set failures {}
    set finished 0
    set counts [dict create done 0 cached 0 failed 0]
    file mkdir $dir

    set started 0
    foreach job $jobs {
        foreach required {deck label} {
            if {![dict exists $job $required]} {
                error "pool: job without $required"
            }
        }
        if {![dict exists $job root]} {
            dict set job root [::omrosense::kit::root]
        }
        set deck [dict get $job deck]
        if {![regexp -nocase {\.options\M[^\n]*\mnum_threads\s*=\s*1\M} $deck]} {
            error "pool: deck [dict get $job label] does not set num_threads=1"
        }
        dict set job hash [key $deck]
        lappend results $job
    }
    if {$opened eq ""} {
        set opened [clock seconds]
    }
    foreach job $results {
        lappend ledger [dict get $job hash]
    }

    set first [dict create]
    set copies {}
    for {set index 0} {$index < [llength $results]} {incr index} {
        set job [lindex $results $index]
        set hash [dict get $job hash]
        if {[dict exists $first $hash]} {
            lappend copies $index [dict get $first $hash]
            continue
        }
        dict set first $hash $index
        if {[file exists [result_path $hash]]} {
            set values [load $hash]
            lset results $index [dict merge $job [dict create values $values]]
            dict incr counts cached
            incr finished
            progress cached $job
        } else {
            lappend queue $index
        }
    }

    set total [expr {[llength $results] - [llength $copies] / 2}]
    launch
    while {$finished < $total} {
        vwait ::omrosense::pool::finished
    }

    if {[llength $failures]} {
        error "[llength $failures] of $total runs failed:\n[join $failures \n]"
    }
    foreach {index source} $copies {
        lset results $index [lindex $results $source]
    }
    set out {}
    foreach job $results {
        set values [dict get $job values]
        dict set values hash [dict get $job hash]
        lappend out $values
    }
    return $out
}

# ----------------------------------------------------------------------------
# Run name
# ----------------------------------------------------------------------------

# A run is named by the UTC time of its first pool call and its input
# digest, the first eight hex digits of the hash over its deck hashes.
proc ::omrosense::pool::digest {hashes} {
    if {[llength $hashes] == 0} {
        error "pool: no runs to name"
    }
    return [string range [key [join $hashes \n]] 0 7]
}

proc ::omrosense::pool::run_name {} {
    variable ledger
    variable opened
    set time [clock format $opened -format %Y%m%dT%H%M%SZ -timezone :UTC]
    return $time-[digest $ledger]
}
