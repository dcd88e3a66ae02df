# ----------------------------------------------------------------------------
# pool.test        Job pool: cache, failure rules, process limit
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::fake [file join $::tests_dir cases fake_ngspice.tcl]
set ::real_ngspice $::omrosense::ngspice

proc fake_pool {} {
    set folder [scratch_dir pool]
    ::omrosense::pool::configure -dir [file join $folder runs] -jobs 2
    set ::omrosense::ngspice [list [info nameofexecutable] $::fake]
    set ::env(FAKE_NGSPICE_LOG) [file join $folder calls.txt]
    return $folder
}

proc restore_pool {} {
    set ::omrosense::ngspice $::real_ngspice
    ::omrosense::pool::configure -dir [file join $::project build runs] -jobs 2
    unset -nocomplain ::env(FAKE_NGSPICE_LOG)
}

proc fake_deck {tag args} {
    set lines [list "* fake deck $tag" ".options num_threads=1 autostop"]
    foreach action $args {
        lappend lines "* fake: $action"
    }
    lappend lines ".tran 1p 1n" ".meas tran delay trig v(a) val=0.6 rise=1 targ v(b) val=0.6 fall=1" ".end"
    return [join $lines \n]
}

proc job {deck} {
    return [dict create deck $deck label [lindex [split $deck \n] 0]]
}

proc calls {folder} {
    set path [file join $folder calls.txt]
    if {![file exists $path]} {
        return 0
    }
    return [llength [lsearch -all [split [read_file $path] \n] start*]]
}

proc entries {folder} {
    return [llength [glob -nocomplain -directory [file join $folder runs] */result.txt]]
}

# Greatest count of fake processes alive at once, from their start and
# end records.
proc most_at_once {folder} {
    set events {}
    foreach line [split [string trim [read_file [file join $folder calls.txt]]] \n] {
        lassign $line word pid time
        lappend events [list $time [expr {$word eq "start" ? 1 : -1}]]
    }
    set alive 0
    set most 0
    foreach event [lsort -integer -index 0 $events] {
        incr alive [lindex $event 1]
        set most [expr {max($most, $alive)}]
    }
    return $most
}

# ----------------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------------

test pool-cache-1 {an identical deck is a cache hit} -setup {
    set folder [fake_pool]
} -body {
    set first  [::omrosense::pool::run [list [job [fake_deck one]]]]
    set second [::omrosense::pool::run [list [job [fake_deck one]]]]
    list [calls $folder] [dict get [lindex $first 0] delay] [dict get [lindex $second 0] delay] \
        [expr {[dict get [lindex $first 0] hash] eq [dict get [lindex $second 0] hash]}]
} -cleanup restore_pool -result {1 1.5e-10 1.5e-10 1}

test pool-cache-2 {one changed character is a new key} -body {
    expr {[::omrosense::pool::key [fake_deck one]] eq [::omrosense::pool::key [fake_deck onf]]}
} -result 0

test pool-cache-3 {the key is the SHA-256 of the deck text} -body {
    ::omrosense::pool::key abc
} -result ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad

test pool-cache-4 {the same deck twice in one call runs once} -setup {
    set folder [fake_pool]
} -body {
    set results [::omrosense::pool::run [list [job [fake_deck twin]] [job [fake_deck twin]]]]
    list [calls $folder] [llength $results]
} -cleanup restore_pool -result {1 2}

test pool-cache-5 {a garbled result file is an error, not a value} -setup {
    set folder [fake_pool]
} -body {
    set result [lindex [::omrosense::pool::run [list [job [fake_deck garble]]]] 0]
    write_file [file join $folder runs [dict get $result hash] result.txt] "delay 1.5e-1x\nseconds 0.1\n"
    ::omrosense::pool::run [list [job [fake_deck garble]]]
} -cleanup restore_pool -returnCodes error -match glob -result {*result.txt: garbled line 'delay 1.5e-1x'}

# ----------------------------------------------------------------------------
# Failure rules
# ----------------------------------------------------------------------------

