package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts well.tcl]
set well_cases [file join $here cases well]

proc well_case {name} {
    file join $::well_cases $name
}

# CAPACITANCE
# 100 um2 and 40 um at 0.5 V: 4.93 fF of area, 15.99 of sidewall and 4.56 of
# corner, worked out by hand from the junction parameters.
test well-known {a 100 um2 well of 40 um perimeter} -body {
    format %.3f [well::capacitance 100 40]
} -result 25.479

test well-swapped {area and perimeter taken in the wrong order give another value} -body {
    format %.3f [well::capacitance 40 100]
} -result 46.509

test well-empty {a well of no area is refused} -body {
    well::capacitance 0 40
} -returnCodes error -result {a well needs a positive area and perimeter}

# FILES
test well-geometry {the well file's area and perimeter} -body {
    well::geometry [well_case well.txt]
} -result {100 40}

test well-short {a well file without its perimeter fails} -body {
    well::geometry [well_case short.txt]
} -returnCodes error -match glob -result {*expected 'common AREA PERIMETER'*}

test well-garbled {a perimeter that is not a number fails} -body {
    well::geometry [well_case garbled.txt]
} -returnCodes error -match glob -result {*expected 'common AREA PERIMETER'*}

test well-missing {a missing well file fails} -body {
    well::geometry [well_case none.txt]
} -returnCodes error -match glob -result {can't read *}

# NETLIST
test well-netlist {the capacitor goes in before .ends} -body {
    set text [well::netlist [well::read_text [well_case core.spice]] 25.48f]
    lrange [split [string trim $text] \n] end-1 end
} -result {{Cwell xcomparator_common vss 25.48f} {.ends tolsar_core}}

test well-no-common {an extraction without the common net fails} -body {
    well::netlist [well::read_text [well_case no_common.spice]] 25.48f
} -returnCodes error -result {the extraction has no net xcomparator_common}

test well-command {the command writes the netlist and fails on a missing input} -body {
    set output [file join [temporaryDirectory] well_core.spice]
    set printed [exec tclsh [file join $here .. scripts well.tcl] [well_case core.spice] [well_case well.txt] $output]
    set written [string match {*Cwell xcomparator_common vss 25.48f*} [well::read_text $output]]
    set refused [catch {exec tclsh [file join $here .. scripts well.tcl] [well_case core.spice] [well_case none.txt] $output}]
    file delete $output
    list $printed $written $refused
} -result {{well: 100.0 um2, 40.0 um, 25.48 fF on common} 1 1}


cleanupTests
