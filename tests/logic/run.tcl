set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set build [file join $root build tests logic]
set program [file join $build tolsar_logic_tb.vvp]
set netlist [file join $root build tolsar_logic.v]
if {[llength $argv] > 0} {
    set netlist [file normalize [lindex $argv 0]]
}
set plain [file join $build tolsar_logic_plain.v]
set states [file join $build state_elements.svh]

# Short names and Liberty corners, ordered from slow to fast.
set corners {slow slow_1p08V_125C typical typ_1p20V_25C fast fast_1p32V_m40C}

# A run that cannot finish counts as one failed case.
proc give_up {message} {
    puts stderr "logic: $message"
    puts "failures = 1"
    puts "logic: 0 passed, 1 failed"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        give_up "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {![info exists ::env(PDK_ROOT)]} {
    give_up "PDK_ROOT is not set"
}
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
file mkdir $build
foreach path [glob -nocomplain -directory $build *] {
    file delete -force $path
}
if {![file readable $netlist]} {
    give_up "no $netlist; run make logic first"
}

# PLAIN NAMES
# Icarus splits an SDF instance name at every dot, escaped or not, so the escaped names that
# Yosys gives generate blocks are made plain in a copy. Only names change, never a connection.
set text [read_text $netlist]
set names {}
foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*} $text] {
    dict set names $word 1
}
set renames {}
foreach escaped [lsort -unique [regexp -all -inline {\\[^\s]+} $text]] {
    set name [string trim [regsub -all {[^A-Za-z0-9_]+} [string range $escaped 1 end] _] _]
    if {[dict exists $names $name]} {
        give_up "renaming $escaped would reuse the name $name"
    }
    dict set names $name 1
    lappend renames "$escaped " "$name "
}
set text [string map $renames $text]
if {[string first "\\" $text] >= 0} {
    give_up "an escaped name is left in the netlist"
}
write_text $plain $text

# STATE ELEMENTS
# The bench gives every flop and latch a random state. Clock, gate, data and reset nets are
# forced together through one pin each, so cells that share a net are written in one step, and
# each element that must hold 0 is then cleared by its own internal reset.
set elements {}
set nets {}
set shared_reset {}
foreach {-> cell name body} [regexp -all -inline {(sg13g2_\w+)\s+(\w+)\s*\(([^;]*)\);} $text] {
    if {![regexp {^sg13g2_(df|dl)} $cell] || [string match sg13g2_dly* $cell]} {
        continue
    }
    lappend elements $name
    set pins {}
    foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $body] {
        set net [string trim $net]
        dict set pins $pin $net
        switch -- $pin {
            CLK {set kind clock}
            GATE {set kind gate}
            D - RESET_B {set kind level}
            Q - Q_N {continue}
            default {give_up "$cell $name has an unexpected pin $pin"}
        }
        if {[dict exists $nets $net] && [lindex [dict get $nets $net] 0] ne $kind} {
            give_up "net $net drives both a [lindex [dict get $nets $net] 0] and a $kind pin"
        }
        if {![dict exists $nets $net]} {
            dict set nets $net [list $kind $name.$pin]
        }
    }
    if {[dict exists $pins D] && [dict exists $pins RESET_B]
        && [dict get $pins D] eq [dict get $pins RESET_B]} {
        lappend shared_reset $name
    }
}
if {[llength $elements] == 0} {
    give_up "no flop or latch in the netlist"
}

