package require Tcl 8.6
package require math::fourier
source [file join [file dirname [info script]] .. scripts files.tcl]

namespace eval adc {
    variable full_scale 2.4
    variable lsb [expr {2.4 / 256}]
    variable columns {time clk pd eoc dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 inp_source inn_source}
    variable probe_columns {top_p top_n comp_clk comp_p comp_n}
    variable here [file dirname [file normalize [info script]]]
}

# WAVEFORM TABLES

# Reads a table written by ngspice's wrdata with wr_singlescale and wr_vecnames.
# Returns a dict from column name (v(...) stripped) to its list of values.
proc adc::read_table {path required} {
    if {![file readable $path]} {
        error "no waveform table at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds [llength $lines] lines, too few for a waveform"
    }
    set names {}
    foreach word [lindex $lines 0] {
        regsub {^v\((.*)\)$} $word {\1} word
        lappend names [string tolower $word]
    }
    foreach name $required {
        if {$name ni $names} {
            error "$path has no column $name (it has: $names)"
        }
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "$path line $number has [llength $line] fields, not [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    set previous -Inf
    foreach time [dict get $table time] {
        if {$time <= $previous} {
            error "$path: time does not increase at $time"
        }
        set previous $time
    }
    return $table
}

# Times at which values cross level in the given direction (rise or fall),
# linearly interpolated between samples.
proc adc::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set found {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$last_value < $level && $value >= $level}]
        set down [expr {$last_value > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set share [expr {($level - $last_value) / ($value - $last_value)}]
            lappend found [expr {$last_time + $share * ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    return $found
}

proc adc::value_at {times values when} {
    if {$when < [lindex $times 0] || $when > [lindex $times end]} {
        error "time $when is outside the waveform"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $when} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0)}]
}

# CODES

# Ideal code of a differential input: floor((v + 1.2 V) / LSB), clipped to 0..255.
proc adc::ideal_code {volts} {
    variable lsb
    variable full_scale
    set code [expr {int(floor(($volts + $full_scale / 2) / $lsb))}]
    return [expr {min(255, max(0, $code))}]
}

