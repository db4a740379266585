package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
set decks [file join $here decks]

proc figures {deck names} {
    set result {}
    set figures [deck::run [file join $::decks $deck]]
    foreach name $names {
        lappend result [format %.3f [dict get $figures $name]]
    }
    return $result
}

proc log_of {deck} {
    set channel [open [file join [pwd] build tests decks [file rootname $deck] run.log] r]
    set text [read $channel]
    close $channel
    return $text
}

# SAMPLER STRESS
test stress-gate {the switch's gate to top plate is the worst pair, and a difference, not a sum} -body {
    figures sampler_stress_gate.sp {stress_v stress_device stress_pair stress_bulk_v stress_bulk_device stress_bulk_pair}
} -result {1.500 13.000 2.000 1.500 13.000 2.000}

test stress-order {the same two candidates with the larger one earlier in the table} -body {
    figures sampler_stress_release.sp {stress_v stress_device stress_pair stress_bulk_v stress_bulk_device stress_bulk_pair}
} -result {1.500 11.000 3.000 1.500 11.000 3.000}

test stress-bulk {a pair with the bulk counts in the bulk figure alone} -body {
    figures sampler_stress_bulk.sp {stress_v stress_bulk_v stress_bulk_device stress_bulk_pair}
} -result {1.150 1.650 23.000 5.000}

test stress-unsaved {a node that was not saved fails the deck} -body {
    deck::run [file join $decks sampler_stress_unsaved.sp]
} -returnCodes error -match glob -result {ngspice failed*}

test stress-unsaved-withheld {a node that was not saved leaves no figure} -body {
    catch {deck::run [file join $decks sampler_stress_unsaved.sp]}
    regexp -line {^stress_v\s*=} [log_of sampler_stress_unsaved.sp]
} -result 0

test stress-second {a misnamed second instance fails the deck} -body {
    deck::run [file join $decks sampler_stress_second.sp]
} -returnCodes error -match glob -result {ngspice failed*}

test stress-second-withheld {a misnamed second instance leaves no figure of the first} -body {
    catch {deck::run [file join $decks sampler_stress_second.sp]}
    set text [log_of sampler_stress_second.sp]
    list [regexp -line {^first_v = 1.5} $text] [regexp -line {^stress_v\s*=} $text]
} -result {1 0}

cleanupTests
