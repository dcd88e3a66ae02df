# ----------------------------------------------------------------------------
# netlist.test        Gate netlists, cell functions and logic values
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set small_v     [file join $::tests_dir cases netlist_small.v]
set cells_lib   [file join $::tests_dir cases netlist_cells.lib]
set cells_spice [file join $::tests_dir cases netlist_cells.spice]
set kit_lib     [file join [::omrosense::kit::liberty_dir $::shipped_root] sg13g2_stdcell_typ_1p20V_25C.lib]
set kit_spice   [file join $::shipped_root libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set small_cells {sg13g2_a21oi_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_xor2_1}

# A copy of a case file with each "from" replaced by its "to"
proc variant {source name args} {
    set text [read_file $source]
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "variant: '$from' not in $source"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join [scratch_dir netlist] $name]
    write_file $path $text
    return $path
}

# Message of a refused file, with its path shown as FILE
proc refusal {script path} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    return [string map [list $path FILE] $message]
}

proc verilog_refusal {name args} {
    set path [variant $::small_v $name.v {*}$args]
    return [refusal [list ::omrosense::netlist::read_verilog $path] $path]
}

proc small {} {
    return [::omrosense::netlist::read_verilog $::small_v]
}

proc small_functions {} {
    return [::omrosense::netlist::cell_functions $::kit_lib $::small_cells]
}

# A netlist with one instance whose pin names are its nets
proc one_cell {functions cell} {
    set inputs [dict get $functions $cell inputs]
    set outputs [dict get $functions $cell outputs]
    set pins [dict create]
    foreach pin [concat $inputs $outputs] {
        dict set pins $pin $pin
    }
    set instance [dict create name u1 cell $cell pins $pins]
    return [dict create module one inputs $inputs outputs $outputs instances [list $instance]]
}

# Output of the first output pin for every input combination, first pin
# as the most significant bit
proc truth_rows {functions cell} {
    set netlist [one_cell $functions $cell]
    set inputs  [dict get $functions $cell inputs]
    set output  [lindex [dict get $functions $cell outputs] 0]
    set count   [llength $inputs]
    set rows {}
    for {set row 0} {$row < (1 << $count)} {incr row} {
        set vector [dict create]
        set key ""
        for {set i 0} {$i < $count} {incr i} {
            set bit [expr {($row >> ($count - 1 - $i)) & 1}]
            dict set vector [lindex $inputs $i] $bit
            append key $bit
        }
        set values [::omrosense::netlist::evaluate $netlist $functions $vector]
        lappend rows $key [dict get $values $output]
    }
    return $rows
}

proc made_up {function {inputs {A B C}}} {
    return [dict create made [dict create inputs $inputs outputs Y functions [dict create Y $function]]]
}

proc sorted {values} {
    return [lsort -stride 2 -index 0 $values]
}

# The netlist with one pin of one instance moved to another net, or left
# open where the net is empty
proc rewire {netlist index pin net} {
    set instances [dict get $netlist instances]
    set instance  [lindex $instances $index]
    set pins      [dict get $instance pins]
    if {$net eq ""} {
        set pins [dict remove $pins $pin]
    } else {
        dict set pins $pin $net
    }
    dict set instance pins $pins
    lset instances $index $instance
    dict set netlist instances $instances
    return $netlist
}

proc small_vector {a b c} {
    return [dict merge [::omrosense::netlist::bits a 2 $a] [dict create b $b c $c]]
}

# ----------------------------------------------------------------------------
# Verilog reader
# ----------------------------------------------------------------------------

test netlist-verilog-1 {the small netlist is read in file order} -body {
    small
} -result {module tiny inputs {{a[1]} {a[0]} b c} outputs {{y[0]} {y[1]}} instances {{name _4_ cell sg13g2_a21oi_1 pins {A1 _0_ A2 c B1 mid Y {y[1]}}} {name _1_ cell sg13g2_nand2_1 pins {A {a[1]} B {a[0]} Y _0_}} {name _2_ cell sg13g2_nor2_1 pins {A _0_ B b Y mid}} {name _3_ cell sg13g2_xor2_1 pins {A mid B c X {y[0]}}}}}

test netlist-verilog-2 {an escaped name keeps its brackets as written} -body {
    set path [variant $::small_v escaped.v {wire \mid ;} {wire \mid[3] ;} {\mid )} {\mid[3] )}]
    dict get [lindex [dict get [::omrosense::netlist::read_verilog $path] instances] 2] pins
} -result {A _0_ B b Y {mid[3]}}

