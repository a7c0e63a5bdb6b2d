# colamp_caps layout, one stack of MIM units along the column

# units from the bottom up, with the net on each bottom plate
# Cf sits at the bottom end, which faces the OTA, and a dummy closes each end.
set stack {
    Dummy1  vss
    Cf      fb
    Cin1    in
    Cin2    in
    Cin3    in
    Cin4    in
    Cin5    in
    Cin6    in
    Cin7    in
    Cin8    in
    Dummy2  vss
}

set cell colamp_caps
set ports {
    in   inout  signal
    x    inout  signal
    fb   inout  signal
    vss  inout  ground
}
set max_width 15.0

# unit capacitor, 7 x 7 um
# The top-plate contact is a single column of cuts at the left edge (ccov +5).
# Magic extracts the metal4 over capm as wiring to the metal3 below, which
# capm shields in silicon. A full contact puts 4.9 fF of such wiring from
# every top plate to its own bottom plate, and this one about 0.9 fF.
set unit_w 7
set unit_l 7
set coverage +5

# generator geometry, from the unit's lower left: the outline (the metal3
# plate), then the x and y spans of the metal4 strips on the top plate's
# cuts and on the bottom plate's cuts
set unit_width 8.86
set unit_height 7.4
set top_strip {0.395 0.735}
set top_strip_y {0.395 7.005}
set bottom_strip {8.36 8.84}
set bottom_strip_y {0.06 7.34}
set unit_gap 1.2

# wires
set wire 0.5
set space 0.4
set shield_gap 0.7
set channel 3.0
set margin 1.0

# drawing helpers, in microns

source [file join [file dirname [info script]] draw.tcl]

# Place one generated unit with its lower left at x, y.
proc place_unit {name x y} {
    global unit unit_w unit_l coverage unit_width unit_height
    set unit($name,x) $x
    set unit($name,y) $y
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name \
        w $unit_w l $unit_l nx 1 ny 1 ccov $coverage
    check_drawn $name [list $x $y [expr {$x + $unit_width}] [expr {$y + $unit_height}]]
}

proc middle {name} {
    global unit unit_height
    return [expr {$unit($name,y) + $unit_height / 2.0}]
}

proc strip_x {name edges} {
    global unit
    lassign $edges x0 x1
    return [list [expr {$unit($name,x) + $x0}] [expr {$unit($name,x) + $x1}]]
}

# units of the stack whose bottom plate is on one of the nets
proc units_on {nets} {
    global names plate
    set found {}
    foreach name $names {
        if {$plate($name) in $nets} {
            lappend found $name
        }
    }
    return $found
}

# metal4 down one cut strip of a run of units, from the first to the last; its x span
proc join_strips {units strip strip_y} {
    global unit
    set low [lindex $units 0]
    set high [lindex $units end]
    lassign [strip_x $low $strip] x0 x1
    rect m4 $x0 [expr {$unit($low,y) + [lindex $strip_y 0]}] \
        $x1 [expr {$unit($high,y) + [lindex $strip_y 1]}]
    return [list $x0 $x1]
}

# empty cell

set root [pwd]
load $cell
box values 0 0 0 0
units microns

# stack

set shield_x [expr {$wire / 2.0}]
set spine_x [expr {$wire + $shield_gap + $wire / 2.0}]
set left [expr {$spine_x + $wire / 2.0 + $channel}]
set names {}
set y $margin
foreach {name net} $stack {
    place_unit $name $left $y
    set plate($name) $net
    lappend names $name
    set y [expr {$y + $unit_height + $unit_gap}]
}
set cell_height [expr {$y - $unit_gap + $margin}]
set first [lindex $names 0]
set last [lindex $names end]

# x: the top-plate strips joined up the stack, and a spine in the left
# channel from the bottom edge
# The spine lands on Cin1 rather than on Cf, so that the only x metal over
# the fb plate is the short join from Cf's strip up to Cin1's.

lassign [join_strips [units_on {fb in}] $top_strip $top_strip_y] x0 x1
set tap Cin1
hbar m4 [expr {$spine_x - $wire / 2.0}] $x1 [middle $tap] $wire
vbar m4 $spine_x 0 [expr {[middle $tap] + $wire / 2.0}] $wire

# vss shield along the left edge, on metal3 and metal4
# In the array it stands between this column's x and the next column's fb
# and in, which Magic couples by 0.65 and 0.96 fF without it.

foreach layer {m3 m4} {
    vbar $layer $shield_x 0 $cell_height $wire
}
foreach name $names {
    via3 $shield_x [middle $name]
}

# dummies: top plate across to the bottom plate's strip, and out to the
# shield, on metal3 under the x spine at the bottom end

foreach name [list $first $last] {
    lassign [strip_x $name $top_strip] x0
    lassign [strip_x $name $bottom_strip] - x1
    hbar m4 $x0 $x1 [middle $name] $wire
}
hbar m3 0 [expr {$left + 0.1}] [middle $first] $wire
hbar m4 0 [lindex [strip_x $last $top_strip] 1] [middle $last] $wire

# right channel: fb down from Cf, in up from the Cin strips

set track_x [expr {$left + [lindex $bottom_strip 1] + $space + $wire / 2.0}]
set cell_width [expr {$track_x + $wire / 2.0}]
if {$cell_width > $max_width} {
    error "cell is [format %.2f $cell_width] um wide, over $max_width um"
}

lassign [strip_x Cf $bottom_strip] x0
hbar m4 $x0 [expr {$track_x + $wire / 2.0}] [middle Cf] $wire
vbar m4 $track_x 0 [expr {[middle Cf] + $wire / 2.0}] $wire

set inputs [units_on in]
set high [lindex $inputs end]
lassign [join_strips $inputs $bottom_strip $bottom_strip_y] x0 x1
hbar m4 $x0 [expr {$track_x + $wire / 2.0}] [middle $high] $wire
vbar m4 $track_x [expr {[middle $high] - $wire / 2.0}] $cell_height $wire

# ports, in schematic order
# x and fb leave at the bottom edge for the OTA, in at the top edge.

set pin(x) [list m4 [expr {$spine_x - $wire / 2.0}] 0 [expr {$spine_x + $wire / 2.0}] $wire]
set pin(fb) [list m4 [expr {$track_x - $wire / 2.0}] 0 [expr {$track_x + $wire / 2.0}] $wire]
set pin(in) [list m4 [expr {$track_x - $wire / 2.0}] [expr {$cell_height - $wire}] \
    [expr {$track_x + $wire / 2.0}] $cell_height]
set pin(vss) [list m4 0 0 $wire $wire]
make_ports $ports

# check and save

finish $cell $cell_width $cell_height $root
quit -noprompt
