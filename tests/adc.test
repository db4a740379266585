package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches adc.tcl]
set cases [file join $here cases]
set columns {time clk pd eoc dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 inp_source inn_source}

proc tone {count bin amplitude} {
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        lappend result [expr {$amplitude * sin(2 * acos(-1) * $bin * $n / $count)}]
    }
    return $result
}

proc add {first second} {
    lmap a $first b $second {expr {$a + $b}}
}

# IDEAL CODE
test ideal-ends {code centres at both ends and the sign of the input} -body {
    list [adc::ideal_code [expr {2.5 * 2.4 / 256 - 1.2}]] [adc::ideal_code [expr {253.5 * 2.4 / 256 - 1.2}]]
} -result {2 253}

test ideal-middle {zero input is the first code above mid-scale} -body {
    list [adc::ideal_code 0.0] [adc::ideal_code -0.001] [adc::ideal_code 0.6]
} -result {128 127 192}

test ideal-clip {inputs beyond full scale clip} -body {
    list [adc::ideal_code -2.0] [adc::ideal_code 1.2] [adc::ideal_code 3.0]
} -result {0 255 255}

# TABLES AND EDGES
test table-read {columns by name with v() stripped} -body {
    set table [adc::read_table [file join $cases two_conversions.dat] $columns]
    list [llength [dict get $table time]] [lindex [dict get $table inp_source] 0]
} -result {14 0.9025}

test table-missing {a missing table fails} -body {
    adc::read_table [file join $cases no_such_table.dat] $columns
} -returnCodes error -match glob -result {no waveform table*}

test table-garbled {a field that is no number fails} -body {
    adc::read_table [file join $cases garbled_number.dat] $columns
} -returnCodes error -match glob -result {*'1.2O' is not a number}

test table-short {a short row fails} -body {
    adc::read_table [file join $cases short_row.dat] $columns
} -returnCodes error -match glob -result {*line 7 has 13 fields, not 14}

test table-column {a missing column fails} -body {
    adc::read_table [file join $cases no_eoc.dat] $columns
} -returnCodes error -match glob -result {*has no column eoc*}

test crossing-direction {rising and falling edges are told apart} -body {
    set times {0 1 2 3 4}
    set values {0 1 1 0 0}
    list [adc::crossings $times $values 0.5 rise] [adc::crossings $times $values 0.5 fall]
} -result {0.5 2.5}

# CODES
test code-bit-order {dout7 is the MSB} -body {
    set table [adc::read_table [file join $cases two_conversions.dat] $columns]
    list [adc::code_at $table 95e-9 0.6] [adc::code_at $table 195e-9 0.6]
} -result {192 11}

test conversions-pairing {each code pairs with the edge that sampled its input} -body {
    set table [adc::read_table [file join $cases two_conversions.dat] $columns]
    lmap conversion [adc::conversions $table 0.6] {
        list [format %.1f [expr {[dict get $conversion edge] * 1e9}]] [dict get $conversion code] \
            [dict get $conversion ideal] [dict get $conversion error]
    }
} -result {{50.0 192 192 0} {150.0 11 10 1}}

# WORST ERROR
test worst-either-order {the largest magnitude wins in both orders} -body {
    set small [dict create error 1]
    set large [dict create error -3]
    list [adc::worst_error [list $small $large]] [adc::worst_error [list $large $small]]
} -result {3 3}

test worst-empty {no conversions is no figure} -body {
    adc::worst_error {}
} -returnCodes error -result {no conversions to judge}

# SNDR
test sndr-known {a tone 40 dB under the signal, over an offset} -body {
    set codes [lmap value [add [tone 32 15 100.0] [tone 32 3 1.0]] {expr {$value + 128}}]
    format %.3f [adc::sndr $codes 15]
} -result 40.000

test sndr-amplitude {twice the spur is 6 dB less} -body {
    format %.2f [adc::sndr [add [tone 32 15 100.0] [tone 32 3 2.0]] 15]
} -result 33.98

