# colamp layout, the whole column: bias, OTA, reset switch and capacitor stack

set cell colamp
set ports {
    in    input  signal
    out   output signal
    fb    input  signal
    vref  input  signal
    rst   input  signal
    vdd   inout  power
    vss   inout  ground
}
set max_width 15.0

# gaps between the cells, bottom up
# The switch's n-well must keep 1.27 um from the OTA's, and the fb and
# rst wires pass between them.
set bias_gap 1.0
set switch_gap 2.5
set caps_gap 1.4

# vertical metal4 lines, by their centre x
# Every net that leaves the column does so at the bottom edge, apart
# from in at the top edge. The in and fb lines are the stack's own.
set wire 0.5
set line(vss) 0.25
set line(vdd) 2.75
set line(rst) 11.6
set line(vref) 12.45
set line(out) 13.3

source [file join [file dirname [info script]] draw.tcl]

# metal1 up to metal4 on one spot
# The metal3 between the vias is drawn long enough for its minimum area.
proc stack {x y {lower v}} {
    via1 $x $y $lower v
    via2 $x $y v
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.36}] [expr {$x + 0.17}] [expr {$y + 0.36}]
    via3 $x $y
}

# metal2 up to metal4
proc lift {x y} {
    via2 $x $y
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.36}] [expr {$x + 0.17}] [expr {$y + 0.36}]
    via3 $x $y
}

# outline and port boxes of a built cell, as leaf(CELL,outline) and leaf(CELL,PORT)
proc read_cell {name} {
    global leaf
    load $name
    box values 0 0 0 0
    units microns
    select top cell
    set leaf($name,outline) [box values]
    select clear
    for {set index [port first]} {$index > 0} {set index [port $index next]} {
        set port [port $index name]
        findlabel $port
        set leaf($name,$port) [box values]
    }
}

