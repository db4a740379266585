# Adds the input pair's n-well junction to Magic's extraction of the core:
#   tclsh scripts/well.tcl EXTRACTED.spice WELL.txt OUTPUT.spice
# Magic's extraction rules for this kit carry no well capacitance, so the
# junction is written as one capacitor from common to vss, taken at the lowest
# reverse bias in use, where it is largest.

namespace eval well {
    # The kit's n-well to substrate junction (isolbox, ddnwpsub at zero spacing):
    # area and sidewall in fF/um2 and fF/um, and the fixed corner term in fF.
    variable area {0.07013 0.3874 0.3357}
    variable sidewall {0.4713008 0.2842892 0.6372219}
    variable corner {5.6136 0.3029153 0.51}
    # common sits about 0.5 V above vss at 0.05 V input common mode.
    variable bias 0.5
}

proc well::junction {value grading potential voltage} {
    expr {$value / pow(1.0 + $voltage / $potential, $grading)}
}

# Capacitance in fF of a well of the given area (um2) and perimeter (um).
proc well::capacitance {area_um2 perimeter_um} {
    variable area
    variable sidewall
    variable corner
    variable bias
    if {$area_um2 <= 0 || $perimeter_um <= 0} {
        error "a well needs a positive area and perimeter"
    }
    expr {$area_um2 * [junction {*}$area $bias] + $perimeter_um * [junction {*}$sidewall $bias]
          + [junction {*}$corner $bias]}
}

proc well::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "can't read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# The well file holds one line: common AREA_UM2 PERIMETER_UM.
proc well::geometry {path} {
    set text [string trim [read_text $path]]
    if {![regexp {^common\s+(\S+)\s+(\S+)$} $text -> area perimeter]
        || ![string is double -strict $area] || ![string is double -strict $perimeter]} {
        error "$path: expected 'common AREA PERIMETER', found '$text'"
    }
    list $area $perimeter
}

# The netlist with the well capacitor before the core's .ends.
proc well::netlist {text farads} {
    if {![regexp -line {^\S*\s.*\mxcomparator_common\M} $text]} {
        error "the extraction has no net xcomparator_common"
    }
    set count [regsub -line -nocase {^\.ends\M.*$} $text "Cwell xcomparator_common vss $farads\n&" text]
    if {$count != 1} {
        error "the extraction has $count .ends lines, not one"
    }
    return $text
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/well.tcl EXTRACTED.spice WELL.txt OUTPUT.spice"
        exit 1
    }
    lassign $argv extracted geometry output
    if {[catch {
        lassign [well::geometry $geometry] area perimeter
        set femtofarads [well::capacitance $area $perimeter]
        set text [well::netlist [well::read_text $extracted] [format %.4gf $femtofarads]]
        set channel [open $output w]
        puts $channel [string trimright $text \n]
        close $channel
    } message]} {
        puts stderr "well: $message"
        exit 1
    }
    puts [format "well: %.1f um2, %.1f um, %.2f fF on common" $area $perimeter $femtofarads]
}
