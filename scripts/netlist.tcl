set root [file normalize [file join [file dirname [info script]] ..]]
set top tolsar_logic
lassign $argv verilog_file spice_file
if {$verilog_file eq ""} {
    set verilog_file $root/build/$top.v
}
if {$spice_file eq ""} {
    set spice_file $root/build/$top.spice
}
set mos_budget 700
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set kit_spice $kit/spice/sg13g2_stdcell.spice
set kit_verilog $kit/verilog/sg13g2_stdcell.v

# A failed run leaves no netlist behind, so no stale one is simulated.
file delete -force $spice_file

proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# KIT PORT ORDERS AND TRANSISTORS
set text [string map {"\n+" " "} [read_text $kit_spice]]
set cell {}
foreach line [split $text "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set kit_pins($cell) [string tolower [regexp -all -inline {\S+} $pins]]
        set kit_mos($cell) 0
    } elseif {[regexp -nocase {^\s*\.ends} $line]} {
        set cell {}
    } elseif {$cell ne {} && [regexp -nocase {^\s*[mx]\S*\s.*\msg13_lv_[np]mos\M} $line]} {
        incr kit_mos($cell)
    }
}

# KIT OUTPUTS
# A pin that Yosys leaves out must be an output of the cell.
set text [read_text $kit_verilog]
foreach chunk [split [string map {endmodule \x01} $text] \x01] {
    if {![regexp {\mmodule\s+(\w+)\s*\([^)]*\);(.*)$} $chunk -> cell body]} {
        continue
    }
    set kit_outputs($cell) {}
    foreach {-> names} [regexp -all -inline {\moutput\s+([^;]+);} $body] {
        foreach name [split $names ,] {
            lappend kit_outputs($cell) [string tolower [string trim $name]]
        }
    }
}

# VERILOG STATEMENTS
set text [read_text $verilog_file]
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text
set statements {}
set current {}
foreach character [split $text {}] {
    if {$character eq ";"} {
        lappend statements [string trim $current]
        set current {}
    } else {
        append current $character
    }
}

# Escaped identifiers end at white space; they are renamed to plain ones here.
proc plain {name} {
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    return $name
}