# absolute box of a port of a placed cell
proc at {name port} {
    global leaf origin
    lassign $leaf($name,$port) x0 y0 x1 y1
    lassign $origin($name) dx dy
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc centre_x {box} {
    return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
}

proc centre_y {box} {
    return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
}

proc height {name} {
    global leaf
    lassign $leaf($name,outline) x0 y0 x1 y1
    return [expr {$y1 - $y0}]
}

# built cells

set root [pwd]
cd $root/build/mag
foreach name {colamp_bias colamp_ota colamp_switch colamp_caps} {
    read_cell $name
}

# placement, bottom up, every cell at the left edge as in the arrays

set origin(colamp_bias) {0 0}
set ota_y [expr {[height colamp_bias] + $bias_gap}]
set origin(colamp_ota) [list 0 $ota_y]
set switch_y [expr {$ota_y + [height colamp_ota] + $switch_gap}]
set origin(colamp_switch) [list 0 $switch_y]
set caps_y [expr {$switch_y + [height colamp_switch] + $caps_gap}]
set origin(colamp_caps) [list 0 $caps_y]
set cell_height [expr {$caps_y + [height colamp_caps]}]

cellname create $cell
load $cell
box values 0 0 0 0
foreach {name instance} {colamp_bias xbias colamp_ota xota colamp_switch xsw colamp_caps xcaps} {
    lassign $origin($name) x y
    getcell $name child 0 0 parent $x $y
    identify $instance
    select clear
}

set cell_width 0
foreach name {colamp_bias colamp_ota colamp_switch colamp_caps} {
    set cell_width [expr {max($cell_width, [lindex $leaf($name,outline) 2])}]
}
if {$cell_width > $max_width} {
    error "cell is [format %.2f $cell_width] um wide, over $max_width um"
}

# x: down the stack's metal4 spine to the OTA, then metal2 under the
# input pair to a metal1 spur on the inn gate bar
# The spur drops below the gate bar because inp's metal2 bar lies over it.

set spine [centre_x [at colamp_caps x]]
set inn [at colamp_ota inn]
set x_y [expr {[lindex $inn 1] - 0.6}]
set spur [expr {[lindex $inn 0] + 0.15}]
vbar m4 $spine $x_y [lindex [at colamp_caps x] 3] $wire
lift $spine $x_y
hbar m2 [expr {$spine - 0.16}] [expr {$spur + 0.16}] $x_y 0.3
via1 $spur $x_y v h
rect m1 [expr {$spur - 0.15}] [expr {$x_y - 0.16}] [expr {$spur + 0.15}] [lindex $inn 3]
set x_label [list m4 [expr {$spine - $wire / 2.0}] [expr {$x_y + 2.0}] \
    [expr {$spine + $wire / 2.0}] [expr {$x_y + 2.5}]]

# x to the switch: metal3 above the switch, down onto its x pad
set pad [at colamp_switch x]
set pad_x [centre_x $pad]
set over [expr {$switch_y + [height colamp_switch] + 0.6}]
via3 $spine $over
hbar m3 [expr {$spine - 0.17}] [expr {$pad_x + 0.17}] $over 0.34
vbar m3 $pad_x [centre_y $pad] $over 0.34
via2 $pad_x [centre_y $pad] v

# fb: the stack's metal4 line straight down to the bottom edge, with a
# metal2 branch under the switch to its fb pad

set fb_box [at colamp_caps fb]
set line(fb) [centre_x $fb_box]
vbar m4 $line(fb) 0 [lindex $fb_box 3] $wire
set pad [at colamp_switch fb]
set pad_x [centre_x $pad]
set under [expr {$switch_y - 0.75}]
vbar m2 $pad_x [expr {$under - 0.15}] [lindex $pad 3] [expr {[lindex $pad 2] - [lindex $pad 0]}]
hbar m2 [expr {$pad_x - 0.13}] [expr {$line(fb) + 0.16}] $under 0.3
lift $line(fb) $under

# rst: metal4 up from the bottom edge, metal3 under the switch, up onto its rst bar

set bar [at colamp_switch rst]
set rst_x [expr {[lindex $bar 2] - 0.35}]
set rst_y [expr {$switch_y - 1.8}]
vbar m4 $line(rst) 0 [expr {$rst_y + 0.165}] $wire
via3 $line(rst) $rst_y
hbar m3 [expr {$rst_x - 0.17}] [expr {$line(rst) + 0.17}] $rst_y 0.34
vbar m3 $rst_x [expr {$rst_y - 0.17}] [centre_y $bar] 0.34
via2 $rst_x [centre_y $bar] h

# vref: inp's metal2 bar run out to the right, up to metal4 and down to the bottom edge

set bar [at colamp_ota inp]
set y [centre_y $bar]
hbar m2 [lindex $bar 2] [expr {$line(vref) + 0.185}] $y 0.3
lift $line(vref) $y
vbar m4 $line(vref) 0 $y $wire

# out: metal3 from the foot of the OTA's output track, then metal4 down to the bottom edge
# The track runs up from the cascode's drain, 0.945 um below the vcn bar's centre.

set track_x [lindex [at colamp_ota out] 2]
set y [expr {[centre_y [at colamp_ota vcn]] - 0.945 + 0.17}]
hbar m3 [expr {$track_x - 0.17}] [expr {$line(out) + 0.17}] $y 0.34
via3 $line(out) $y
vbar m4 $line(out) 0 [expr {$y + 0.165}] $wire

# bias outputs: the bias's metal3 columns carried on up into the OTA

# vbn onto the tail's gate bar at the OTA's foot
set column [at colamp_bias vbn]
set bar [at colamp_ota vbn]
set x [centre_x $column]
vbar m3 $x [lindex $column 1] [expr {[centre_y $bar] + 0.17}] 0.34
via2 $x [centre_y $bar] v
via1 $x [centre_y $bar] h v

# vcn up beside the output track, across under it, and onto the vcn bar between the cascodes
set column [at colamp_bias vcn]
set bar [at colamp_ota vcn]
set x [centre_x $column]
set bar_x [centre_x $bar]
set bar_y [centre_y $bar]
set jog [expr {$bar_y - 2.5}]
vbar m3 $x [lindex $column 1] [expr {$jog + 0.17}] 0.34
hbar m3 [expr {$bar_x - 0.17}] [expr {$x + 0.17}] $jog 0.34
vbar m3 $bar_x [expr {$jog - 0.17}] $bar_y 0.34
via2 $bar_x $bar_y v
via1 $bar_x $bar_y h v

# vcp up the left, across below the input pair, and up between the pl
# and ml tracks onto the vcp bar in the gap between the PMOS cascodes
set column [at colamp_bias vcp]
set bar [at colamp_ota vcp]
set x [centre_x $column]
set bar_x [expr {[centre_x $bar] - 0.395}]
set bar_y [centre_y $bar]
set jog [expr {[centre_y [at colamp_ota vcn]] - 1.5}]
vbar m3 $x [lindex $column 1] [expr {$jog + 0.17}] 0.34
hbar m3 [expr {$x - 0.17}] [expr {$bar_x + 0.17}] $jog 0.34
vbar m3 $bar_x [expr {$jog - 0.17}] $bar_y 0.34
via2 $bar_x $bar_y v
via1 $bar_x $bar_y h v

# vss: metal3 and metal4 along the left edge, continuing the stack's
# shield, down onto the left side of each p-tap ring

set top [lindex [at colamp_caps vss] 3]
foreach layer {m3 m4} {
    vbar $layer $line(vss) 0 $top $wire
}
set ring_x 0.17
foreach {name heights} {colamp_bias {10.7 20.7 30.7 44.0} colamp_ota {6.2 10.7 15.3 26.0} \
        colamp_switch {1.29}} {
    foreach y $heights {
        stack $ring_x [expr {[lindex $origin($name) 1] + $y}]
    }
}

# vdd: metal4 up from the bottom edge onto the top side of each n-tap ring

set top [centre_y [at colamp_switch vdd]]
vbar m4 $line(vdd) 0 [expr {$top + 0.165}] $wire
foreach name {colamp_bias colamp_ota colamp_switch} {
    stack $line(vdd) [centre_y [at $name vdd]]
}

# labels on the inner nets that the benches reach

rect {*}$x_label
label x c m4
foreach net {vbn vcp vcn} {
    set column [at colamp_bias $net]
    box values [lindex $column 0] [expr {$ota_y - 0.7}] [lindex $column 2] [expr {$ota_y - 0.3}]
    label $net c m3
}

# ports, in schematic order

foreach net {out vref rst vdd vss} {
    set pin($net) [list m4 [expr {$line($net) - $wire / 2.0}] 0 \
        [expr {$line($net) + $wire / 2.0}] $wire]
}
set pin(fb) [list m4 [expr {$line(fb) - $wire / 2.0}] 0 [expr {$line(fb) + $wire / 2.0}] $wire]
set pin(in) [list m4 {*}[at colamp_caps in]]
make_ports $ports

# check and save

finish $cell $cell_width $cell_height $root 0
quit -noprompt
