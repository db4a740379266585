package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
set decks [file join $here decks]

# POWER BY BLOCK
# Each block draws a current of its own, so a swapped meter or supply, or a factor
# of two, moves a figure by far more than the 0.5% allowed for the window's ends.
test power-known {each block's power from its own meter and supply} -body {
    set figures [deck::run [file join $decks power_known.sp]]
    set result {}
    foreach {name expected} {power_sampler_uw 36 power_array_uw 33 power_core_vdd_uw 48
        power_core_vref_uw 55 power_logic_uw 48} {
        if {![dict exists $figures $name]} {
            lappend result "$name missing"
        } elseif {abs([dict get $figures $name] - $expected) > 0.005 * $expected} {
            lappend result "$name = [dict get $figures $name], not $expected"
        } else {
            lappend result "$name ok"
        }
    }
    set result
} -result {{power_sampler_uw ok} {power_array_uw ok} {power_core_vdd_uw ok} {power_core_vref_uw ok} {power_logic_uw ok}}

test power-missing {a block without its meter fails the deck} -body {
    deck::run [file join $decks power_missing.sp]
} -returnCodes error -match glob -result {ngspice failed on *power_missing.sp*}

cleanupTests
