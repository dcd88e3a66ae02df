# ----------------------------------------------------------------------------
# command.test       Arguments, decode output and closed pipes of the command
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::scratch [scratch_dir command]
set ::command [file join $::project bin omrosense]
set ::model   [::omrosense::model::read [file join $::project model sg13g2_rings.model]]

# One field of one row changed
proc change_row {rows index field value} {
    set row [lindex $rows $index]
    dict set row $field $value
    lset rows $index $row
    return $rows
}

# Exit code, stdout and stderr of one command, with standard input from a
# file when input is given
proc run_with {input args} {
    set out [file join $::scratch run.out]
    set err [file join $::scratch run.err]
    set redirect [expr {$input eq "" ? {} : [list < $input]}]
    set code [catch {exec [info nameofexecutable] $::command {*}$args {*}$redirect >$out 2>$err} \
        message options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set code [lindex $status 2]
    }
    return [list $code [read_file $out] [read_file $err]]
}

proc run {args} {
    return [run_with "" {*}$args]
}

proc lines {text} {
    return [split [string trimright $text \n] \n]
}

# Exit code, first stderr line, whether the usage follows it and whether
# stdout is empty
proc refusal {args} {
    lassign [run {*}$args] code out err
    set err [lines $err]
    list $code [lindex $err 0] [string match {usage: omrosense*} [lindex $err 1]] [expr {$out eq ""}]
}

# Exit code and stderr of a command whose reader closes its end at once.
# Loading the package takes far longer than the close, so every write of
# the command meets the closed pipe.
proc closed_at_once {args} {
    set err [file join $::scratch closed.err]
    set channel [open |[list [info nameofexecutable] $::command {*}$args 2> $err] r]
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : $message}]
    }
    return [list $code [read_file $err]]
}

set ::die_file [write_dies one [model_rows s1 -120 35 1.02]]

# About 0.5 s a die, so the decode of all takes over 10 s
set ::many_rows {}
for {set index 1} {$index <= 30} {incr index} {
    lappend ::many_rows {*}[model_rows [format d%02d $index] [expr {10 * $index - 150}] 20 1.00]
}
set ::many_file [write_dies many $::many_rows]

# A die whose pwide row at 1080 mV is written in kHz, so it fits nowhere,
# and one whose nwide row at 1200 mV counts 5 stages instead of 9
set ::khz_rows [model_rows khz 0 0 1.00]
set ::khz_rows [change_row $::khz_rows 1 frequency_hz \
    [expr {[dict get [lindex $::khz_rows 1] frequency_hz] / 1000.0}]]
set ::stages_rows [change_row [model_rows stages 0 0 1.00] 5 stages 5]

# Out of range with a residual well below the limit
set ::outside_rows [model_rows n251 251 0 1.00]

# ----------------------------------------------------------------------------
# Help
# ----------------------------------------------------------------------------

test command-help-1 {--help, help and COMMAND --help print the usage to stdout} -body {
    lmap words {--help help {decode --help} {rings --help} {points --help} {decode absent.csv --help}} {
        lassign [run {*}$words] code out err
        list $code [string match {usage: omrosense*} $out] $err
    }
} -result {{0 1 {}} {0 1 {}} {0 1 {}} {0 1 {}} {0 1 {}} {0 1 {}}}

test command-help-2 {the usage names every command and option} -body {
    lassign [run --help] code out
    set words {kit calibrate rings sizing choose study validate extract histograms decode points help
        --kit --fit --supplies --model --method}
    lmap word $words {
        expr {[regexp "(^|\[ \n\])[string map {- \\-} $word]( |\n)" $out] ? [continue] : $word}
    }
} -result {}

# ----------------------------------------------------------------------------
# Usage errors
# ----------------------------------------------------------------------------

test command-usage-1 {no command} -body {
    refusal
} -result {2 {omrosense: no command given} 1 1}

test command-usage-2 {an unknown command} -body {
    refusal nosuch
} -result {2 {omrosense: unknown command 'nosuch'} 1 1}

test command-usage-3 {an unknown option, to decode and to a kit command} -body {
    list [refusal decode --corner 1.00] [refusal rings --corner 1.00]
} -result {{2 {omrosense decode: unknown option '--corner'} 1 1} {2 {omrosense rings: unknown option '--corner'} 1 1}}

