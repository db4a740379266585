# GDSII records: length, record type and data type, then the data.

proc gds_real {bytes} {
    binary scan $bytes cucu7 first rest
    set mantissa 0
    foreach byte $rest {set mantissa [expr {$mantissa * 256 + $byte}]}
    set value [expr {$mantissa / 2.0**56 * 16.0**(($first & 0x7f) - 64)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

proc gds_load {file} {
    set handle [open $file rb]
    set data [read $handle]
    close $handle
    return $data
}

# Calls body for each record with type and record (the whole record) set in the
# caller, until the end of the library.
proc gds_each {data typeVar recordVar body} {
    upvar $typeVar type $recordVar record
    set position 0
    while {$position < [string length $data]} {
        binary scan $data @${position}Sucu length type
        if {$length < 4 || $position + $length > [string length $data]} {
            error "unreadable GDS record at byte $position"
        }
        set record [string range $data $position [expr {$position + $length - 1}]]
        uplevel 1 $body
        incr position $length
        if {$type == 0x04} return
    }
    error "GDS data ends without ENDLIB"
}

# Database units per micron.
proc gds_scale {record} {
    return [expr {1e-6 / [gds_real [string range $record 12 19]]}]
}

proc gds_string {record} {
    return [string trimright [string range $record 4 end] \0]
}

# Adds rectangles, in microns, to one structure of a GDS file.
proc gds_add_rectangles {file cell layer datatype rects} {
    set data [gds_load $file]
    set name ""
    set scale ""
    set added 0
    set out ""
    gds_each $data type record {
        if {$type == 0x03} {set scale [gds_scale $record]}
        if {$type == 0x06} {set name [gds_string $record]}
        if {$type == 0x07 && $name eq $cell} {
            foreach rect $rects {
                lassign $rect x0 y0 x1 y1
                set points {}
                foreach {x y} [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] {
                    lappend points [expr {round($x * $scale)}] [expr {round($y * $scale)}]
                }
                append out [binary format Scc 4 0x08 0x00]
                append out [binary format SccS 6 0x0D 0x02 $layer]
                append out [binary format SccS 6 0x0E 0x02 $datatype]
                append out [binary format SccI* 44 0x10 0x03 $points]
                append out [binary format Scc 4 0x11 0x00]
            }
            set added 1
        }
        append out $record
    }
    if {!$added || $scale eq ""} {error "$file: no structure $cell or no units"}
    set handle [open $file wb]
    puts -nonewline $handle $out
    close $handle
}

# The library as a dict: scale, and cells, where each cell maps to its
# boundaries {boundary layer datatype points} and references
# {reference name reflected angle x y}, in database units.
proc gds_library {file} {
    set data [gds_load $file]
    set cells [dict create]
    set scale ""
    set name ""
    set element ""
    gds_each $data type record {
        switch -- $type {
            3 {set scale [gds_scale $record]}
            6 {set name [gds_string $record]; dict set cells $name {}}
            8 {set element [dict create kind boundary]}
            9 - 11 {error "$file: paths and arrays are not read"}
            10 {set element [dict create kind reference reflected 0 angle 0]}
            12 {set element ""}
            13 {if {$element ne ""} {binary scan $record @4S layer; dict set element layer $layer}}
            14 {if {$element ne ""} {binary scan $record @4S datatype; dict set element datatype $datatype}}
            16 {
                if {$element ne ""} {
                    binary scan $record @4I[expr {([string length $record] - 4) / 4}] points
                    dict set element points $points
                }
            }
            18 {if {$element ne ""} {dict set element name [gds_string $record]}}
            26 {
                if {$element ne ""} {
                    binary scan $record @4Su flags
                    dict set element reflected [expr {($flags & 0x8000) != 0}]
                }
            }
            27 {error "$file: magnified references are not read"}
            28 {if {$element ne ""} {dict set element angle [gds_real [string range $record 4 11]]}}
            17 {
                if {$element ne ""} {
                    set points [dict get $element points]
                    if {[dict get $element kind] eq "boundary"} {
                        dict lappend cells $name [list boundary [dict get $element layer] [dict get $element datatype] $points]
                    } else {
                        lassign $points x y
                        dict lappend cells $name [list reference [dict get $element name] \
                            [dict get $element reflected] [dict get $element angle] $x $y]
                    }
                }
                set element ""
            }
        }
    }
    if {$scale eq ""} {error "$file: no units"}
    return [dict create scale $scale cells $cells]
}
