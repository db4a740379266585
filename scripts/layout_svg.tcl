# Draws a GDS cell, flattened, as an SVG picture of its main layers:
#   tclsh scripts/layout_svg.tcl LAYOUT.gds CELL PICTURE.svg

source [file join [file dirname [file normalize [info script]]] gds.tcl]

# LAYERS
# Drawn in this order, each as {layer datatype colour opacity}.
set layers {
    {31 0 #9a9a9a 0.25}
    {1 0 #2ca02c 0.55}
    {128 0 #ff9900 0.6}
    {5 0 #d62728 0.6}
    {8 0 #1f3fff 0.35}
    {10 0 #b000b0 0.35}
    {30 0 #00a0a0 0.4}
    {50 0 #8c5a00 0.45}
    {67 0 #7f7f00 0.25}
    {36 0 #ff0000 0.35}
    {126 0 #ff7f0e 0.25}
}

proc transform {point reflected angle dx dy} {
    lassign $point x y
    if {$reflected} {set y [expr {-$y}]}
    set radians [expr {$angle * acos(-1) / 180}]
    set cosine [expr {round(cos($radians))}]
    set sine [expr {round(sin($radians))}]
    return [list [expr {$x * $cosine - $y * $sine + $dx}] [expr {$x * $sine + $y * $cosine + $dy}]]
}

# Boundaries of a cell in the top cell's coordinates, as {layer datatype points}.
proc flatten {cells name chain} {
    set shapes {}
    foreach element [dict get $cells $name] {
        if {[lindex $element 0] eq "boundary"} {
            lassign $element - layer datatype points
            set placed {}
            foreach {x y} $points {
                set point [list $x $y]
                foreach step $chain {set point [transform $point {*}$step]}
                lappend placed {*}$point
            }
            lappend shapes [list $layer $datatype $placed]
        } else {
            lassign $element - child reflected angle dx dy
            if {![dict exists $cells $child]} {error "reference to a missing cell $child"}
            lappend shapes {*}[flatten $cells $child [concat [list [list $reflected $angle $dx $dy]] $chain]]
        }
    }
    return $shapes
}

lassign $argv layout cell picture
if {$picture eq ""} {error "usage: tclsh layout_svg.tcl LAYOUT.gds CELL PICTURE.svg"}
set library [gds_library $layout]
set cells [dict get $library cells]
set scale [dict get $library scale]
if {![dict exists $cells $cell]} {error "$layout holds no cell $cell"}
set shapes [flatten $cells $cell {}]

# BOUNDS
set xs {}
set ys {}
foreach shape $shapes {
    foreach {x y} [lindex $shape 2] {
        lappend xs $x
        lappend ys $y
    }
}
set x0 [tcl::mathfunc::min {*}$xs]
set x1 [tcl::mathfunc::max {*}$xs]
set y0 [tcl::mathfunc::min {*}$ys]
set y1 [tcl::mathfunc::max {*}$ys]
set margin [expr {round($scale)}]
set width [expr {($x1 - $x0 + 2 * $margin) / $scale}]
set height [expr {($y1 - $y0 + 2 * $margin) / $scale}]

# PICTURE
# SVG's y axis points down, so y is mirrored about the top edge.
set out [open $picture w]
puts $out [format {<svg xmlns="http://www.w3.org/2000/svg" width="%.0f" height="%.0f" viewBox="%d %d %d %d">} \
    [expr {$width * 10}] [expr {$height * 10}] [expr {$x0 - $margin}] [expr {-$y1 - $margin}] \
    [expr {$x1 - $x0 + 2 * $margin}] [expr {$y1 - $y0 + 2 * $margin}]]
puts $out {<rect x="-100%" y="-100%" width="300%" height="300%" fill="#ffffff"/>}
foreach layer $layers {
    lassign $layer number datatype colour opacity
    puts $out "<g fill=\"$colour\" fill-opacity=\"$opacity\" stroke=\"none\">"
    foreach shape $shapes {
        lassign $shape shape_layer shape_datatype points
        if {$shape_layer != $number || $shape_datatype != $datatype} continue
        set text {}
        foreach {x y} [lrange $points 0 end-2] {lappend text "$x,[expr {-$y}]"}
        puts $out "<polygon points=\"[join $text { }]\"/>"
    }
    puts $out "</g>"
}
puts $out "</svg>"
close $out
