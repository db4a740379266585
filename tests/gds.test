package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts gds.tcl]

# GDS real: sign bit, excess-64 base-16 exponent, 56-bit mantissa.
proc real8 {value} {
    if {$value == 0} {return [binary format W 0]}
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1} {set value [expr {$value / 16.0}]; incr exponent}
    while {$value < 1.0 / 16} {set value [expr {$value * 16.0}]; incr exponent -1}
    set mantissa [expr {wide(round($value * 2**56))}]
    return [binary format cu[string repeat c 7] [expr {$sign | $exponent}] \
        {*}[lmap shift {48 40 32 24 16 8 0} {expr {($mantissa >> $shift) & 0xff}}]]
}

proc record {type kind data} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $kind]$data
}

# A library with a cell "leaf" holding one 1 by 2 um box on 8/0 at 1 nm database
# units, and a cell "top" that places leaf mirrored and turned by 90 degrees at
# (10, 20) um.
proc library_file {name} {
    set data [record 0 2 [binary format S 600]]
    append data [record 1 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [record 2 6 "lib\0"]
    append data [record 3 5 [real8 1e-3][real8 1e-9]]
    append data [record 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [record 6 6 "leaf"]
    append data [record 8 0 ""]
    append data [record 13 2 [binary format S 8]]
    append data [record 14 2 [binary format S 0]]
    append data [record 16 3 [binary format I* {0 0 1000 0 1000 2000 0 2000 0 0}]]
    append data [record 17 0 ""]
    append data [record 7 0 ""]
    append data [record 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [record 6 6 "top\0"]
    append data [record 10 0 ""]
    append data [record 18 6 "leaf"]
    append data [record 26 1 [binary format S 0x8000]]
    append data [record 28 5 [real8 90.0]]
    append data [record 16 3 [binary format I* {10000 20000}]]
    append data [record 17 0 ""]
    append data [record 7 0 ""]
    append data [record 4 0 ""]
    set file [file join [temporaryDirectory] $name]
    set handle [open $file wb]
    puts -nonewline $handle $data
    close $handle
    return $file
}

test gds-real {GDS reals of both signs and small magnitudes} -body {
    lmap value {1e-3 1e-9 -2.5 90.0} {format %.6g [gds_real [real8 $value]]}
} -result {0.001 1e-09 -2.5 90}

test gds-read {cells, boundaries and references with their transform} -body {
    set library [gds_library [library_file read.gds]]
    list [format %.6g [dict get $library scale]] [dict get $library cells leaf] [dict get $library cells top]
} -result {1000 {{boundary 8 0 {0 0 1000 0 1000 2000 0 2000 0 0}}} {{reference leaf 1 90.0 10000 20000}}}

test gds-add {rectangles added in um land in the named cell only, in database units} -body {
    set file [library_file add.gds]
    gds_add_rectangles $file top 111 0 {{1 2 3.5 4}}
    set cells [dict get [gds_library $file] cells]
    list [llength [dict get $cells leaf]] [lindex [dict get $cells top] end]
} -result {1 {boundary 111 0 {1000 2000 3500 2000 3500 4000 1000 4000 1000 2000}}}

test gds-add-missing {a missing cell is an error} -body {
    gds_add_rectangles [library_file missing.gds] nocell 111 0 {{0 0 1 1}}
} -returnCodes error -match glob -result {*no structure nocell*}

test gds-truncated {a library cut short is an error} -body {
    set file [library_file cut.gds]
    set handle [open $file rb]
    set data [read $handle]
    close $handle
    set handle [open $file wb]
    puts -nonewline $handle [string range $data 0 end-10]
    close $handle
    gds_library $file
} -returnCodes error -match glob -result {*unreadable GDS record*}

foreach name {read add missing cut} {
    file delete [file join [temporaryDirectory] $name.gds]
}
cleanupTests
