# ----------------------------------------------------------------------------
# netlist.tcl    Gate netlists, cell functions and logic values
# ----------------------------------------------------------------------------

namespace eval ::omrosense::netlist {
    variable libraries [dict create]
    variable compiled  [dict create]

    # Words that would otherwise read as a cell name
    variable keywords {
        always assign defparam function generate initial inout integer
        localparam module parameter real reg specify supply0 supply1 task
        tri wand wor
    }

    # Binary operators by Liberty precedence, loosest first, in Tcl form
    variable levels {{+ ||} {* &&} {^ ^}}
}

# ----------------------------------------------------------------------------
# Verilog tokens
# ----------------------------------------------------------------------------

# Tokens as {kind text line}, kind being word, escaped, number, constant or
# symbol.  Escaped names keep their own kind so that \module stays a name.
proc ::omrosense::netlist::verilog_tokens {path text} {
    set pattern {\A(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-F_xXzZ?]+|[0-9]+|\S)}
    set tokens {}
    set line   1
    set at     0
    set end    [string length $text]

    while {1} {
        regexp -start $at -indices {\A\s*} $text space
        set next [expr {[lindex $space 1] + 1}]
        incr line [regexp -all \n [string range $text $at [expr {$next - 1}]]]
        set at $next
        if {$at >= $end} {
            break
        }

        set pair [string range $text $at [expr {$at + 1}]]
        if {$pair eq "//"} {
            set stop [string first \n $text $at]
            set at [expr {$stop < 0 ? $end : $stop}]
            continue
        }
        if {$pair eq "/*"} {
            set stop [string first */ $text [expr {$at + 2}]]
            if {$stop < 0} {
                error "$path line $line: comment is not closed"
            }
            incr line [regexp -all \n [string range $text $at $stop]]
            set at [expr {$stop + 2}]
            continue
        }

        regexp -start $at -indices $pattern $text found
        set word [string range $text {*}$found]
        set at   [expr {[lindex $found 1] + 1}]
        switch -regexp -- $word {
            {^\\}         {lappend tokens [list escaped [string range $word 1 end] $line]}
            {'}           {lappend tokens [list constant $word $line]}
            {^[0-9]+$}    {lappend tokens [list number $word $line]}
            {^[A-Za-z_]}  {lappend tokens [list word $word $line]}
            default       {lappend tokens [list symbol $word $line]}
        }
    }
    lappend tokens [list end "end of file" $line]
    return $tokens
}

# ----------------------------------------------------------------------------
# Verilog parser
# ----------------------------------------------------------------------------

namespace eval ::omrosense::netlist::parse {
    variable path   ""
    variable tokens {}
    variable at     0
}

proc ::omrosense::netlist::parse::start {file list} {
    variable path   $file
    variable tokens $list
    variable at     0
}

proc ::omrosense::netlist::parse::peek {} {
    variable tokens
    variable at
    return [lindex $tokens $at]
}

proc ::omrosense::netlist::parse::take {} {
    variable tokens
    variable at
    set token [lindex $tokens $at]
    if {$at < [llength $tokens] - 1} {
        incr at
    }
    return $token
}

proc ::omrosense::netlist::parse::fail {line message} {
    variable path
    return -code error "$path line $line: $message"
}

proc ::omrosense::netlist::parse::shown {token} {
    lassign $token kind text
    if {$kind eq "end"} {
        return $text
    }
    return '$text'
}

proc ::omrosense::netlist::parse::symbol {text} {
    set token [take]
    if {[lindex $token 0] ne "symbol" || [lindex $token 1] ne $text} {
        fail [lindex $token 2] "expected '$text', found [shown $token]"
    }
}

proc ::omrosense::netlist::parse::at_symbol {text} {
    set token [peek]
    return [expr {[lindex $token 0] eq "symbol" && [lindex $token 1] eq $text}]
}

proc ::omrosense::netlist::parse::at_word {text} {
    set token [peek]
    return [expr {[lindex $token 0] eq "word" && [lindex $token 1] eq $text}]
}

proc ::omrosense::netlist::parse::name {what} {
    set token [take]
    if {[lindex $token 0] ni {word escaped}} {
        fail [lindex $token 2] "expected $what, found [shown $token]"
    }
    return [lindex $token 1]
}

proc ::omrosense::netlist::parse::number {what} {
    set token [take]
    if {[lindex $token 0] ne "number"} {
        fail [lindex $token 2] "expected $what, found [shown $token]"
    }
    return [::omrosense::measure::whole_number [lindex $token 1]]
}

