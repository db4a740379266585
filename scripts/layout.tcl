# Run by Magic with the kit's magicrc, from the folder that receives the cells:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout.tcl
# Sizes are read from the schematic, so the drawing follows it. Every position
# below comes from the generated devices' own geometry.

units microns
snap internal

set here [file dirname [file normalize [info script]]]
source [file join $here gds.tcl]

set top tolsar_core
set grid 0.005

# SCHEMATIC
# Instance lines of one subcircuit file, by instance name without its x:
# nets, model and parameters in um.
proc read_subcircuit {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set devices [dict create]
    foreach line [split $text \n] {
        set line [lindex [split $line \$] 0]
        if {![regexp {^x(\S+)\s+(.*)$} [string trim $line] -> name rest]} continue
        set nets {}
        set model ""
        set parameters [dict create ng 1]
        foreach word $rest {
            if {[regexp {^(\w+)=([-0-9.e]+)([a-z]?)$} $word -> key value suffix]} {
                set scale [dict get {"" 1 u 1 n 1e-3 p 1 f 1} $suffix]
                dict set parameters $key [expr {double($value) * $scale}]
            } elseif {$model eq "" && [regexp {^(sg13_|cap_|rppd)} $word]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nets $word
            }
        }
        dict set devices $name [dict merge $parameters [dict create nets $nets model $model]]
    }
    return $devices
}

set schematic [dict create \
    bias [read_subcircuit [file join $here .. ip tolsar_bias.spice]] \
    comparator [read_subcircuit [file join $here .. ip tolsar_comparator.spice]]]

proc spice {block device} {
    global schematic
    if {![dict exists $schematic $block $device]} {error "no device x$device in tolsar_$block"}
    return [dict get $schematic $block $device]
}

# GEOMETRY HELPERS

proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

# Ends of a wire of at least the minimum length, snapped outward so that the
# grid never takes it below the minimum area.
proc span {low high} {
    global grid
    if {$high - $low < 0.72} {
        set middle [expr {($low + $high) / 2}]
        set low [expr {$middle - 0.36}]
        set high [expr {$middle + 0.36}]
    }
    return [list [expr {floor($low / $grid + 1e-6) * $grid}] [expr {ceil($high / $grid - 1e-6) * $grid}]]
}

proc paint_box {layer x0 y0 x1 y1} {
    box [format %.3f [on_grid $x0]] [format %.3f [on_grid $y0]] [format %.3f [on_grid $x1]] [format %.3f [on_grid $y1]]
    paint $layer
}

proc bounds {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect $rects {
        lassign $rect a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}]
}

# Rectangles of a saved cell, in um, by layer.
proc cell_shapes {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set unit [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set layer ""
    set shapes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend shapes $layer [list [expr {$x0 * $unit}] [expr {$y0 * $unit}] [expr {$x1 * $unit}] [expr {$y1 * $unit}]]
        }
    }
    return $shapes
}

# DEVICES
# A unit is one generated transistor: some or all fingers of a schematic
# device, or a dummy of its size with every terminal on the body. Its columns
# alternate between the nets of its first column and the other terminal.
# Geometry is kept in the cell's own coordinates until the unit is placed.
proc unit {name block device fingers side first {role device}} {
    global units
    set spec [spice $block $device]
    set fingers [expr {int($fingers)}]
    set ng [expr {int([dict get $spec ng])}]
    set finger [expr {double([dict get $spec w]) / $ng}]
    set model [dict get $spec model]
    lassign [dict get $spec nets] drain gate source body
    if {$role eq "dummy"} {lassign [list $body $body $body] drain gate source}
    # Magic refuses a cell on an exact copy of itself, so each starts apart.
    set start [expr {-1000 - 40 * [dict size $units]}]
    box $start 0 $start 0
    magic::gencell sg13g2::$model $name w $finger l [dict get $spec l] nf $fingers \
        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}] conn_gates [expr {$fingers > 1}] \
        guard 0 viasrc 0 viadrn 0 viagate 0 doports 0
    set cell [instance list celldef $name]
    writeall force $cell
    set shapes [cell_shapes $cell]
    set contact [expr {[string match *nmos $model] ? "ndiffc" : "pdiffc"}]
    set columns {}
    foreach rect [lsort -real -index 0 [dict get $shapes $contact]] {
        lassign $rect x0 y0 x1 y1
        lappend columns [list [expr {($x0 + $x1) / 2}] $y0 $y1]
    }
    set heads [bounds [dict get $shapes polycont]]
    set bar {}
    foreach rect [dict get $shapes metal1] {
        if {[overlaps $rect $heads]} {lappend bar $rect}
    }
    set full [bounds [concat {*}[dict values [dict remove $shapes checkpaint]]]]
    set core [bounds [concat {*}[dict values [dict remove $shapes checkpaint nwell]]]]
    set nets {}
    foreach column $columns {
        lappend nets $first
        set first [expr {$first eq "d" ? "s" : "d"}]
    }
    dict set units $name [dict create block $block device $device role $role fingers $fingers side $side \
        columns $columns roles $nets bar [bounds [concat $bar [list $heads]]] full $full core $core \
        type [expr {[string match *nmos $model] ? "nmos" : "pmos"}] \
        nets [dict create d $drain g $gate s $source b $body] x 0 y 0]
}

proc unit_get {name key} {
    global units
    return [dict get $units $name $key]
}

# Moves a unit so that its core's lower-left corner lies at x y.
proc put {name x y} {
    global units
    lassign [unit_get $name core] cx0 cy0
    lassign [unit_get $name full] fx0 fy0
    select cell $name
    move to [format %.3f [on_grid [expr {$x + $fx0 - $cx0}]]] [format %.3f [on_grid [expr {$y + $fy0 - $cy0}]]]
    select clear
    dict set units $name x [on_grid [expr {$x - $cx0}]]
    dict set units $name y [on_grid [expr {$y - $cy0}]]
}

proc core {name} {
    lassign [unit_get $name core] x0 y0 x1 y1
    set dx [unit_get $name x]
    set dy [unit_get $name y]
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Columns of a unit for one terminal (d or s, or all), each {x y0 y1}.
proc columns {name {role all}} {
    set dx [unit_get $name x]
    set dy [unit_get $name y]
    set result {}
    foreach column [unit_get $name columns] net [unit_get $name roles] {
        if {$role ne "all" && $role ne $net && [unit_get $name role] ne "dummy"} continue
        lassign $column x y0 y1
        lappend result [list [expr {$x + $dx}] [expr {$y0 + $dy}] [expr {$y1 + $dy}]]
    }
    return $result
}

proc gate {name} {
    lassign [unit_get $name bar] x0 y0 x1 y1
    set dx [unit_get $name x]
    set dy [unit_get $name y]
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc centre {name} {
    lassign [core $name] x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2}]
}

