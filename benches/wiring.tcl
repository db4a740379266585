set here [file dirname [file normalize [info script]]]
source [file join $here wiring_lib.tcl]

if {![info exists env(SIGNOFF_NETLIST)]} {
    puts stderr "wiring: SIGNOFF_NETLIST is not set; the bench runs through signoff"
    exit 1
}
if {[catch {wiring::figures $env(SIGNOFF_NETLIST)} figures]} {
    puts stderr "wiring: $figures"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.4g" $name $value]
}
