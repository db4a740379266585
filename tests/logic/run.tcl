set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set build [file join $root build tests logic]
set program [file join $build tolsar_logic_tb.vvp]

# A run that cannot finish counts as one failed case.
proc give_up {message} {
    puts stderr "logic: $message"
    puts "failures = 1"
    puts "logic: 0 passed, 1 failed"
    exit 1
}

if {![info exists ::env(PDK_ROOT)]} {
    give_up "PDK_ROOT is not set"
}
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# COMPILE
file mkdir $build
file delete -force $program
set sources [list [file join $here tolsar_logic_tb.sv] [file join $root rtl tolsar_logic.sv] \
                 [file join $models sg13g2_stdcell.v] [file join $models sg13g2_udp.v]]
if {[catch {exec -ignorestderr iverilog -g2012 -o $program {*}$sources 2>@1} output]} {
    give_up "iverilog failed: $output"
}
# The timing checks and specify blocks of the kit models draw notes from Icarus. They carry
# no delay, so their notes are left out.
foreach line [split $output "\n"] {
    if {$line ne "" && ![string match "$models/*" $line]} {
        puts $line
    }
}

# RUN
if {[catch {exec vvp -n $program 2>@1} output]} {
    give_up "vvp failed: $output"
}

# COUNT
set passed 0
set failed 0
set unknown -1
set summary 0
foreach line [split $output "\n"] {
    if {[regexp {^PASS } $line]} {
        incr passed
    } elseif {[regexp {^FAIL } $line]} {
        incr failed
    } elseif {[regexp {^unknown_outputs = (\d+)$} $line -> count]} {
        set unknown $count
    } elseif {[regexp {^logic: \d+ passed, \d+ failed$} $line]} {
        set summary 1
        continue
    }
    if {![regexp {^(failures|unknown_outputs) = } $line]} {
        puts $line
    }
}
if {!$summary || $unknown < 0} {
    give_up "the testbench stopped before its summary"
}
if {$passed + $failed == 0} {
    give_up "no case ran"
}

puts "failures = $failed"
puts "unknown_outputs = $unknown"
puts "logic: $passed passed, $failed failed"
exit [expr {$failed > 0 || $unknown > 0}]
