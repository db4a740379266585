package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
set decks [file join $here decks]

proc core_run {name} {
    deck::run [file join $::decks core_$name.sp]
}

# Each named figure as "name ok", or with the value that it printed instead.
proc core_check {figures args} {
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

proc core_absent {figures args} {
    lmap name $args {expr {[dict exists $figures $name] ? "$name printed" : "$name withheld"}}
}

# NOISE
# A 100 kohm resistor at 27 C seen through a window T gives sqrt(4kTR / 2T).
proc core_thermal_mv {window} {
    expr {sqrt(4 * 1.380649e-23 * 300.15 * 100e3 / (2 * $window)) * 1e3}
}

test core-noise-window {window and hold voltage at each common mode} -body {
    core_check [core_run noise_resistor] window_cm600_ns 2 0.01 window_cm100_ns 3 0.01 \
        hold_cm600_v 0.25 0.001 hold_cm100_v 0.25 0.001
} -result {{window_cm600_ns ok} {window_cm100_ns ok} {hold_cm600_v ok} {hold_cm100_v ok}}

test core-noise-resistor {thermal noise of a resistor through the sinc window, within 2%} -body {
    set figures [core_run noise_resistor]
    set upper [core_thermal_mv 2e-9]
    set lower [core_thermal_mv 3e-9]
    core_check $figures vn_cm600_mv $upper [expr {0.02 * $upper}] vn_cm100_mv $lower [expr {0.02 * $lower}]
} -result {{vn_cm600_mv ok} {vn_cm100_mv ok}}

test core-noise-stale {a second pass without a latch decision keeps no first-pass window} -body {
    set figures [core_run noise_stale]
    concat [core_check $figures vn_cm600_mv [core_thermal_mv 2e-9] 0.01] \
        [core_absent $figures window_cm100_ns vn_cm100_mv]
} -result {{vn_cm600_mv ok} {window_cm100_ns withheld} {vn_cm100_mv withheld}}

# OFFSET
# The search resolves 100 mV / 2^13, about 12 uV.
test core-offset-known {offsets of 3.1 and -1.2 mV and their shift} -body {
    core_check [core_run offset_known] vos_cm600_mv 3.1 0.0122 vos_cm100_mv -1.2 0.0122 vos_shift_mv 4.3 0.0244 \
        vos_shift_signed_mv 4.3 0.0244
} -result {{vos_cm600_mv ok} {vos_cm100_mv ok} {vos_shift_mv ok} {vos_shift_signed_mv ok}}

test core-offset-swapped {the same offsets at the other common modes turn the signed shift over} -body {
    core_check [core_run offset_swapped] vos_cm600_mv -1.2 0.0122 vos_cm100_mv 3.1 0.0122 vos_shift_mv 4.3 0.0244 \
        vos_shift_signed_mv -4.3 0.0244
} -result {{vos_cm600_mv ok} {vos_cm100_mv ok} {vos_shift_mv ok} {vos_shift_signed_mv ok}}

test core-offset-beyond {an offset of 60 mV at 0.1 V prints no shift} -body {
    set figures [core_run offset_beyond]
    concat [core_check $figures vos_cm600_mv 3.1 0.0122] \
        [core_absent $figures vos_cm100_mv vos_shift_mv vos_shift_signed_mv]
} -result {{vos_cm600_mv ok} {vos_cm100_mv withheld} {vos_shift_mv withheld} {vos_shift_signed_mv withheld}}

test core-offset-below {an offset of -60 mV at 0.6 V prints no shift} -body {
    set figures [core_run offset_below]
    concat [core_check $figures vos_cm100_mv -1.2 0.0122] \
        [core_absent $figures vos_cm600_mv vos_shift_mv vos_shift_signed_mv]
} -result {{vos_cm100_mv ok} {vos_cm600_mv withheld} {vos_shift_mv withheld} {vos_shift_signed_mv withheld}}

test core-offset-dead {a comparator that never decides prints nothing} -body {
    core_run offset_dead
} -returnCodes error -match glob -result {*printed no figure*}

# DECISION
# Decisions of 3 and 2 ns at the MSB, 5 and 4 ns at the MSB at 0.7 V, 2.5 and
# 1.5 ns at the LSB, 7 and 4 ns for small inputs, and losers of 0.2 and 0.1 of
# vdd, the worst first or last. The loser of 0.3 at 0.7 V is left out of the
# share. The first-stage drains take 0.4 ns at 0.1 V against 0.5 ns at 0.6 V, so
# the current ratio is 0.8.
set core_all {t_msb_ns 3 0.01 t_lsb_ns 2.5 0.01 t_small_ns 7 0.01 loser_share 0.2 0.001
    t_msb_cm700_ns 5 0.01 cm_current_ratio 0.8 0.001}
set core_all_result {{t_msb_ns ok} {t_lsb_ns ok} {t_small_ns ok} {loser_share ok} {t_msb_cm700_ns ok} {cm_current_ratio ok}}

test core-decision-order {worst cases first} -body {
    core_check [core_run decision_order] {*}$core_all
} -result $core_all_result

test core-decision-reverse {worst cases last} -body {
    core_check [core_run decision_reverse] {*}$core_all
} -result $core_all_result

test core-decision-swapped {drains that are faster at 0.6 V give a ratio above 1} -body {
    core_check [core_run decision_swapped] cm_current_ratio 1.25 0.001
} -result {{cm_current_ratio ok}}

test core-decision-flat {drains that stop short of 0.3 V withhold the ratio} -body {
    set figures [core_run decision_flat]
    concat [core_absent $figures cm_current_ratio] [core_check $figures t_msb_ns 3 0.01]
} -result {{cm_current_ratio withheld} {t_msb_ns ok}}

test core-decision-silent {a missing decision at 0.7 V withholds t_msb_cm700_ns alone} -body {
    set figures [core_run decision_silent]
    concat [core_absent $figures t_msb_cm700_ns] [core_check $figures t_msb_ns 3 0.01 cm_current_ratio 0.8 0.001]
} -result {{t_msb_cm700_ns withheld} {t_msb_ns ok} {cm_current_ratio ok}}

test core-decision-wrong {a wrong MSB decision withholds t_msb_ns alone} -body {
    set figures [core_run decision_wrong]
    concat [core_absent $figures t_msb_ns] [core_check $figures t_lsb_ns 2.5 0.01 t_small_ns 7 0.01 t_msb_cm700_ns 5 0.01]
} -result {{t_msb_ns withheld} {t_lsb_ns ok} {t_small_ns ok} {t_msb_cm700_ns ok}}

test core-decision-missing {a small input without a decision withholds t_small_ns} -body {
    set figures [core_run decision_missing]
    concat [core_absent $figures t_small_ns] [core_check $figures t_msb_ns 3 0.01 t_lsb_ns 2.5 0.01]
} -result {{t_small_ns withheld} {t_msb_ns ok} {t_lsb_ns ok}}

test core-decision-double {both outputs rising reads as a full loser and a failed LSB decision} -body {
    set figures [core_run decision_double]
    concat [core_check $figures loser_share 1 0.001 t_small_ns 7 0.01] [core_absent $figures t_lsb_ns]
} -result {{loser_share ok} {t_small_ns ok} {t_lsb_ns withheld}}

test core-decision-reset {an output high before the clock or after it falls is no decision} -body {
    set figures [core_run decision_reset]
    concat [core_check $figures t_msb_ns 3 0.01] [core_absent $figures t_lsb_ns t_small_ns]
} -result {{t_msb_ns ok} {t_lsb_ns withheld} {t_small_ns withheld}}

test core-decision-noclock {without a clock edge no decision time or ratio is printed} -body {
    core_absent [core_run decision_noclock] t_msb_ns t_lsb_ns t_small_ns t_msb_cm700_ns cm_current_ratio
} -result {{t_msb_ns withheld} {t_lsb_ns withheld} {t_small_ns withheld} {t_msb_cm700_ns withheld} {cm_current_ratio withheld}}

# START-UP
test core-startup-ramp {lower current after the ramp, settling after an overshoot} -body {
    core_check [core_run startup_ramp] start_ua 2 0.001 settle_ns 190 1.5 pd_ua 0.15 0.001
} -result {{start_ua ok} {settle_ns ok} {pd_ua ok}}

test core-startup-release {lower current after the release} -body {
    core_check [core_run startup_release] start_ua 2 0.001 settle_ns 210 1.5
} -result {{start_ua ok} {settle_ns ok}}

test core-startup-held {a current that never stops shows no settling} -body {
    set figures [core_run startup_held]
    concat [core_check $figures start_ua 3 0.001] [core_absent $figures settle_ns]
} -result {{start_ua ok} {settle_ns withheld}}

cleanupTests