test command-usage-3a {the supply options belong to supply alone} -body {
    list [refusal decode --tox 1.03] [refusal rings --cells 0:0]
} -result {{2 {omrosense decode: --tox is not an option of decode} 1 1} {2 {omrosense rings: --cells is not an option of rings} 1 1}}

test command-supply-1 {--tox without --cells, and --cells without --tox, are refused} -body {
    list [refusal supply --tox 1.03] [refusal supply --cells 0:0]
} -result {{2 {omrosense supply: --tox and --cells are given together or not at all} 1 1} {2 {omrosense supply: --tox and --cells are given together or not at all} 1 1}}

test command-supply-2 {a Tox off the tables' grid and a cell off the shifts' grid are refused} -body {
    list [refusal supply --tox 1.035 --cells 0:0] [refusal supply --tox 1.03 --cells 0:25]
} -result {{2 {omrosense supply: --tox: Tox 1.035 is not on the 0.01 grid of the tables} 1 1} {2 {omrosense supply: --cells: cell '0:25': shifts must be one of -200, -150, -100, -50, 0, 50, 100, 150, 200 mV} 1 1}}

test command-supply-3 {the step study takes no cells, and a stray word is refused} -body {
    list [refusal supply steps --tox 1.03 --cells 0:0] [refusal supply table]
} -result {{2 {omrosense supply: steps takes neither --tox nor --cells} 1 1} {2 {omrosense supply: unexpected word 'table'} 1 1}}

test command-usage-4 {an option without its value, last or before another option} -body {
    list [refusal decode --fit] [refusal decode --fit --method bounded] [refusal kit --kit]
} -result {{2 {omrosense decode: --fit needs a value} 1 1} {2 {omrosense decode: --fit needs a value} 1 1} {2 {omrosense kit: --kit needs a value} 1 1}}

test command-usage-5 {an unknown fit} -body {
    refusal decode --fit nosuch
} -result {2 {omrosense decode: --fit 'nosuch' is not one of split, whole} 1 1}

test command-usage-6 {an unknown search method} -body {
    refusal decode --method fast
} -result {2 {omrosense decode: --method 'fast' is not one of bounded, exhaustive} 1 1}

test command-usage-7 {a second file to decode} -body {
    refusal decode $::die_file second.csv
} -result {2 {omrosense decode: a second file 'second.csv' is given, decode reads one} 1 1}

test command-usage-8 {an option the command does not take} -body {
    list [refusal rings --fit split] [refusal decode --kit ihp-sg13g2] [refusal points 1 p --kit nokit]
} -result {{2 {omrosense rings: --fit is not an option of rings} 1 1} {2 {omrosense decode: --kit is not an option of decode} 1 1} {2 {omrosense points: --kit is not an option of points} 1 1}}

test command-usage-9 {a supply given twice, also when written differently} -body {
    list [refusal decode $::die_file --supplies 1080,1080] [refusal decode $::die_file --supplies 1320,1080,01080]
} -result {{2 {omrosense decode: supply 1080 mV is given twice in --supplies} 1 1} {2 {omrosense decode: supply 1080 mV is given twice in --supplies} 1 1}}

test command-usage-10 {two different supplies are not given twice} -body {
    lassign [run decode $::die_file --supplies 1080,1200] code out
    list $code [lindex [csv::split [lindex [lines $out] 1]] 5]
} -result {0 {1080 1200}}

test command-usage-11 {an empty or blank --supplies} -body {
    list [refusal decode $::die_file --supplies {}] [refusal decode $::die_file --supplies { }]
} -result {{2 {omrosense decode: --supplies is empty} 1 1} {2 {omrosense decode: --supplies is empty} 1 1}}

test command-usage-12 {an option given twice} -body {
    refusal decode $::die_file --fit split --fit whole
} -result {2 {omrosense decode: --fit is given twice} 1 1}

test command-usage-13 {a word that a command does not take} -body {
    list [refusal kit extra] [refusal points 20261220] [refusal points 20261220 p bogus] \
        [refusal points 20261220 p split extra] [refusal choose wn0.50-m30-k20]
} -result {{2 {omrosense kit: unexpected word 'extra'} 1 1} {2 {omrosense points: SEED and PREFIX are needed} 1 1} {2 {omrosense points: third word 'bogus' is not split or selection} 1 1} {2 {omrosense points: unexpected word 'extra'} 1 1} {2 {omrosense choose: unexpected word 'wn0.50-m30-k20'} 1 1}}

