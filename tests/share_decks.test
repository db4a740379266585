package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
set decks [file join $here decks]

proc share_run {name} {
    deck::run [file join $::decks share_$name.sp]
}

# Each named figure as "name ok", or with the value that it printed instead.
proc share_check {figures args} {
    set result {}
    foreach {name expected tolerance} $args {
        if {![dict exists $figures $name]} {
            lappend result "$name missing"
        } elseif {abs([dict get $figures $name] - $expected) <= $tolerance} {
            lappend result "$name ok"
        } else {
            lappend result "$name = [dict get $figures $name], not $expected"
        }
    }
    return $result
}

proc share_absent {figures args} {
    lmap name $args {expr {[dict exists $figures $name] ? "$name printed" : "$name withheld"}}
}

# CHANGES
# Times are exact in the stand-in. The search resolves 100 mV / 2^13, about 12 uV,
# so an offset is good to half that and a change to 12 uV.
test share-known {a 5% slower decision and a 0.06 mV offset move with B clocked on its rising edge} -body {
    share_check [share_run known] t_idle_ns 2 0.001 t_rising_ns 2.1 0.001 t_falling_ns 1.96 0.001 \
        t_down_ns 2.02 0.001 share_time_change_pct 5 0.05 \
        vos_idle_mv 0.5 0.0062 vos_rising_mv 0.44 0.0062 vos_falling_mv 0.53 0.0062 vos_down_mv 0.51 0.0062 \
        share_offset_change_mv 0.06 0.0123 share_decides 1 0
} -result {{t_idle_ns ok} {t_rising_ns ok} {t_falling_ns ok} {t_down_ns ok} {share_time_change_pct ok} {vos_idle_mv ok} {vos_rising_mv ok} {vos_falling_mv ok} {vos_down_mv ok} {share_offset_change_mv ok} {share_decides ok}}

test share-reverse {a 5% faster decision and a 0.08 mV offset move with B powered down} -body {
    share_check [share_run reverse] t_down_ns 1.9 0.001 share_time_change_pct 5 0.05 \
        vos_down_mv 0.58 0.0062 share_offset_change_mv 0.08 0.0123 share_decides 1 0
} -result {{t_down_ns ok} {share_time_change_pct ok} {vos_down_mv ok} {share_offset_change_mv ok} {share_decides ok}}

# MISSING DECISIONS
test share-missing-down {no decision with B powered down reads 0 and withholds the time change} -body {
    set figures [share_run missing]
    concat [share_check $figures share_decides 0 0 t_idle_ns 2 0.001 share_offset_change_mv 0 0.0123] \
        [share_absent $figures t_down_ns share_time_change_pct]
} -result {{share_decides ok} {t_idle_ns ok} {share_offset_change_mv ok} {t_down_ns withheld} {share_time_change_pct withheld}}

test share-missing-idle {no decision with B idle withholds the time change} -body {
    set figures [share_run idle_missing]
    concat [share_check $figures t_rising_ns 2.1 0.001 share_decides 1 0] \
        [share_absent $figures t_idle_ns share_time_change_pct]
} -result {{t_rising_ns ok} {share_decides ok} {t_idle_ns withheld} {share_time_change_pct withheld}}

test share-double {both outputs rising with B clocked withholds that state's time and the time change} -body {
    set figures [share_run double]
    concat [share_check $figures t_rising_ns 2.1 0.001 t_down_ns 2.02 0.001 share_decides 1 0] \
        [share_absent $figures t_falling_ns share_time_change_pct]
} -result {{t_rising_ns ok} {t_down_ns ok} {share_decides ok} {t_falling_ns withheld} {share_time_change_pct withheld}}

test share-beyond {an offset of 60 mV with B clocked withholds the offset change, and its wrong decision the time change} -body {
    set figures [share_run beyond]
    concat [share_check $figures vos_idle_mv 0.5 0.0062 t_rising_ns 2.1 0.001 share_decides 1 0] \
        [share_absent $figures vos_falling_mv share_offset_change_mv t_falling_ns share_time_change_pct]
} -result {{vos_idle_mv ok} {t_rising_ns ok} {share_decides ok} {vos_falling_mv withheld} {share_offset_change_mv withheld} {t_falling_ns withheld} {share_time_change_pct withheld}}

cleanupTests