test pool-fail-1 {a failed .meas is an error and leaves no entry} -setup {
    set folder [fake_pool]
} -body {
    list [catch {::omrosense::pool::run [list [job [fake_deck bad {failed delay}]]]} message] \
        [string match {*measure delay reads 'failed'*} $message] [entries $folder]
} -cleanup restore_pool -result {1 1 0}

test pool-fail-2 {a non-zero exit is an error and leaves no entry} -setup {
    set folder [fake_pool]
} -body {
    list [catch {::omrosense::pool::run [list [job [fake_deck bad {exit 3}]]]} message] \
        [string match {*ngspice exited with status 3*} $message] [entries $folder]
} -cleanup restore_pool -result {1 1 0}

test pool-fail-3 {"timestep too small" in the log is an error and leaves no entry} -setup {
    set folder [fake_pool]
} -body {
    list [catch {::omrosense::pool::run [list [job [fake_deck bad {say doAnalyses: TRAN:  Timestep too small; time = 1e-10}]]]} message] \
        [string match {*log: doAnalyses: TRAN:  Timestep too small*} $message] [entries $folder]
} -cleanup restore_pool -result {1 1 0}

test pool-fail-4 {a missing .meas is an error} -setup {
    set folder [fake_pool]
} -body {
    list [catch {::omrosense::pool::run [list [job [fake_deck bad {drop delay}]]]} message] \
        [string match {*measure delay missing from the log*} $message] [entries $folder]
} -cleanup restore_pool -result {1 1 0}

test pool-fail-5 {a transient run not ended by autostop is an error} -setup {
    set folder [fake_pool]
} -body {
    list [catch {::omrosense::pool::run [list [job [fake_deck bad {no-autostop yes}]]]} message] \
        [string match {*not ended by autostop*} $message] [entries $folder]
} -cleanup restore_pool -result {1 1 0}

test pool-fail-6 {a DC deck needs no autostop} -setup {
    set folder [fake_pool]
} -body {
    set deck [join {{* fake dc} {.options num_threads=1} {.dc v1 0 1 1m} {.meas dc vth find v(g) when v(l)=1} .end} \n]
    dict get [lindex [::omrosense::pool::run [list [job $deck]]] 0] vth
} -cleanup restore_pool -result 1.5e-10

test pool-fail-7 {a run killed midway leaves no entry} -setup {
    set folder [fake_pool]
} -body {
    list [catch {::omrosense::pool::run [list [job [fake_deck killed {kill now}]]]} message] \
        [string match {*killed by SIGKILL*} $message] [entries $folder] \
        [file exists [file join $folder runs [::omrosense::pool::key [fake_deck killed {kill now}]] deck.sp]]
} -cleanup restore_pool -result {1 1 0 1}

test pool-fail-8 {the other runs finish and are kept when one fails} -setup {
    set folder [fake_pool]
} -body {
    catch {::omrosense::pool::run [list [job [fake_deck good1]] [job [fake_deck bad {exit 1}]] [job [fake_deck good2]]]}
    entries $folder
} -cleanup restore_pool -result 2

test pool-fail-9 {a deck without num_threads=1 is refused} -body {
    ::omrosense::pool::run [list [job [string map {num_threads=1 num_threads=2} [fake_deck threads]]]]
} -returnCodes error -match glob -result {*does not set num_threads=1}

test pool-fail-10 {a missing ngspice is an error} -setup {
    set folder [fake_pool]
    set ::omrosense::ngspice [list /nonexistent/ngspice]
} -body {
    list [catch {::omrosense::pool::run [list [job [fake_deck missing]]]} message] [entries $folder]
} -cleanup restore_pool -result {1 0}

test pool-fail-11 {a run that cannot start fails and the rest go on} -setup {
    set folder [fake_pool]
} -body {
    set blocked [::omrosense::pool::key [fake_deck blocked]]
    write_file [file join $folder runs $blocked] "a file where the run folder belongs"
    set jobs [list [job [fake_deck first {sleep 0.2}]] [job [fake_deck second {sleep 0.2}]] \
        [job [fake_deck blocked]] [job [fake_deck last]]]
    list [catch {::omrosense::pool::run $jobs} message] [string match {1 of 4 runs failed:*blocked*} $message] \
        [entries $folder]
} -cleanup restore_pool -result {1 1 3}

