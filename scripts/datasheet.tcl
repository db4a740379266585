package require Tcl 8.6
package require csv

namespace eval datasheet {
    variable corners {tt ss ff}
    # Where each bench's figures come from.
    variable sources {
        convert {transistors, extracted core} sine {transistors, extracted core}
        double_event {transistors, extracted core} array {schematic array, extracted core as load}
        sampler {schematic} noise {extracted core} offset {extracted core} startup {extracted core}
        decision {extracted core} model {model} logic {Icarus, kit cell delays}
        flow {routed SAR control} share {extracted core, two comparators}
        wiring {extracted core}
    }
}

source [file join [file dirname [info script]] files.tcl]
interp alias {} datasheet::read_text {} files::read_text

proc datasheet::value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return $inner
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        return [lmap item [split $inner ,] {string trim [string trim $item] \"}]
    }
    return $text
}

# The [[spec]] tables of TOML files, as a list of dicts in file order.
proc datasheet::read_specs {paths} {
    set specs {}
    foreach path $paths {
        set inside 0
        foreach line [split [read_text $path] \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {$inside} {
                    lappend specs $current
                }
                set inside [expr {$line eq {[[spec]]}}]
                set current [dict create]
                continue
            }
            if {!$inside || $line eq {} || [string match #* $line]} {
                continue
            }
            if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key text]} {
                error "$path: cannot read '$line'"
            }
            dict set current $key [value $text]
        }
        if {$inside} {
            lappend specs $current
        }
    }
    foreach spec $specs {
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                error "a spec table has no $key: $spec"
            }
        }
    }
    return $specs
}

# values.csv as a dict from row to a dict from corner to its list of values.
proc datasheet::read_values {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne {row,where,value,unit,netlist}} {
        error "$path does not start with signoff's header"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields]
            || [llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "$path line $number is garbled: $line"
        }
        lassign $fields row where value
        if {![regexp {^([^ ,]+)} $where -> corner]} {
            error "$path line $number names no corner: $line"
        }
        dict lappend values $row,$corner $value
    }
    return $values
}

# The worst of a row's values at one corner: the highest against a max, the lowest against a
# min, and against both the one nearest its bound.
proc datasheet::worst {spec values} {
    if {[llength $values] == 0} {
        error "no values for [dict get $spec name]"
    }
    if {[dict exists $spec max] && [dict exists $spec min]} {
        set max [dict get $spec max]
        set min [dict get $spec min]
        set worst [lindex $values 0]
        foreach value $values {
            if {min($max - $value, $value - $min) < min($max - $worst, $worst - $min)} {
                set worst $value
            }
        }
        return $worst
    }
    if {[dict exists $spec max]} {
        return [tcl::mathfunc::max {*}$values]
    }
    return [tcl::mathfunc::min {*}$values]
}

proc datasheet::shown {number} {
    if {$number == 0} {
        return 0
    }
    return [format %.4g $number]
}

proc datasheet::limit {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : {}}]
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "at least [dict get $spec min]$unit"
    }
    if {[dict exists $spec max]} {
        lappend parts "at most [dict get $spec max]$unit"
    }
    return [join $parts {, }]
}

proc datasheet::table {specs values open run} {
    variable corners
    variable sources
    set lines [list "Figures from $run." "" ".. list-table::" "   :header-rows: 1" "" \
                   "   * - Row" "     - Limit" {*}[lmap corner $corners {string cat "     - " $corner}] \
                   "     - Source" "     - Status"]
    foreach spec $specs {
        set name [dict get $spec name]
        set bench [lindex [split [dict get $spec figure] .] 0]
        if {![dict exists $sources $bench]} {
            error "no source known for the bench of $name"
        }
        set judged [expr {[dict exists $spec corners] ? [dict get $spec corners] : $corners}]
        set cells {}
        set measured 0
        foreach corner $corners {
            if {[dict exists $values $name,$corner] && $corner in $judged} {
                lappend cells [shown [worst $spec [dict get $values $name,$corner]]]
                incr measured
            } else {
                lappend cells {}
            }
        }
        if {$measured == 0} {
            set status "not measured"
        } elseif {[dict exists $spec stretch]} {
            set status "stretch, gates nothing"
        } elseif {$name in $open} {
            set status "open (signoff/pending)"
        } else {
            set status met
        }
        lappend lines "   * - $name" "     - [limit $spec]"
        foreach cell $cells {
            lappend lines "     - $cell"
        }
        lappend lines "     - [dict get $sources $bench]" "     - $status"
    }
    return [join $lines \n]\n
}

proc datasheet::open_rows {path} {
    set open {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\S+:spec:(\w+)\s} $line -> row]} {
            lappend open $row
        }
    }
    return $open
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh scripts/datasheet.tcl VALUES.CSV RUN OUTPUT.rst CONFIG.toml..."
        exit 2
    }
    lassign $argv csv run output
    set specs [datasheet::read_specs [lrange $argv 3 end]]
    set text [datasheet::table $specs [datasheet::read_values $csv] \
                  [datasheet::open_rows signoff/pending] $run]
    set channel [open $output w]
    puts -nonewline $channel ".. Written by scripts/datasheet.tcl from $csv.\n\n$text"
    close $channel
}