# ----------------------------------------------------------------------------
# Verilog reader
# ----------------------------------------------------------------------------

# Bit names of one declaration, in the order of its range
proc ::omrosense::netlist::declared_bits {name range} {
    if {$range eq ""} {
        return [list $name]
    }
    lassign $range msb lsb
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set bits {}
    for {set i $msb} {$i != $lsb + $step} {incr i $step} {
        lappend bits "$name\[$i\]"
    }
    return $bits
}

proc ::omrosense::netlist::read_verilog {path} {
    variable keywords

    set text [::omrosense::kit::read_text $path]
    parse::start $path [verilog_tokens $path $text]

    # Module head
    set first [parse::peek]
    if {[lindex $first 0] eq "end"} {
        parse::fail [lindex $first 2] "no module in the file"
    }
    if {![parse::at_word module]} {
        parse::fail [lindex $first 2] "expected 'module', found [parse::shown $first]"
    }
    parse::take
    set module [parse::name "a module name"]
    set ports {}
    parse::symbol (
    if {![parse::at_symbol )]} {
        while {1} {
            set token [parse::peek]
            set port [parse::name "a port name"]
            if {[dict exists $ports $port]} {
                parse::fail [lindex $token 2] "port $port listed twice"
            }
            dict set ports $port [lindex $token 2]
            if {![parse::at_symbol ,]} {
                break
            }
            parse::take
        }
    }
    parse::symbol )
    parse::symbol \;

    # Declarations and instances
    set nets      [dict create]
    set bits      [dict create]
    set inputs    {}
    set outputs   {}
    set instances {}
    set names     [dict create]
    set ended     0

    while {!$ended} {
        set token [parse::peek]
        lassign $token kind word line

        if {$kind eq "end"} {
            parse::fail $line "file ends before endmodule"
        }
        if {$kind eq "word" && $word eq "endmodule"} {
            parse::take
            set ended 1
            continue
        }
        if {$kind eq "word" && $word eq "assign"} {
            parse::fail $line "assign is not accepted, only cell instances"
        }
        if {$kind eq "word" && $word in $keywords} {
            parse::fail $line "'$word' is not accepted in a gate netlist"
        }

        # Declaration
        if {$kind eq "word" && $word in {input output wire}} {
            parse::take
            set range ""
            if {[parse::at_symbol \[]} {
                parse::take
                set msb [parse::number "a bit number"]
                parse::symbol :
                set lsb [parse::number "a bit number"]
                parse::symbol \]
                set range [list $msb $lsb]
            }
            while {1} {
                set line [lindex [parse::peek] 2]
                set net [parse::name "a net name"]
                if {$word ne "wire" && ![dict exists $ports $net]} {
                    parse::fail $line "$word $net is not in the port list"
                }
                set port [expr {$word eq "wire" ? "" : $word}]
                set wired [expr {$word eq "wire"}]

                # A port can be declared again as a wire of the same
                # range, in either order.
                if {[dict exists $nets $net]} {
                    set earlier [dict get $nets $net]
                    if {($wired && [dict get $earlier wired])
                            || ($port ne "" && [dict get $earlier port] ne "")} {
                        parse::fail $line "$net is declared twice"
                    }
                    if {[dict get $earlier range] ne $range} {
                        parse::fail $line "$word $net does not match the range of its earlier declaration"
                    }
                    if {$wired} {
                        dict set nets $net wired 1
                        set port ""
                    } else {
                        dict set nets $net port $port
                    }
                } else {
                    dict set nets $net [dict create port $port wired $wired range $range]
                    foreach bit [declared_bits $net $range] {
                        if {[dict exists $bits $bit]} {
                            parse::fail $line "bit $bit is declared twice"
                        }
                        dict set bits $bit $net
                    }
                }
                foreach bit [declared_bits $net $range] {
                    switch -- $port {
                        input  {lappend inputs $bit}
                        output {lappend outputs $bit}
                    }
                }
                if {![parse::at_symbol ,]} {
                    break
                }
                parse::take
            }
            parse::symbol \;
            continue
        }

        # Instance
        set cell [parse::name "a cell name"]
        set line [lindex [parse::peek] 2]
        set instance [parse::name "an instance name"]
        if {[dict exists $names $instance]} {
            parse::fail $line "instance $instance is placed twice"
        }
        dict set names $instance $line
        parse::symbol (
        set pins [dict create]
        while {1} {
            set token [parse::peek]
            if {[lindex $token 0] ne "symbol" || [lindex $token 1] ne "."} {
                parse::fail [lindex $token 2] "expected a named connection '.PIN(net)', found [parse::shown $token]"
            }
            parse::take
            set line [lindex [parse::peek] 2]
            set pin [parse::name "a pin name"]
            if {[dict exists $pins $pin]} {
                parse::fail $line "pin $pin of $instance is connected twice"
            }
            parse::symbol (
            dict set pins $pin [connected_bit $nets $bits $instance $pin]
            parse::symbol )
            if {![parse::at_symbol ,]} {
                break
            }
            parse::take
        }
        parse::symbol )
        parse::symbol \;
        lappend instances [dict create name $instance cell $cell pins $pins]
    }

    # After endmodule
    set token [parse::peek]
    if {[lindex $token 0] ne "end"} {
        if {[lindex $token 0] eq "word" && [lindex $token 1] eq "module"} {
            parse::fail [lindex $token 2] "a second module is not accepted"
        }
        parse::fail [lindex $token 2] "expected the end of the file after endmodule, found [parse::shown $token]"
    }
    dict for {port line} $ports {
        if {![dict exists $nets $port] || [dict get $nets $port port] eq ""} {
            parse::fail $line "port $port is not declared input or output"
        }
    }

    return [dict create module $module inputs $inputs outputs $outputs instances $instances]
}

