set here [file dirname [file normalize [info script]]]
source [file join $here adc.tcl]
source [file join $here .. scripts model_lib.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "convert: $name is not set; the bench runs through signoff"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)

# TRANSISTORS
# A failed measure in the deck leaves its vector empty, and ngspice then warns, so any
# such line voids the run.
set deck [file join $folder convert.sp]
set log [file join $folder convert.log]
# With -meters each block's supply pins are metered, for the power by block. The meters
# cost CPU time (one run at tt took more than twice as long), so only the power run
# outside CI takes them (signoff/records/power.toml).
set meters {}
if {$argv eq "-meters"} {
    set meters {xsample_p xsample_n xdac xcore xlogic}
} elseif {$argv ne ""} {
    puts stderr "convert: unknown arguments '$argv'"
    exit 1
}
model::write_text $deck [adc::command_deck [file join $here convert.sp] [file join $here .. ip tolsar.spice] \
                             $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $meters]
cd $folder
if {[catch {exec ngspice -b convert.sp >& $log} message]} {
    puts stderr "convert: ngspice failed ($message); see $log"
    exit 1
}
set log_text [model::read_text $log]
if {[catch {model::check_log $log_text "the convert deck ($log)"} message]} {
    puts stderr "convert: $message"
    exit 1
}
foreach line [split $log_text \n] {
    if {[regexp {^(pd_current_ua|power_\w+_uw|power_uw|stress_v|stress_bulk_v) = (\S+)$} $line]} {
        puts $line
    }
}

# FIGURES OF THE TRANSISTOR RUN
source [file join $here convert_figures.tcl]

# MODEL AGREEMENT
# The model's block simulations run here at this corner, and the model converts the
# inputs that the transistors saw at their sampling edges.
set model_folder [file join $folder model]
file mkdir $model_folder
if {[catch {
    set parameters [model::block_runs $model_folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    set parameter_file [model::write_parameters $model_folder $parameters]
    set program [model::compile $model_folder]
    set inputs [lmap conversion $conversions {dict get $conversion input}]
    if {[llength $inputs] > 0} {
        set model_codes [model::convert_levels $program $parameter_file $inputs $model_folder]
    }
} message]} {
    puts stderr "convert: the model failed: $message"
    exit 1
}
if {[llength $conversions] == $expected} {
    set transistor_codes [lmap conversion $conversions {dict get $conversion code}]
    puts "model codes:      $model_codes"
    puts "transistor codes: $transistor_codes"
    puts "code_error_lsb = [adc::code_difference $model_codes $transistor_codes]"
} else {
    puts "code_error_lsb = 256"
}

