set root [file normalize [file join [file dirname [info script]] ..]]
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# SETTINGS
# The corner is named as in the Liberty files (slow_1p08V_125C), and the netlist is the
# synthesised one unless another is given.
foreach {name default} [list SDF_CORNER typ_1p20V_25C SDF_NETLIST $root/build/tolsar_logic.v \
                            SDF_FILE ""] {
    if {[info exists ::env($name)]} {
        set setting($name) $::env($name)
    } else {
        set setting($name) $default
    }
}
set liberty $kit/sg13g2_stdcell_$setting(SDF_CORNER).lib
set netlist $setting(SDF_NETLIST)
set sdf $setting(SDF_FILE)
if {$sdf eq ""} {
    set sdf $root/build/tolsar_logic_$setting(SDF_CORNER).sdf
}

# A failed run leaves no SDF behind, so no stale delays are annotated.
file delete -force $sdf
foreach path [list $liberty $netlist] {
    if {![file readable $path]} {
        puts stderr "sdf: cannot read $path"
        exit 1
    }
}

# READ
read_liberty $liberty
read_verilog $netlist
link_design tolsar_logic

# Reset arcs are left out of the delay calculation unless they are enabled, and the SDF would
# then carry zero reset-to-output delays.
set sta_preset_clear_arcs_enabled 1

# EDGES
set_input_transition 0.2 [get_ports {clk pd}]
set_input_transition 0.1 [get_ports {comp_p comp_n}]

# LOADS
# Gate loads take 1.54 fF per um of gate width (the input pin of sg13g2_inv_1) for the array
# drivers, the sampler's track inverters and the comparator's clock switches, plus the wire
# loads of the top level. Each positive plate driver has equal NMOS and PMOS widths on both its
# inputs, and each negative one three quarters of that.
foreach {bit width} {6 32 5 16 4 8 3 4 2 2 1 2 0 2} {
    set_load [expr {0.008 + 0.00154 * $width}] [get_ports "decided\[$bit\]"]
    set_load [expr {0.008 + 0.00154 * $width}] [get_ports "dout\[[expr {$bit + 1}]\]"]
    set_load [expr {0.008 + 0.00154 * $width * 0.75}] [get_ports "dac_n\[$bit\]"]
}
set_load 0.010 [get_ports {dout[0] eoc}]
set_load [expr {0.010 + 0.00154 * 6.0}] [get_ports track]
set_load [expr {0.010 + 0.00154 * 8.1}] [get_ports comp_clk]

# WRITE
write_sdf -no_timestamp -include_typ -divider . $sdf
puts "wrote $sdf"