# The bit a pin connects to.  Only a single declared bit is accepted.
proc ::omrosense::netlist::connected_bit {nets bits instance pin} {
    set token [parse::peek]
    lassign $token kind text line
    switch -- $kind {
        constant - number {
            parse::fail $line "pin $pin of $instance is tied to the constant $text"
        }
        symbol {
            if {$text eq ")"} {
                parse::fail $line "pin $pin of $instance is not connected"
            }
            parse::fail $line "pin $pin of $instance needs one net, found [parse::shown $token]"
        }
    }
    set net [parse::name "a net name"]
    if {[parse::at_symbol \[]} {
        parse::take
        set index [parse::number "a bit number"]
        parse::symbol \]
        set bit "$net\[$index\]"
        if {![dict exists $nets $net] || ![dict exists $bits $bit]
                || [dict get $nets $net range] eq ""} {
            parse::fail $line "pin $pin of $instance is on the unknown net $bit"
        }
        return $bit
    }
    if {![dict exists $nets $net]} {
        parse::fail $line "pin $pin of $instance is on the unknown net $net"
    }
    set range [dict get $nets $net range]
    if {$range eq ""} {
        return $net
    }
    lassign $range msb lsb
    if {$msb != $lsb} {
        parse::fail $line "pin $pin of $instance is on the whole bus $net"
    }
    return "$net\[$msb\]"
}

# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------