set first {clock 1'b0 gate 1'b1 level 1'b1}
set second {clock 1'b1 gate 1'b0}
set lines {}
lappend lines "localparam int STATE_ELEMENTS = [llength $elements];"
lappend lines "string state_names \[STATE_ELEMENTS\] = '{\"[join $elements {", "}]\"};"
lappend lines "" "task automatic write_states(input logic \[STATE_ELEMENTS-1:0\] state,"
lappend lines "                          output logic \[STATE_ELEMENTS-1:0\] written);"
dict for {net entry} $nets {
    lassign $entry kind pin
    lappend lines "  force dut.$pin = [dict get $first $kind];"
}
lappend lines "  #0.001;"
dict for {net entry} $nets {
    lassign $entry kind pin
    if {$kind ne "level"} {
        lappend lines "  force dut.$pin = [dict get $second $kind];"
    }
}
lappend lines "  #0.001;"
set index 0
foreach element $elements {
    lappend lines "  if (!state\[$index\]) force dut.$element.int_fwire_r = 1'b1;"
    incr index
}
lappend lines "  #0.001;"
set index 0
foreach element $elements {
    lappend lines "  written\[$index\] = dut.$element.int_fwire_IQ;"
    incr index
}
foreach element $elements {
    lappend lines "  release dut.$element.int_fwire_r;"
}
dict for {net entry} $nets {
    lappend lines "  release dut.[lindex $entry 1];"
}
lappend lines "endtask"
write_text $states [join $lines "\n"]\n

# SDF
# The netlist has no parasitics, so every interconnect delay is zero. Icarus reads interconnect
# entries only with -ginterconnect, so they are dropped after checking that they are zero, and
# so is the top cell that held them and the header's operating conditions, whose triples have
# no typical value.
foreach {corner liberty} $corners {
    set sdf [file join $build $corner.sdf]
    set ::env(SDF_CORNER) $liberty
    set ::env(SDF_NETLIST) $plain
    set ::env(SDF_FILE) $sdf
    if {[catch {exec sta -no_init -no_splash -exit [file join $root scripts sdf.tcl] 2>@1} output]
        || ![file readable $sdf]} {
        give_up "sta failed at $liberty: $output"
    }
    set kept {}
    foreach line [split [read_text $sdf] "\n"] {
        if {[regexp {^\s*\(INTERCONNECT\s} $line]} {
            if {![regexp {^\s*\(INTERCONNECT \S+ \S+ \(0\.000:0\.000:0\.000\)\)$} $line]} {
                give_up "interconnect delay in $sdf: $line"
            }
        } elseif {![regexp {^\s*\((VOLTAGE|PROCESS|TEMPERATURE)\s} $line]} {
            lappend kept $line
        }
    }
    set text [join $kept "\n"]
    regsub {\(CELL\s*\(CELLTYPE "tolsar_logic"\)\s*\(INSTANCE\)\s*\(DELAY\s*\(ABSOLUTE\s*\)\s*\)\s*\)} $text {} text
    write_text $sdf $text
}

# COMPILE
set sources [list [file join $here tolsar_logic_tb.sv] $plain [file join $models sg13g2_stdcell.v] \
                 [file join $models sg13g2_udp.v]]
if {[catch {exec -ignorestderr iverilog -g2012 -gspecify -I $build -o $program {*}$sources 2>@1} \
         output]} {
    give_up "iverilog failed: $output"
}
# The kit models draw notes from Icarus about their timing checks and their edge-sensitive
# ifnone paths, neither of which it models.
foreach line [split $output "\n"] {
    if {$line ne "" && ![string match "$models/*" $line]} {
        puts $line
    }
}

# RUN
# Icarus reads no timing checks from an SDF and says so once for every flop and latch.
set total_passed 0
set total_failed 0
set total_unknown 0
foreach {corner liberty} $corners {
    set sdf [file join $build $corner.sdf]
    if {[catch {exec vvp -n $program +sdf=$sdf 2>@1} output]} {
        give_up "vvp failed at $liberty: $output"
    }
    set summary 0
    set reported -1
    set unknown -1
    set passed 0
    set failed 0
    puts "corner $corner ($liberty)"
    foreach line [split $output "\n"] {
        if {[regexp {^SDF WARNING: .*: TIMINGCHECK not supported\.$} $line]
            || [regexp {: \$finish called at \d+} $line]} {
            continue
        }
        # Icarus loses the reset path of a flop whose data and reset pins share a net, so that
        # flop resets without its kit delay.
        if {[regexp {^SDF ERROR: .*: Unable to match ModPath RESET_B -> Q in \S+\.(\w+)$} $line -> name]
            && $name in $shared_reset} {
            puts "  note: $name resets without its kit delay, because its D and RESET_B share a net"
            continue
        }
        if {[regexp {^SDF } $line]} {
            give_up "annotation failed at $liberty: $line"
        }
        if {[regexp {^PASS } $line]} {
            incr passed
        } elseif {[regexp {^FAIL } $line]} {
            incr failed
        } elseif {[regexp {^unknown_outputs = (\d+)$} $line -> count]} {
            set unknown $count
            continue
        } elseif {[regexp {^failures = (\d+)$} $line -> count]} {
            set reported $count
            continue
        } elseif {[regexp {^logic: \d+ passed, \d+ failed$} $line]} {
            set summary 1
            continue
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            set figure($name,$corner) $value
            puts "${name}_$corner = $value"
            continue
        }
        puts "  $line"
    }
    if {!$summary || $unknown < 0} {
        give_up "the testbench stopped before its summary at $liberty"
    }
    if {$passed + $failed == 0} {
        give_up "no case ran at $liberty"
    }
    if {$reported != $failed} {
        give_up "the testbench reports $reported failures and lists $failed at $liberty"
    }
    puts "  $corner: $passed passed, $failed failed, $unknown unknown outputs"
    incr total_passed $passed
    incr total_failed $failed
    incr total_unknown $unknown
}

# CORNER ORDER
# A corner that did not take its delays shows as a track delay out of order.
set previous ""
foreach {corner liberty} $corners {
    if {![info exists figure(track_ns,$corner)]} {
        give_up "no track delay at $liberty"
    }
    if {$previous ne "" && $figure(track_ns,$corner) >= $figure(track_ns,$previous)} {
        puts "FAIL track delay at $corner is not below the one at $previous"
        incr total_failed
    }
    set previous $corner
}

puts "failures = $total_failed"
puts "unknown_outputs = $total_unknown"
puts "logic: $total_passed passed, $total_failed failed"
exit [expr {$total_failed > 0 || $total_unknown > 0}]