# ROWS
# Units abut at the minimum active spacing, with their gate heads on one line.
# A row remembers its gate line, the far line of its columns and its ring.
set gap 0.3
set pitch 0.42       ;# between strap levels
set first_level 0.3  ;# gate head or column end to the first level
set ring_clear 0.55  ;# last level or device to the ring's centre line

# Places a row whose ring's near edge lies at y (the gate side's edge for a
# bottom-gated row, the far side's for a top-gated one). The anchor unit is
# centred on x, or the row as a whole where no anchor is given.
proc row {name type side body y gate_levels far_levels unit_names {x 0} {anchor ""} {split 0}} {
    global rows gap pitch first_level ring_clear
    set width 0
    set count 0
    set to_gate 0   ;# gate line to the farthest core edge
    set to_far 0    ;# gate line to the farthest column end
    set positions {}
    foreach unit $unit_names {
        lassign [unit_get $unit core] x0 y0 x1 y1
        if {$split > 0 && $count == [llength $unit_names] / 2} {set width [expr {$width + $split}]}
        incr count
        lappend positions $width
        if {$unit eq $anchor} {set anchor_x [expr {$width + ($x1 - $x0) / 2}]}
        set width [expr {$width + $x1 - $x0 + $gap}]
        set to_gate [expr {max($to_gate, $y1 - $y0)}]
        foreach column [unit_get $unit columns] {
            lassign $column cx cy0 cy1
            set reach [expr {$side eq "top" ? $y1 - $cy0 : $cy1 - $y0}]
            set to_far [expr {max($to_far, $reach)}]
        }
    }
    set width [expr {$width - $gap}]
    set start [expr {$anchor eq "" ? $x - $width / 2 : $x - $anchor_x}]
    set gate_band [expr {$gate_levels > 0 ? $first_level + ($gate_levels - 1) * $pitch + $ring_clear : $ring_clear}]
    set far_band [expr {$far_levels > 0 ? max($to_far + $first_level + ($far_levels - 1) * $pitch + $ring_clear, $to_gate + $ring_clear) : $to_gate + $ring_clear}]
    if {$side eq "top"} {
        set line [on_grid [expr {$y + $far_band}]]
        set ring_y [list $y [on_grid [expr {$line + $gate_band}]]]
    } else {
        set line [on_grid [expr {$y + $gate_band}]]
        set ring_y [list $y [on_grid [expr {$line + $far_band}]]]
    }
    foreach unit $unit_names position $positions {
        lassign [unit_get $unit core] x0 y0 x1 y1
        set ux [expr {$start + $position}]
        put $unit $ux [expr {$side eq "top" ? $line - ($y1 - $y0) : $line}]
    }
    set direction [expr {$side eq "top" ? 1 : -1}]
    set ring [list [on_grid [expr {$start - $gap - $ring_clear}]] [lindex $ring_y 0] \
        [on_grid [expr {$start + $width + $gap + $ring_clear}]] [lindex $ring_y 1]]
    dict set rows $name [dict create type $type side $side body $body line $line direction $direction \
        far [expr {$line - $direction * $to_far}] ring $ring units $unit_names]
    return [lindex $ring_y 1]
}

proc row_get {name key} {
    global rows
    return [dict get $rows $name $key]
}

# Strap levels: gate band (k outward from the gate heads), far band (k outward
# from the column ends) and over the active area (k inward from the gate side).
proc level {row band k} {
    global pitch first_level
    set direction [row_get $row direction]
    switch $band {
        gate {return [on_grid [expr {[row_get $row line] + $direction * ($first_level + $k * $pitch)}]]}
        far {return [on_grid [expr {[row_get $row far] - $direction * ($first_level + $k * $pitch)}]]}
        over {
            set edge [row_get $row line]
            foreach unit [row_get $row units] {
                foreach column [columns $unit] {
                    lassign $column x y0 y1
                    set edge [expr {$direction > 0 ? min($edge, $y1) : max($edge, $y0)}]
                }
            }
            return [on_grid [expr {$edge - $direction * (0.2 + $k * $pitch)}]]
        }
    }
}

# Guard ring of a row: substrate ties or the n-well's ties, with the well.
proc ring {row} {
    lassign [row_get $row ring] x0 y0 x1 y1
    box [format %.3f $x0] [format %.3f $y0] [format %.3f $x1] [format %.3f $y1]
    if {[row_get $row type] eq "nmos"} {
        sg13g2::guard_ring_draw psc psd
    } else {
        sg13g2::guard_ring_draw nsc nsd
        paint_box nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
    }
}

# WIRES
# Every strap is Metal2 and runs east-west; every riser is Metal3 and runs
# north-south. A pin reaches its strap on Metal1: a column is extended away from
# the gate, a gate head away from the diffusion. Each shape is recorded and
# checked for clashes with other nets before anything is written.
set units [dict create]
set straps {}
set risers {}
set extensions {}

