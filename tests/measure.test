# ----------------------------------------------------------------------------
# measure.test        Measurement files and stage-delay conversion
# ----------------------------------------------------------------------------

package require tcltest; namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require omrosense

set supplies {1080 1200 1320}

# Scratch folder outside the work tree
close [file tempfile stub measure]
file delete $stub
set scratch [makeDirectory [file tail $stub] [file dirname $stub]]

proc case {name text} {
    set path [file join $::scratch $name.csv]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Message of a refused file, with its path shown as FILE
proc refusal {name text {supplies {1080 1200 1320}}} {
    set path [case $name $text]
    if {![catch {::omrosense::measure::read $path $supplies} message]} {
        return "accepted"
    }
    return [string map [list $path FILE] $message]
}

# One sorted line a row: die supply ring stages frequency line
proc flatten {measured} {
    set rows {}
    dict for {die bySupply} $measured {
        dict for {supply byRing} $bySupply {
            dict for {ring row} $byRing {
                lappend rows [list $die $supply $ring {*}[dict values $row]]
            }
        }
    }
    return [lsort $rows]
}

proc lines {args} {
    return [join $args \n]\n
}

proc full_die {die supply stages frequencies} {
    set text ""
    foreach ring {base pwide nwide} frequency $frequencies {
        append text "$die,$supply,$ring,$stages,$frequency\n"
    }
    return $text
}

set header "die,supply_mv,ring,stages,frequency_hz\n"

# ----------------------------------------------------------------------------
# Stage delay
# ----------------------------------------------------------------------------

# 1 / (2 x 5 x 1e9 Hz) = 1e-10 s = 100 ps exactly
test measure-1.1 {stage delay at 5 stages and 1 GHz} -body {
    ::omrosense::measure::stage_delay_ps 5 1e9
} -result 100.0

# 2 x 31 x 161.29e6 Hz = 9.99998e9 Hz, so T = 1e12 / 9.99998e9 = 100.0002 ps
test measure-1.2 {stage delay at 31 stages and 161.29 MHz} -body {
    expr {abs([::omrosense::measure::stage_delay_ps 31 161.29e6] - 100.0002) < 0.0001}
} -result 1

test measure-1.3 {one stage and a small frequency are accepted} -body {
    ::omrosense::measure::stage_delay_ps 1 0.5
} -result 1000000000000.0

test measure-1.4 {zero stages refused} -body {
    ::omrosense::measure::stage_delay_ps 0 1e9
} -returnCodes error -result {stage count '0' is not a positive integer}

test measure-1.5 {negative stages refused} -body {
    ::omrosense::measure::stage_delay_ps -5 1e9
} -returnCodes error -result {stage count '-5' is not a positive integer}

test measure-1.6 {fractional stages refused} -body {
    ::omrosense::measure::stage_delay_ps 5.5 1e9
} -returnCodes error -result {stage count '5.5' is not a positive integer}

test measure-1.7 {garbled stages refused} -body {
    ::omrosense::measure::stage_delay_ps five 1e9
} -returnCodes error -result {stage count 'five' is not a positive integer}

test measure-1.8 {zero frequency refused} -body {
    ::omrosense::measure::stage_delay_ps 5 0
} -returnCodes error -result {frequency '0' Hz is not a positive number}

test measure-1.9 {negative frequency refused} -body {
    ::omrosense::measure::stage_delay_ps 5 -1e9
} -returnCodes error -result {frequency '-1e9' Hz is not a positive number}

test measure-1.10 {garbled frequency refused} -body {
    ::omrosense::measure::stage_delay_ps 5 1GHz
} -returnCodes error -result {frequency '1GHz' Hz is not a positive number}

test measure-1.11 {empty, infinite and hexadecimal frequencies refused} -body {
    lmap frequency {{} Inf NaN 1e400 0x10} {
        catch {::omrosense::measure::stage_delay_ps 5 $frequency}
    }
} -result {1 1 1 1 1}

test measure-1.12 {leading zeros read as decimal} -body {
    ::omrosense::measure::stage_delay_ps 010 0100e6
} -result 500.0

# ----------------------------------------------------------------------------
# Reading good files
# ----------------------------------------------------------------------------

test measure-2.1 {shuffled rows and columns} -body {
    set path [case shuffled [lines \
        frequency_hz,ring,die,stages,supply_mv \
        1.25e8,nwide,w2,31,1320 \
        2.5e8,pwide,w1,31,1200 \
        {} \
        3e8,base,w1,31,1200 \
        1.1e8,base,w2,31,1320 \
        {"4e8",nwide,w1,31,1200} \
        1.2e8,pwide,w2,31,1320]]
    flatten [::omrosense::measure::read $path $supplies]
} -result [lsort {
    {w1 1200 base 31 300000000.0 5}
    {w1 1200 pwide 31 250000000.0 3}
    {w1 1200 nwide 31 400000000.0 7}
    {w2 1320 base 31 110000000.0 6}
    {w2 1320 pwide 31 120000000.0 8}
    {w2 1320 nwide 31 125000000.0 2}
}]

test measure-2.2 {carriage returns, spaces and a byte-order mark} -body {
    set path [case windows "\uFEFFdie, supply_mv ,ring,stages,frequency_hz\r\nd1,1080, base,5,1e9\r\nd1,1080,pwide,5,2e9\r\nd1,1080,nwide ,5,3e9\r\n"]
    flatten [::omrosense::measure::read $path $supplies]
} -result [lsort {
    {d1 1080 base 5 1000000000.0 2}
    {d1 1080 pwide 5 2000000000.0 3}
    {d1 1080 nwide 5 3000000000.0 4}
}]

test measure-2.3 {stage delays of a file use each row's own stages} -body {
    set path [case delays [lines \
        die,supply_mv,ring,stages,frequency_hz \
        d1,1200,base,5,1e9 \
        d1,1200,pwide,31,161.29e6 \
        d1,1200,nwide,7,5e8]]
    set delays [::omrosense::measure::stage_delays $path $supplies]
    list [dict get $delays d1 1200 base] \
        [format %.4f [dict get $delays d1 1200 pwide]] \
        [format %.4f [dict get $delays d1 1200 nwide]]
} -result {100.0 100.0002 142.8571}

test measure-2.4 {a die may list one supply only} -body {
    set path [case one_supply $header[full_die d1 1200 31 {1e8 2e8 3e8}][full_die d2 1080 31 {1e8 2e8 3e8}][full_die d2 1320 31 {1e8 2e8 3e8}]]
    set measured [::omrosense::measure::read $path $supplies]
    list [dict keys [dict get $measured d1]] [dict keys [dict get $measured d2]]
} -result {1200 {1080 1320}}

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

test measure-3.1 {write then read} -body {
    set rows {}
    set index 0
    foreach supply $supplies {
        foreach ring {base pwide nwide} {
            incr index
            set frequency [expr {123456789 + 1000 * $index}].5
            lappend rows [dict create die "lot 7, die 3" supply_mv $supply \
                ring $ring stages 31 frequency_hz $frequency]
        }
    }
    set path [file join $scratch round.csv]
    ::omrosense::measure::write $path $rows
    set measured [::omrosense::measure::read $path $supplies]
    set mismatches {}
    foreach row $rows {
        set back [dict get $measured [dict get $row die] [dict get $row supply_mv] [dict get $row ring]]
        if {[dict get $back stages] != 31
                || [dict get $back frequency_hz] != [dict get $row frequency_hz]} {
            lappend mismatches $row $back
        }
    }
    list [file exists $path.tmp] [llength [flatten $measured]] $mismatches
} -result {0 9 {}}

test measure-3.2 {written text} -body {
    set path [file join $scratch text.csv]
    ::omrosense::measure::write $path [list \
        {die d1 supply_mv 1200 ring base stages 31 frequency_hz 161290000.0} \
        {die d1 supply_mv 1200 ring pwide stages 31 frequency_hz 1.234567890123e8}]
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set text
} -result "die,supply_mv,ring,stages,frequency_hz\nd1,1200,base,31,161290000\nd1,1200,pwide,31,123456789\n"

test measure-3.3 {a row lacking a key is refused and no file is left} -body {
    set path [file join $scratch lacking.csv]
    set code [catch {::omrosense::measure::write $path {{die d1 supply_mv 1200 ring base stages 31}}} message]
    list $code $message [file exists $path] [file exists $path.tmp]
} -result {1 {row 1 has no frequency_hz} 0 0}

test measure-3.4 {a bad frequency is refused on writing} -body {
    ::omrosense::measure::write [file join $scratch bad.csv] \
        {{die d1 supply_mv 1200 ring base stages 31 frequency_hz 0}}
} -returnCodes error -result {row 1: frequency '0' Hz is not a positive number}

test measure-3.5 {an unknown ring is refused on writing} -body {
    ::omrosense::measure::write [file join $scratch bad.csv] \
        {{die d1 supply_mv 1200 ring wide stages 31 frequency_hz 1e9}}
} -returnCodes error -result {row 1: unknown ring 'wide'}

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

test measure-4.1 {missing file} -body {
    set path [file join $scratch absent.csv]
    string map [list $path FILE] [catch {::omrosense::measure::read $path $supplies} message]$message
} -result {1FILE: file not found}

test measure-4.2 {empty file} -body {
    refusal empty ""
} -result {FILE line 1: file is empty}

test measure-4.3 {blank lines only} -body {
    refusal blank "\n  \n\n"
} -result {FILE line 1: file is empty}

test measure-4.4 {header without rows} -body {
    refusal header_only $header
} -result {FILE line 2: no measurement rows after the header}

test measure-4.5 {missing column} -body {
    refusal no_stages "die,supply_mv,ring,frequency_hz\nd1,1200,base,1e9\n"
} -result {FILE line 1: missing column stages}

test measure-4.6 {two missing columns} -body {
    refusal no_two "die,ring,stages\nd1,base,31\n"
} -result {FILE line 1: missing columns supply_mv, frequency_hz}

test measure-4.7 {an extra column is ignored, so the rows are checked} -body {
    refusal extra "die,supply_mv,ring,stages,frequency_hz,temperature\nd1,1200,base,31,1e9,25\n"
} -result {FILE line 2: die d1 at 1200 mV has no pwide ring}

test measure-4.8 {repeated column} -body {
    refusal repeated "die,supply_mv,ring,ring,stages,frequency_hz\n"
} -result {FILE line 1: column ring appears more than once}

test measure-4.9 {header after blank lines keeps its line number} -body {
    refusal late_header "\n\ndie,supply_mv,ring,frequency_hz\n"
} -result {FILE line 3: missing column stages}

test measure-4.10 {unknown ring} -body {
    refusal ring $header[full_die d1 1200 31 {1e8 2e8 3e8}]d2,1200,wide,31,1e8\n
} -result {FILE line 5: unknown ring 'wide', the rings are base, pwide, nwide}

test measure-4.11 {ring names are case sensitive} -body {
    refusal ring_case ${header}d1,1200,Base,31,1e8\n
} -result {FILE line 2: unknown ring 'Base', the rings are base, pwide, nwide}

test measure-4.12 {zero frequency} -body {
    refusal zero $header[full_die d1 1200 31 {1e8 0 3e8}]
} -result {FILE line 3: frequency '0' Hz is not a positive number}

test measure-4.13 {negative frequency} -body {
    refusal negative $header[full_die d1 1200 31 {1e8 2e8 -3e8}]
} -result {FILE line 4: frequency '-3e8' Hz is not a positive number}

test measure-4.14 {garbled frequency} -body {
    refusal garbled $header[full_die d1 1200 31 {1e8 2e8x 3e8}]
} -result {FILE line 3: frequency '2e8x' Hz is not a positive number}

test measure-4.15 {empty frequency} -body {
    refusal empty_frequency $header[full_die d1 1200 31 {{} 2e8 3e8}]
} -result {FILE line 2: frequency '' Hz is not a positive number}

test measure-4.16 {supply not among the three} -body {
    refusal supply $header[full_die d1 1200 31 {1e8 2e8 3e8}][full_die d1 1250 31 {1e8 2e8 3e8}]
} -result {FILE line 5: supply 1250 mV is not one of 1080, 1200, 1320 mV
FILE line 6: supply 1250 mV is not one of 1080, 1200, 1320 mV
FILE line 7: supply 1250 mV is not one of 1080, 1200, 1320 mV}

test measure-4.17 {supply in volts} -body {
    refusal volts $header[full_die d1 1.2 31 {1e8 2e8 3e8}]
} -result {FILE line 2: supply '1.2' mV is not a whole number of millivolts
FILE line 3: supply '1.2' mV is not a whole number of millivolts
FILE line 4: supply '1.2' mV is not a whole number of millivolts}

test measure-4.18 {supply with a fraction of a millivolt} -body {
    refusal fraction $header[full_die d1 1200.0 31 {1e8 2e8 3e8}]
} -result {FILE line 2: supply '1200.0' mV is not a whole number of millivolts
FILE line 3: supply '1200.0' mV is not a whole number of millivolts
FILE line 4: supply '1200.0' mV is not a whole number of millivolts}

test measure-4.19 {supply just past the list} -body {
    refusal above $header[full_die d1 1321 31 {1e8 2e8 3e8}]
} -result {FILE line 2: supply 1321 mV is not one of 1080, 1200, 1320 mV
FILE line 3: supply 1321 mV is not one of 1080, 1200, 1320 mV
FILE line 4: supply 1321 mV is not one of 1080, 1200, 1320 mV}

test measure-4.20 {zero stages} -body {
    refusal zero_stages ${header}d1,1200,base,31,1e8\nd1,1200,pwide,0,1e8\n
} -result {FILE line 3: stage count '0' is not a positive integer}

test measure-4.21 {negative stages} -body {
    refusal negative_stages ${header}d1,1200,base,-31,1e8\n
} -result {FILE line 2: stage count '-31' is not a positive integer}

test measure-4.22 {fractional stages} -body {
    refusal fractional_stages ${header}d1,1200,base,31.0,1e8\n
} -result {FILE line 2: stage count '31.0' is not a positive integer}

test measure-4.23 {duplicate row} -body {
    refusal duplicate $header[full_die d1 1200 31 {1e8 2e8 3e8}]\nd1,1200,pwide,31,2.1e8\n
} -result {FILE line 6: die d1 at 1200 mV repeats ring pwide of line 3}

test measure-4.24 {too few fields} -body {
    refusal short ${header}d1,1200,base,31\n
} -result {FILE line 2: 4 fields where the header has 5}

test measure-4.25 {too many fields} -body {
    refusal long $header[full_die d1 1200 31 {1e8 2e8 3e8}]d2,1200,base,31,1e8,9\n
} -result {FILE line 5: 6 fields where the header has 5}

test measure-4.26 {die lacking a ring names its first row at that supply} -body {
    refusal lacking [lines \
        die,supply_mv,ring,stages,frequency_hz \
        d1,1080,base,31,1e8 \
        d1,1080,pwide,31,2e8 \
        d1,1080,nwide,31,3e8 \
        d2,1200,nwide,31,3e8 \
        d1,1200,base,31,1e8 \
        d2,1200,base,31,1e8 \
        d1,1200,nwide,31,3e8 \
        d2,1200,pwide,31,2e8]
} -result {FILE line 6: die d1 at 1200 mV has no pwide ring}

test measure-4.27 {die lacking two rings} -body {
    refusal lonely $header[full_die d1 1200 31 {1e8 2e8 3e8}]\nd1,1320,pwide,31,2e8\n
} -result {FILE line 6: die d1 at 1320 mV has no base ring}

test measure-4.28 {empty die name} -body {
    refusal no_die ${header},1200,base,31,1e8\n
} -result {FILE line 2: die name is empty}

test measure-4.29 {supplies argument must hold three values} -body {
    ::omrosense::measure::read [file join $scratch text.csv] {1080 1200}
} -returnCodes error -result {supplies '1080 1200' are not three distinct whole millivolt values}

test measure-4.30 {supplies argument must be whole millivolts} -body {
    ::omrosense::measure::read [file join $scratch text.csv] {1.08 1.20 1.32}
} -returnCodes error -result {supplies '1.08 1.20 1.32' are not three distinct whole millivolt values}

test measure-4.31 {refusal carries the file and line in its error code} -body {
    set path [case coded ${header}d1,1200,base,31,0\n]
    catch {::omrosense::measure::read $path $supplies} message options
    string map [list $path FILE] [dict get $options -errorcode]
} -result {OMROSENSE MEASURE FILE 2}

test measure-4.32 {stage delays pass a refusal through} -body {
    set path [case through ${header}d1,1200,base,31,1e8\n]
    string map [list $path FILE] [catch {::omrosense::measure::stage_delays $path $supplies} message]$message
} -result {1FILE line 2: die d1 at 1200 mV has no pwide ring}

# ----------------------------------------------------------------------------
# Comment lines
# ----------------------------------------------------------------------------

set plain $header[full_die d1 1080 31 {1e8 2e8 3e8}][full_die d1 1200 31 {1.5e8 2.5e8 3.5e8}]

# Lines 5 and 9 hold complete rows behind a #, which are refused, so that
# a die name starting with # cannot vanish.
test measure-5.1 {comment lines are skipped, commented complete rows refused} -body {
    set commented [lines \
        "# lot 7, wafer 3" \
        "#die,supply_mv,ring,stages,frequency_hz" \
        die,supply_mv,ring,stages,frequency_hz \
        d1,1080,base,31,1e8 \
        "# d1,1080,pwide,31,9e9" \
        d1,1080,pwide,31,2e8 \
        d1,1080,nwide,31,3e8 \
        "   # probe card 2" \
        "\t#d1,1200,base,31,9e9" \
        d1,1200,base,31,1.5e8 \
        d1,1200,pwide,31,2.5e8 \
        d1,1200,nwide,31,3.5e8 \
        "#"]
    refusal commented $commented
} -result {FILE line 5: die '# d1' starts with #, so its row would read as a comment; rename the die, or delete the row to leave it out
FILE line 9: die '#d1' starts with #, so its row would read as a comment; rename the die, or delete the row to leave it out}

test measure-5.2 {comment lines count in the line numbers of later rows} -body {
    refusal counted [lines \
        "# first" \
        die,supply_mv,ring,stages,frequency_hz \
        "  # third" \
        d1,1200,base,31,0]
} -result {FILE line 4: frequency '0' Hz is not a positive number}

test measure-5.3 {a row whose die name starts with # is refused, not read as a comment} -body {
    refusal hash_die $plain#d2,1200,base,31,1e8\n#d2,1200,pwide,31,2e8\n
} -result {FILE line 8: die '#d2' starts with #, so its row would read as a comment; rename the die, or delete the row to leave it out
FILE line 9: die '#d2' starts with #, so its row would read as a comment; rename the die, or delete the row to leave it out}

test measure-5.4 {a file of comments only is empty} -body {
    refusal comments_only "# one\n  # two\n\n"
} -result {FILE line 1: file is empty}

# The reader takes such a row for a comment, so writing it silently would
# lose the die.
test measure-5.5 {a die name starting with # is refused on writing or read back} -body {
    set path [file join $scratch hash_written.csv]
    set rows [lmap ring {base pwide nwide} {
        dict create die #7 supply_mv 1200 ring $ring stages 31 frequency_hz 1e8
    }]
    if {[catch {::omrosense::measure::write $path $rows}]} {
        return refused
    }
    if {[catch {::omrosense::measure::read $path $supplies} measured]} {
        return "lost: $measured"
    }
    dict keys $measured
} -match regexp -result {^(refused|#7)$}

# ----------------------------------------------------------------------------
# Standard input
# ----------------------------------------------------------------------------

set lib   [file join [file dirname [file dirname [file normalize [info script]]]] lib]
set child [file join $scratch child.tcl]
set channel [open $child w]
puts $channel {
    lappend auto_path [lindex $argv 0]
    package require omrosense
    if {[catch {{*}[lrange $argv 1 end]} result options]} {
        puts [list error $result [dict get $options -errorcode]]
    } elseif {[info exists ignored]} {
        puts [list ok $result $ignored]
    } else {
        puts [list ok $result]
    }
}
close $channel

# Runs a command in a child tclsh with the text on its standard input
proc from_stdin {text args} {
    exec [info nameofexecutable] $::child $::lib {*}$args << $text
}

set two_dies $header[full_die d1 1080 31 {1e8 2e8 3e8}][full_die d2 1320 9 {4e8 5e8 6e8}]

test measure-6.1 {standard input reads as the same file does} -body {
    set direct [::omrosense::measure::read [case direct $two_dies] $supplies]
    lassign [from_stdin $two_dies ::omrosense::measure::read - $supplies] status measured
    list $status [expr {$measured eq $direct}] [llength [flatten $measured]]
} -result {ok 1 6}

test measure-6.2 {stage delays of standard input} -body {
    set direct [::omrosense::measure::stage_delays [case direct $two_dies] $supplies]
    lassign [from_stdin $two_dies ::omrosense::measure::stage_delays - $supplies] status delays
    list $status [expr {$delays eq $direct}]
} -result {ok 1}

test measure-6.3 {every message names standard input} -body {
    from_stdin [lines \
        die,supply_mv,ring,stages,frequency_hz \
        d1,1200,base,31,0 \
        d1,1200,pwide,31,2e8 \
        d2,1200,wide,31,1e8] ::omrosense::measure::read - $supplies
} -result [list error "standard input line 2: frequency '0' Hz is not a positive number\nstandard input line 4: unknown ring 'wide', the rings are base, pwide, nwide" {OMROSENSE MEASURE - 2}]

test measure-6.4 {empty and headless standard input are refused} -body {
    list [from_stdin "" ::omrosense::measure::read - $supplies] \
        [from_stdin "die,ring,stages\nd1,base,31\n" ::omrosense::measure::read - $supplies]
} -result [list \
    {error {standard input line 1: file is empty} {OMROSENSE MEASURE - 1}} \
    {error {standard input line 1: missing columns supply_mv, frequency_hz} {OMROSENSE MEASURE - 1}}]

test measure-6.5 {lines of standard input} -body {
    from_stdin "a\nb\r\n\nc" ::omrosense::measure::read_lines -
} -result {ok {a b {} c}}

# Redirected from a file, so that the byte-order mark reaches the child as
# UTF-8 bytes whatever the locale.
test measure-6.6 {a byte-order mark on standard input is dropped} -body {
    set path [case marked "\uFEFF$two_dies"]
    set direct [::omrosense::measure::read [case direct $two_dies] $supplies]
    lassign [exec [info nameofexecutable] $child $lib ::omrosense::measure::read - $supplies < $path] status measured
    list $status [expr {$measured eq $direct}]
} -result {ok 1}

# ----------------------------------------------------------------------------
# Several bad lines
# ----------------------------------------------------------------------------

# Rows of count dies, each with a zero base frequency
proc zero_rows {count} {
    set text $::header
    for {set index 1} {$index <= $count} {incr index} {
        append text "d$index,1200,base,31,0\n"
    }
    return $text
}

test measure-7.1 {every bad line is reported in line order, ring sets among them} -body {
    refusal several [lines \
        die,supply_mv,ring,stages,frequency_hz \
        d1,1200,base,31,1e8 \
        d1,1200,pwide,31,2e8 \
        d1,1200,nwide,31,0 \
        d2,1200,base,31,1e8 \
        d3,1250,base,31,1e8 \
        d2,1200,nwide,31,3e8 \
        d4,1080,Base,31,1e8 \
        d5,1080,base,31.5,1e8]
} -result [join {
    {FILE line 4: frequency '0' Hz is not a positive number}
    {FILE line 5: die d2 at 1200 mV has no pwide ring}
    {FILE line 6: supply 1250 mV is not one of 1080, 1200, 1320 mV}
    {FILE line 8: unknown ring 'Base', the rings are base, pwide, nwide}
    {FILE line 9: stage count '31.5' is not a positive integer}
} \n]

test measure-7.2 {the error code names the first line, a ring set or a row} -body {
    lmap {name text} [list \
        set_first ${header}d1,1200,base,31,1e8\nd2,1200,base,31,0\n \
        row_first ${header}d2,1200,base,31,0\nd1,1200,base,31,1e8\n] {
        set path [case $name $text]
        catch {::omrosense::measure::read $path $supplies} message options
        string map [list $path FILE] [list [dict get $options -errorcode] $message]
    }
} -result [list \
    [list {OMROSENSE MEASURE FILE 2} "FILE line 2: die d1 at 1200 mV has no pwide ring\nFILE line 3: frequency '0' Hz is not a positive number"] \
    [list {OMROSENSE MEASURE FILE 2} "FILE line 2: frequency '0' Hz is not a positive number\nFILE line 3: die d1 at 1200 mV has no pwide ring"]]

test measure-7.3 {23 bad lines show 20 and a count of the rest} -body {
    set shown [split [refusal many [zero_rows 23]] \n]
    list [llength $shown] [lindex $shown 0] [lindex $shown 19] [lindex $shown 20]
} -result {21 {FILE line 2: frequency '0' Hz is not a positive number} {FILE line 21: frequency '0' Hz is not a positive number} {FILE: 3 more errors not shown}}

test measure-7.4 {exactly 20 bad lines show no count} -body {
    set shown [split [refusal twenty [zero_rows 20]] \n]
    list [llength $shown] [lindex $shown end]
} -result {20 {FILE line 21: frequency '0' Hz is not a positive number}}

test measure-7.5 {21 bad lines show 20 and one more} -body {
    set shown [split [refusal twenty_one [zero_rows 21]] \n]
    list [llength $shown] [lindex $shown 19] [lindex $shown 20]
} -result {21 {FILE line 21: frequency '0' Hz is not a positive number} {FILE: 1 more error not shown}}

test measure-7.6 {the error code of a long list names its first line} -body {
    set path [case many_coded [zero_rows 23]]
    catch {::omrosense::measure::read $path $supplies} message options
    string map [list $path FILE] [dict get $options -errorcode]
} -result {OMROSENSE MEASURE FILE 2}

set two_rings ${header}d1,1200,base,31,1e8\nd1,1200,pwide,31,2e8\n

test measure-7.7 {a refused row leaves its own ring set unchecked} -body {
    list \
        [refusal bad_supply ${two_rings}d1,1201,nwide,31,3e8\n] \
        [refusal bad_fields ${two_rings}d1,1200,nwide,31\n] \
        [refusal bad_repeat ${two_rings}d1,1200,pwide,31,3e8\n] \
        [refusal bad_stages ${two_rings}d1,1200,nwide,x,3e8\n]
} -result [list \
    {FILE line 4: supply 1201 mV is not one of 1080, 1200, 1320 mV} \
    {FILE line 4: 4 fields where the header has 5} \
    {FILE line 4: die d1 at 1200 mV repeats ring pwide of line 3} \
    {FILE line 4: stage count 'x' is not a positive integer}]

test measure-7.8 {ring sets of other dies and supplies are still checked} -body {
    list \
        [refusal other_die ${two_rings}d1,1201,nwide,31,3e8\nd2,1080,base,31,1e8\n] \
        [refusal other_supply ${two_rings}d1,1080,base,31,1e8\nd1,1200,nwide,x,3e8\n]
} -result [list \
    "FILE line 4: supply 1201 mV is not one of 1080, 1200, 1320 mV\nFILE line 5: die d2 at 1080 mV has no pwide ring" \
    "FILE line 4: die d1 at 1080 mV has no pwide ring\nFILE line 5: stage count 'x' is not a positive integer"]

# ----------------------------------------------------------------------------
# Rows of a die named #
# ----------------------------------------------------------------------------

test measure-8.1 {a die named #d2 beside another die is refused, naming its lines} -body {
    refusal named_hash $header[full_die d1 1200 31 {1e8 2e8 3e8}][full_die #d2 1200 31 {1e8 2e8 3e8}]
} -result [join {
    {FILE line 5: die '#d2' starts with #, so its row would read as a comment; rename the die, or delete the row to leave it out}
    {FILE line 6: die '#d2' starts with #, so its row would read as a comment; rename the die, or delete the row to leave it out}
    {FILE line 7: die '#d2' starts with #, so its row would read as a comment; rename the die, or delete the row to leave it out}
} \n]

test measure-8.2 {an indented # row is refused among good rows and bad ones} -body {
    refusal indented_hash $plain[lines "  #d7,1080,base,31,1e8" d2,1200,base,31,0]
} -result [join {
    {FILE line 8: die '#d7' starts with #, so its row would read as a comment; rename the die, or delete the row to leave it out}
    {FILE line 9: frequency '0' Hz is not a positive number}
} \n]

test measure-8.3 {a file whose only row is a # row is refused for that row} -body {
    refusal only_hash ${header}#d7,1200,base,31,1e8\n
} -result {FILE line 2: die '#d7' starts with #, so its row would read as a comment; rename the die, or delete the row to leave it out}

test measure-8.4 {comment lines after the header are still skipped} -body {
    set commented [lines \
        die,supply_mv,ring,stages,frequency_hz \
        "# probe card 2" \
        d1,1080,base,31,1e8 \
        d1,1080,pwide,31,2e8 \
        "#" \
        d1,1080,nwide,31,3e8 \
        "  # lot 7, wafer 3, dies 12 to 20" \
        d1,1200,base,31,1.5e8 \
        "#d1,1200 measured twice" \
        d1,1200,pwide,31,2.5e8 \
        d1,1200,nwide,31,3.5e8]
    expr {[::omrosense::measure::stage_delays [case commented_after $commented] $supplies]
        eq [::omrosense::measure::stage_delays [case plain $plain] $supplies]}
} -result 1

test measure-8.5 {commented lines that are not complete rows are still skipped} -body {
    set skipped {
        #d2,1200,base,31
        #d2,1200,base,31,1e8,9
        #d2,1200,wide,31,1e8
        #d2,1250,base,31,1e8
        #d2,1.2,base,31,1e8
        #d2,1200,base,0,1e8
        #d2,1200,base,31,0
        #d2,1200,base,31,1GHz
    }
    set path [case half_rows $plain[join [string trim $skipped] \n]\n]
    expr {[::omrosense::measure::read $path $supplies]
        eq [::omrosense::measure::read [case plain $plain] $supplies]}
} -result 1

test measure-8.6 {a # row ahead of the header is a comment} -body {
    set path [case hash_ahead #d7,1200,base,31,1e8\n$plain]
    dict keys [::omrosense::measure::read $path $supplies]
} -result d1

test measure-8.7 {a quoted die name starting with # is read as a die} -body {
    set path [case quoted_hash [lines \
        die,supply_mv,ring,stages,frequency_hz \
        {"#d2",1200,base,31,1e8} \
        {"#d2",1200,pwide,31,2e8} \
        {"#d2",1200,nwide,31,3e8}]]
    dict keys [::omrosense::measure::read $path $supplies]
} -result [list #d2]

test measure-8.8 {a # row led by an extra column names that column} -body {
    refusal hash_lot [lines \
        lot,die,supply_mv,ring,stages,frequency_hz \
        7,d1,1200,base,31,1e8 \
        #7,d1,1200,pwide,31,2e8 \
        7,d1,1200,pwide,31,2e8 \
        7,d1,1200,nwide,31,3e8]
} -result {FILE line 3: lot '#7' starts with #, so its row would read as a comment; change the value, or delete the row to leave it out}

# ----------------------------------------------------------------------------
# Extra columns
# ----------------------------------------------------------------------------

set wide [lines \
    wafer,die,lot,supply_mv,ring,y,stages,frequency_hz,x \
    3,d1,7,1080,base,-2,31,1e8,4 \
    3,d1,7,1080,pwide,-2,31,2e8,4 \
    3,d1,7,1080,nwide,-2,31,3e8,4 \
    3,d1,7,1200,base,-2,31,1.5e8,4 \
    3,d1,7,1200,pwide,-2,31,2.5e8,4 \
    3,d1,7,1200,nwide,-2,31,3.5e8,4]

test measure-9.1 {extra columns are ignored and named in header order} -body {
    set extra unset
    set measured [::omrosense::measure::read [case wide $wide] $supplies extra]
    set lines_dropped [lmap row [flatten $measured] {lrange $row 0 end-1}]
    set plain_dropped [lmap row [flatten [::omrosense::measure::read [case plain $plain] $supplies]] {lrange $row 0 end-1}]
    list [expr {$lines_dropped eq $plain_dropped}] $extra
} -result {1 {wafer lot y x}}

test measure-9.2 {the variable is set to an empty list when no column is ignored} -body {
    set extra unset
    ::omrosense::measure::read [case plain $plain] $supplies extra
    set extra
} -result {}

test measure-9.3 {stage delays name the ignored columns} -body {
    set extra unset
    set delays [::omrosense::measure::stage_delays [case wide $wide] $supplies extra]
    list [expr {$delays eq [::omrosense::measure::stage_delays [case plain $plain] $supplies]}] $extra
} -result {1 {wafer lot y x}}

test measure-9.4 {a repeated extra column is ignored and named once} -body {
    set extra unset
    set path [case repeated_extra [lines \
        lot,die,supply_mv,ring,stages,frequency_hz,lot \
        7,d1,1200,base,31,1e8,8 \
        7,d1,1200,pwide,31,2e8,8 \
        7,d1,1200,nwide,31,3e8,8]]
    list [dict keys [::omrosense::measure::read $path $supplies extra]] $extra
} -result {d1 lot}

test measure-9.5 {a repeated known column beside extra ones is refused} -body {
    refusal repeated_known "lot,die,ring,supply_mv,ring,stages,frequency_hz\n7,d1,base,1200,base,31,1e8\n"
} -result {FILE line 1: column ring appears more than once}

test measure-9.6 {garbled values in an extra column are ignored} -body {
    set path [case garbled_extra [lines \
        die,supply_mv,ring,stages,frequency_hz,x \
        d1,1200,base,31,1e8, \
        d1,1200,pwide,31,2e8,#n/a \
        d1,1200,nwide,31,3e8,0x1e400]]
    flatten [::omrosense::measure::read $path $supplies]
} -result [lsort {
    {d1 1200 base 31 100000000.0 2}
    {d1 1200 pwide 31 200000000.0 3}
    {d1 1200 nwide 31 300000000.0 4}
}]

test measure-9.7 {a row lacking the extra field is refused} -body {
    refusal lacking_extra "die,supply_mv,ring,stages,frequency_hz,lot\nd1,1200,base,31,1e8\n"
} -result {FILE line 2: 5 fields where the header has 6}

test measure-9.8 {a column differing only in case is extra, so the known one is missing} -body {
    refusal die_case "Die,supply_mv,ring,stages,frequency_hz\nd1,1200,base,31,1e8\n"
} -result {FILE line 1: missing column die}

test measure-9.9 {extra columns on standard input, with nothing printed} -body {
    lassign [from_stdin $wide ::omrosense::measure::read - $supplies ignored] status measured extra
    list $status [llength [flatten $measured]] $extra
} -result {ok 6 {wafer lot y x}}

# ----------------------------------------------------------------------------
# Runs made again against committed runs
# ----------------------------------------------------------------------------

test measure-gap-1 {a gap of exactly 0.01 % is within the limit and prints as 0.010000} -body {
    set gap [::omrosense::measure::gap_pct 100.01 100.0]
    list [::omrosense::measure::gap_text $gap] [::omrosense::measure::within_sample_limit $gap]
} -result {0.010000 1}

test measure-gap-2 {a gap just past 0.01 % is outside the limit and prints above it} -body {
    set gap [::omrosense::measure::gap_pct 100.0100001 100.0]
    set text [::omrosense::measure::gap_text $gap]
    list $text [expr {$text > 0.01}] [::omrosense::measure::within_sample_limit $gap]
} -result {0.010001 1 0}

test measure-gap-3 {the gap is taken against the committed value, in either direction} -body {
    list [::omrosense::measure::gap_pct 99.99 100.0] [::omrosense::measure::gap_pct 100.0 99.99] \
        [::omrosense::measure::gap_pct 250.0 250.0]
} -result {0.01 0.010001 0.0}

test measure-gap-4 {a garbled or missing value is refused} -body {
    list [catch {::omrosense::measure::gap_pct 1.0x 100.0} first] $first \
        [catch {::omrosense::measure::gap_pct {} 100.0} second] $second \
        [catch {::omrosense::measure::gap_pct 100.0 0} third] $third
} -result {1 {fresh value '1.0x' is not a number} 1 {fresh value '' is not a number} 1 {committed value '0.0' is not positive}}

removeDirectory [file tail $stub] [file dirname $stub]
cleanupTests