# The missing file would exit 1, so the usage must be checked first.
test command-usage-14 {a usage error comes before a missing file} -body {
    refusal decode [file join $::scratch absent.csv] --fit nosuch
} -result {2 {omrosense decode: --fit 'nosuch' is not one of split, whole} 1 1}

test command-usage-15 {a supply that is not the model's keeps exit 1, in either position} -body {
    lmap words [list [list decode --supplies 1200,1250 $::die_file] [list decode $::die_file --supplies 1.2]] {
        lassign [run {*}$words] code out err
        list $code $out [string trim $err]
    }
} -result {{1 {} {omrosense decode: supply '1250' is not one of the model's 1080, 1200, 1320 mV}} {1 {} {omrosense decode: supply '1.2' is not one of the model's 1080, 1200, 1320 mV}}}

# ----------------------------------------------------------------------------
# Options and input
# ----------------------------------------------------------------------------

test command-order-1 {options before and after the file give the same output} -body {
    set runs [list \
        [run decode --fit whole --supplies 1320,1080 $::die_file] \
        [run decode $::die_file --fit whole --supplies 1320,1080] \
        [run decode --supplies 1320,1080 $::die_file --fit whole]]
    set first [lindex $runs 0]
    list [lindex $first 0] [lindex [csv::split [lindex [lines [lindex $first 1]] 1]] 5] \
        [expr {[lindex $runs 1] eq $first}] [expr {[lindex $runs 2] eq $first}]
} -result {0 {1080 1320} 1 1}

test command-stdin-1 {- reads standard input} -body {
    set from_file [run decode $::die_file --supplies 1080,1320]
    set from_input [run_with $::die_file decode - --supplies 1080,1320]
    list [lindex $from_input 0] [expr {$from_input eq $from_file}] [llength [lines [lindex $from_input 1]]]
} -result {0 1 2}

test command-stdin-2 {a refused standard input is named as such} -body {
    write_file [file join $::scratch garbled.csv] "die,supply_mv,ring,stages,frequency_hz\ns1,1200,base,9,abc\n"
    lassign [run_with [file join $::scratch garbled.csv] decode -] code out err
    list $code $out [string match {omrosense decode: standard input line 2: *} $err]
} -result {1 {} 1}

# Two dies lack the chosen supply, so the message holds two lines.  Good
# dies come first, and none of them may be printed.
test command-refuse-1 {a refused file prints no die and prefixes only its first line} -body {
    set rows [concat [model_rows good 0 0 1.00] [model_rows a 0 0 1.00 {1080 1200}] \
        [model_rows b 0 0 1.00 {1080 1200}]]
    set path [write_dies lacking $rows]
    lassign [run decode $path --supplies 1200,1320] code out err
    set err [lines [string map [list $path FILE] $err]]
    list $code $out [llength $err] [string match {omrosense decode: FILE line 11: *} [lindex $err 0]] \
        [string match {FILE line 17: *} [lindex $err 1]]
} -result {1 {} 2 1 1}

# The writer refuses a stage count of 0, so the line is edited afterwards.
test command-refuse-2 {a file garbled in its last line prints no die} -body {
    set path [write_dies garbled_last [concat [model_rows good 0 0 1.00] [model_rows bad 0 0 1.00]]]
    set lines [lines [read_file $path]]
    lset lines end [csv::join [lreplace [csv::split [lindex $lines end]] 3 3 0]]
    write_file $path [join $lines \n]\n
    lassign [run decode $path] code out err
    list $code $out [string match "omrosense decode: $path line 19: *" $err]
} -result {1 {} 1}

test command-ignored-1 {unknown columns are named once and the die is decoded} -body {
    set path [file join $::scratch ignored.csv]
    set lines [list die,lot,supply_mv,ring,wafer,stages,frequency_hz]
    foreach row [model_rows s1 -120 35 1.02] {
        dict with row {
            lappend lines [join [list $die L7 $supply_mv $ring W3 $stages [format %.10g $frequency_hz]] ,]
        }
    }
    write_file $path [join $lines \n]\n
    lassign [run decode $path] code out err
    list $code [expr {$out eq [lindex [run decode $::die_file] 1]}] [string trim $err]
} -result {0 1 {omrosense decode: ignored columns lot, wafer}}