proc via {layer x y} {
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Connects a column or a gate of a unit to the level y; returns the x used.
proc hook {net unit what y {x ""}} {
    global extensions
    if {$what eq "g"} {
        lassign [gate $unit] x0 y0 x1 y1
        if {$x eq ""} {set x [expr {($x0 + $x1) / 2}]}
        if {$y > $y0 && $y < $y1} {error "$unit: level $y runs through its gate head"}
        set outward [expr {$y > $y1}]
        if {$outward != ([unit_get $unit side] eq "top")} {error "$unit: gate hook at $y faces its diffusion"}
        set low [expr {$outward ? $y0 : $y - 0.145}]
        set high [expr {$outward ? $y + 0.145 : $y1}]
        paint_box metal1 [expr {$x - 0.105}] $low [expr {$x + 0.105}] $high
        lappend extensions [list $net [list [expr {$x - 0.105}] $low [expr {$x + 0.105}] $high]]
    } else {
        set index $what
        lassign [lindex [columns $unit] $index] x y0 y1
        if {$y < $y0 + 0.1 || $y > $y1 - 0.1} {
            set towards_gate [expr {($y > $y1) == ([unit_get $unit side] eq "top")}]
            if {$towards_gate} {error "$unit column $index: level $y lies on the gate side"}
            set low [expr {min($y - 0.145, $y0)}]
            set high [expr {max($y + 0.145, $y1)}]
            # A short column meets the Metal1 minimum area on a longer extension.
            if {$y > $y1} {set high [expr {max($high, $low + 0.35)}]} else {set low [expr {min($low, $high - 0.35)}]}
            paint_box metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
            lappend extensions [list $net [list [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high]]
        } else {
            # A narrow device's column alone is under the Metal1 minimum area.
            set away [expr {[unit_get $unit side] eq "top" ? -0.35 : 0.35}]
            paint_box metal1 [expr {$x - 0.13}] [expr {min($y, $y + $away)}] [expr {$x + 0.13}] [expr {max($y, $y + $away)}]
        }
    }
    via via1 $x $y
    return $x
}

# Column indices of a unit's terminal (d, s or all).
proc indices {unit role} {
    set result {}
    set index 0
    foreach net [unit_get $unit roles] {
        if {$role eq "all" || $net eq $role || [unit_get $unit role] eq "dummy"} {lappend result $index}
        incr index
    }
    return $result
}

# Hooks every pin {unit terminal} of a net at level y, and straps them together
# with the extra x positions given (risers or ring crossings). A gate pin may
# add a shift of its hook from the gate's centre.
proc strap {net y pins {extra {}}} {
    global straps
    set xs $extra
    set column_xs {}
    foreach pin $pins {
        lassign $pin unit terminal shift
        if {$terminal eq "g"} {
            lappend xs [hook $net $unit g $y [expr {$shift eq "" ? "" : [gx $unit] + $shift}]]
        } else {
            foreach index [indices $unit $terminal] {
                lappend column_xs [hook $net $unit $index $y]
            }
        }
    }
    # Columns of two facing rows can land closer than the Via1 spacing: one via
    # serves both, and Metal1 fills the gap between their extensions.
    set xs [concat $xs $column_xs]
    set sorted [lsort -real -unique $column_xs]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        set a [lindex $sorted [expr {$i - 1}]]
        set b [lindex $sorted $i]
        if {$b - $a > 0.01 && $b - $a < 0.45} {
            paint_box metal1 $a [expr {$y - 0.145}] $b [expr {$y + 0.145}]
        }
    }
    lassign [span [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]] x0 x1
    paint_box metal2 $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
    lappend straps [list $net [list $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]]]
    return $xs
}

# Metal3 riser at x through the levels ys, with a Via2 on each. It runs on
# without vias to the levels in reach, to match its partner's length.
proc riser {net x ys {reach {}}} {
    global risers
    lassign [span [expr {[tcl::mathfunc::min {*}$ys {*}$reach] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys {*}$reach] + 0.15}]] y0 y1
    paint_box metal3 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    foreach y $ys {via via2 $x $y}
    lappend risers [list $net [list [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1]]
}

# Ties columns or a gate straight to the row's ring on Metal1.
proc tie {row unit what} {
    global extensions
    lassign [row_get $row ring] rx0 ry0 rx1 ry1
    set side [unit_get $unit side]
    set body [dict get [unit_get $unit nets] b]
    if {$what eq "g"} {
        lassign [gate $unit] x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2}]
        if {$side eq "top"} {set rect [list [expr {$x - 0.105}] $y0 [expr {$x + 0.105}] $ry1]} \
        else {set rect [list [expr {$x - 0.105}] $ry0 [expr {$x + 0.105}] $y1]}
        paint_box metal1 {*}$rect
        lappend extensions [list $body $rect]
        return
    }
    foreach index [indices $unit $what] {
        lassign [lindex [columns $unit] $index] x y0 y1
        if {$side eq "top"} {set rect [list [expr {$x - 0.13}] $ry0 [expr {$x + 0.13}] $y1]} \
        else {set rect [list [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $ry1]}
        paint_box metal1 {*}$rect
        lappend extensions [list $body $rect]
    }
}

# A strap end on the ring: Via1 onto the ring's Metal1 at x on its edge y.
proc to_ring {x y} {
    via via1 $x $y
}

# Shapes of different nets on one layer must keep their spacing.
proc check_clashes {shapes layer space} {
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] net_a rect_a
        lassign $rect_a ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] net_b rect_b
            if {$net_a eq $net_b} continue
            lassign $rect_b bx0 by0 bx1 by1
            if {$ax0 < $bx1 + $space && $bx0 < $ax1 + $space && $ay0 < $by1 + $space && $by0 < $ay1 + $space} {
                error "$layer: $net_a at $rect_a and $net_b at $rect_b are too close"
            }
        }
    }
}