# Cells of a Liberty file as cell -> {line N pins {PIN {line N direction D
# function F}}}.  Only pin groups directly inside a cell are kept, so the
# pins of a test_cell do not mix with the cell's own.
proc ::omrosense::netlist::liberty {path} {
    variable libraries
    set key [file normalize $path]
    if {[dict exists $libraries $key]} {
        return [dict get $libraries $key]
    }

    set text    [::omrosense::kit::read_text $path]
    set cells   [dict create]
    set twice   [dict create]
    set stack   {}
    set comment 0
    set number  0

    foreach line [split $text \n] {
        incr number

        # Comments
        if {$comment} {
            set stop [string first */ $line]
            if {$stop < 0} {
                continue
            }
            set line [string range $line [expr {$stop + 2}] end]
            set comment 0
        }
        while {[set start [string first /* $line]] >= 0} {
            set stop [string first */ $line [expr {$start + 2}]]
            if {$stop < 0} {
                set line [string range $line 0 [expr {$start - 1}]]
                set comment 1
                break
            }
            set line [string replace $line $start [expr {$stop + 1}] " "]
        }

        set bare   [regsub -all {"[^"]*"} $line {""}]
        set opens  [regexp -all {\{} $bare]
        set closes [regexp -all {\}} $bare]
        set depth  [llength $stack]

        # Group heads
        if {$opens > 0 && [regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*"?([^")]*)"?\s*\)\s*\{} $line -> group name]} {
            set name [string trim $name]
            set kinds [lmap entry $stack {lindex $entry 0}]
            if {$group eq "cell" && $kinds eq "library"} {
                if {[dict exists $cells $name]} {
                    dict set twice $name $number
                } else {
                    dict set cells $name [dict create line $number pins {}]
                }
                set cell $name
            } elseif {$group eq "pin" && $kinds eq "library cell"} {
                set pins [regexp -all -inline {[^\s,]+} $name]
                if {![dict exists $twice $cell]} {
                    foreach pin $pins {
                        dict set cells $cell pins $pin [dict create line $number direction "" function ""]
                    }
                }
            }
            lappend stack [list $group $name]
            incr opens -1
        }

        # Pin attributes
        if {$depth == 3 && [lindex $stack end 0] eq "pin" && [lindex $stack 1 0] eq "cell"
                && [regexp {^\s*(direction|function)\s*:\s*([^;]*);\s*$} $line -> attribute value]} {
            set value [string trim $value]
            if {[regexp {^"(.*)"$} $value -> inner]} {
                set value $inner
            }
            if {![dict exists $twice $cell]} {
                foreach pin $pins {
                    dict set cells $cell pins $pin $attribute $value
                }
            }
        }

        for {set i 0} {$i < $opens} {incr i} {
            lappend stack [list {} {}]
        }
        for {set i 0} {$i < $closes} {incr i} {
            if {[llength $stack] == 0} {
                error "$path line $number: '\}' closes no group"
            }
            set stack [lrange $stack 0 end-1]
        }
    }

    if {$comment} {
        error "$path line $number: comment is not closed"
    }
    if {[llength $stack] > 0} {
        set named [lsearch -all -inline -not -index 0 -exact $stack {}]
        lassign [lindex $named end] group name
        error "$path line $number: file ends inside $group ($name)"
    }
    dict for {name line} $twice {
        dict set cells $name twice $line
    }

    dict set libraries $key $cells
    return $cells
}

proc ::omrosense::netlist::cell_functions {path cells} {
    set library [liberty $path]
    set result  [dict create]

    foreach cell $cells {
        if {![dict exists $library $cell]} {
            error "$path: cell $cell not found"
        }
        set entry [dict get $library $cell]
        if {[dict exists $entry twice]} {
            error "$path line [dict get $entry twice]: cell $cell is defined a second time"
        }
        set inputs    {}
        set outputs   {}
        set functions [dict create]
        dict for {pin fields} [dict get $entry pins] {
            switch -- [dict get $fields direction] {
                input   {lappend inputs $pin}
                output  {lappend outputs $pin}
                ""      {error "$path line [dict get $fields line]: cell $cell pin $pin has no direction"}
            }
        }
        foreach pin $outputs {
            set fields   [dict get $entry pins $pin]
            set function [dict get $fields function]
            set where    "$path line [dict get $fields line]: cell $cell pin $pin"
            if {$function eq ""} {
                error "$where: output has no function"
            }
            if {[catch {expression $function $inputs} message]} {
                error "$where: $message"
            }
            dict set functions $pin $function
        }
        dict set result $cell [dict create inputs $inputs outputs $outputs functions $functions]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Function translation
# ----------------------------------------------------------------------------

# A Liberty function as a Tcl expression over the variables named by its
# input pins, every operation in parentheses.  Precedence, highest first:
# ! then ^ then * then +.
proc ::omrosense::netlist::expression {function inputs} {
    set words {}
    foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9A-Za-z_]+|\s+|.} $function] {
        if {[string is space $word]} {
            continue
        }
        if {$word in {! * + ^ ( ) 0 1} || $word in $inputs} {
            lappend words $word
            continue
        }
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
            error "function '$function' has '$word', which is not an input pin"
        }
        error "function '$function' has the token '$word'"
    }
    if {[llength $words] == 0} {
        error "function '$function' is empty"
    }

    set at 0
    set text [function_level $function $words at 0]
    if {$at < [llength $words]} {
        error "function '$function' has '[lindex $words $at]' where an operator or the end was expected"
    }
    return $text
}

proc ::omrosense::netlist::function_level {function words atName level} {
    upvar 1 $atName at
    variable levels
    if {$level == [llength $levels]} {
        return [function_not $function $words at]
    }
    lassign [lindex $levels $level] operator form
    set text [function_level $function $words at [expr {$level + 1}]]
    while {[lindex $words $at] eq $operator} {
        incr at
        set text "($text $form [function_level $function $words at [expr {$level + 1}]])"
    }
    return $text
}

