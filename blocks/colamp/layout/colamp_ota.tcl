# colamp_ota layout, drawn from nothing with the sky130 device generators

# device sizes, as in the schematic (w is the total width over all fingers)
set sizes {
    M1a  nfet_01v8      10   0.5  2  1
    M1b  nfet_01v8      10   0.5  2  1
    M2a  nfet_01v8      10   0.5  2  1
    M2b  nfet_01v8      10   0.5  2  1
    M0   nfet_01v8       4   4    1  15
    M3a  pfet_01v8_lvt  24   1    6  1
    M3b  pfet_01v8_lvt   8   1    2  1
    M4a  pfet_01v8_lvt  24   1    6  1
    M4b  pfet_01v8_lvt   8   1    2  1
    M5   pfet_01v8       4   0.5  1  1
    M6   pfet_01v8       4   0.5  1  1
    M7   nfet_01v8       4   1    1  1
    M8   nfet_01v8       4   1    1  1
    M9   nfet_01v8       4   0.5  1  1
    M10  nfet_01v8       4   0.5  1  1
}

# rows of fingers and gate contacts (top, bottom) for each device
# A device with several rows shares its gate contacts between rows.
set drawing {
    M1a  1   0 1
    M1b  1   0 1
    M2a  1   0 1
    M2b  1   0 1
    M0   5   1 1
    M3a  2   1 1
    M3b  1   1 0
    M4a  2   1 1
    M4b  1   1 0
    M5   1   0 1
    M6   1   0 1
    M7   1   1 0
    M8   1   1 0
    M9   1   1 0
    M10  1   1 0
}

set cell colamp_ota
set ports {
    inp  input  signal
    inn  input  signal
    out  output signal
    vbn  input  signal
    vcp  input  signal
    vcn  input  signal
    vdd  inout  power
    vss  inout  ground
}
set max_width 15.0

# The rings are thin and close to the devices because the NMOS ring may be
# at most 14.37 um wide, which leaves 0.38 um between the p+ implants of
# neighbouring columns.
set ring_width 0.33
set ring_gap 0.27

# shared drawing procedures, and the device records

source [file join [file dirname [info script]] draw.tcl]
records $sizes [upright_pieces $sizes $drawing]

# empty cell

set root [pwd]
load $cell
box values 0 0 0 0
units microns

# NMOS: tail across the bottom, rows of devices above it

set m0_corner [expr {$ring_width + $ring_gap}]
place M0 $m0_corner $m0_corner

set input_gap 0.4
set center [expr {($m0_corner + [right M0]) / 2.0}]
set row_width [expr {4 * [span M1a] + 3 * $input_gap}]
set stack_left [expr {$center - $row_width / 2.0}]
set floor [expr {[top M0] + 0.2}]

set y [expr {$floor + $ring_width + 0.5 - [extent M7 bottom]}]
place M7 [expr {$center - 0.3 - [span M7]}] $y
place M8 [expr {$center + 0.3}] $y

# M9 and M10 sources stand right above the M7 and M8 drains
set y [expr {[diff_high M7] + 1.5 - [extent M9 bottom]}]
place M9 [expr {[contact_at M7 1] - 0.145}] $y
place M10 [expr {[contact_at M8 1] - 0.145}] $y

set y [expr {[top M9] + 1.0}]
set x $stack_left
foreach name {M1a M2b M2a M1b} {
    place $name $x $y
    set x [expr {$x + [span $name] + $input_gap}]
}

# PMOS: rows above on the same centre line

set nmos_top [expr {[top M1a] + $ring_gap + $ring_width}]
set well_bottom [expr {$nmos_top + 0.5}]
set inner [expr {$well_bottom + 0.18 + $ring_width}]

set y [expr {$inner + 0.75 - [extent M5 bottom]}]
place M5 [expr {$center - 0.5 - [span M5]}] $y
place M6 [expr {$center + 0.5}] $y

set y [expr {[diff_high M5] + 0.8 - [extent M4b bottom]}]
place M4b [expr {$center - 0.3 - [span M4b]}] $y
place M3b [expr {$center + 0.3}] $y

set y [expr {[diff_high M4b] + 1.4 - [extent M4a bottom]}]
place M4a [expr {$center - 0.2 - [span M4a]}] $y
place M3a [expr {$center + 0.2}] $y

# outline and rings

set nmos_right 0
foreach name {M0 M1b M8 M10} {
    set nmos_right [expr {max($nmos_right, [right $name])}]
}
set pmos_left $max_width
foreach name {M4a M4b M5} {
    set pmos_left [expr {min($pmos_left, $device($name,x))}]
}
set pmos_right 0
foreach name {M3a M3b M6} {
    set pmos_right [expr {max($pmos_right, [right $name])}]
}
set cell_width [expr {max($nmos_right + $ring_gap + $ring_width, \
    $pmos_right + $ring_gap + $ring_width + 0.18)}]