# ----------------------------------------------------------------------------
# Process limit
# ----------------------------------------------------------------------------

test pool-limit-1 {never a third ngspice process at once} -setup {
    set folder [fake_pool]
} -body {
    set jobs {}
    for {set i 0} {$i < 7} {incr i} {
        lappend jobs [job [fake_deck slow$i {sleep 0.3}]]
    }
    ::omrosense::pool::run $jobs
    list [calls $folder] [most_at_once $folder]
} -cleanup restore_pool -result {7 2}

test pool-limit-2 {more than two processes cannot be configured} -body {
    ::omrosense::pool::configure -jobs 3
} -returnCodes error -result {pool: -jobs 3 is outside 1 to 2}

test pool-limit-3 {most_at_once counts overlap, on an invented record} -setup {
    set folder [scratch_dir count]
} -body {
    write_file [file join $folder calls.txt] "start 1 10\nstart 2 11\nstart 3 12\nend 1 13\nend 2 14\nend 3 15\n"
    most_at_once $folder
} -result 3

# ----------------------------------------------------------------------------
# Limit across processes
# ----------------------------------------------------------------------------

set ::fake_pool [file join $::tests_dir cases fake_pool.tcl]

proc pool_process {folder tag count seconds} {
    return [open |[list [info nameofexecutable] $::fake_pool [file join $folder runs] $tag $count $seconds 2>@1] r]
}

proc wait_all {channels} {
    set outputs {}
    foreach channel $channels {
        set text [read $channel]
        if {[catch {close $channel} message]} {
            error "pool process failed: $message\n$text"
        }
        lappend outputs $text
    }
    return $outputs
}

# Waits until a condition holds, at most count looks 50 ms apart.
proc wait_until {condition {count 200}} {
    for {set i 0} {$i < $count} {incr i} {
        if {[uplevel 1 [list expr $condition]]} {
            return 1
        }
        after 50
    }
    error "wait_until: '$condition' never held"
}

proc slot_lines {folder} {
    set counts {}
    foreach path [lsort [glob -nocomplain -directory [file join $folder pool] slot*]] {
        lappend counts [llength [split [string trim [read_file $path]] \n]]
    }
    return $counts
}

proc progress_to {path} {
    set channel [open $path w]
    ::omrosense::pool::configure -progress $channel
    return $channel
}

proc progress_back {channel} {
    close $channel
    ::omrosense::pool::configure -progress $::pool_progress
}

test pool-machine-1 {two pool processes never run three at once} -setup {
    set folder [fake_pool]
} -body {
    wait_all [lmap tag {a b} {pool_process $folder $tag 4 0.4}]
    list [calls $folder] [most_at_once $folder] [glob -nocomplain -directory [file join $folder pool] *]
} -cleanup restore_pool -result {8 2 {}}

test pool-machine-2 {three pool processes never run three at once} -setup {
    set folder [fake_pool]
} -body {
    wait_all [lmap tag {a b c} {pool_process $folder $tag 4 0.4}]
    list [calls $folder] [most_at_once $folder] [glob -nocomplain -directory [file join $folder pool] *]
} -cleanup restore_pool -result {12 2 {}}

test pool-machine-3 {slots left by a holder killed with kill -9 are taken over once its runs end} -setup {
    set folder [fake_pool]
    set progress [progress_to [file join $folder progress.txt]]
} -body {
    set holder [pool_process $folder held 2 1.0]
    wait_until {[slot_lines $folder] eq {2 2}}
    exec kill -9 {*}[pid $holder]
    catch {close $holder}
    # Each new run lasts 0.5 s, so the first still holds its slot when the
    # killed holder's other run ends, and the second run must take that
    # slot over too.  Runs that end at once let the second reuse the
    # first's slot, and the test then saw one takeover in a clean-clone CI
    # pass.
    set results [::omrosense::pool::run [list [job [fake_deck after1 {sleep 0.5}]] [job [fake_deck after2 {sleep 0.5}]]]]
    list [llength $results] [calls $folder] [most_at_once $folder] \
        [llength [regexp -all -inline {took over slot} [read_file [file join $folder progress.txt]]]]
} -cleanup {
    progress_back $progress
    restore_pool
} -result {2 4 2 2}