proc ::omrosense::netlist::function_not {function words atName} {
    upvar 1 $atName at
    set word [lindex $words $at]
    incr at
    switch -- $word {
        ! {
            return "(![function_not $function $words at])"
        }
        ( {
            set text [function_level $function $words at 0]
            if {[lindex $words $at] ne ")"} {
                error "function '$function' has an unclosed '('"
            }
            incr at
            return $text
        }
        0 - 1 {
            return $word
        }
        "" {
            error "function '$function' ends where an operand was expected"
        }
        ) - * - + - ^ {
            error "function '$function' has '$word' where an operand was expected"
        }
    }
    return "\${$word}"
}

# A lambda over the input pins, made once a function and pin list
proc ::omrosense::netlist::compiled {function inputs} {
    variable compiled
    set key [list $function $inputs]
    if {![dict exists $compiled $key]} {
        dict set compiled $key [list $inputs "expr {[expression $function $inputs]}"]
    }
    return [dict get $compiled $key]
}

# ----------------------------------------------------------------------------
# Connections
# ----------------------------------------------------------------------------

# Drivers and loads of every net, checked against the cells' pins.
# Primary inputs count as drivers, marked with an empty instance.
proc ::omrosense::netlist::connections {netlist functions} {
    set drivers [dict create]
    set loads   [dict create]
    foreach bit [dict get $netlist inputs] {
        dict set drivers $bit {{} {}}
        dict set loads $bit {}
    }
    foreach bit [dict get $netlist outputs] {
        dict set loads $bit {}
    }

    foreach instance [dict get $netlist instances] {
        set name [dict get $instance name]
        set cell [dict get $instance cell]
        if {![dict exists $functions $cell]} {
            error "instance $name: cell $cell has no functions"
        }
        set inputs  [dict get $functions $cell inputs]
        set outputs [dict get $functions $cell outputs]
        dict for {pin net} [dict get $instance pins] {
            if {![dict exists $loads $net]} {
                dict set loads $net {}
            }
            if {$pin in $inputs} {
                dict lappend loads $net [list $name $pin]
            } elseif {$pin in $outputs} {
                if {[dict exists $drivers $net]} {
                    error "net $net has two drivers: [driver_text [dict get $drivers $net]] and $name pin $pin"
                }
                dict set drivers $net [list $name $pin]
            } else {
                error "instance $name: pin $pin is neither an input nor an output of $cell"
            }
        }
    }
    return [dict create drivers $drivers loads $loads]
}

proc ::omrosense::netlist::driver_text {driver} {
    lassign $driver instance pin
    if {$instance eq ""} {
        return "the primary input"
    }
    return "$instance pin $pin"
}

proc ::omrosense::netlist::drivers {netlist functions} {
    set drivers [dict get [connections $netlist $functions] drivers]
    return [dict filter $drivers script {net driver} {
        expr {[lindex $driver 0] ne ""}
    }]
}

proc ::omrosense::netlist::loads {netlist functions} {
    return [dict get [connections $netlist $functions] loads]
}

# ----------------------------------------------------------------------------
# Logic values
# ----------------------------------------------------------------------------