set cell_width [expr {ceil($cell_width / 0.01) * 0.01}]
if {$cell_width > $max_width} {
    error "cell is [format %.2f $cell_width] um wide, over $max_width um"
}
set pmos_top [expr {[top M4a] + $ring_gap + $ring_width}]
set cell_height [expr {$pmos_top + 0.18}]

# The n-tap ring hugs the PMOS rather than the cell edges, to keep the
# n-well 1.27 um clear of the next column's.
set nring_left [expr {$pmos_left - $ring_gap - $ring_width}]
set nring_right [expr {$pmos_right + $ring_gap + $ring_width}]
ring psd psc 0 0 $cell_width $nmos_top
ring nsd nsc $nring_left [expr {$well_bottom + 0.18}] $nring_right $pmos_top
rect nwell [expr {$nring_left - 0.18}] $well_bottom [expr {$nring_right + 0.18}] $cell_height
set left_ring [expr {$nring_left + $ring_width / 2.0}]
set right_ring [expr {$nring_right - $ring_width / 2.0}]

# met3 tracks between the halves

set track(fl) [contact_at M1a 1]
set track(pl) [contact_at M2b 1]
set track(fr) [contact_at M2a 1]
set track(pr) [contact_at M1b 1]
set track(ml) [contact_at M9 1]
set track(out) [contact_at M10 1]
set order [lsort -real -stride 2 -index 1 [array get track]]
foreach {a xa} [lrange $order 0 end-2] {b xb} [lrange $order 2 end] {
    if {$xb - $xa < 0.64} {
        error "tracks $a and $b are only [format %.3f [expr {$xb - $xa}]] um apart"
    }
}

# tail: sources to the ring, drains on a met2 trunk, gates chained in poly
# Each row has its sources on contacts 0 and 2 and its drains on 1 and 3,
# joined by met2 bars above and below the row's middle.

set offset [expr {$device(M0,w) / 4.0}]
set trunk_x [contact_at M0 3]
for {set row 0} {$row < $device(M0,rows)} {incr row} {
    set middle [diff_middle M0 $row]
    rect m1 [expr {$ring_width / 2.0}] [expr {$middle - 0.2}] \
        [expr {[contact_at M0 0] + 0.115}] [expr {$middle + 0.2}]
    set bars [list {0 2} [expr {$middle + $offset}] {1 3} [expr {$middle - $offset}]]
    foreach {contacts y} $bars {
        foreach k $contacts {
            via1 [contact_at M0 $k] $y
        }
        bar m2 [expr {[contact_at M0 [lindex $contacts 0]] - 0.16}] \
            [expr {[contact_at M0 [lindex $contacts end]] + 0.16}] $y
    }
}
set pin(vbn) [list m1 {*}[gate_bar M0 0]]
rect {*}$pin(vbn)

# vss floor for the NMOS rows above the tail
rect m1 [expr {$ring_width / 2.0}] $floor [expr {$cell_width - $ring_width / 2.0}] \
    [expr {$floor + $ring_width}]

# input quad: sources to the tail trunk, drains out to the tracks

set source_y [expr {[diff_low M1a] + 0.4}]
set drain_y [expr {[diff_high M1a] - 0.4}]
bar m2 [expr {[contact_at M1a 1] - 0.16}] [expr {$trunk_x + 0.15}] $source_y
rect m2 [expr {$trunk_x - 0.15}] [expr {[diff_middle M0 0] - $offset - 0.15}] \
    [expr {$trunk_x + 0.15}] $source_y
foreach {name net} {M1a fl M2b pl M2a fr M1b pr} {
    via1 [contact_at $name 1] $source_y
    bar m2 [expr {[contact_at $name 0] - 0.16}] [expr {[contact_at $name 2] + 0.16}] $drain_y
    via1 [contact_at $name 0] $drain_y
    via1 [contact_at $name 2] $drain_y
    via2 $track($net) $drain_y
}

lassign [gate_bar M2b 0] x0 y0
lassign [gate_bar M2a 0] - - x1 y1
set pin(inn) [list m1 $x0 $y0 $x1 $y1]
rect {*}$pin(inn)
rect m1 {*}[gate_bar M1a 0]
rect m1 {*}[gate_bar M1b 0]
set y [gate_level M1a 0]
set x0 [gate_at M1a 0]
set x1 [gate_at M1b [expr {$device(M1b,fingers) - 1}]]
via1 $x0 $y h h
via1 $x1 $y h h
bar m2 [expr {$x0 - 0.16}] [expr {$x1 + 0.16}] $y
set pin(inp) [list m2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]]

