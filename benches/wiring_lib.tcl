namespace eval wiring {
    variable signal {firstp firstn holdp holdn latchp latchn fallenp fallenn stackp stackn outp outn}
    variable quiet {common reset foot vtail}
    variable inputs {inp inn}
    variable pairs {firstp firstn holdp holdn latchp latchn fallenp fallenn stackp stackn outp outn inp inn}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# A SPICE value in farads, with or without its scale letter.
proc wiring::farads {text} {
    variable scales
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa scale]} {
        error "'$text' is not a capacitance"
    }
    set value [expr {double($mantissa)}]
    if {$scale ne {}} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# One net for each piece: with resistance extracted, NET__1 and so on are NET.
proc wiring::net {name} {
    regsub {__[^_]+$} $name {} name
    return $name
}

# Every capacitor of the netlist as {net net farads}.
proc wiring::parse {path} {
    if {[catch {open $path r} channel]} {
        error "can't read the netlist $path"
    }
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text

    set capacitors {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^c} [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 4} {
            error "$path:$number: a capacitor without two nets and a value"
        }
        lassign $words name first second value
        if {[catch {farads $value} message]} {
            error "$path:$number: $name: $message"
        }
        lappend capacitors [list [net $first] [net $second] [farads $value]]
    }
    if {[llength $capacitors] == 0} {
        error "$path holds no capacitor"
    }
    return $capacitors
}

# The one net that is the node, at the top (firstp) or under any prefix
# (xcomparator_firstp).
proc wiring::find {capacitors node} {
    set found {}
    foreach capacitor $capacitors {
        foreach name [lrange $capacitor 0 1] {
            if {($name eq $node || [string match *_$node $name]) && $name ni $found} {
                lappend found $name
            }
        }
    }
    if {[llength $found] == 0} {
        error "no capacitor on $node"
    }
    if {[llength $found] > 1} {
        error "$node is ambiguous: [join [lsort $found] {, }]"
    }
    return [lindex $found 0]
}

# All capacitance from the net to every other net, in fF.
proc wiring::total {capacitors net} {
    set sum 0.0
    foreach capacitor $capacitors {
        lassign $capacitor first second farads
        if {$first ne $second && ($first eq $net || $second eq $net)} {
            set sum [expr {$sum + $farads}]
        }
    }
    return [expr {$sum * 1e15}]
}

# Capacitance between two nets, in fF, whichever comes first on the line.
proc wiring::between {capacitors one other} {
    set sum 0.0
    foreach capacitor $capacitors {
        lassign $capacitor first second farads
        if {($first eq $one && $second eq $other) || ($first eq $other && $second eq $one)} {
            set sum [expr {$sum + $farads}]
        }
    }
    return [expr {$sum * 1e15}]
}

proc wiring::mismatch {one other} {
    set mean [expr {($one + $other) / 2.0}]
    if {$mean <= 0} {
        error "a pair with no capacitance"
    }
    return [expr {100.0 * abs($one - $other) / $mean}]
}

# The bench's figures as an ordered list of name and value.
proc wiring::figures {path} {
    variable signal
    variable quiet
    variable inputs
    variable pairs
    set capacitors [parse $path]

    set figures {}
    set sums [dict create]
    foreach node [concat $signal $quiet $inputs] {
        dict set sums $node [total $capacitors [find $capacitors $node]]
        lappend figures ${node}_ff [dict get $sums $node]
    }

    # The row holds the signal path. The tail, bias and clocked nodes are printed
    # beside it.
    set largest 0.0
    foreach node $signal {
        set largest [expr {max($largest, [dict get $sums $node])}]
    }
    lappend figures wiring_max_ff $largest

    set worst 0.0
    foreach {one other} $pairs {
        set worst [expr {max($worst, [mismatch [dict get $sums $one] [dict get $sums $other]])}]
    }
    lappend figures pair_mismatch_pct $worst

    set clock [find $capacitors clk]
    foreach node {latchp latchn} {
        lappend figures clk_to_${node}_ff [between $capacitors $clock [find $capacitors $node]]
    }
    return $figures
}