# Substrate tie strip along y from x0 to x1, as one side of a guard ring.
proc tie_strip {x0 x1 y} {
    paint_box metal1 [expr {$x0 - 0.08}] [expr {$y - 0.08}] [expr {$x1 + 0.08}] [expr {$y + 0.08}]
    paint_box psc [expr {$x0 + 0.22}] [expr {$y - 0.08}] [expr {$x1 - 0.22}] [expr {$y + 0.08}]
    paint_box psd [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
}

# Ring around two facing rows, in one well for PMOS.
proc ring_around {type rows_in} {
    set boxes {}
    foreach name $rows_in {lappend boxes [row_get $name ring]}
    return [bounds $boxes]
}

proc draw_ring {type ring} {
    lassign $ring x0 y0 x1 y1
    box [format %.3f $x0] [format %.3f $y0] [format %.3f $x1] [format %.3f $y1]
    if {$type eq "nmos"} {
        sg13g2::guard_ring_draw psc psd
    } else {
        sg13g2::guard_ring_draw nsc nsd
        set well [list [on_grid [expr {$x0 - 0.4}]] [on_grid [expr {$y0 - 0.4}]] [on_grid [expr {$x1 + 0.4}]] [on_grid [expr {$y1 + 0.4}]]]
        paint_box nwell {*}$well
        return $well
    }
    return [list $x0 $y0 $x1 $y1]
}

# Places a row with its column ends on y: the inner row of a facing pair.
proc row_at_far {name type side body far gate_levels unit_names {x 0} {split 0}} {
    global first_level ring_clear pitch
    set to_far 0
    set to_gate 0
    foreach unit $unit_names {
        lassign [unit_get $unit core] x0 y0 x1 y1
        set to_gate [expr {max($to_gate, $y1 - $y0)}]
        foreach column [unit_get $unit columns] {
            lassign $column cx cy0 cy1
            set to_far [expr {max($to_far, $side eq "top" ? $y1 - $cy0 : $cy1 - $y0)}]
        }
    }
    set direction [expr {$side eq "top" ? 1 : -1}]
    set ring_edge [expr {$far + $direction * ($to_far - $to_gate - $ring_clear)}]
    return [row $name $type $side $body $ring_edge $gate_levels 0 $unit_names $x "" $split]
}

load $top -silent
if {[llength [cellname list children $top]] > 0} {error "$top already holds cells: run in an empty folder"}

# COMPARATOR UNITS
# West and east halves are mirror images, with the nets of each pair swapped.
# The input pair is a cross quad over two rows. The latch's input pair and its
# cross-coupled pair are interdigitated in one row each, a unit a finger.
proc half {device} {
    set ng [expr {int([dict get [spice comparator $device] ng])}]
    if {$ng % 2} {error "x$device has $ng fingers, which do not split into two units"}
    return [expr {$ng / 2}]
}

foreach {name device fingers side first role} [list \
    pdinvn pdinvn 1 top d device  steer steer 1 top d device  clockn clockn 1 top d device \
    pdinvp pdinvp 1 bottom s device  off off 1 bottom s device  diode diode [dict get [spice comparator diode] ng] bottom d device \
    tailw tail [half tail] bottom s device  clockp clockp 1 bottom d device  taile tail [half tail] bottom s device \
    qdummy1 inputp [half inputp] bottom s dummy  inputn2 inputn [half inputn] bottom s device \
    inputp2 inputp [half inputp] bottom s device  qdummy2 inputp [half inputp] bottom s dummy \
    qdummy3 inputp [half inputp] top s dummy  inputp1 inputp [half inputp] top s device \
    inputn1 inputn [half inputn] top s device  qdummy4 inputp [half inputp] top s dummy \
    resetn resetn 1 bottom s device  hdummy1 latchinp [half latchinp] bottom s dummy \
    latchinp1 latchinp [half latchinp] bottom d device  latchinn1 latchinn [half latchinn] bottom s device \
    foot foot [dict get [spice comparator foot] ng] bottom d device \
    latchinp2 latchinp [half latchinp] bottom d device  latchinn2 latchinn [half latchinn] bottom s device \
    hdummy2 latchinp [half latchinp] bottom s dummy  resetp resetp 1 bottom d device \
    blockpn blockpn 1 top d device  drivepn drivepn 1 top d device  fallenpn fallenpn 1 top d device \
    edummy1 latchnp [half latchnp] top s dummy \
    latchnn1 latchnn [half latchnn] top d device  latchnp1 latchnp [half latchnp] top d device \
    latchnn2 latchnn [half latchnn] top s device  latchnp2 latchnp [half latchnp] top s device \
    edummy2 latchnp [half latchnp] top s dummy \
    fallennn fallennn 1 top s device  drivenn drivenn 1 top s device  blocknn blocknn 1 top s device \
    enablepp enablepp [dict get [spice comparator enablepp] ng] bottom s device \
    drivepp drivepp [dict get [spice comparator drivepp] ng] bottom d device \
    fallenpp fallenpp 1 bottom d device  latchpn latchpn 1 bottom s device \
    clearholdn clearholdn 1 bottom d device  clearn clearn 1 bottom d device \
    clearp clearp 1 bottom s device  clearholdp clearholdp 1 bottom s device \
    latchpp latchpp 1 bottom d device  fallennp fallennp 1 bottom s device \
    drivenp drivenp [dict get [spice comparator drivenp] ng] bottom d device \
    enablenp enablenp [dict get [spice comparator enablenp] ng] bottom s device \
] {
    unit $name comparator $device $fingers $side $first $role
}

# COMPARATOR ROWS
# From the south: clock and tail rows, the input pair, the latch's input pair
# with the resets and the foot, the cross-coupled pair with the output NMOS,
# and the PMOS of the latch and output stage. The latch's two NMOS rows face
# each other across the hold nodes; the cross-coupled row and the PMOS row
# face each other with their gates, and the latch and fallen nodes cross the
# middle in the gap between their rings.
set y 0
set y [row clock nmos top vss $y 2 4 {pdinvn steer clockn} 0 clockn]
set y [row tail pmos bottom vref [expr {$y + 1.0}] 3 2 {pdinvp off diode tailw clockp taile} 0 clockp]
set tie_y [expr {$y + 1.3}]
set y [row input2 pmos bottom common [expr {$y + 2.6}] 3 5 {qdummy1 inputn2 inputp2 qdummy2} 0 "" 0.6]
row_at_far input1 pmos top common [expr {[level input2 far 4] + $first_level}] 1 {qdummy3 inputp1 inputn1 qdummy4} 0 0.6
set input_ring [ring_around pmos {input2 input1}]
set y [row hold nmos bottom vss [expr {[lindex $input_ring 3] + 1.0}] 1 6 \
    {resetn hdummy1 latchinp1 latchinn1 foot latchinp2 latchinn2 hdummy2 resetp}]
row_at_far latch nmos top vss [expr {[level hold far 5] + $first_level + 0.1}] 2 \
    {blockpn drivepn fallenpn edummy1 latchnn1 latchnp1 latchnn2 latchnp2 edummy2 fallennn drivenn blocknn}
set core_ring [ring_around nmos {hold latch}]
row output pmos bottom vdd [expr {[lindex $core_ring 3] + 2.4}] 2 1 \
    {enablepp drivepp fallenpp latchpn clearholdn clearn clearp clearholdp latchpp fallennp drivenp enablenp}
writeall force
set input_well [draw_ring pmos $input_ring]
draw_ring nmos $core_ring
ring clock
ring tail
ring output
lassign [row_get tail ring] x0 y0 x1 y1
tie_strip $x0 $x1 $tie_y

proc cx {unit index} {return [lindex [lindex [columns $unit] $index] 0]}
proc gx {unit} {
    lassign [gate $unit] x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2}]
}

# First x from x east at which a ring via at each y keeps clear of Metal1 hooks.
proc clear_x {x ys} {
    global extensions
    while 1 {
        set free 1
        foreach extension $extensions {
            lassign [lindex $extension 1] x0 y0 x1 y1
            foreach y $ys {
                if {$x0 < $x + 0.45 && $x1 > $x - 0.45 && $y0 < $y + 0.5 && $y1 > $y - 0.5} {set free 0}
            }
        }
        if {$free} {return [on_grid $x]}
        set x [expr {$x + 0.1}]
    }
}

# Via1 onto a ring's Metal1 at x y, where a strap ends on it.
proc ring_via {x y} {
    paint_box metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via1 $x $y
    paint_box metal2 [expr {$x - 0.36}] [expr {$y - 0.1}] [expr {$x + 0.36}] [expr {$y + 0.1}]
}