test netlist-verilog-3 {a wire ahead of its port declaration and a one-bit bus} -body {
    set path [variant $::small_v order.v "  input c;\n  wire c;" "  wire \[2:2\] c;\n  input \[2:2\] c;"]
    set netlist [::omrosense::netlist::read_verilog $path]
    list [dict get $netlist inputs] [dict get [lindex [dict get $netlist instances] 3] pins]
} -result {{{a[1]} {a[0]} b {c[2]}} {A mid B {c[2]} X {y[0]}}}

test netlist-verilog-4 {assign refused} -body {
    verilog_refusal assign "  wire _0_;\n" "  wire _0_;\n  assign y\[0\] = b;\n"
} -result {FILE line 13: assign is not accepted, only cell instances}

test netlist-verilog-5 {constant connection refused} -body {
    verilog_refusal constant {.A2(c)} {.A2(1'b0)}
} -result {FILE line 16: pin A2 of _4_ is tied to the constant 1'b0}

test netlist-verilog-6 {plain number connection refused} -body {
    verilog_refusal number {.A2(c)} {.A2(0)}
} -result {FILE line 16: pin A2 of _4_ is tied to the constant 0}

test netlist-verilog-7 {second module refused} -body {
    verilog_refusal second endmodule "endmodule\n\nmodule other(x);\n  input x;\nendmodule"
} -result {FILE line 37: a second module is not accepted}

test netlist-verilog-8 {unconnected pin refused} -body {
    verilog_refusal open {.B(b)} {.B()}
} -result {FILE line 27: pin B of _2_ is not connected}

test netlist-verilog-9 {duplicated pin refused} -body {
    verilog_refusal twice {.B(a[0])} {.A(a[0])}
} -result {FILE line 22: pin A of _1_ is connected twice}

test netlist-verilog-10 {unknown net refused} -body {
    verilog_refusal unknown {.B(b)} {.B(q)}
} -result {FILE line 27: pin B of _2_ is on the unknown net q}

test netlist-verilog-11 {bit outside the declared range refused} -body {
    verilog_refusal range {.A(a[1])} {.A(a[2])}
} -result {FILE line 21: pin A of _1_ is on the unknown net a[2]}

test netlist-verilog-12 {index on a scalar net refused} -body {
    verilog_refusal scalar {.B(b)} {.B(b[0])}
} -result {FILE line 27: pin B of _2_ is on the unknown net b[0]}

test netlist-verilog-13 {whole bus on one pin refused} -body {
    verilog_refusal bus {.A(a[1])} {.A(a)}
} -result {FILE line 21: pin A of _1_ is on the whole bus a}

test netlist-verilog-14 {line that cannot be parsed refused} -body {
    verilog_refusal garbage "  wire _0_;\n" "  wire _0_;\n  %% _5_;\n"
} -result {FILE line 13: expected a cell name, found '%'}

test netlist-verilog-15 {positional connection refused} -body {
    verilog_refusal positional "(\n    .A(a\[1\]),\n    .B(a\[0\]),\n    .Y(_0_)\n  )" "(a\[1\], a\[0\], _0_)"
} -result {FILE line 20: expected a named connection '.PIN(net)', found 'a'}

test netlist-verilog-16 {concatenation on a pin refused} -body {
    verilog_refusal concatenation {.B(b)} ".B({b})"
} -result "FILE line 27: pin B of _2_ needs one net, found '\{'"

test netlist-verilog-17 {instance placed twice refused} -body {
    verilog_refusal instance {sg13g2_xor2_1 _3_} {sg13g2_xor2_1 _1_}
} -result {FILE line 30: instance _1_ is placed twice}

test netlist-verilog-18 {wire declared twice refused} -body {
    verilog_refusal wire "  wire _0_;\n" "  wire _0_;\n  wire _0_;\n"
} -result {FILE line 13: _0_ is declared twice}

test netlist-verilog-19 {wire of another range than its port refused} -body {
    verilog_refusal width {wire [1:0] a;} {wire [2:0] a;}
} -result {FILE line 5: wire a does not match the range of its earlier declaration}

test netlist-verilog-20 {input missing from the port list refused} -body {
    verilog_refusal port {tiny(a, b, c, y)} {tiny(a, b, y)}
} -result {FILE line 8: input c is not in the port list}

test netlist-verilog-21 {port never declared refused} -body {
    verilog_refusal undeclared {tiny(a, b, c, y)} {tiny(a, b, c, y, z)}
} -result {FILE line 3: port z is not declared input or output}

test netlist-verilog-22 {file cut before endmodule refused} -body {
    verilog_refusal cut "endmodule\n" ""
} -result {FILE line 35: file ends before endmodule}

test netlist-verilog-23 {file cut inside an instance refused} -body {
    verilog_refusal inside "    .X(y\[0\])\n  );\nendmodule\n" "    .X(y\[0\]"
} -result {FILE line 33: expected ')', found end of file}

test netlist-verilog-24 {unclosed comment refused} -body {
    verilog_refusal comment "  wire _0_;" "  /* wire _0_;"
} -result {FILE line 12: comment is not closed}

test netlist-verilog-25 {file without a module refused} -body {
    set path [file join [scratch_dir netlist] empty.v]
    write_file $path "// nothing\n"
    refusal [list ::omrosense::netlist::read_verilog $path] $path
} -result {FILE line 2: no module in the file}

test netlist-verilog-26 {missing file refused} -body {
    set path [file join [scratch_dir netlist] absent.v]
    refusal [list ::omrosense::netlist::read_verilog $path] $path
} -result {FILE: file not found}

test netlist-verilog-27 {reg declaration refused} -body {
    verilog_refusal reg "  wire _0_;" "  reg _0_;"
} -result {FILE line 12: 'reg' is not accepted in a gate netlist}

# ----------------------------------------------------------------------------
# Liberty functions
# ----------------------------------------------------------------------------

test netlist-liberty-1 {made-up cells: pin order, two outputs, nested pins ignored} -body {
    ::omrosense::netlist::cell_functions $::cells_lib {and_or two_out}
} -result {and_or {inputs {A B C} outputs Y functions {Y A+B*C}} two_out {inputs {B A} outputs {X Z} functions {X {(A * B)} Z !A^B}}}

test netlist-liberty-2 {kit cells of the small netlist} -body {
    small_functions
} -result {sg13g2_a21oi_1 {inputs {A1 A2 B1} outputs Y functions {Y !((A1*A2)+B1)}} sg13g2_nand2_1 {inputs {A B} outputs Y functions {Y !(A*B)}} sg13g2_nor2_1 {inputs {A B} outputs Y functions {Y !(A+B)}} sg13g2_xor2_1 {inputs {A B} outputs X functions {X (A^B)}}}

test netlist-liberty-3 {cell missing from the file refused} -body {
    refusal {::omrosense::netlist::cell_functions $::kit_lib {sg13g2_nand2_1 sg13g2_nand7_1}} $::kit_lib
} -result {FILE: cell sg13g2_nand7_1 not found}

test netlist-liberty-4 {output pin with no function refused} -body {
    set path [variant $::cells_lib nofunction.lib {      function : "A+B*C";} {}]
    refusal [list ::omrosense::netlist::cell_functions $path and_or] $path
} -result {FILE line 7: cell and_or pin Y: output has no function}

# A pin written on one line keeps no attributes, so it must not pass
test netlist-liberty-5 {pin with no direction refused} -body {
    set path [variant $::cells_lib nodirection.lib "    pin (C) \{\n      direction : \"input\";\n    \}" "    pin (C) \{ direction : input; \}"]
    refusal [list ::omrosense::netlist::cell_functions $path and_or] $path
} -result {FILE line 17: cell and_or pin C has no direction}

test netlist-liberty-6 {function with & refused} -body {
    set path [variant $::cells_lib ampersand.lib {"(A * B)"} {"(A & B)"}]
    refusal [list ::omrosense::netlist::cell_functions $path two_out] $path
} -result {FILE line 31: cell two_out pin X: function '(A & B)' has the token '&'}

test netlist-liberty-7 {function on a name that is no input pin refused} -body {
    set path [variant $::cells_lib unknown.lib {"A+B*C"} {"A+B*D"}]
    refusal [list ::omrosense::netlist::cell_functions $path and_or] $path
} -result {FILE line 7: cell and_or pin Y: function 'A+B*D' has 'D', which is not an input pin}

test netlist-liberty-8 {unbalanced function refused} -body {
    set path [variant $::cells_lib unclosed.lib {"(A * B)"} {"(A * B"}]
    refusal [list ::omrosense::netlist::cell_functions $path two_out] $path
} -result {FILE line 31: cell two_out pin X: function '(A * B' has an unclosed '('}

test netlist-liberty-9 {a flip-flop output on its internal state refused} -body {
    refusal {::omrosense::netlist::cell_functions $::kit_lib sg13g2_dfrbp_1} $::kit_lib
} -result {FILE line 8719: cell sg13g2_dfrbp_1 pin Q: function 'IQ' has 'IQ', which is not an input pin}

test netlist-liberty-10 {file cut inside a cell refused} -body {
    set text [read_file $::cells_lib]
    set path [file join [scratch_dir netlist] cut.lib]
    write_file $path [string range $text 0 [string first "    pin (Z)" $text]-1]
    refusal [list ::omrosense::netlist::cell_functions $path and_or] $path
} -result {FILE line 35: file ends inside cell (two_out)}

test netlist-liberty-11 {a group left open refused at the end of the file} -body {
    set path [variant $::cells_lib open.lib "    area : 1;\n" "    area : 1;\n    leakage_power () \{ value : 1;\n"]
    refusal [list ::omrosense::netlist::cell_functions $path and_or] $path
} -result {FILE line 48: file ends inside library (netlist_cells)}

test netlist-liberty-12 {a stray closing brace refused} -body {
    set path [variant $::cells_lib stray.lib "  \}\n\}\n" "  \}\n\}\n\}\n"]
    refusal [list ::omrosense::netlist::cell_functions $path and_or] $path
} -result "FILE line 47: '\}' closes no group"

test netlist-liberty-13 {missing Liberty file refused} -body {
    set path [file join [scratch_dir netlist] absent.lib]
    refusal [list ::omrosense::netlist::cell_functions $path and_or] $path
} -result {FILE: file not found}

test netlist-liberty-14 {a cell defined twice refused} -body {
    set path [variant $::cells_lib double.lib "  cell (two_out)" "  cell (and_or) \{\n  \}\n  cell (two_out)"]
    refusal [list ::omrosense::netlist::cell_functions $path and_or] $path
} -result {FILE line 21: cell and_or is defined a second time}

# The second read of the damaged file returns the first one's cells, so the
# file is read once a process, keyed by its normalized path.
test netlist-liberty-15 {a Liberty file is read once a process} -body {
    set folder [scratch_dir netlist]
    set path [file join $folder cached.lib]
    write_file $path [read_file $::cells_lib]
    set first [::omrosense::netlist::cell_functions $path and_or]
    write_file $path "garbled \{\n"
    set again [::omrosense::netlist::cell_functions [file join $folder . cached.lib] and_or]
    expr {$first eq $again}
} -result 1

# ----------------------------------------------------------------------------
# Kit functions on every input combination
# ----------------------------------------------------------------------------

# Truth tables, key the input bits in pin order, value the output
set truth {
    nand2  {inputs {A B}       rows {00 1 01 1 10 1 11 0}}
    nor2   {inputs {A B}       rows {00 1 01 0 10 0 11 0}}
    xor2   {inputs {A B}       rows {00 0 01 1 10 1 11 0}}
    xnor2  {inputs {A B}       rows {00 1 01 0 10 0 11 1}}
    and2   {inputs {A B}       rows {00 0 01 0 10 0 11 1}}
    or2    {inputs {A B}       rows {00 0 01 1 10 1 11 1}}
    nand2b {inputs {A_N B}     rows {00 1 01 0 10 1 11 1}}
    o21ai  {inputs {A1 A2 B1}  rows {000 1 001 1 010 1 011 0 100 1 101 0 110 1 111 0}}
    a21oi  {inputs {A1 A2 B1}  rows {000 1 001 0 010 1 011 0 100 1 101 0 110 0 111 0}}
}

# Every drive strength of a kind in the kit's Liberty, with its function and
# whether its pins and rows match the table
proc kind_check {kind} {
    set cells [lsort [dict keys [::omrosense::netlist::liberty $::kit_lib] sg13g2_${kind}_*]]
    set functions [::omrosense::netlist::cell_functions $::kit_lib $cells]
    set expected [dict get $::truth $kind]
    set result {}
    foreach cell $cells {
        set output [lindex [dict get $functions $cell outputs] 0]
        set same_pins [expr {[dict get $functions $cell inputs] eq [dict get $expected inputs]}]
        set same_rows [expr {[truth_rows $functions $cell] eq [dict get $expected rows]}]
        lappend result $cell [dict get $functions $cell functions $output] $same_pins $same_rows
    }
    return $result
}

test netlist-kit-1 {nand2} -body {
    kind_check nand2
} -result {sg13g2_nand2_1 !(A*B) 1 1 sg13g2_nand2_2 !(A*B) 1 1}

test netlist-kit-2 {nor2} -body {
    kind_check nor2
} -result {sg13g2_nor2_1 !(A+B) 1 1 sg13g2_nor2_2 !(A+B) 1 1}

test netlist-kit-3 {xor2} -body {
    kind_check xor2
} -result {sg13g2_xor2_1 (A^B) 1 1}

test netlist-kit-4 {xnor2} -body {
    kind_check xnor2
} -result {sg13g2_xnor2_1 !(A^B) 1 1}

test netlist-kit-5 {and2} -body {
    kind_check and2
} -result {sg13g2_and2_1 (A*B) 1 1 sg13g2_and2_2 (A*B) 1 1}

test netlist-kit-6 {or2} -body {
    kind_check or2
} -result {sg13g2_or2_1 (A+B) 1 1 sg13g2_or2_2 (A+B) 1 1}

test netlist-kit-7 {nand2b} -body {
    kind_check nand2b
} -result {sg13g2_nand2b_1 !(!A_N*B) 1 1 sg13g2_nand2b_2 !(!A_N*B) 1 1}

test netlist-kit-8 {o21ai} -body {
    kind_check o21ai
} -result {sg13g2_o21ai_1 !((A1+A2)*B1) 1 1}

test netlist-kit-9 {a21oi} -body {
    kind_check a21oi
} -result {sg13g2_a21oi_1 !((A1*A2)+B1) 1 1 sg13g2_a21oi_2 !((A1*A2)+B1) 1 1}

# ----------------------------------------------------------------------------
# Function translation and precedence
# ----------------------------------------------------------------------------

test netlist-function-1 {! binds tighter than ^} -body {
    ::omrosense::netlist::expression {!A^B} {A B}
} -result {((!${A}) ^ ${B})}

test netlist-function-2 {* binds tighter than +} -body {
    ::omrosense::netlist::expression {A+B*C} {A B C}
} -result {(${A} || (${B} && ${C}))}

test netlist-function-3 {A+B*C on every combination} -body {
    truth_rows [made_up {A+B*C}] made
} -result {000 0 001 0 010 0 011 1 100 1 101 1 110 1 111 1}

test netlist-function-4 {!A^B on every combination} -body {
    truth_rows [made_up {!A^B} {A B}] made
} -result {00 1 01 0 10 0 11 1}

test netlist-function-5 {!A*B negates A alone} -body {
    truth_rows [made_up {!A*B} {A B}] made
} -result {00 0 01 1 10 0 11 0}

test netlist-function-6 {^ binds tighter than *} -body {
    truth_rows [made_up {A^B*C}] made
} -result {000 0 001 0 010 0 011 1 100 0 101 1 110 0 111 0}

test netlist-function-7 {^ binds tighter than +} -body {
    truth_rows [made_up {A+B^C}] made
} -result {000 0 001 1 010 1 011 0 100 1 101 1 110 1 111 1}

test netlist-function-8 {parentheses, spaces, double negation and constants} -body {
    list [truth_rows [made_up {!( !A + B ) * 1}] made] [truth_rows [made_up {!!A + 0}] made]
} -result {{000 0 001 0 010 0 011 0 100 1 101 1 110 0 111 0} {000 0 001 0 010 0 011 0 100 1 101 1 110 1 111 1}}

test netlist-function-9 {refused tokens and forms} -body {
    lmap function {{A&B} {A|B} {A'} {A B} {A*B)} {A*} {} {2} {D} {A*[exit]} {$A} {(} {!}} {
        catch {::omrosense::netlist::expression $function {A B C}} message
        set message
    }
} -result {{function 'A&B' has the token '&'} {function 'A|B' has the token '|'} {function 'A'' has the token '''} {function 'A B' has 'B' where an operator or the end was expected} {function 'A*B)' has ')' where an operator or the end was expected} {function 'A*' ends where an operand was expected} {function '' is empty} {function '2' has the token '2'} {function 'D' has 'D', which is not an input pin} {function 'A*[exit]' has the token '['} {function '$A' has the token '$'} {function '(' ends where an operand was expected} {function '!' ends where an operand was expected}}

# ----------------------------------------------------------------------------
# Logic values
# ----------------------------------------------------------------------------

test netlist-evaluate-1 {a = 11, b = 0, c = 1} -body {
    sorted [::omrosense::netlist::evaluate [small] [small_functions] [small_vector 3 0 1]]
} -result {_0_ 0 {a[0]} 1 {a[1]} 1 b 0 c 1 mid 1 {y[0]} 0 {y[1]} 0}

test netlist-evaluate-2 {a = 10, b = 0, c = 1} -body {
    sorted [::omrosense::netlist::evaluate [small] [small_functions] [small_vector 0x2 0 1]]
} -result {_0_ 1 {a[0]} 0 {a[1]} 1 b 0 c 1 mid 0 {y[0]} 1 {y[1]} 0}

test netlist-evaluate-3 {a = 11, b = 1, c = 0} -body {
    sorted [::omrosense::netlist::evaluate [small] [small_functions] [small_vector 3 1 0]]
} -result {_0_ 0 {a[0]} 1 {a[1]} 1 b 1 c 0 mid 0 {y[0]} 0 {y[1]} 1}

test netlist-evaluate-4 {missing input bit refused} -body {
    ::omrosense::netlist::evaluate [small] [small_functions] [dict remove [small_vector 3 0 1] c]
} -returnCodes error -result {input c has no value}

test netlist-evaluate-5 {extra input bit refused} -body {
    ::omrosense::netlist::evaluate [small] [small_functions] [dict merge [small_vector 3 0 1] {a[2] 0}]
} -returnCodes error -result {a[2] is not a primary input}

test netlist-evaluate-6 {values other than 0 and 1 refused} -body {
    lmap value {2 01 { 1} true {} -0} {
        catch {::omrosense::netlist::evaluate [small] [small_functions] [small_vector 3 0 $value]} message
        set message
    }
} -result {{input c has the value '2', not 0 or 1} {input c has the value '01', not 0 or 1} {input c has the value ' 1', not 0 or 1} {input c has the value 'true', not 0 or 1} {input c has the value '', not 0 or 1} {input c has the value '-0', not 0 or 1}}

test netlist-evaluate-7 {loaded net with no driver refused} -body {
    set netlist [small]
    dict set netlist instances [lreplace [dict get $netlist instances] 1 1]
    ::omrosense::netlist::evaluate $netlist [small_functions] [small_vector 3 0 1]
} -returnCodes error -result {net _0_ has no driver (loads: _4_ pin A1, _2_ pin A)}

test netlist-evaluate-8 {primary output with no driver refused} -body {
    set netlist [small]
    dict set netlist instances [lreplace [dict get $netlist instances] 3 3]
    ::omrosense::netlist::evaluate $netlist [small_functions] [small_vector 3 0 1]
} -returnCodes error -result {net y[0] has no driver (primary output)}

test netlist-evaluate-9 {net with two drivers refused} -body {
    set netlist [rewire [small] 2 Y _0_]
    ::omrosense::netlist::evaluate $netlist [small_functions] [small_vector 3 0 1]
} -returnCodes error -result {net _0_ has two drivers: _1_ pin Y and _2_ pin Y}

test netlist-evaluate-10 {primary input driven by a cell refused} -body {
    set netlist [rewire [small] 3 X b]
    ::omrosense::netlist::evaluate $netlist [small_functions] [small_vector 3 0 1]
} -returnCodes error -result {net b has two drivers: the primary input and _3_ pin X}

test netlist-evaluate-11 {combinational loop refused} -body {
    set netlist {module ring inputs e outputs q instances {
        {name u1 cell sg13g2_nand2_1 pins {A e B q Y p}}
        {name u2 cell sg13g2_nand2_1 pins {A e B p Y q}}
    }}
    ::omrosense::netlist::evaluate $netlist [small_functions] {e 1}
} -returnCodes error -result {combinational loop through u1, u2}

test netlist-evaluate-12 {loop behind a good cell named alone} -body {
    set netlist {module ring inputs e outputs {q r} instances {
        {name u1 cell sg13g2_nor2_1 pins {A e B q Y p}}
        {name u2 cell sg13g2_xor2_1 pins {A e B e X r}}
        {name u3 cell sg13g2_nand2_1 pins {A p B r Y q}}
    }}
    ::omrosense::netlist::evaluate $netlist [small_functions] {e 0}
} -returnCodes error -result {combinational loop through u1, u3}

test netlist-evaluate-13 {cell without functions refused} -body {
    ::omrosense::netlist::evaluate [small] [dict remove [small_functions] sg13g2_xor2_1] [small_vector 3 0 1]
} -returnCodes error -result {instance _3_: cell sg13g2_xor2_1 has no functions}

test netlist-evaluate-14 {input pin left open refused} -body {
    set netlist [rewire [small] 0 A2 ""]
    ::omrosense::netlist::evaluate $netlist [small_functions] [small_vector 3 0 1]
} -returnCodes error -result {instance _4_: input pin A2 of sg13g2_a21oi_1 is not connected}

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

test netlist-drivers-1 {drivers of the small netlist} -body {
    ::omrosense::netlist::drivers [small] [small_functions]
} -result {{y[1]} {_4_ Y} _0_ {_1_ Y} mid {_2_ Y} {y[0]} {_3_ X}}

test netlist-drivers-2 {loads of the small netlist, in instance order} -body {
    ::omrosense::netlist::loads [small] [small_functions]
} -result {{a[1]} {{_1_ A}} {a[0]} {{_1_ B}} b {{_2_ B}} c {{_4_ A2} {_3_ B}} {y[0]} {} {y[1]} {} _0_ {{_4_ A1} {_2_ A}} mid {{_4_ B1} {_3_ A}}}

# A nand2 pin named Q
proc odd_pin {} {
    return [rewire [small] 1 Q b]
}

test netlist-drivers-3 {pin that is no pin of its cell refused by drivers} -body {
    ::omrosense::netlist::drivers [odd_pin] [small_functions]
} -returnCodes error -result {instance _1_: pin Q is neither an input nor an output of sg13g2_nand2_1}

test netlist-drivers-4 {pin that is no pin of its cell refused by loads} -body {
    ::omrosense::netlist::loads [odd_pin] [small_functions]
} -returnCodes error -result {instance _1_: pin Q is neither an input nor an output of sg13g2_nand2_1}

test netlist-drivers-5 {pin that is no pin of its cell refused by evaluate} -body {
    ::omrosense::netlist::evaluate [odd_pin] [small_functions] [small_vector 3 0 1]
} -returnCodes error -result {instance _1_: pin Q is neither an input nor an output of sg13g2_nand2_1}

# ----------------------------------------------------------------------------
# Bus values
# ----------------------------------------------------------------------------

test netlist-bits-1 {hex value} -body {
    ::omrosense::netlist::bits a 8 0xFF
} -result {{a[0]} 1 {a[1]} 1 {a[2]} 1 {a[3]} 1 {a[4]} 1 {a[5]} 1 {a[6]} 1 {a[7]} 1}

test netlist-bits-2 {decimal value, leading zeros read as decimal} -body {
    list [::omrosense::netlist::bits b 4 1] [::omrosense::netlist::bits b 4 010]
} -result {{{b[0]} 1 {b[1]} 0 {b[2]} 0 {b[3]} 0} {{b[0]} 0 {b[1]} 1 {b[2]} 0 {b[3]} 1}}

test netlist-bits-3 {largest value that fits} -body {
    list [::omrosense::netlist::bits s 9 511] [::omrosense::netlist::bits s 2 0]
} -result {{{s[0]} 1 {s[1]} 1 {s[2]} 1 {s[3]} 1 {s[4]} 1 {s[5]} 1 {s[6]} 1 {s[7]} 1 {s[8]} 1} {{s[0]} 0 {s[1]} 0}}

test netlist-bits-4 {one past the largest value refused} -body {
    ::omrosense::netlist::bits a 8 256
} -returnCodes error -result {value 256 does not fit in 8 bits}

test netlist-bits-5 {one past the largest hex value refused} -body {
    ::omrosense::netlist::bits a 8 0x100
} -returnCodes error -result {value 0x100 does not fit in 8 bits}

test netlist-bits-6 {values that are not whole numbers refused} -body {
    lmap value {1.5 -1 +1 0x 0X1F 1e3 { 1} {} abc 0b1} {
        catch {::omrosense::netlist::bits a 8 $value} message
        set message
    }
} -result {{value '1.5' is not a whole number in decimal or 0x hex} {value '-1' is not a whole number in decimal or 0x hex} {value '+1' is not a whole number in decimal or 0x hex} {value '0x' is not a whole number in decimal or 0x hex} {value '0X1F' is not a whole number in decimal or 0x hex} {value '1e3' is not a whole number in decimal or 0x hex} {value ' 1' is not a whole number in decimal or 0x hex} {value '' is not a whole number in decimal or 0x hex} {value 'abc' is not a whole number in decimal or 0x hex} {value '0b1' is not a whole number in decimal or 0x hex}}

test netlist-bits-7 {widths that are not positive whole numbers refused} -body {
    lmap width {0 -8 8.0 eight} {
        catch {::omrosense::netlist::bits a $width 1} message
        set message
    }
} -result {{width '0' is not a positive whole number} {width '-8' is not a positive whole number} {width '8.0' is not a positive whole number} {width 'eight' is not a positive whole number}}

# ----------------------------------------------------------------------------
# SPICE ports and nodes
# ----------------------------------------------------------------------------

test netlist-spice-1 {kit port order of the adder's cells} -body {
    ::omrosense::netlist::subckt_ports $::kit_spice {sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_xor2_1 sg13g2_xnor2_1 sg13g2_and2_1 sg13g2_or2_1 sg13g2_nand2b_1 sg13g2_o21ai_1 sg13g2_a21oi_1}
} -result {sg13g2_nand2_1 {Y A B VDD VSS} sg13g2_nor2_1 {Y A B VDD VSS} sg13g2_xor2_1 {X A B VDD VSS} sg13g2_xnor2_1 {Y A B VDD VSS} sg13g2_and2_1 {X A B VDD VSS} sg13g2_or2_1 {X A B VDD VSS} sg13g2_nand2b_1 {Y A_N B VDD VSS} sg13g2_o21ai_1 {Y A1 A2 B1 VDD VSS} sg13g2_a21oi_1 {Y A1 A2 B1 VDD VSS}}

test netlist-spice-2 {continuation lines, comments and parameters} -body {
    ::omrosense::netlist::subckt_ports $::cells_spice {two_out and_or}
} -result {two_out {X Z A B VDD VSS} and_or {Y A B C VDD VSS}}

test netlist-spice-3 {missing cell refused} -body {
    refusal {::omrosense::netlist::subckt_ports $::kit_spice {sg13g2_nand2_1 sg13g2_nand7_1}} $::kit_spice
} -result {FILE: cell sg13g2_nand7_1 not found}

test netlist-spice-4 {continuation with nothing ahead refused} -body {
    set path [variant $::cells_spice orphan.spice "* Made-up" "+ A\n* Made-up"]
    refusal [list ::omrosense::netlist::subckt_ports $path and_or] $path
} -result {FILE line 1: continuation line follows nothing}

test netlist-spice-5 {cell defined twice refused} -body {
    set path [variant $::cells_spice double.spice ".SUBCKT two_out" ".subckt and_or Y A B\n.ends\n.SUBCKT two_out"]
    refusal [list ::omrosense::netlist::subckt_ports $path and_or] $path
} -result {FILE line 10: cell and_or is defined a second time}

test netlist-spice-6 {missing cell netlist refused} -body {
    set path [file join [scratch_dir netlist] absent.spice]
    refusal [list ::omrosense::netlist::subckt_ports $path and_or] $path
} -result {FILE: file not found}

test netlist-node-1 {bit names and leading underscores} -body {
    lmap net {a[1] _00_ s[8] mid Net_7 mem[3][2]} {::omrosense::netlist::node $net}
} -result {a_1 n_00_ s_8 mid Net_7 mem_3_2}

test netlist-node-2 {a leading digit is prefixed, so that 0 is never ground} -body {
    lmap net {0 1x} {::omrosense::netlist::node $net}
} -result {n0 n1x}

test netlist-node-3 {characters outside letters, digits, _ and a bit index refused} -body {
    lmap net {a.b {a b} a-b {} a[b] a[1 a]1 a[1]x \\a} {
        catch {::omrosense::netlist::node $net} message
        set message
    }
} -result {{net 'a.b' cannot be a SPICE node: only letters, digits, _ and a bit index are allowed} {net 'a b' cannot be a SPICE node: only letters, digits, _ and a bit index are allowed} {net 'a-b' cannot be a SPICE node: only letters, digits, _ and a bit index are allowed} {net '' cannot be a SPICE node: only letters, digits, _ and a bit index are allowed} {net 'a[b]' cannot be a SPICE node: only letters, digits, _ and a bit index are allowed} {net 'a[1' cannot be a SPICE node: only letters, digits, _ and a bit index are allowed} {net 'a]1' cannot be a SPICE node: only letters, digits, _ and a bit index are allowed} {net 'a[1]x' cannot be a SPICE node: only letters, digits, _ and a bit index are allowed} {net '\a' cannot be a SPICE node: only letters, digits, _ and a bit index are allowed}}

cleanupTests