test pool-machine-4 {a pool waits while another process holds both slots} -setup {
    set folder [fake_pool]
    set progress [progress_to [file join $folder progress.txt]]
} -body {
    set sleeper [exec sleep 1 &]
    wait_until {[::omrosense::pool::started_at $sleeper] ne ""}
    set line "$sleeper [::omrosense::pool::started_at $sleeper]"
    write_file [file join $folder pool slot1] $line\n
    write_file [file join $folder pool slot2] $line\n
    set started [clock milliseconds]
    ::omrosense::pool::run [list [job [fake_deck patient]]]
    set waited [expr {[clock milliseconds] - $started}]
    list [expr {$waited > 600}] [calls $folder] \
        [string match "*pool: wait*slot1 $sleeper, slot2 $sleeper*" [read_file [file join $folder progress.txt]]]
} -cleanup {
    progress_back $progress
    restore_pool
} -result {1 1 1}

test pool-machine-5 {a slot naming a reused process id is taken over} -setup {
    set folder [fake_pool]
} -body {
    set start [::omrosense::pool::started_at [pid]]
    write_file [file join $folder pool slot1] "[pid] [expr {$start + 1}]\n"
    write_file [file join $folder pool slot2] "[pid] [expr {$start + 1}]\n"
    llength [::omrosense::pool::run [list [job [fake_deck reused1]] [job [fake_deck reused2]]]]
} -cleanup restore_pool -result 2

test pool-machine-6 {a slot folder that cannot be created fails the pool, naming it} -setup {
    set folder [fake_pool]
    write_file [file join $folder pool] "a file where the slot folder belongs"
} -body {
    list [catch {::omrosense::pool::run [list [job [fake_deck noslot]]]} message] \
        [string match "*cannot create the slot folder [file join $folder pool]*" $message] [calls $folder]
} -cleanup restore_pool -result {1 1 0}

test pool-machine-7 {a garbled slot file fails the pool, naming it} -setup {
    set folder [fake_pool]
} -body {
    write_file [file join $folder pool slot1] "held by someone\n"
    write_file [file join $folder pool slot2] "held by someone\n"
    list [catch {::omrosense::pool::run [list [job [fake_deck garbled]]]} message] \
        [string match "*lock file [file join $folder pool slot1] holds 'held by someone'*" $message] [calls $folder]
} -cleanup restore_pool -result {1 1 0}

test pool-machine-8 {a slot taken from a running pool fails its run} -setup {
    set folder [fake_pool]
} -body {
    set deck [fake_deck stolen {sleep 0.5}]
    after 200 [list write_file [file join $folder pool slot1] "1 1\n"]
    list [catch {::omrosense::pool::run [list [job $deck]]} message] \
        [string match "*slot file [file join $folder pool slot1] no longer names this pool*" $message]
} -cleanup restore_pool -result {1 1}

test pool-machine-9 {a slot file is created once, whole, and a second create finds it} -setup {
    set folder [scratch_dir create]
} -body {
    set path [file join $folder slot1]
    list [::omrosense::pool::create $path "12 34"] [::omrosense::pool::create $path "56 78"] \
        [read_file $path] [glob -nocomplain -directory $folder -tails .new*]
} -result [list 1 0 "12 34\n" {}]

test pool-machine-10 {a garbled takeover guard fails the pool, naming it, when a slot must be taken over} -setup {
    set folder [fake_pool]
} -body {
    set start [::omrosense::pool::started_at [pid]]
    write_file [file join $folder pool slot1] "[pid] [expr {$start + 1}]\n"
    write_file [file join $folder pool slot2] "[pid] [expr {$start + 1}]\n"
    write_file [file join $folder pool takeover] "not a holder\n"
    list [catch {::omrosense::pool::run [list [job [fake_deck guarded]]]} message] \
        [string match "*lock file [file join $folder pool takeover] holds 'not a holder'*" $message] [calls $folder]
} -cleanup restore_pool -result {1 1 0}

cleanupTests