# Metal1 between two columns that face each other across a band.
proc bridge {lower lower_index upper upper_index} {
    global extensions
    lassign [lindex [columns $lower] $lower_index] x a y0
    lassign [lindex [columns $upper] $upper_index] x1 y1
    if {abs($x - $x1) > 0.006} {error "$lower and $upper columns do not line up"}
    paint_box metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    lappend extensions [list bridge [list [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1]]
}

# CLOCK AND TAIL WIRING
foreach {row unit what} {clock pdinvn s  clock clockn s  tail pdinvp s  tail off s  tail diode s
    tail tailw s  tail taile s  tail clockp s} {
    tie $row $unit $what
}
set reset_x [list [gx resetp] [gx resetn]]
set pd_x [cx pdinvp 0]
set pdb_x [cx pdinvp 1]
set vtail_x [cx diode 1]
set ibias_x [cx steer 1]
set common_x [list [cx qdummy1 2] [cx qdummy2 0]]

strap clk [level clock gate 0] {{clockn g}} 0
strap pd [level clock gate 0] {{pdinvn g}} $pd_x
strap pdb [level clock gate 1] {{steer g}} $pdb_x
strap pdb [level clock far 0] {{pdinvn d}} $pdb_x
strap vtail [level clock far 1] {{steer d}} $vtail_x
strap ibias [level clock far 2] {{steer s}} $ibias_x
strap reset [level clock far 3] {{clockn d}} $reset_x

strap clk [level tail gate 0] {{clockp g}} 0
strap pd [level tail gate 0] {{pdinvp g}} $pd_x
strap vtail [level tail gate 1] {{diode g} {tailw g} {taile g}} $vtail_x
strap pdb [level tail gate 2] {{off g}} $pdb_x
strap pdb [level tail far 0] {{pdinvp d}} $pdb_x
strap vtail [level tail far 0] {{off d} {diode d}} $vtail_x
strap common [level tail far 0] {{tailw d} {taile d}} $common_x
strap reset [level tail far 1] {{clockp d}} $reset_x

riser pdb $pdb_x [list [level clock far 0] [level clock gate 1] [level tail gate 2] [level tail far 0]]
riser vtail $vtail_x [list [level clock far 1] [level tail gate 1] [level tail far 0]]

# INPUT PAIR WIRING
# Sources and dummies run on a strap over each row to the ring, which is the
# common source. Drains meet between the rows, where a grounded strap parts
# firstp from firstn, and the gates cross in the bands outside.
lassign $input_ring ix0 iy0 ix1 iy1
set input_x [list [gx qdummy3] [gx qdummy4]]
set input_shield_x [list [expr {$ix0 - 0.5}] [expr {$ix1 + 0.5}]]
foreach row {input2 input1} {
    set pins {}
    foreach unit [row_get $row units] {
        if {[unit_get $unit role] eq "dummy"} {
            lappend pins [list $unit all]
            tie $row $unit g
        } else {
            lappend pins [list $unit s]
        }
    }
    strap common [level $row over 0] $pins [list $ix0 $ix1]
    ring_via $ix0 [level $row over 0]
    ring_via $ix1 [level $row over 0]
}
# Every drain rises to the latch's input row. The two nodes cross between the
# rows, firstn on the band's lower level and firstp on its upper one, and
# firstp's riser from that level runs on past the shield, so both nodes carry
# the same riser length. inp's riser likewise runs on to inn's level.
set quad_west [centre inputn2]
set firstn_x [list [expr {$quad_west - 0.77}] [expr {-$quad_west - 0.43}]]
set firstp_x [list [expr {$quad_west + 0.43}] [expr {-$quad_west + 0.77}]]
strap firstn [level input2 far 0] {} $firstn_x
strap vss [level input2 far 2] {} $input_shield_x
strap firstp [level input2 far 4] {} $firstp_x
strap firstp [level input1 over 1] {{inputp1 d}} [lindex $firstp_x 0]
strap firstn [level input1 over 1] {{inputn1 d}} [lindex $firstn_x 1]
strap firstn [level input2 over 1] {{inputn2 d}} [lindex $firstn_x 0]
strap firstp [level input2 over 1] {{inputp2 d}} [lindex $firstp_x 1]
strap inp [level input1 gate 0] {{inputp1 g}} [lindex $input_x 0]
strap inn [level input1 gate 0] {{inputn1 g}} [lindex $input_x 1]
strap inp [level input2 gate 0] {{inputp2 g}} [lindex $input_x 0]
strap vss [level input2 gate 1] {} $input_shield_x
strap inn [level input2 gate 2] {{inputn2 g}} [lindex $input_x 1]
foreach x $common_x {
    riser common $x [list [level tail far 0] [level input2 over 0]]
}
riser inp [lindex $input_x 0] [list [level input1 gate 0] [level input2 gate 0]] [level input2 gate 2]
riser inn [lindex $input_x 1] [list [level input1 gate 0] [level input2 gate 2]]
foreach x $input_shield_x {
    riser vss $x [list $tie_y [level input2 gate 1] [level input2 far 2]]
    ring_via $x $tie_y
}

# LATCH INPUT WIRING
# All gates of the row share one level: a first-stage node takes its side's
# outer gate with the reset drain and, on a short strap, the inner gate beyond
# the foot. The inner gates are hooked off centre to keep their straps clear of
# the outer ones. The hold nodes meet the cross-coupled row's sources in the
# band between the two NMOS rows, on either side of a ground strap that also
# takes every source on vss.
lassign $core_ring hx0 hy0 hx1 hy1
set reset_drain_x [list [expr {[cx resetp 0] - 0.55}] [expr {[cx resetn 1] + 0.55}]]
foreach unit {hdummy1 hdummy2} {tie hold $unit g}
foreach unit {edummy1 edummy2} {tie latch $unit g}
strap reset [level hold gate 0] {{resetp g}} [lindex $reset_x 0]
strap reset [level hold gate 0] {{resetn g}} [lindex $reset_x 1]
strap clk [level hold gate 0] {{foot g}} 0
strap firstn [level hold gate 0] {{latchinp1 g}} [list [lindex $reset_drain_x 1] [lindex $firstn_x 0]]
strap firstp [level hold gate 0] {{latchinn1 g 0.15}} [lindex $firstp_x 0]
strap firstn [level hold gate 0] {{latchinp2 g -0.15}} [lindex $firstn_x 1]
strap firstp [level hold gate 0] {{latchinn2 g}} [list [lindex $firstp_x 1] [lindex $reset_drain_x 0]]
strap firstp [level hold over 0] {{resetp d}} [lindex $reset_drain_x 0]
strap firstn [level hold over 0] {{resetn d}} [lindex $reset_drain_x 1]
strap foot [level hold over 0] {{latchinp1 s} {latchinn1 s} {foot d} {latchinp2 s} {latchinn2 s}}
foreach x $reset_x {
    riser reset $x [list [level clock far 3] [level tail far 1] [level hold gate 0]]
}
riser firstp [lindex $firstp_x 0] [list [level input2 far 4] [level input1 over 1] [level hold gate 0]] [level input2 far 1]
riser firstp [lindex $firstp_x 1] [list [level input2 over 1] [level input2 far 4] [level hold gate 0]]
riser firstn [lindex $firstn_x 0] [list [level input2 over 1] [level input2 far 0] [level hold gate 0]]
riser firstn [lindex $firstn_x 1] [list [level input2 far 0] [level input1 over 1] [level hold gate 0]]
riser firstp [lindex $reset_drain_x 0] [list [level hold over 0] [level hold gate 0]]
riser firstn [lindex $reset_drain_x 1] [list [level hold over 0] [level hold gate 0]]

set holdp_x [cx clearholdp 1]
set holdn_x [cx clearholdn 0]
# holdp's strap runs on past its riser to match the load that holdn takes
# from the cross-coupled row beside it.
strap holdp [level hold far 1] {{latchinp1 d} {latchinp2 d} {latchnp1 s} {latchnp2 s}} [list $holdp_x [expr {$holdp_x + 1.1}]]
# The foot's source and the cross-coupled row's dummies lie among the hold
# nodes' columns, so they reach ground over their own rows instead.
foreach {row band k pins} {hold far 3 {{blockpn s} {drivepn s} {fallennn s} {fallenpn s} {drivenn s} {blocknn s}}
        hold over 1 {{resetn s} {hdummy1 all} {foot s} {hdummy2 all} {resetp s}}} {
    strap vss [level $row $band $k] $pins [list $hx0 $hx1]
    ring_via $hx0 [level $row $band $k]
    ring_via $hx1 [level $row $band $k]
}
strap holdn [level hold far 5] {{latchinn1 d} {latchinn2 d} {latchnn1 s} {latchnn2 s}} $holdn_x

# LATCH WIRING
# The latch and fallen gates of both rows sit on the first level of their
# band. Each latch node reaches its drains in the cross-coupled row on one
# upper and one lower level and crosses the middle once, on a strap between
# the rings. Each fallen node crosses on the edge of a ring, the two
# crossings mirroring each other across the gap.
set latchp_x [list [expr {[gx latchnn1] - 0.9}] [expr {[gx latchnn2] + 0.38}]]
set latchn_x [list [expr {[gx latchnp1] - 0.38}] [expr {[gx latchnp2] + 0.9}]]
set fallenp_x [list [cx fallenpn 0] [expr {[gx blocknn] - 0.35}]]
set fallenn_x [list [expr {[gx blockpn] + 0.35}] [cx fallennn 1]]
set outp_x [cx enablepp 1]
set outn_x [cx enablenp 1]
lassign [row_get output ring] ox0 oy0 ox1 oy1
set crossp_y [expr {$hy1 + 0.8}]
set crossn_y [expr {$oy0 - 0.8}]

strap fallenn [level latch gate 0] {{blockpn g}} [lindex $fallenn_x 0]
strap latchp [level latch gate 0] {{drivepn g} {fallenpn g} {latchnn1 g}} [lindex $latchp_x 0]
strap latchn [level latch gate 0] {{latchnp1 g}} [lindex $latchn_x 0]
strap latchp [level latch gate 0] {{latchnn2 g}} [lindex $latchp_x 1]
strap latchn [level latch gate 0] {{latchnp2 g} {fallennn g} {drivenn g}} [lindex $latchn_x 1]
strap fallenp [level latch gate 0] {{blocknn g}} [lindex $fallenp_x 1]
strap latchp [level latch over 0] {{latchnp1 d}} [lindex $latchp_x 0]
strap latchn [level latch over 0] {{latchnn2 d}} [lindex $latchn_x 1]
strap latchn [level latch over 2] {{latchnn1 d}} [lindex $latchn_x 0]
strap latchp [level latch over 2] {{latchnp2 d}} [lindex $latchp_x 1]
strap outp [level latch over 0] {{blockpn d} {drivepn d}} $outp_x
strap fallenp [level latch over 0] {{fallenpn d}} [lindex $fallenp_x 0]
strap fallenn [level latch over 0] {{fallennn d}} [lindex $fallenn_x 1]
strap outn [level latch over 0] {{drivenn d} {blocknn d}} $outn_x
foreach unit {edummy1 edummy2} x [list $hx0 $hx1] {
    strap vss [level latch over 3] [list [list $unit all]] $x
    ring_via $x [level latch over 3]
}

# OUTPUT ROW WIRING
foreach unit [row_get output units] {
    if {[dict get [unit_get $unit nets] s] eq "vdd"} {tie output $unit s}
}
strap fallenn [level output gate 0] {{enablepp g}} [lindex $fallenn_x 0]
strap latchp [level output gate 0] {{drivepp g} {fallenpp g} {latchpn g}} [lindex $latchp_x 0]
strap latchn [level output gate 0] {{latchpp g} {fallennp g} {drivenp g}} [lindex $latchn_x 1]
strap fallenp [level output gate 0] {{enablenp g}} [lindex $fallenp_x 1]
strap clk [level output gate 0] {{clearholdn g} {clearn g} {clearp g} {clearholdp g}} 0
strap outp [level output over 0] {{enablepp d}} $outp_x
strap fallenp [level output over 0] {{fallenpp d}} [lindex $fallenp_x 0]
strap holdn [level output over 1] {{clearholdn d}} $holdn_x
strap latchn [level output over 0] {{latchpn d} {clearn d}} [lindex $latchn_x 0]
strap latchp [level output over 0] {{latchpp d} {clearp d}} [lindex $latchp_x 1]
strap holdp [level output over 1] {{clearholdp d}} $holdp_x
strap fallenn [level output over 0] {{fallennp d}} [lindex $fallenn_x 1]
strap outn [level output over 0] {{enablenp d}} $outn_x
strap stackp [level output far 0] {{drivepp d} {enablepp s}}
strap stackn [level output far 0] {{enablenp s} {drivenp d}}
strap fallenp $hy1 {} $fallenp_x
strap fallenn $oy0 {} $fallenn_x

strap latchp $crossp_y {} $latchp_x
strap latchn $crossn_y {} $latchn_x
riser latchp [lindex $latchp_x 0] [list [level latch over 0] [level latch gate 0] $crossp_y [level output gate 0]]
riser latchp [lindex $latchp_x 1] [list [level latch over 2] [level latch gate 0] $crossp_y [level output over 0]]
riser latchn [lindex $latchn_x 0] [list [level latch over 2] [level latch gate 0] $crossn_y [level output over 0]]
riser latchn [lindex $latchn_x 1] [list [level latch over 0] [level latch gate 0] $crossn_y [level output gate 0]]
riser fallenp [lindex $fallenp_x 0] [list [level latch over 0] $hy1 [level output over 0]]
riser fallenp [lindex $fallenp_x 1] [list [level latch gate 0] $hy1 [level output gate 0]]
riser fallenn [lindex $fallenn_x 0] [list [level latch gate 0] $oy0 [level output gate 0]]
riser fallenn [lindex $fallenn_x 1] [list [level latch over 0] $oy0 [level output over 0]]
riser holdp $holdp_x [list [level hold far 1] [level output over 1]]
riser holdn $holdn_x [list [level hold far 5] [level output over 1]]
riser outp $outp_x [list [level latch over 0] [level output over 0]]
riser outn $outn_x [list [level latch over 0] [level output over 0]]
riser clk 0 [list [level clock gate 0] [level tail gate 0] [level hold gate 0] [level output gate 0]]

# Substrate ties joined on metal: clock ring, strip and the latch ring. The
# strip reaches the latch ring on the input shields' risers, away from the
# first-stage risers.
set ground_x [on_grid [expr {([gx pdinvn] + [gx steer]) / 2}]]
riser vss $ground_x [list [lindex [row_get clock ring] 3] $tie_y]
ring_via $ground_x [lindex [row_get clock ring] 3]
ring_via $ground_x $tie_y
foreach x $input_shield_x {
    riser vss $x [list $tie_y $hy0]
    ring_via $x $hy0
}


# CAPACITORS
# Plates connect through a Metal3 riser of their net: a bottom plate over the
# riser, a top plate on TopMetal1 to a stack beside its bottom plate.
proc capacitor {name device x y} {
    set spec [spice comparator $device]
    box 0 0 0 0
    set start [expr {-2000 - 40 * [string length $name]}]
    box $start 0 $start 0
    magic::gencell sg13g2::cap_cmim $name w [dict get $spec w] l [dict get $spec l] doports 0
    select cell $name
    set placed [box values]
    lassign $placed x0 y0 x1 y1
    move to [format %.3f [on_grid [expr {$x - ($x1 - $x0) / 2}]]] [format %.3f [on_grid [expr {$y - ($y1 - $y0) / 2}]]]
    set placed [box values]
    select clear
    return $placed
}

proc plate_stack {x y} {
    paint_box metal3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    via via3 $x $y
    paint_box metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via4 $x $y
}

proc top_stack {x y plate_x} {
    plate_stack $x $y
    paint_box metal5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    paint_box via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    set west [expr {$x < $plate_x ? $x - 0.65 : $plate_x - 0.82}]
    set east [expr {$x < $plate_x ? $plate_x + 0.82 : $x + 0.65}]
    paint_box metal6 $west [expr {$y - 0.82}] $east [expr {$y + 0.82}]
}

# Integration capacitors over the input pair's upper row, each bottom plate on
# its input's riser.
set plate_y [on_grid [expr {([level input1 over 0] + [level input1 over 1]) / 2}]]
set plate_half [expr {[dict get [spice comparator integratep] w] / 2 + 0.6}]
foreach name {integraten integratep} side {-1 1} top_x [list [lindex $firstn_x 0] [lindex $firstp_x 1]] input [lindex $input_x] {
    set centre [on_grid [expr {$top_x + $side * (0.4 + 0.25 + $plate_half)}]]
    if {abs($centre - $input) > $plate_half - 0.3} {error "$name does not reach its input's riser"}
    capacitor $name $name $centre $plate_y
    plate_stack $input $plate_y
    top_stack $top_x $plate_y $centre
}

# BIAS
# Two rows below the comparator, gates facing. Each net of a band has a level
# of its own, and nets that leave a row rise west of it.
foreach {name device fingers side first} [list \
    nandn1 nandn1 1 top d  nandn2 nandn2 1 top d  downn downn 1 top d  offn offn 1 top d \
    offkick offkick 1 top d  start start 1 top d  sense sense 1 top d \
    enable enable [dict get [spice bias enable] ng] top d \
    leg leg 1 top d  bdiode diode 1 top d  wide wide [dict get [spice bias wide] ng] top d  legshare legshare 1 top d \
    nandp1 nandp1 1 bottom d  nandp2 nandp2 1 bottom d  downp downp 1 bottom d  offp offp 1 bottom d \
    tie tie 1 bottom d  mirror mirror 1 bottom d  reference reference 1 bottom d  pullup pullup 1 bottom d \
] {
    unit $name bias $device $fingers $side $first
}
set bias_nmos_gates {vbn pdb down kick pd pdshare}
set bias_nmos_far {vbn vbp degeneration bottom kick ibias ishare pdb stack down}
set bias_pmos_gates {pd pdshare pdb vbp down}
set bias_pmos_far {pdb down vbn vbp kick bottom}
lassign [row_get clock ring] cx0 cy0 cx1 cy1
set bias_units_n {nandn1 nandn2 downn offn offkick start sense enable leg bdiode wide legshare}
set bias_units_p {nandp1 nandp2 downp offp tie mirror reference pullup}

# Rows are built upward from a trial origin and then shifted under the comparator.
set y [row bias_nmos nmos top vss -100 [llength $bias_nmos_gates] [llength $bias_nmos_far] $bias_units_n]
set y [row bias_pmos pmos bottom vref [expr {$y + 1.0}] [llength $bias_pmos_gates] [llength $bias_pmos_far] $bias_units_p]
set shift [on_grid [expr {$cy0 - 1.0 - $y}]]
set y [row bias_nmos nmos top vss [expr {-100 + $shift}] [llength $bias_nmos_gates] [llength $bias_nmos_far] $bias_units_n]
set y [row bias_pmos pmos bottom vref [expr {$y + 1.0}] [llength $bias_pmos_gates] [llength $bias_pmos_far] $bias_units_p]
ring bias_nmos
ring bias_pmos

proc bias_pins {units net} {
    set pins {}
    foreach unit $units {
        dict for {terminal name} [unit_get $unit nets] {
            if {$name eq $net && $terminal ne "b"} {lappend pins [list $unit $terminal]}
        }
    }
    return $pins
}

# Terminals on the row's supply are tied to its ring.
foreach row {bias_nmos bias_pmos} members [list $bias_units_n $bias_units_p] supply {vss vref} {
    foreach unit $members {
        dict for {terminal name} [unit_get $unit nets] {
            if {$name eq $supply && $terminal in {d s}} {tie $row $unit $terminal}
        }
    }
}

lassign [row_get bias_nmos ring] bx0
lassign [row_get bias_pmos ring] px0
set field [expr {min($bx0, $px0) - 0.8}]
set bias_risers [dict create]
set index 0
foreach net {vbn vbp pdb down kick pdshare ishare} {
    dict set bias_risers $net [on_grid [expr {$field - $index * 0.5}]]
    incr index
}
dict set bias_risers pd $pd_x
dict set bias_risers ibias $ibias_x
# Resistor east-west under the bias, each head on a riser to its levels
lassign [row_get bias_nmos ring] bx0 by0 bx1 by1
box -3000 0 -3000 0
set spec [spice bias resistor]
magic::gencell sg13g2::rppd resistor w [dict get $spec w] l [dict get $spec l] bar 0 guard 0 vias 0 doports 0
select cell resistor
clockwise 90
set placed [box values]
lassign $placed x0 y0 x1 y1
move to [format %.3f [on_grid [expr {-($x1 - $x0) / 2}]]] [format %.3f [on_grid [expr {$by0 - 1.5 - ($y1 - $y0)}]]]
set resistor_bounds [box values]
select clear
writeall force
lassign $resistor_bounds rx0 ry0 rx1 ry1
set head_y [on_grid [expr {($ry0 + $ry1) / 2}]]
set resistor_shapes [cell_shapes [instance list celldef resistor]]
set heads [lsort -real -index 1 [dict get $resistor_shapes polycont]]
set head_offset [expr {[lindex [lindex $heads end] 3] - 0.0}]
set head_x [dict create degeneration [on_grid [expr {$rx0 + 0.25}]] bottom [on_grid [expr {$rx1 - 0.25}]]]
dict for {net x} $head_x {dict set bias_risers $net $x}
set bias_levels [dict create]
foreach row {bias_nmos bias_pmos} members [list $bias_units_n $bias_units_p] \
        gates [list $bias_nmos_gates $bias_pmos_gates] fars [list $bias_nmos_far $bias_pmos_far] {
    foreach band {gate far} nets [list $gates $fars] {
        set k 0
        foreach net $nets {
            set y [level $row $band $k]
            set pins {}
            foreach pin [bias_pins $members $net] {
                lassign $pin unit terminal
                if {($terminal eq "g") == ($band eq "gate")} {lappend pins $pin}
            }
            set extra {}
            if {[dict exists $bias_risers $net]} {
                lappend extra [dict get $bias_risers $net]
                dict lappend bias_levels $net $y
            }
            if {[llength $pins] + [llength $extra] > 0} {strap $net $y $pins $extra}
            incr k
        }
    }
}
dict for {net x} $head_x {
    paint_box metal1 [expr {$x - 0.2}] [expr {$head_y - 0.2}] [expr {$x + 0.2}] [expr {$head_y + 0.2}]
    via via1 $x $head_y
    strap $net $head_y {} [list $x]
    dict lappend bias_levels $net $head_y
}
dict lappend bias_levels pd [level clock gate 0] [level tail gate 0]
dict lappend bias_levels ibias [level clock far 2]
dict for {net x} $bias_risers {
    riser $net $x [dict get $bias_levels $net]
}

# Supplies between the rows' rings.
# The vref tie must land on both rings, whichever of them is narrower.
lassign [row_get bias_pmos ring] px0 py0 px1 py1
lassign [row_get tail ring] tx0 ty0 tx1 ty1
set vref_tie_x [expr {max(($pdb_x + $vtail_x) / 2, max($px0, $tx0) + 0.6)}]
while 1 {
    set vref_tie_x [clear_x $vref_tie_x [list $py1 $ty0]]
    set free 1
    foreach shape $risers {
        lassign [lindex $shape 1] rx0 ry0 rx1 ry1
        if {$rx0 < $vref_tie_x + 0.45 && $rx1 > $vref_tie_x - 0.45 && $ry0 < $ty0 + 0.5 && $ry1 > $py1 - 0.5} {set free 0}
    }
    if {$free} break
    set vref_tie_x [expr {$vref_tie_x + 0.1}]
}
if {$vref_tie_x > min($px1, $tx1) - 0.6} {error "no room for the vref tie between the bias and the tail"}
foreach {net lower upper x} [list vss [lindex [row_get bias_nmos ring] 3] $cy0 [expr {$cx0 + 0.7}] \
        vref [lindex [row_get bias_pmos ring] 3] [lindex [row_get tail ring] 1] $vref_tie_x] {
    foreach y [list $lower $upper] {
        strap $net $y {} [list $x]
        ring_via $x $y
    }
    riser $net $x [list $lower $upper]
}

# PORTS
proc port_label {net layer x y {half 0.1}} {
    box [format %.3f [expr {$x - $half}]] [format %.3f [expr {$y - $half}]] [format %.3f [expr {$x + $half}]] [format %.3f [expr {$y + $half}]]
    label $net c $layer
    port make
}
port_label inp metal3 [lindex $input_x 0] [level input2 gate 0]
port_label inn metal3 [lindex $input_x 1] [level input2 gate 2]
port_label clk metal3 0 [level output gate 0]
port_label outp metal3 $outp_x [level output over 0]
port_label outn metal3 $outn_x [level output over 0]
port_label pd metal3 $pd_x [level tail gate 0]
port_label pdshare metal3 [dict get $bias_risers pdshare] [level bias_nmos gate [lsearch $bias_nmos_gates pdshare]]
port_label ishare metal3 [dict get $bias_risers ishare] [level bias_nmos far [lsearch $bias_nmos_far ishare]]
lassign [row_get tail ring] x0 y0 x1 y1
port_label vref metal1 $x0 [expr {($y0 + $y1) / 2}] 0.07
lassign [row_get output ring] x0 y0 x1 y1
port_label vdd metal1 $x0 [expr {($y0 + $y1) / 2}] 0.07
lassign [row_get clock ring] x0 y0 x1 y1
port_label vss metal1 $x0 [expr {($y0 + $y1) / 2}] 0.07

# CHECKS
check_clashes $straps metal2 0.21
check_clashes $risers metal3 0.21
check_clashes $extensions metal1 0.18

# OUTPUT
select top cell
writeall force
gds write $top.gds

# Input pair's well, for the well's junction capacitance on common
lassign $input_well x0 y0 x1 y1
set handle [open ${top}_well.txt w]
puts $handle [format "common %.4f %.3f" [expr {($x1 - $x0) * ($y1 - $y0)}] [expr {2 * ($x1 - $x0 + $y1 - $y0)}]]
close $handle

# Magic writes the rppd without its EXTBlock (111/0).
lassign $resistor_bounds x0 y0 x1 y1
gds_add_rectangles $top.gds $top 111 0 [list [list [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]]]
quit -noprompt