proc bits {reference} {
    global width
    set reference [string trim $reference]
    if {[regexp {^\{(.*)\}$} $reference -> inner]} {
        set result {}
        foreach part [split $inner ,] {
            lappend result {*}[bits $part]
        }
        return $result
    }
    if {[regexp {^\d+'[bhd]} $reference]} {
        fail "constant $reference in the netlist"
    }
    if {![regexp {^(\\\S+|[A-Za-z_][\w$]*)\s*(?:\[(\d+)(?::(\d+))?\])?$} $reference -> name high low]} {
        fail "unreadable net $reference"
    }
    set name [plain $name]
    if {$high eq ""} {
        if {![info exists width($name)]} {
            fail "undeclared net $name"
        }
        lassign $width($name) high low
        if {$high eq ""} {
            return [list $name]
        }
    } elseif {$low eq ""} {
        set low $high
    }
    set step [expr {$high >= $low ? -1 : 1}]
    set result {}
    for {set index $high} {$index != $low + $step} {incr index $step} {
        lappend result "$name\[$index\]"
    }
    return $result
}

set module_ports {}
set port_bits {}
set instances {}
set aliases {}
foreach statement $statements {
    if {[regexp {^module\s+(\S+)\s*\((.*)\)$} $statement -> name ports]} {
        if {$name ne $top} {
            fail "module $name is not $top"
        }
        foreach port [split $ports ,] {
            lappend module_ports [plain [string trim $port]]
        }
    } elseif {[regexp {^(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+)$} $statement -> kind high low name]} {
        set name [plain $name]
        set width($name) [list $high $low]
        if {$kind ne "wire"} {
            set direction($name) $kind
        }
    } elseif {[regexp {^assign\s+(.*?)\s*=\s*(.*)$} $statement -> left right]} {
        set left_bits [bits $left]
        set right_bits [bits $right]
        if {[llength $left_bits] != [llength $right_bits]} {
            fail "assign of unequal widths: $statement"
        }
        foreach a $left_bits b $right_bits {
            lappend aliases $a $b
        }
    } elseif {[regexp {^(sg13g2_\w+)\s+(\\\S+|\S+)\s*\((.*)\)$} $statement -> cell name body]} {
        set connections {}
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $body] {
            if {[string trim $net] eq ""} {
                continue
            }
            set net_bits [bits $net]
            if {[llength $net_bits] != 1} {
                fail "pin $pin of $name is not one bit"
            }
            dict set connections [string tolower $pin] [lindex $net_bits 0]
        }
        lappend instances [list $cell [plain $name] $connections]
    } elseif {$statement ni {endmodule ""}} {
        fail "unreadable statement: $statement"
    }
}

# PORT BITS
foreach port $module_ports {
    if {![info exists direction($port)]} {
        fail "port $port has no direction"
    }
    lappend port_bits {*}[bits $port]
}

# ALIASES
# Assigns only rename nets here. Two ports on one net would need a buffer.
proc find {bit} {
    global parent
    while {[info exists parent($bit)] && $parent($bit) ne $bit} {
        set bit $parent($bit)
    }
    return $bit
}
foreach {a b} $aliases {
    set root_a [find $a]
    set root_b [find $b]
    if {$root_a eq $root_b} {
        continue
    }
    set a_port [expr {$root_a in $port_bits}]
    set b_port [expr {$root_b in $port_bits}]
    if {$a_port && $b_port} {
        fail "ports $root_a and $root_b are one net"
    }
    if {$b_port} {
        set parent($root_a) $root_b
    } else {
        set parent($root_b) $root_a
    }
}

proc spice_name {bit} {
    if {[regexp {^(.*)\[(\d+)\]$} $bit -> name index]} {
        set bit $name$index
    }
    return [regsub -all {[^A-Za-z0-9_]} $bit _]
}

proc node {bit} {
    global node_of bit_of
    set bit [find $bit]
    set name [spice_name $bit]
    if {[info exists bit_of($name)] && $bit_of($name) ne $bit} {
        fail "nets $bit and $bit_of($name) both become $name"
    }
    set bit_of($name) $bit
    return $name
}

# WRITE
set ports {}
foreach bit $port_bits {
    lappend ports [node $bit]
}
lappend ports vdd vss
set bit_of(vdd) vdd
set bit_of(vss) vss

set lines {}
set number 0
set mos 0
array set count {}
foreach instance [lsort -index 1 -dictionary $instances] {
    lassign $instance cell name connections
    if {![info exists kit_pins($cell)]} {
        fail "cell $cell is not in the kit netlist"
    }
    set nodes {}
    foreach pin $kit_pins($cell) {
        if {$pin in {vdd vss}} {
            lappend nodes $pin
        } elseif {[dict exists $connections $pin]} {
            lappend nodes [node [dict get $connections $pin]]
        } elseif {$pin in $kit_outputs($cell)} {
            lappend nodes [spice_name "${name}_[string tolower $pin]_open"]
        } else {
            fail "input $pin of $name is open"
        }
    }
    foreach pin [dict keys $connections] {
        if {$pin ni $kit_pins($cell)} {
            fail "$cell has no pin $pin"
        }
    }
    incr number
    incr mos $kit_mos($cell)
    incr count($cell)
    lappend lines "X$number [join $nodes] $cell"
}

set channel [open $spice_file w]
puts $channel "* Generated by scripts/netlist.tcl from [file tail $verilog_file], which scripts/synth.tcl writes. Do not edit."
puts $channel "* $number cells of sg13g2_stdcell, whose subcircuits the simulator supplies."
set row ".subckt $top"
foreach port $ports {
    if {[string length "$row $port"] > 100} {
        puts $channel $row
        set row "+"
    }
    append row " $port"
}
puts $channel $row
foreach line $lines {
    puts $channel $line
}
puts $channel ".ends $top"
close $channel

foreach cell [lsort [array names count]] {
    puts [format "%4d %s" $count($cell) $cell]
}
puts "cells = $number"
puts "mos = $mos"
puts "wrote $spice_file"

# Each MOS of the logic costs every whole-converter run its CPU time.
if {$mos > $mos_budget} {
    file delete -force $spice_file
    fail "$mos MOS, more than the $mos_budget allowed"
}