# The code on dout7 (MSB) to dout0 at a time, each bit read against threshold.
proc adc::code_at {table when threshold} {
    set times [dict get $table time]
    set code 0
    foreach bit {7 6 5 4 3 2 1 0} {
        set level [value_at $times [dict get $table dout$bit] $when]
        if {$level > $threshold} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# Every conversion, found by a rising eoc and paired with the last rising clk
# edge before it, which sampled the input. dout is read settle seconds after eoc.
proc adc::conversions {table threshold {settle 2e-9}} {
    set times [dict get $table time]
    set ends [crossings $times [dict get $table eoc] $threshold rise]
    set edges [crossings $times [dict get $table clk] $threshold rise]
    set result {}
    set used {}
    foreach end $ends {
        set edge {}
        foreach candidate $edges {
            if {$candidate < $end} {
                set edge $candidate
            }
        }
        if {$edge eq {}} {
            error "eoc rises at $end before any rising clk edge"
        }
        if {$edge in $used} {
            error "two codes at [lindex $used end] and $end pair with the clk edge at $edge"
        }
        lappend used $edge
        set input [expr {[value_at $times [dict get $table inp_source] $edge]
                         - [value_at $times [dict get $table inn_source] $edge]}]
        set code [code_at $table [expr {min($end + $settle, [lindex $times end])}] $threshold]
        set ideal [ideal_code $input]
        lappend result [dict create edge $edge end $end input $input code $code ideal $ideal \
                            error [expr {$code - $ideal}]]
    }
    return $result
}

# Largest absolute error of a list of conversions, in LSB.
proc adc::worst_error {conversions} {
    if {[llength $conversions] == 0} {
        error "no conversions to judge"
    }
    return [worst [lmap conversion $conversions {dict get $conversion error}]]
}

# INSIDE A CONVERSION
# These read the top plates and the comparator, so the table needs probe_columns.

# Times at which either comparator output rises through threshold, that is the
# decisions, in order.
proc adc::decision_times {table threshold} {
    set times [dict get $table time]
    set found {}
    foreach output {comp_p comp_n} {
        lappend found {*}[crossings $times [dict get $table $output] $threshold rise]
    }
    return [lsort -real $found]
}

# The first of a sorted list of times that lies between two times, or {}.
proc adc::first_between {sorted from to} {
    foreach time $sorted {
        if {$time > $from} {
            return [expr {$time < $to ? $time : {}}]
        }
    }
    return {}
}

# The eight times of a sorted list that lie inside a conversion; what names them in
# the error when there are not eight.
proc adc::eight_inside {sorted conversion what} {
    set edge [dict get $conversion edge]
    set end [dict get $conversion end]
    set inside [lmap time $sorted {expr {$time > $edge && $time < $end ? $time : [continue]}}]
    if {[llength $inside] != 8} {
        error "[llength $inside] $what in the conversion at $edge, not 8"
    }
    return $inside
}

# Held differential sample at the first decision of each conversion, less the
# differential input at the sampling edge, in LSB. Positive is outward, away from
# mid-scale.
proc adc::held_errors {table conversions threshold} {
    variable lsb
    set times [dict get $table time]
    set decisions [decision_times $table $threshold]
    set result {}
    foreach conversion $conversions {
        set edge [dict get $conversion edge]
        set first [first_between $decisions $edge [dict get $conversion end]]
        if {$first eq {}} {
            error "no comparator decision after the edge at $edge"
        }
        set held [expr {[value_at $times [dict get $table top_p] $first]
                        - [value_at $times [dict get $table top_n] $first]}]
        set input [dict get $conversion input]
        set sign [expr {$input < 0 ? -1 : 1}]
        lappend result [expr {$sign * ($held - $input) / $lsb}]
    }
    return $result
}

# Change of the top-plate difference from each comparator start after a plate has
# switched to the decision that ends it, in LSB: what the array had not settled when
# the comparison began. The first comparison of a conversion follows no switch.
proc adc::residues {table conversions threshold} {
    variable lsb
    set times [dict get $table time]
    set top_p [dict get $table top_p]
    set top_n [dict get $table top_n]
    set starts [crossings $times [dict get $table comp_clk] $threshold rise]
    set decisions [decision_times $table $threshold]
    set result {}
    foreach conversion $conversions {
        set end [dict get $conversion end]
        set inside [eight_inside $starts $conversion "comparator starts"]
        foreach start [lrange $inside 1 end] {
            set decision [first_between $decisions $start $end]
            if {$decision eq {}} {
                error "no decision after the comparator start at $start"
            }
            set before [expr {[value_at $times $top_p $start] - [value_at $times $top_n $start]}]
            set after [expr {[value_at $times $top_p $decision] - [value_at $times $top_n $decision]}]
            lappend result [expr {abs($after - $before) / $lsb}]
        }
    }
    return $result
}

# Time between successive decisions inside each conversion: the bit cycles after
# the MSB, which include the delay for the array. Each conversion must hold eight.
proc adc::bit_cycles {table conversions threshold} {
    set decisions [decision_times $table $threshold]
    set result {}
    foreach conversion $conversions {
        set inside [eight_inside $decisions $conversion decisions]
        foreach previous [lrange $inside 0 end-1] next [lrange $inside 1 end] {
            lappend result [expr {$next - $previous}]
        }
    }
    return $result
}

# Time from the last change of any dout bit to eoc rising, for each conversion.
proc adc::eoc_setups {table conversions threshold} {
    set times [dict get $table time]
    set changes {}
    foreach bit {7 6 5 4 3 2 1 0} {
        foreach direction {rise fall} {
            lappend changes {*}[crossings $times [dict get $table dout$bit] $threshold $direction]
        }
    }
    set result {}
    foreach conversion $conversions {
        set edge [dict get $conversion edge]
        set end [dict get $conversion end]
        set last $edge
        foreach time $changes {
            if {$time > $last && $time < $end} {
                set last $time
            }
        }
        lappend result [expr {$end - $last}]
    }
    return $result
}

# Largest magnitude of a list.
proc adc::worst {values} {
    if {[llength $values] == 0} {
        error "no values to judge"
    }
    set worst 0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# MODEL AGREEMENT

# Largest difference between two code lists of the same conversions, in LSB.
proc adc::code_difference {first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        error "[llength $first] codes cannot be compared with [llength $second]"
    }
    set worst 0
    foreach a $first b $second {
        if {![string is integer -strict $a] || ![string is integer -strict $b]} {
            error "'$a' or '$b' is not a code"
        }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# A deck that signoff's header and netlist serve: the bench's own .include of the top
# level is replaced by the top level's text without its block includes, which the
# netlist holds, and the bench's other includes by their full paths. The instances
# named in meters have their supply pins metered (adc::meter_supplies).
proc adc::command_deck {bench top header netlist {meters {}}} {
    set text [plain_deck $bench $top $header $netlist $meters]
    if {[llength $meters] > 0} {
        set text [join [meter_control [split $text \n] $meters] \n]
    }
    return $text
}

proc adc::plain_deck {bench top header netlist meters} {
    set folder [file dirname [file normalize $bench]]
    set body {}
    foreach line [split [files::read_text $top] \n] {
        if {![regexp -nocase {^\s*\.include\s} $line]} {
            lappend body $line
        }
    }
    if {[llength $meters] > 0} {
        set body [meter_supplies $body $meters]
    }
    set lines {}
    set replaced 0
    foreach line [split [files::read_text $bench] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
            if {[file tail $path] eq [file tail $top]} {
                lappend lines ".include $header" ".include $netlist" {*}$body
                incr replaced
                continue
            }
            set line ".include [file join $folder $path]"
        }
        lappend lines $line
    }
    if {$replaced != 1} {
        error "$bench includes [file tail $top] $replaced times, not once"
    }
    return [join $lines \n]
}

# Lines of a top level in which each named instance takes its vdd and vref pins
# through a 0 V source of its own, vmeter_INSTANCE_SUPPLY, placed before .ends, so
# that a deck can read each block's supply current. An instance that is missing, or
# that has neither supply, fails.
proc adc::meter_supplies {lines instances} {
    set logical {}
    foreach line $lines {
        if {[regexp {^\+} $line] && [llength $logical] > 0} {
            lset logical end [concat [lindex $logical end] [list $line]]
        } else {
            lappend logical [list $line]
        }
    }
    set result {}
    set meters {}
    set found {}
    foreach group $logical {
        set name [string tolower [lindex [split [string trim [lindex $group 0]]] 0]]
        if {[regexp -nocase {^\.ends\M} [string trim [lindex $group 0]]]} {
            lappend result {*}$meters
            set meters {}
        }
        if {$name ni $instances} {
            lappend result {*}$group
            continue
        }
        if {$name in $found} {
            error "instance $name appears twice in the top level"
        }
        lappend found $name
        set supplies {}
        foreach line $group {
            set words {}
            foreach word [split $line " "] {
                if {$word in {vdd vref}} {
                    if {$word ni $supplies} {
                        lappend supplies $word
                    }
                    set word ${word}_$name
                }
                lappend words $word
            }
            lappend result [join $words " "]
        }
        if {[llength $supplies] == 0} {
            error "instance $name has no vdd or vref pin to meter"
        }
        foreach supply $supplies {
            lappend meters "vmeter_${name}_$supply $supply ${supply}_$name 0"
        }
    }
    foreach name $instances {
        if {$name ni $found} {
            error "no instance $name in the top level"
        }
    }
    if {[llength $meters] > 0} {
        error "the top level ends without .ends after [join $instances {, }]"
    }
    return $result
}

# Control lines of a deck whose top level is metered and instantiated as xadc: each
# meter's current is saved before the first tran, and benches/power_measure.inc,
# which prints the power by block, runs before .endc.
proc adc::meter_control {lines instances} {
    set vectors {}
    foreach line $lines {
        if {[regexp {^vmeter_(\S+)_(vdd|vref) } $line -> name supply] && $name in $instances} {
            lappend vectors "v.xadc.vmeter_${name}_$supply#branch"
        }
    }
    variable here
    set include [file join $here power_measure.inc]
    set result {}
    set saved 0
    set measured 0
    foreach line $lines {
        if {!$saved && [regexp {^\s*tran\s} $line]} {
            lappend result "save [join $vectors]"
            set saved 1
        }
        if {$saved && !$measured && [regexp -nocase {^\s*\.endc\M} $line]} {
            lappend result ".include $include"
            set measured 1
        }
        lappend result $line
    }
    if {!$saved || !$measured} {
        error "the metered deck has no tran line or no .endc after it"
    }
    return $result
}

# SPECTRUM

# SNDR in dB of a coherent record whose signal lies in the given bin. DC is left
# out, every other bin counts as noise and distortion.
proc adc::sndr {codes bin} {
    set count [llength $codes]
    if {$count < 8} {
        error "a record of $count codes is too short for a spectrum"
    }
    if {$bin <= 0 || 2 * $bin >= $count} {
        error "bin $bin is not between DC and Nyquist of $count samples"
    }
    set spectrum [math::fourier::dft $codes]
    set signal 0.0
    set rest 0.0
    for {set index 1} {$index < $count} {incr index} {
        lassign [lindex $spectrum $index] real imaginary
        set power [expr {$real * $real + $imaginary * $imaginary}]
        if {$index == $bin || $index == $count - $bin} {
            set signal [expr {$signal + $power}]
        } else {
            set rest [expr {$rest + $power}]
        }
    }
    if {$signal == 0.0} {
        error "no signal in bin $bin"
    }
    if {$rest == 0.0} {
        error "no noise or distortion at all: the record is not a conversion"
    }
    return [expr {10 * log10($signal / $rest)}]
}