proc ::omrosense::netlist::evaluate {netlist functions inputs} {

    # Input vector
    set primary [dict get $netlist inputs]
    foreach bit $primary {
        if {![dict exists $inputs $bit]} {
            error "input $bit has no value"
        }
    }
    dict for {bit value} $inputs {
        if {$bit ni $primary} {
            error "$bit is not a primary input"
        }
        if {$value ni {0 1}} {
            error "input $bit has the value '$value', not 0 or 1"
        }
    }

    # Drivers
    set links   [connections $netlist $functions]
    set drivers [dict get $links drivers]
    set loads   [dict get $links loads]
    dict for {net users} $loads {
        if {![dict exists $drivers $net] && ([llength $users] > 0 || $net in [dict get $netlist outputs])} {
            set shown [lmap user $users {join $user " pin "}]
            if {[llength $shown] == 0} {
                error "net $net has no driver (primary output)"
            }
            error "net $net has no driver (loads: [join $shown {, }])"
        }
    }

    # Instances waiting on their input nets
    set waiting [dict create]
    set ready   {}
    foreach instance [dict get $netlist instances] {
        set name [dict get $instance name]
        set cell [dict get $instance cell]
        set pins [dict get $instance pins]
        foreach pin [dict get $functions $cell inputs] {
            if {![dict exists $pins $pin]} {
                error "instance $name: input pin $pin of $cell is not connected"
            }
        }
        set count [llength [dict get $functions $cell inputs]]
        dict set waiting $name $count
        set by_name($name) $instance
        if {$count == 0} {
            lappend ready $name
        }
    }

    set values [dict create]
    foreach bit $primary {
        dict set values $bit [dict get $inputs $bit]
        foreach user [dict get $loads $bit] {
            set name [lindex $user 0]
            dict incr waiting $name -1
            if {[dict get $waiting $name] == 0} {
                lappend ready $name
            }
        }
    }

    # Ripple through in dependency order
    while {[llength $ready] > 0} {
        set ready [lassign $ready name]
        set instance $by_name($name)
        set cell [dict get $instance cell]
        set pins [dict get $instance pins]
        set cell_inputs [dict get $functions $cell inputs]
        set arguments [lmap pin $cell_inputs {dict get $values [dict get $pins $pin]}]
        dict unset waiting $name

        dict for {pin function} [dict get $functions $cell functions] {
            if {![dict exists $pins $pin]} {
                continue
            }
            set net [dict get $pins $pin]
            dict set values $net [apply [compiled $function $cell_inputs] {*}$arguments]
            foreach user [dict get $loads $net] {
                set user_name [lindex $user 0]
                dict incr waiting $user_name -1
                if {[dict get $waiting $user_name] == 0} {
                    lappend ready $user_name
                }
            }
        }
    }

    if {[dict size $waiting] > 0} {
        error "combinational loop through [join [dict keys $waiting] {, }]"
    }
    return $values
}

# ----------------------------------------------------------------------------
# Vectors
# ----------------------------------------------------------------------------

proc ::omrosense::netlist::bits {bus width value} {
    set count [::omrosense::measure::whole_number $width]
    if {$count eq "" || $count == 0} {
        error "width '$width' is not a positive whole number"
    }

    # Decimal digits lose their leading zeros first, because expr reads 010
    # as octal.
    if {[regexp {^[0-9]+$} $value]} {
        set digits [string trimleft $value 0]
        set number [expr {$digits eq "" ? 0 : $digits}]
    } elseif {[regexp {^0x[0-9A-Fa-f]+$} $value]} {
        set number [expr {$value + 0}]
    } else {
        error "value '$value' is not a whole number in decimal or 0x hex"
    }
    if {$number >= (1 << $count)} {
        error "value $value does not fit in $count bits"
    }

    set result [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict set result "$bus\[$i\]" [expr {($number >> $i) & 1}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# SPICE cells and nodes
# ----------------------------------------------------------------------------

proc ::omrosense::netlist::subckt_ports {path cells} {
    set text [::omrosense::kit::read_text $path]

    # Continuation lines
    set joined {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "$path line $number: continuation line follows nothing"
            }
            lset joined end 1 "[lindex $joined end 1] [string range $trimmed 1 end]"
            continue
        }
        lappend joined [list $number $trimmed]
    }

    set found [dict create]
    foreach entry $joined {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne ".subckt"} {
            continue
        }
        set cell [lindex $words 1]
        if {$cell eq ""} {
            error "$path line $number: .subckt without a name"
        }
        if {$cell ni $cells} {
            continue
        }
        if {[dict exists $found $cell]} {
            error "$path line $number: cell $cell is defined a second time"
        }
        set ports {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                break
            }
            lappend ports $word
        }
        if {[llength $ports] == 0} {
            error "$path line $number: cell $cell has no ports"
        }
        dict set found $cell $ports
    }

    set result [dict create]
    foreach cell $cells {
        if {![dict exists $found $cell]} {
            error "$path: cell $cell not found"
        }
        dict set result $cell [dict get $found $cell]
    }
    return $result
}

# A name that starts with a digit is prefixed too, because the bare node 0
# is ground.
proc ::omrosense::netlist::node {net} {
    if {![regexp {^([A-Za-z0-9_]+)((?:\[[0-9]+\])*)$} $net -> base indices]} {
        error "net '$net' cannot be a SPICE node: only letters, digits, _ and a bit index are allowed"
    }
    set name $base[string map {\[ _ \] {}} $indices]
    if {[regexp {^[_0-9]} $name]} {
        set name n$name
    }
    return $name
}