test sndr-wrong-bin {the signal in another bin reads far below} -body {
    expr {[adc::sndr [add [tone 32 15 100.0] [tone 32 3 1.0]] 3] < -30}
} -result 1

test sndr-short {a record too short fails} -body {
    adc::sndr {1 2 3} 1
} -returnCodes error -match glob -result {*too short*}

# CONVERT POST SCRIPT
proc post {script table} {
    set folder [makeDirectory post_run]
    file delete -force [file join $folder convert.dat]
    if {$table ne {}} {
        file copy -force [file join $::cases $table] [file join $folder convert.dat]
    }
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.2
    exec tclsh [file join $::here .. benches $script] 2>@1
}

test post-convert {figures from two codes after a wake at 10 ns} -body {
    set lines [split [post convert_figures.tcl wake_two_codes.dat] \n]
    lsearch -all -inline -regexp $lines {_lsb =|_ns =|conversions ended}
} -result {{2 of 16 conversions ended} {dc_error_lsb = 256} {wake_error_lsb = 0} {wake_ns = 180.5}}

test post-missing {no waveform table fails} -body {
    post convert_figures.tcl {}
} -returnCodes error -match glob -result {*no waveform table*}

test post-garbled {a garbled table fails} -body {
    post convert_figures.tcl garbled_number.dat
} -returnCodes error -match glob -result {*not a number*}

# MODEL AGREEMENT
test agreement-worst {the largest difference, whichever list is higher} -body {
    list [adc::code_difference {2 253 128} {3 253 126}] [adc::code_difference {3 253 126} {2 253 128}]
} -result {2 2}

test agreement-same {equal codes agree} -body {
    adc::code_difference {0 255} {0 255}
} -result 0

test agreement-lengths {lists of different lengths fail} -body {
    adc::code_difference {1 2 3} {1 2}
} -returnCodes error -match glob -result {*cannot be compared*}

test agreement-garbled {a code that is not a number fails} -body {
    adc::code_difference {1 x} {1 2}
} -returnCodes error -match glob -result {*not a code*}

test deck-top {the top level's own includes give way to the header and netlist} -body {
    set folder [makeDirectory command_deck]
    set top [makeFile ".include block.spice\n.subckt top a b\nx1 a b block\n.ends\n" top.spice $folder]
    set bench [makeFile "title\n.include ../ip/top.spice\n.include extra.inc\n.end\n" bench.sp $folder]
    set lines [split [adc::command_deck $bench $top /h/header.spice /n/cells.spice] \n]
    list [lrange $lines 0 3] [lsearch -inline $lines *extra.inc] [expr {".include block.spice" in $lines}]
} -result [list {title {.include /h/header.spice} {.include /n/cells.spice} {.subckt top a b}} \
               ".include [file join [temporaryDirectory] command_deck extra.inc]" 0]

test deck-no-top {a bench that never includes the top level fails} -body {
    set folder [makeDirectory command_deck]
    set top [makeFile ".subckt top a\n.ends\n" top.spice $folder]
    set bench [makeFile "title\n.end\n" bench.sp $folder]
    adc::command_deck $bench $top /h/header.spice /n/cells.spice
} -returnCodes error -match glob -result {*0 times, not once*}

test meter-supplies {each named instance takes its supplies through its own meter, continuation lines too} -body {
    adc::meter_supplies [list ".subckt top a vdd vref vss" "x1 a b vdd vss one" "x2 a vref vss" "+ vdd vss two" \
                             "x3 a vdd_x vss three" ".ends top"] {x1 x2}
} -result [list ".subckt top a vdd vref vss" "x1 a b vdd_x1 vss one" "x2 a vref_x2 vss" "+ vdd_x2 vss two" \
               "x3 a vdd_x vss three" "vmeter_x1_vdd vdd vdd_x1 0" "vmeter_x2_vref vref vref_x2 0" \
               "vmeter_x2_vdd vdd vdd_x2 0" ".ends top"]

