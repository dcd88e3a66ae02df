# ----------------------------------------------------------------------------
# pool.tcl        ngspice job pool with deck-hash cache
# ----------------------------------------------------------------------------

package require sha256

namespace eval ::omrosense::pool {
    variable limit    2
    variable dir      [file join $::omrosense::root build runs]

    # Machine-wide slots: lock files in a folder beside the runs folder,
    # shared by every pool that runs there, whatever its process.
    variable slots    2
    variable held     {}
    variable token    ""
    variable serial   0
    variable retry    ""
    variable waiting  ""
    variable poll_ms  50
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
    set temporary $path.tmp.[pid]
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
# Machine-wide slots
# ----------------------------------------------------------------------------

proc ::omrosense::pool::slot_dir {} {
    variable dir
    return [file join [file dirname $dir] pool]
}

# Start time of a process in clock ticks since boot, or "" when it does not
# run.  A zombie has ended, and the start time tells a reused pid apart.
proc ::omrosense::pool::started_at {pid} {
    if {![file isdirectory /proc/self]} {
        error "pool: /proc is needed to tell whether a slot's holder still runs"
    }
    if {[catch {open /proc/$pid/stat r} channel]} {
        return ""
    }
    set text [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 1}] end]]
    if {[lindex $fields 0] in {Z X x}} {
        return ""
    }
    return [lindex $fields 19]
}

proc ::omrosense::pool::holder_line {pid} {
    set start [started_at $pid]
    if {$start eq ""} {
        return ""
    }
    return "$pid $start"
}

# Holders of a slot file as a list of {pid start}, or an error naming the
# file when a line is not two whole numbers.
proc ::omrosense::pool::holders {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set out {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^\s*([0-9]+)\s+([0-9]+)\s*$} $line -> pid start]} {
            error "pool: lock file $path holds '$line', not a process id and start time"
        }
        lappend out [list $pid $start]
    }
    if {[llength $out] == 0} {
        error "pool: lock file $path is empty"
    }
    return $out
}

proc ::omrosense::pool::alive {holders} {
    foreach holder $holders {
        lassign $holder pid start
        if {[started_at $pid] eq $start} {
            return 1
        }
    }
    return 0
}

# Creates path holding text, or returns 0 when it exists.  The text is
# written to a private file first and hard-linked into place, so a slot is
# never seen empty, even when its taker is killed while writing it.  A link
# refused because the path exists counts as held even when the path is gone
# a moment later, because its holder may release it in between, and the
# caller simply looks again.
proc ::omrosense::pool::create {path text} {
    variable serial
    set folder [file dirname $path]
    set private [file join $folder .new.[pid].[incr serial]]
    set channel [open $private {WRONLY CREAT EXCL}]
    puts $channel $text
    close $channel
    set made [expr {![catch {file link -hard $path $private} message options]}]
    file delete -- $private
    if {!$made && [lrange [dict get $options -errorcode] 0 1] ne {POSIX EEXIST}} {
        error "pool: cannot create the slot file $path: $message"
    }
    return $made
}

proc ::omrosense::pool::prepare_slots {} {
    set folder [slot_dir]
    if {[catch {file mkdir $folder} message] || ![file isdirectory $folder]} {
        error "pool: cannot create the slot folder $folder: $message"
    }
    if {![file writable $folder]} {
        error "pool: the slot folder $folder is not writable"
    }
    return $folder
}

# A slot whose holders have all ended is removed, under a guard file, so
# that two pools never both remove one slot and the second remove a slot
# the first has just taken.  Returns the pids of a removed slot.
proc ::omrosense::pool::take_over {path} {
    variable token
    if {[catch {holders $path} stale]} {
        if {![file exists $path]} {
            return ""
        }
        error $stale
    }
    if {[alive $stale]} {
        return ""
    }
    set guard [file join [file dirname $path] takeover]
    if {![create $guard $token]} {
        if {[catch {holders $guard} others]} {
            if {[file exists $guard]} {
                error $others
            }
            return ""
        }
        if {[alive $others]} {
            return ""
        }
        # The guard's own holder was killed inside it, which can only
        # happen in the few lines below.
        file delete -- $guard
        return ""
    }
    set removed ""
    if {[file exists $path] && ![catch {holders $path} again] && $again eq $stale && ![alive $again]} {
        file delete -- $path
        set removed [lmap holder $stale {lindex $holder 0}]
    }
    file delete -- $guard
    return $removed
}

