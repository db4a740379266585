package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts datasheet.tcl]

proc csv {lines} {
    makeFile [join [concat {row,where,value,unit,netlist} $lines] \n] values.csv
}

# WORST OF A CORNER
test worst-max {the highest value against a max, in either order} -body {
    set spec {name a figure convert.a max 1}
    list [datasheet::worst $spec {0.2 0.7}] [datasheet::worst $spec {0.7 0.2}]
} -result {0.7 0.7}

test worst-min {the lowest value against a min, in either order} -body {
    set spec {name b figure sine.b min 45}
    list [datasheet::worst $spec {46 49}] [datasheet::worst $spec {49 46}]
} -result {46 46}

test worst-both {the value nearest its bound against both, in either order} -body {
    set spec {name c figure offset.c min -4.7 max 4.7}
    list [datasheet::worst $spec {-0.5 0.43}] [datasheet::worst $spec {0.43 -0.5}] \
        [datasheet::worst {name d figure decision.d min 0.85 max 1.15} {0.9 1.12}]
} -result {-0.5 -0.5 1.12}

# VALUES
test values-quoted {a quoted place with a comma, as signoff writes a statistic's} -body {
    set values [datasheet::read_values [csv {{offset_shift_spread,"tt, 3sigma of 30 samples",-0.5,mV,configured}
        {offset_shift_spread,"tt, 3sigma of 30 samples",0.43,mV,configured}}]]
    dict get $values offset_shift_spread,tt
} -result {-0.5 0.43}

test values-samples {samples of a corner gather under the corner} -body {
    set values [datasheet::read_values [csv {{offset_shift,tt sample 1,0.4,mV,configured}
        {offset_shift,tt sample 2,2.8,mV,configured} {offset_shift,ss sample 1,1.1,mV,configured}}]]
    list [dict get $values offset_shift,tt] [dict get $values offset_shift,ss]
} -result {{0.4 2.8} 1.1}

test values-garbled {a value that is not a number fails} -body {
    datasheet::read_values [csv {{power,tt,lots,uW,schematic}}]
} -returnCodes error -match glob -result {*garbled*}

test values-missing {a missing file fails} -body {
    datasheet::read_values /nonexistent/values.csv
} -returnCodes error -match glob -result {*cannot read*}

# TABLE
test table-status {met, open, stretch and unmeasured rows, with only the judged corners} -body {
    set specs [list {name power figure convert.power_uw max 300 unit uW corners tt} \
                   {name bit_cycle figure convert.bit_cycle_ns max 8 unit ns} \
                   {name model_sfdr figure model.sfdr_db min 58 stretch true} \
                   {name flow_hold figure flow.hold_slack_ns min 0}]
    set values [dict create power,tt 159.7 power,ss 142 bit_cycle,tt 5.66 bit_cycle,ss 8.29 \
                    bit_cycle,ff 4.8 model_sfdr,tt 66.6]
    set lines [split [datasheet::table $specs $values {bit_cycle} "a run"] \n]
    lmap index [lsearch -all $lines {   \* - *}] {
        lrange $lines $index [expr {$index + 6}]
    }
} -result [list {{   * - Row} {     - Limit} {     - tt} {     - ss} {     - ff} {     - Source} {     - Status}} \
               {{   * - power} {     - at most 300 uW} {     - 159.7} {     - } {     - } {     - transistors, extracted core} {     - met}} \
               {{   * - bit_cycle} {     - at most 8 ns} {     - 5.66} {     - 8.29} {     - 4.8} {     - transistors, extracted core} {     - open (signoff/pending)}} \
               {{   * - model_sfdr} {     - at least 58} {     - 66.6} {     - } {     - } {     - model} {     - stretch, gates nothing}} \
               {{   * - flow_hold} {     - at least 0} {     - } {     - } {     - } {     - routed SAR control} {     - not measured}}]

test specs-read {spec tables and their lists from TOML} -body {
    set path [makeFile "\[\[bench\]\]\nname = \"x\"\n\n\[\[spec\]\]\nname = \"a\"\nfigure = \"convert.a\"\nmax = 1\ncorners = \[\"tt\", \"ss\"\]\n" specs.toml]
    datasheet::read_specs [list $path]
} -result {{name a figure convert.a max 1 corners {tt ss}}}

cleanupTests
