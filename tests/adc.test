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
    set lines [split [post convert.tcl wake_two_codes.dat] \n]
    lsearch -all -inline -regexp $lines {_lsb =|_ns =|conversions ended}
} -result {{2 of 16 conversions ended} {dc_error_lsb = 256} {wake_error_lsb = 0} {wake_ns = 180.5}}

test post-missing {no waveform table fails} -body {
    post convert.tcl {}
} -returnCodes error -match glob -result {*no waveform table*}

test post-garbled {a garbled table fails} -body {
    post convert.tcl garbled_number.dat
} -returnCodes error -match glob -result {*not a number*}

test post-sine-missing {the sine post script fails without its table} -body {
    post sine.tcl {}
} -returnCodes error -match glob -result {*no waveform table*}

cleanupTests
