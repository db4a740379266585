source [file join [file dirname [info script]] adc.tcl]

set samples 32
set bin 15
set period 100e-9
set vdd $env(SIGNOFF_VDD)
set table [adc::read_table [file join $env(SIGNOFF_DIR) sine.dat] $adc::columns]
set conversions [lrange [adc::conversions $table [expr {$vdd / 2}]] 0 [expr {$samples - 1}]]
if {[llength $conversions] < $samples} {
    error "[llength $conversions] of $samples conversions ended"
}

# A skipped edge would break the coherent record.
set previous {}
foreach conversion $conversions {
    set edge [dict get $conversion edge]
    if {$previous ne {} && abs($edge - $previous - $period) > 1e-9} {
        error "conversions at [expr {$previous * 1e9}] and [expr {$edge * 1e9}] ns are not back to back"
    }
    set previous $edge
}

set codes [lmap conversion $conversions {dict get $conversion code}]
puts "codes: $codes"
puts "sndr_db = [format %.2f [adc::sndr $codes $bin]]"
