package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches wiring_lib.tcl]
set wiring_cases [file join $here cases wiring]

proc wiring_figures {name} {
    wiring::figures [file join $::wiring_cases $name]
}

# Each named figure as "name ok", or with the value found instead.
proc wiring_check {figures args} {
    set result {}
    foreach {name expected} $args {
        if {![dict exists $figures $name]} {
            lappend result "$name missing"
        } elseif {abs([dict get $figures $name] - $expected) <= 1e-6} {
            lappend result "$name ok"
        } else {
            lappend result "$name = [dict get $figures $name], not $expected"
        }
    }
    return $result
}

# SUMS
# Nets under the comparator's prefix, a coupling counted on both of its nets,
# nets on either side of a line, and a net in two pieces with a capacitor between
# them that joins nothing.
test wiring-sums {every node's capacitance in a netlist with known sums} -body {
    wiring_check [wiring_figures known.spice] firstp_ff 12.5 firstn_ff 13 holdp_ff 15 holdn_ff 15.3 \
        latchp_ff 24.01 latchn_ff 24 fallenp_ff 8 fallenn_ff 8 stackp_ff 5 stackn_ff 5 outp_ff 10 outn_ff 10 \
        common_ff 30.5 reset_ff 12 foot_ff 6 vtail_ff 4.5 inp_ff 6 inn_ff 6.1
} -result {{firstp_ff ok} {firstn_ff ok} {holdp_ff ok} {holdn_ff ok} {latchp_ff ok} {latchn_ff ok} {fallenp_ff ok} {fallenn_ff ok} {stackp_ff ok} {stackn_ff ok} {outp_ff ok} {outn_ff ok} {common_ff ok} {reset_ff ok} {foot_ff ok} {vtail_ff ok} {inp_ff ok} {inn_ff ok}}

test wiring-summary {largest signal node past a larger common, worst pair in the first pair, and clk written on either side} -body {
    wiring_check [wiring_figures known.spice] wiring_max_ff 24.01 pair_mismatch_pct [expr {100 * 0.5 / 12.75}] \
        clk_to_latchp_ff 1.01 clk_to_latchn_ff 1.8
} -result {{wiring_max_ff ok} {pair_mismatch_pct ok} {clk_to_latchp_ff ok} {clk_to_latchn_ff ok}}

test wiring-top {nets with no prefix, the worst pair last, inputs and common larger than every signal node} -body {
    wiring_check [wiring_figures top.spice] latchp_ff 25 holdn_ff 15 stackn_ff 5.1 inp_ff 40 inn_ff 36 \
        wiring_max_ff 25 pair_mismatch_pct [expr {100 * 4 / 38.0}] clk_to_latchp_ff 1 clk_to_latchn_ff 0
} -result {{latchp_ff ok} {holdn_ff ok} {stackn_ff ok} {inp_ff ok} {inn_ff ok} {wiring_max_ff ok} {pair_mismatch_pct ok} {clk_to_latchp_ff ok} {clk_to_latchn_ff ok}}

test wiring-order {figures in the order that the bench prints them} -body {
    dict keys [wiring_figures known.spice]
} -result {firstp_ff firstn_ff holdp_ff holdn_ff latchp_ff latchn_ff fallenp_ff fallenn_ff stackp_ff stackn_ff outp_ff outn_ff common_ff reset_ff foot_ff vtail_ff inp_ff inn_ff wiring_max_ff pair_mismatch_pct clk_to_latchp_ff clk_to_latchn_ff}

# VALUES
test wiring-scales {values with and without their scale letter} -body {
    lmap text {1e-15 2f 0.015p 3.5E-14 1meg 4F} {format %.6g [wiring::farads $text]}
} -result {1e-15 2e-15 1.5e-14 3.5e-14 1e+06 4e-15}

# FAILURES
test wiring-missing {a node with no capacitor fails} -body {
    wiring_figures missing.spice
} -returnCodes error -result {no capacitor on vtail}

test wiring-garbled {a value that is not a number fails} -body {
    wiring_figures garbled.spice
} -returnCodes error -match glob -result {*garbled.spice:17: Cw12: '8,0e-15' is not a capacitance}

test wiring-ambiguous {two nets that end in the same node fail} -body {
    wiring_figures ambiguous.spice
} -returnCodes error -result {common is ambiguous: xbias_common, xcomparator_common}

test wiring-bare {a netlist with no capacitor fails} -body {
    wiring_figures bare.spice
} -returnCodes error -match glob -result {*bare.spice holds no capacitor}

test wiring-unreadable {a netlist that is not there fails} -body {
    wiring_figures absent.spice
} -returnCodes error -match glob -result {can't read the netlist *absent.spice}

test wiring-short {a capacitor line without a value fails} -body {
    set path [makeFile "Cw0 clk vss\n" short.spice]
    wiring::figures $path
} -returnCodes error -match glob -result {*short.spice:1: a capacitor without two nets and a value}

# BENCH
test wiring-bench-unset {the bench outside signoff exits non-zero} -body {
    set saved [array get ::env SIGNOFF_NETLIST]
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    set code [catch {exec tclsh [file join $here .. benches wiring.tcl]} message]
    array set ::env $saved
    list $code $message
} -result {1 {wiring: SIGNOFF_NETLIST is not set; the bench runs through signoff}}

test wiring-bench-fails {the bench on a netlist with a missing node exits non-zero} -body {
    set code [catch {exec env SIGNOFF_NETLIST=[file join $wiring_cases missing.spice] tclsh [file join $here .. benches wiring.tcl]} message]
    list $code $message
} -result {1 {wiring: no capacitor on vtail}}

test wiring-bench-prints {the bench prints each figure as name = value} -body {
    set output [exec env SIGNOFF_NETLIST=[file join $wiring_cases known.spice] tclsh [file join $here .. benches wiring.tcl]]
    lrange [split $output \n] 18 21
} -result {{wiring_max_ff = 24.01} {pair_mismatch_pct = 3.922} {clk_to_latchp_ff = 1.01} {clk_to_latchn_ff = 1.8}}

cleanupTests