# NMOS mirror and cascodes

lassign [gate_bar M7 1] x0 y0
lassign [gate_bar M8 1] - - x1 y1
rect m1 $x0 $y0 $x1 $y1
set x [contact_at M9 1]
rect m1 [expr {$x - 0.115}] [expr {$y1 - 0.05}] [expr {$x + 0.115}] [diff_low M9]

lassign [gate_bar M9 1] x0 y0
lassign [gate_bar M10 1] - - x1 y1
set pin(vcn) [list m1 $x0 $y0 $x1 $y1]
rect {*}$pin(vcn)

foreach {lower upper} {M7 M9 M8 M10} {
    set x [contact_at $lower 1]
    set y0 [expr {[diff_high $lower] - 0.4}]
    set y1 [expr {[diff_low $upper] + 0.4}]
    via1 $x $y0 v v
    via1 $x $y1 v v
    rect m2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    set x [contact_at $lower 0]
    rect m1 [expr {$x - 0.115}] $floor [expr {$x + 0.115}] [diff_low $lower]
}

set cascode_y [expr {[diff_high M9] - 0.5}]
via_stack $track(ml) $cascode_y
via_stack $track(out) $cascode_y

# PMOS cascodes

set low [expr {[diff_low M5] + 1.0}]
set high [expr {[diff_low M5] + 3.0}]
foreach {name source drain} {M5 fl ml M6 fr out} {
    foreach {k net y} [list 0 $source $low 1 $drain $high] {
        set x [contact_at $name $k]
        via1 $x $y
        bar m2 [expr {min($x, $track($net)) - 0.16}] [expr {max($x, $track($net)) + 0.16}] $y
        via2 $track($net) $y
    }
}
set pin(out) [list m2 [contact_at M6 1] [expr {$high - 0.15}] $track(out) [expr {$high + 0.15}]]
set folded_y $high

lassign [gate_bar M5 0] x0 y0
lassign [gate_bar M6 0] - - x1 y1
set pin(vcp) [list m1 $x0 $y0 $x1 $y1]
rect {*}$pin(vcp)

# PMOS mirrors: the diode drain runs up into a met1 plate over the gates

foreach {diode mirror net} {M4b M4a pl M3b M3a pr} {
    set upper [gate_bar $diode 1]
    set lower [gate_bar $mirror 0]
    set x0 [expr {min([lindex $upper 0], [lindex $lower 0])}]
    set x1 [expr {max([lindex $upper 2], [lindex $lower 2])}]
    set y0 [lindex $upper 1]
    set y1 [lindex $lower 3]
    rect m1 $x0 $y0 $x1 $y1
    set x [contact_at $diode 1]
    rect m1 [expr {$x - 0.115}] [diff_high $diode] [expr {$x + 0.115}] $y0
    set plate($net) [expr {($y0 + $y1) / 2.0}]
    via_stack $track($net) $plate($net)
}

# vdd: source bars out to the ring sides

proc supply_bar {name contacts y ring_x} {
    set xs [list $ring_x]
    foreach k $contacts {
        set x [contact_at $name $k]
        via1 $x $y
        lappend xs $x
    }
    via1 $ring_x $y v h
    bar m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $y
}

set y [expr {[diff_low M4b] + 2.0}]
supply_bar M4b {0 2} $y $left_ring
supply_bar M3b {0 2} $y $right_ring

foreach row {0 1} {
    set low [expr {[diff_low M4a $row] + 1.0}]
    set high [expr {[diff_low M4a $row] + 3.0}]
    supply_bar M4a {0 2} $low $left_ring
    supply_bar M3a {0 2} $low $right_ring
    foreach {name net} {M4a fl M3a fr} {
        set x0 [contact_at $name 1]
        set x1 [contact_at $name 3]
        via1 $x0 $high
        via1 $x1 $high
        bar m2 [expr {min($x0, $track($net)) - 0.16}] [expr {max($x1, $track($net)) + 0.16}] $high
        via2 $track($net) $high
    }
}
set mirror_y $high

track $track(fl) $drain_y $mirror_y
track $track(fr) $drain_y $mirror_y
track $track(pl) $drain_y $plate(pl)
track $track(pr) $drain_y $plate(pr)
track $track(ml) $cascode_y $folded_y
track $track(out) $cascode_y $folded_y

# ports, in schematic order

set pin(vdd) [list m1 $nring_left [expr {$pmos_top - $ring_width}] $nring_right $pmos_top]
set pin(vss) [list m1 0 0 $cell_width $ring_width]
make_ports $ports

# check and save

finish $cell $cell_width $cell_height $root
quit -noprompt