test meter-supplies-missing {an instance that the top level lacks fails} -body {
    adc::meter_supplies [list ".subckt top a vdd" "x1 a vdd one" ".ends"] {x1 x9}
} -returnCodes error -result {no instance x9 in the top level}

test meter-supplies-none {an instance without a supply pin fails} -body {
    adc::meter_supplies [list ".subckt top a vdd" "x1 a vss one" ".ends"] {x1}
} -returnCodes error -result {instance x1 has no vdd or vref pin to meter}

test meter-deck {the command deck meters the named instances, saves their currents and measures them} -body {
    set folder [makeDirectory command_deck]
    set top [makeFile ".include block.spice\n.subckt top a vdd\nx1 a vdd block\n.ends\n" top.spice $folder]
    set bench [makeFile "title\n.include ../ip/top.spice\n.control\nsave v(a)\ntran 1n 10n\n.endc\n.end\n" \
                   bench.sp $folder]
    set lines [split [adc::command_deck $bench $top /h/header.spice /n/cells.spice {x1}] \n]
    list [lrange $lines 3 6] [lrange $lines 9 13]
} -result [list {{.subckt top a vdd} {x1 a vdd_x1 block} {vmeter_x1_vdd vdd vdd_x1 0} .ends} \
               [list {save v(a)} {save v.xadc.vmeter_x1_vdd#branch} {tran 1n 10n} \
                    ".include [file join [file dirname [file dirname [file normalize [info script]]]] benches power_measure.inc]" \
                    .endc]]

test meter-control-no-tran {a metered deck without a transient fails} -body {
    adc::meter_control [list ".control" "op" ".endc"] {x1}
} -returnCodes error -match glob -result {*no tran line*}

test deck-plain {without meters the deck keeps its own lines} -body {
    set folder [makeDirectory command_deck]
    set top [makeFile ".subckt top a vdd\nx1 a vdd block\n.ends\n" top.spice $folder]
    set bench [makeFile "title\n.include ../ip/top.spice\n.control\ntran 1n 10n\n.endc\n.end\n" bench.sp $folder]
    adc::command_deck $bench $top /h/header.spice /n/cells.spice
} -result "title\n.include /h/header.spice\n.include /n/cells.spice\n.subckt top a vdd\nx1 a vdd block\n.ends\n\n.control\ntran 1n 10n\n.endc\n.end\n"

test deck-missing {a missing bench fails} -body {
    adc::command_deck /nonexistent/bench.sp /nonexistent/top.spice h n
} -returnCodes error -match glob -result {*cannot read*}

test post-sine-missing {the sine post script fails without its table} -body {
    post sine.tcl {}
} -returnCodes error -match glob -result {*no waveform table*}

cleanupTests

# INSIDE A CONVERSION
# One conversion from t = 0 to 19 with comparator starts at 0.75, 2.75, ..., 14.75
# and decisions at 1.75, 3.75, ..., 15.75, comp_n and comp_p in turn. The top plates
# hold input + offset and step after each decision. At the start at 4.75 they are
# still off by residue, which is gone by the decision.
proc inside {input offset residue} {
    set lsb [expr {2.4 / 256}]
    set times {}
    foreach name {comp_clk comp_p comp_n top_p top_n} {
        set $name {}
    }
    for {set step 0} {$step <= 40} {incr step} {
        set time [expr {$step * 0.5}]
        lappend times $time
        set phase [expr {fmod($time, 2.0)}]
        lappend comp_clk [expr {$time >= 1 && $time < 16 && $phase >= 1.0 ? 1.2 : 0.0}]
        set deciding [expr {$time >= 2 && $time < 17 && $phase < 0.6}]
        set bit [expr {int($time / 2)}]
        lappend comp_p [expr {$deciding && $bit % 2 == 1 ? 1.2 : 0.0}]
        lappend comp_n [expr {$deciding && $bit % 2 == 0 ? 1.2 : 0.0}]
        set switched [expr {min(int(($time - 0.5) / 2), 8)}]
        set level [expr {$input + $offset * $lsb - 0.01 * $switched}]
        if {$time == 4.5 || $time == 5.0} {
            set level [expr {$level + $residue * $lsb}]
        }
        lappend top_p [expr {0.6 + $level / 2}]
        lappend top_n [expr {0.6 - $level / 2}]
    }
    set table [dict create time $times comp_clk $comp_clk comp_p $comp_p comp_n $comp_n \
                   top_p $top_p top_n $top_n]
    set conversion [dict create edge 0.5 end 19.0 input $input]
    return [list $table $conversion]
}

test held-outward {a held sample pushed outward reads positive on either side} -body {
    lassign [inside 0.3 0.4 0] table conversion
    set up [adc::held_errors $table [list $conversion] 0.6]
    lassign [inside -0.3 -0.4 0] table conversion
    set down [adc::held_errors $table [list $conversion] 0.6]
    lassign [inside -0.3 0.8 0] table conversion
    set inward [adc::held_errors $table [list $conversion] 0.6]
    lmap value [concat $up $down $inward] {format %.3f $value}
} -result {0.400 0.400 -0.800}

test residue-known {the residue left at one start is found, and twice it reads twice} -body {
    lassign [inside 0.3 0 0.3] table conversion
    set one [adc::worst [adc::residues $table [list $conversion] 0.6]]
    lassign [inside 0.3 0 0.6] table conversion
    set two [adc::worst [adc::residues $table [list $conversion] 0.6]]
    list [format %.3f $one] [format %.3f $two]
} -result {0.300 0.600}

test residue-starts {a conversion without eight comparator starts fails} -body {
    lassign [inside 0.3 0 0] table conversion
    dict set conversion end 9.0
    adc::residues $table [list $conversion] 0.6
} -returnCodes error -match glob -result {*comparator starts*not 8}

test held-no-decision {a conversion without a decision fails} -body {
    lassign [inside 0.3 0 0] table conversion
    dict set table comp_p [lrepeat 41 0.0]
    dict set table comp_n [lrepeat 41 0.0]
    adc::held_errors $table [list $conversion] 0.6
} -returnCodes error -match glob -result {no comparator decision*}

test worst-list {the largest magnitude in both orders, and none fails} -body {
    list [adc::worst {0.1 -0.5}] [adc::worst {-0.5 0.1}] [catch {adc::worst {}}]
} -result {0.5 0.5 1}

test eoc-setup {setup from the last dout change, per conversion} -body {
    set table [dict create time {0 1 2 3 4 5 6 7 8 9}]
    foreach bit {7 6 5 4 3 2 1} {
        dict set table dout$bit [lrepeat 10 0.0]
    }
    dict set table dout0 {0 0 1.2 1.2 1.2 1.2 1.2 0 0 0}
    set conversions [list [dict create edge 0.2 end 4.0] [dict create edge 5.2 end 8.9]]
    lmap value [adc::eoc_setups $table $conversions 0.6] {format %.2f $value}
} -result {2.50 2.40}

test bit-cycles {intervals between the eight decisions of a conversion} -body {
    lassign [inside 0.3 0 0] table conversion
    set cycles [adc::bit_cycles $table [list $conversion] 0.6]
    list [llength $cycles] [format %.3f [adc::worst $cycles]]
} -result {7 2.000}

test bit-cycles-missing {a conversion without eight decisions fails} -body {
    lassign [inside 0.3 0 0] table conversion
    dict set conversion end 9.0
    adc::bit_cycles $table [list $conversion] 0.6
} -returnCodes error -match glob -result {*decisions in the conversion*not 8}
