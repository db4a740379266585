# Runs a short ngspice deck in batch mode and returns the figures it prints as
# "name = number", as a dict. A deck that fails, or prints no figure, is an error.
namespace eval deck {}

proc deck::run {path {folder {}}} {
    if {![file readable $path]} {
        error "no deck at $path"
    }
    if {$folder eq {}} {
        set folder [file join [pwd] build tests decks [file rootname [file tail $path]]]
    }
    file mkdir $folder
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file normalize [file join $here $path]] >& $log}]
    cd $here
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$failed || [regexp -line {^Error|error:} $text]} {
        error "ngspice failed on $path, see $log"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$path prints '$value' for $name, which is not a number"
            }
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} {
        error "$path printed no figure, see $log"
    }
    return $figures
}