# ----------------------------------------------------------------------------
# Streaming
# ----------------------------------------------------------------------------

# The progress line after die 25 goes to stderr, so it is absent while the
# first die is being read only when the dies are printed as they go.
test command-stream-1 {the header and first die arrive while decoding goes on} -body {
    set err [file join $::scratch stream.err]
    set channel [open |[list [info nameofexecutable] $::command decode $::many_file 2> $err] r]
    set header [gets $channel]
    set first [gets $channel]
    set progress [read_file $err]
    set code 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $header [lindex [csv::split $first] 0] $progress $code [read_file $err]
} -result {die,dvtn_mv,dvtp_mv,tox,residual_pct,supplies_mv,flags d01 {} 0 {}}

# ----------------------------------------------------------------------------
# Closed pipes
# ----------------------------------------------------------------------------

test command-pipe-1 {a reader that closes at once ends every command quietly} -body {
    lmap words {kit {points 20261220 unseen} --help {decode --help}} {
        closed_at_once {*}$words
    }
} -result {{0 {}} {0 {}} {0 {}} {0 {}}}

test command-pipe-2 {kit into head -1} -body {
    set status [file join $::scratch kit.status]
    set err [file join $::scratch kit.err]
    set out [exec sh -c {{ "$0" "$1" kit 2>"$2"; echo $? >"$3"; } | head -1} \
        [info nameofexecutable] $::command $err $status]
    list [llength [lines $out]] [string trim [read_file $status]] [read_file $err]
} -result {1 0 {}}

# Without the stop the decode would run on past die 25 and print progress.
test command-pipe-3 {decode into head -2 stops decoding} -body {
    set status [file join $::scratch decode.status]
    set err [file join $::scratch decode.err]
    set out [exec sh -c {{ "$0" "$1" decode "$2" 2>"$3"; echo $? >"$4"; } | head -2} \
        [info nameofexecutable] $::command $::many_file $err $status]
    list [lindex [csv::split [lindex [lines $out] 1]] 0] [string trim [read_file $status]] [read_file $err]
} -result {d01 0 {}}

# ----------------------------------------------------------------------------
# Exit status
# ----------------------------------------------------------------------------

set ::poor_note "omrosense decode: poor fit, residual above [::omrosense::search::residual_limit split] %"

test command-status-1 {a die in kHz and one out of range exit 4} -body {
    set path [write_dies poor_first [concat $::khz_rows $::outside_rows]]
    lassign [run decode $path] code out err
    list $code [llength [lines $out]] [lines $err]
} -result [list 4 3 [list {omrosense decode: out of range, not clamped: n251} "$::poor_note: khz"]]

test command-status-2 {one out of range and a die in kHz exit 4} -body {
    set path [write_dies poor_last [concat $::outside_rows $::khz_rows]]
    lassign [run decode $path] code out err
    list $code [llength [lines $out]] [lines $err]
} -result [list 4 3 [list {omrosense decode: out of range, not clamped: n251} "$::poor_note: khz"]]

test command-status-3 {a wrong stage count alone exits 4} -body {
    set path [write_dies stages $::stages_rows]
    lassign [run decode $path] code out err
    list $code [lindex [csv::split [lindex [lines $out] 1]] 6] [lines $err]
} -result [list 4 poor_fit [list "$::poor_note: stages"]]

test command-status-4 {a die out of range alone exits 3} -body {
    set path [write_dies outside $::outside_rows]
    lassign [run decode $path] code out err
    list $code [lines $err]
} -result {3 {{omrosense decode: out of range, not clamped: n251}}}

test command-status-5 {one supply alone exits 0 with a note} -body {
    lassign [run decode $::die_file --supplies 1200] code out err
    list $code [lindex [csv::split [lindex [lines $out] 1]] 6] [lines $err]
} -result {0 one_supply {{omrosense decode: decoded from one supply, outside the specification's accuracy: s1}}}

test command-status-6 {a clean die exits 0 with nothing on stderr} -body {
    lassign [run decode $::die_file] code out err
    list $code [lindex [csv::split [lindex [lines $out] 1]] 6] $err
} -result {0 none {}}

cleanupTests
