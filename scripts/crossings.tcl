# Collects the figures of `signoff sim` runs at the crossings into doc/crossings.rst.
lassign $argv output
set inputs [lrange $argv 1 end]
if {$output eq {} || [llength $inputs] == 0} {
    puts stderr "usage: tclsh scripts/crossings.tcl OUTPUT RUN.txt ..."
    exit 1
}

# FIGURES AND ROWS
set rows {}
set verdicts {}
foreach input $inputs {
    set channel [open $input r]
    set text [read $channel]
    close $channel
    set bench [file rootname [file tail $input]]
    set seen 0
    foreach line [split $text \n] {
        if {[regexp "^$bench (\\S+): (.*)\$" $line -> corner figures]} {
            set seen 1
            set printed {}
            foreach pair [split $figures ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] && [string match *_* $name]} {
                    lappend printed "$name $value"
                }
            }
            lappend rows [list $bench $corner [join $printed ", "]]
        } elseif {[regexp {^row (\S+), (.*)$} $line -> name verdict]} {
            lappend verdicts [list $bench $name $verdict]
        }
    }
    if {!$seen} {
        puts stderr "$input holds no figures of $bench"
        exit 1
    }
}

# TABLE
set channel [open $output w]
puts $channel "Crossings"
puts $channel "========="
puts $channel ""
puts $channel "Each block's shortest bench at the crossings of the specification's ranges, from"
puts $channel "\`make crossings\` on the schematic ([clock format [clock seconds] -format %Y-%m-%d -gmt 1])."
puts $channel "The corners are defined in signoff/crossings/crossings.toml. This file is written by"
puts $channel "scripts/crossings.tcl; do not edit it."
puts $channel ""
puts $channel ".. list-table::"
puts $channel "   :header-rows: 1"
puts $channel ""
puts $channel "   * - Bench"
puts $channel "     - Corner"
puts $channel "     - Figures"
foreach row $rows {
    lassign $row bench corner figures
    puts $channel "   * - $bench"
    puts $channel "     - $corner"
    puts $channel "     - $figures"
}
puts $channel ""
puts $channel "Rows over those corners, as signoff printed them:"
puts $channel ""
foreach verdict $verdicts {
    lassign $verdict bench name text
    puts $channel "- $bench, $name: $text"
}
close $channel