# Takes a free slot and returns its number, or "" when every slot is held
# by a running process.
proc ::omrosense::pool::acquire {} {
    variable slots
    variable held
    variable token
    variable channel
    set folder [prepare_slots]
    if {$token eq ""} {
        set token [holder_line [pid]]
    }
    for {set slot 1} {$slot <= $slots} {incr slot} {
        if {[dict exists $held $slot]} {
            continue
        }
        set path [file join $folder slot$slot]
        if {![create $path $token]} {
            set gone [take_over $path]
            if {$gone eq "" || ![create $path $token]} {
                continue
            }
            puts $channel "pool: took over slot $slot of $folder from ended process [join $gone {, }]"
            flush $channel
        }
        dict set held $slot $token
        return $slot
    }
    return ""
}

# The ngspice process is added to its slot, so a slot outlives a pool that
# is killed while its run goes on.
proc ::omrosense::pool::add_holder {slot pid} {
    variable held
    set line [holder_line $pid]
    if {$line eq ""} {
        return
    }
    set path [file join [slot_dir] slot$slot]
    set channel [open $path {WRONLY APPEND}]
    fconfigure $channel -buffering none
    puts $channel $line
    close $channel
    dict append held $slot \n$line
}

proc ::omrosense::pool::release {slot} {
    variable held
    set path [file join [slot_dir] slot$slot]
    set mine [dict get $held $slot]
    dict unset held $slot
    if {[catch {holders $path} found] || [join $found \n] ne $mine} {
        error "pool: slot file $path no longer names this pool, so the limit of two runs may have been broken"
    }
    file delete -- $path
}

proc ::omrosense::pool::holder_text {} {
    set texts {}
    foreach path [lsort [glob -nocomplain -directory [slot_dir] slot*]] {
        if {![catch {holders $path} found]} {
            lappend texts "[file tail $path] [join [lmap holder $found {lindex $holder 0}] ,]"
        }
    }
    return [join $texts {, }]
}

# ----------------------------------------------------------------------------
# Process control
# ----------------------------------------------------------------------------

proc ::omrosense::pool::start {index slot} {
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
    lset results $index [dict merge $job [dict create started [clock milliseconds] log "" slot $slot]]
    fileevent $channel readable [list ::omrosense::pool::collect $index $channel]
    if {[catch {add_holder $slot [lindex [pid $channel] end]} message]} {
        puts $::omrosense::pool::channel "pool: note   slot $slot names this pool only: $message"
        flush $::omrosense::pool::channel
    }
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

    incr running -1
    if {[catch {release [dict get $job slot]} message]} {
        append status [expr {$status eq "" ? "" : ", "}] $message
    }

    set channel [open [file join $dir $hash run.log] w]
    puts -nonewline $channel [dict get $job log]
    close $channel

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
# When both slots are held elsewhere, launch looks again after a pause and
# never runs past the limit.
proc ::omrosense::pool::launch {} {
    variable limit
    variable running
    variable queue
    variable results
    variable finished
    variable retry
    variable waiting
    variable poll_ms
    variable held
    set retry ""
    while {$running < $limit && [llength $queue]} {
        set index [lindex $queue 0]
        if {[catch {acquire} slot]} {
            set queue [lrange $queue 1 end]
            fail [lindex $results $index] $slot
            incr finished
            continue
        }
        if {$slot eq ""} {
            if {$waiting eq ""} {
                set waiting [clock milliseconds]
                puts $::omrosense::pool::channel "pool: wait   for a slot of [slot_dir], held by [holder_text]"
                flush $::omrosense::pool::channel
            }
            set retry [after $poll_ms ::omrosense::pool::launch]
            return
        }
        set waiting ""
        set queue [lrange $queue 1 end]
        if {[catch {start $index $slot} message]} {
            if {[dict exists $held $slot]} {
                catch {release $slot}
            }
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
