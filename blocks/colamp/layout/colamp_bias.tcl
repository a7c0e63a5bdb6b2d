# colamp_bias layout, drawn from nothing with the sky130 device generators

# schematic devices (w is the total width over all fingers)
set sizes {
    MB1  nfet_01v8  4     4   1  1
    MB2  nfet_01v8  4     4   1  8
    MB3  pfet_01v8  4     16  1  1
    MB4  pfet_01v8  4     16  1  1
    MS1  pfet_01v8  0.42  20  1  1
    MS2  nfet_01v8  0.42  1   1  1
    MS3  nfet_01v8  4     2   4  1
    MC1  pfet_01v8  2     8   1  1
    MC2  nfet_01v8  1     2   1  1
    MC3  nfet_01v8  1     8   1  1
    MC4  nfet_01v8  4     4   1  1
    MC5  pfet_01v8  1     2   1  1
    MC6  pfet_01v8  1     8   1  1
}

# generated pieces: the device of every finger, row by row, then rows,
# gate contacts (top, bottom) and whether the piece is turned
# A turned piece is rotated a quarter turn clockwise, so its channel
# length runs up the column, contact 0 is at the top and the top gate
# contact is on the right.
set pieces {
    MB2_bottom  {MB2 MB2 MB2 MB2}  2  1 1  0
    MB1_MC4     {MC4 MB1}          1  1 1  0
    MB2_top     {MB2 MB2 MB2 MB2}  2  1 1  0
    MC3         MC3                1  1 0  1
    MC2         MC2                1  1 0  1
    MS3         {MS3 MS3 MS3 MS3}  1  0 1  1
    MS2         MS2                1  0 1  0
    MB3         MB3                1  1 0  1
    MB4         MB4                1  1 0  1
    MS1         MS1                1  1 0  1
    MC1         MC1                1  1 0  1
    MC6         MC6                1  1 0  1
    MC5         MC5                1  0 1  1
}

# ten res_high_po segments of the schematic's R1 to R10
# The generator draws each segment's body 0.16 um short of l between two
# contact heads of 2.16 um with a met1 pad on each, 0.48 um from its
# neighbour.
set resistor(model) res_high_po_0p35
set resistor(w) 0.35
set resistor(l) 18
set resistor(count) 10
set resistor(spacing) 0.48
set resistor(head) 2.16

set cell colamp_bias
set ports {
    vbn  output signal
    vcp  output signal
    vcn  output signal
    vdd  inout  power
    vss  inout  ground
}

# Columns repeat at 15 um. The p-tap ring may be at most 14.37 um wide,
# which keeps the p+ implants of neighbours 0.38 um apart, and the n-well
# at most 13.73 um, which keeps neighbouring wells 1.27 um apart.
set column_pitch 15.0
set max_ring [expr {$column_pitch - 0.38 - 2 * 0.125}]
set max_well [expr {$column_pitch - 1.27}]

set ring_width 0.33
set ring_gap 0.27
set resistor_gap 0.48
set piece_gap 0.3

# The resistor implant keeps other poly 0.66 um and n+ diffusion 0.785 um
# from a segment's body, so the NMOS beside the segments face them with
# the end of their gate.
set resistor_side 0.66

# shared drawing procedures, and the device records

source [file join [file dirname [info script]] draw.tcl]
records $sizes $pieces

# resistor segments side by side, segment 0 on the left

proc segment_x {k} {
    global resistor
    return [expr {$resistor(x) + $resistor(w) / 2.0 + $k * ($resistor(w) + $resistor(spacing))}]
}

# middle of the met1 pad on the top or bottom head
proc segment_end {end} {
    global resistor
    set middle [expr {$resistor(head) / 2.0}]
    if {$end eq "top"} {
        return [expr {$resistor(y) + $resistor(height) - $middle}]
    }
    return [expr {$resistor(y) + $middle}]
}

# empty cell

set root [pwd]
load $cell
box values 0 0 0 0
units microns

# NMOS and resistors inside one p-tap ring

set cell_width $max_ring
set center [expr {$cell_width / 2.0}]
set inner [expr {$ring_width + $ring_gap}]

set resistor(x) [expr {$ring_width + $resistor_gap}]
set resistor(y) [expr {$ring_width + $resistor_gap}]
set resistor(width) [expr {$resistor(count) * $resistor(w) \
    + ($resistor(count) - 1) * $resistor(spacing)}]
set resistor(height) [expr {$resistor(l) - 0.16 + 2 * $resistor(head)}]
box values $resistor(x) $resistor(y) $resistor(x) $resistor(y)
magic::gencell sky130::sky130_fd_pr__$resistor(model) resistors \
    w $resistor(w) l $resistor(l) nx $resistor(count) m 1 guard 0
check_drawn resistors [list $resistor(x) $resistor(y) \
    [expr {$resistor(x) + $resistor(width)}] [expr {$resistor(y) + $resistor(height)}]]

# small NMOS beside the resistors: MC3 under MC2, MS3 under MS2
set zone_left [expr {$resistor(x) + $resistor(width) + $resistor_side}]
set zone_right [expr {$cell_width - $inner}]
place MC3 $zone_left $inner
place MC2 $zone_left [expr {[top MC3] + 0.5}]
place MS3 [expr {$zone_right - [depth MS3]}] $inner
place MS2 [expr {$zone_right - [span MS2]}] [expr {[top MS3] + 0.5}]

# reference array: two MB2 rows below and two above MC4 and MB1, with MB1
# (the second finger of its row) on the centre line
set array_bottom [expr {$resistor(y) + $resistor(height) + $resistor_gap}]
set finger [expr {$device(MB1_MC4,l) + 0.29}]
place MB2_bottom [expr {$center - [span MB2_bottom] / 2.0}] $array_bottom
place MB1_MC4 [expr {$center - 0.29 - $device(MB1_MC4,l) / 2.0 - $finger}] \
    [expr {[top MB2_bottom] + $piece_gap}]
place MB2_top [expr {$center - [span MB2_top] / 2.0}] [expr {[top MB1_MC4] + $piece_gap}]

if {$device(MB1_MC4,x) < $inner - 0.001} {
    error "MB1_MC4 starts at $device(MB1_MC4,x), inside the ring gap"
}
set nmos_top [expr {[top MB2_top] + $ring_gap + $ring_width}]

# PMOS: MB3, MB4 and MS1 at the top, MC6, MC5 and MC1 below them

set well_bottom [expr {$nmos_top + 0.5}]
set pmos_floor [expr {$well_bottom + 0.18 + $ring_width + $ring_gap}]
set pmos_width [expr {[depth MB3] + [depth MB4] + [depth MS1] + 2 * $piece_gap}]
set pmos_left [expr {$center - $pmos_width / 2.0}]

place MC6 $pmos_left $pmos_floor
place MC5 [expr {[right MC6] + $piece_gap}] [expr {[top MC6] - [span MC5]}]

set y [expr {[top MC6] + 0.5}]
place MB3 $pmos_left $y
place MB4 [expr {[right MB3] + $piece_gap}] $y
place MS1 [expr {[right MB4] + $piece_gap}] [expr {[top MB3] - [span MS1]}]
place MC1 [expr {[right MB4] - [depth MC1]}] $pmos_floor

# outline and rings

set nring_left [expr {$pmos_left - $ring_gap - $ring_width}]
set nring_right [expr {[right MS1] + $ring_gap + $ring_width}]
set nring_bottom [expr {$well_bottom + 0.18}]
set pmos_top [expr {[top MB3] + $ring_gap + $ring_width}]
set cell_height [expr {$pmos_top + 0.18}]
set well_width [expr {$nring_right - $nring_left + 0.36}]
if {$well_width > $max_well + 0.001} {
    error "n-well is [format %.2f $well_width] um wide, over $max_well um"
}
foreach name {MC1 MC5} {
    if {[right $name] > $device(MS1,x) - $piece_gap + 0.001 && [top $name] > $device(MS1,y)} {
        error "$name runs into MS1"
    }
}

ring psd psc 0 0 $cell_width $nmos_top
ring nsd nsc $nring_left $nring_bottom $nring_right $pmos_top
rect nwell [expr {$nring_left - 0.18}] $well_bottom [expr {$nring_right + 0.18}] $cell_height

# met3 tracks from the NMOS to the PMOS

set track(vcp) [expr {([gate_level MC6 1] + [gate_level MC5 0]) / 2.0}]
set track(pg) $center
set track(vcn) [diff_middle MC2]
set track(vbn) [expr {[diff_high MC1] - 0.25}]
set track(su) [diff_middle MS1]
set order [lsort -real -stride 2 -index 1 [array get track]]
foreach {a xa} [lrange $order 0 end-2] {b xb} [lrange $order 2 end] {
    if {$xb - $xa < 0.64} {
        error "tracks $a and $b are only [format %.3f [expr {$xb - $xa}]] um apart"
    }
}
foreach {net name} {vcn MC1 vbn MB4} {
    if {$track($net) < [diff_low $name] + 0.2 - 0.001 || $track($net) > [diff_high $name] - 0.2 + 0.001} {
        error "track $net at $track($net) misses the contacts of $name"
    }
}

# resistor chain: R1 on the right, joined alternately at the bottom and top
# R1 takes rs at its top and R10 returns to vss at its top.

set last [expr {$resistor(count) - 1}]
for {set k 0} {$k < $last} {incr k} {
    set y [segment_end [expr {($last - $k) % 2 ? "bottom" : "top"}]]
    rect m1 [expr {[segment_x $k] - 0.125}] [expr {$y - 0.3}] \
        [expr {[segment_x [expr {$k + 1}]] + 0.125}] [expr {$y + 0.3}]
}
set head_y [segment_end top]
rect m1 [expr {$ring_width / 2.0}] [expr {$head_y - 0.3}] [expr {[segment_x 0] + 0.125}] \
    [expr {$head_y + 0.3}]

# MB2 rows: sources on contacts 0 and 2 joined by a met2 bar, drains out
# to the pg track, and a met2 trunk down the right-hand sources to R1

set offset [expr {$device(MB2_top,w) / 4.0}]
set rs_bars {}
foreach name {MB2_bottom MB2_top} {
    for {set row 0} {$row < $device($name,rows)} {incr row} {
        set middle [diff_middle $name $row]
        set y [expr {$middle + $offset}]
        via1 [contact_at $name 0] $y
        via1 [contact_at $name 2] $y
        bar m2 [expr {[contact_at $name 0] - 0.16}] [expr {[contact_at $name 2] + 0.16}] $y
        lappend rs_bars $y
        via_stack [contact_at $name 1] [expr {$middle - $offset}]
    }
}
set trunk_x [contact_at MB2_top 2]
column m2 $trunk_x [lindex $rs_bars 0] [lindex $rs_bars end]
set x [segment_x $last]
via1 $x $head_y v v
column m2 $x $head_y [lindex $rs_bars 0]

# gates: every level on met1, the facing levels of neighbouring pieces merged

foreach name {MB2_bottom MB1_MC4 MB2_top} {
    for {set level 0} {$level <= $device($name,rows)} {incr level} {
        rect m1 {*}[gate_bar $name $level]
    }
}
foreach {lower upper} {MB2_bottom MB1_MC4 MB1_MC4 MB2_top} {
    lassign [gate_bar $lower $device($lower,rows)] x0 y0 x1 -
    lassign [gate_bar $upper 0] u0 - u1 y1
    rect m1 [expr {max($x0, $u0)}] $y0 [expr {min($x1, $u1)}] $y1
}

# MB1 is diode connected: its drain runs up into the gate bar above
set x [contact_at MB1_MC4 2]
lassign [gate_bar MB1_MC4 1] x0 y0 x1 y1
rect m1 $x0 $y0 [expr {$x + 0.115}] $y1
rect m1 [expr {$x - 0.115}] [diff_high MB1_MC4] [expr {$x + 0.115}] $y1
lassign [gate_bar MB2_top 0] - y0 - y1
via_stack $track(vbn) [expr {($y0 + $y1) / 2.0}] h

# MC4 and MB1 share their source, which goes out to the left side of the ring
set middle [diff_middle MB1_MC4]
set y [expr {$middle + $offset}]
via1 [contact_at MB1_MC4 1] $y
via1 [expr {$ring_width / 2.0}] $y v h
bar m2 [expr {$ring_width / 2.0 - 0.16}] [expr {[contact_at MB1_MC4 1] + 0.16}] $y
set y [expr {$middle - $offset}]
via1 [contact_at MB1_MC4 0] $y
bar m2 [expr {[contact_at MB1_MC4 0] - 0.16}] [expr {$track(vcp) + 0.16}] $y
via2 $track(vcp) $y
set vcp_low $y

# small NMOS

# MC3 and MC2: the shared nc node and the gates joined in met1, MC2 a diode
set x [diff_middle MC3]
rect m1 [expr {$x - 0.15}] [contact_at MC3 0] [expr {$x + 0.15}] [contact_at MC2 1]
set x [gate_level MC3 1]
rect m1 [expr {$x - 0.115}] [lindex [gate_bar MC3 1] 1] [expr {$x + 0.115}] \
    [lindex [gate_bar MC2 1] 3]
set y [contact_at MC2 0]
rect m1 [diff_middle MC2] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
rect m1 [expr {$x - 0.115}] [lindex [gate_bar MC2 1] 3] [expr {$x + 0.115}] $y
via_stack $track(vcn) $y h
set vcn_low $y

# MC3's source to the bottom of the ring
set x [diff_middle MC3]
rect m1 [expr {$x - 0.15}] [expr {$ring_width / 2.0}] [expr {$x + 0.15}] [contact_at MC3 1]

# MS3: sources on the even contacts, drains (su) on the odd ones, each set
# joined by a met2 column, and the lowest source down to the ring
set last $device(MS3,fingers)
set x [diff_middle MS3]
set source_x [expr {$x + $device(MS3,w) / 4.0}]
set drain_x [expr {$x - $device(MS3,w) / 4.0}]
rect m1 [expr {$x - 0.15}] [expr {$ring_width / 2.0}] [expr {$x + 0.15}] [contact_at MS3 $last]
for {set k 0} {$k <= $last} {incr k} {
    via1 [expr {$k % 2 ? $drain_x : $source_x}] [contact_at MS3 $k] h v
}
column m2 $source_x [contact_at MS3 0] [contact_at MS3 $last]

# su: the drain column up into MS2's gate, and across to the su track
lassign [gate_bar MS2 0] x0 y0 x1 y1
set y [expr {($y0 + $y1) / 2.0}]
rect m1 $x0 $y0 $x1 $y1
via1 $drain_x $y h v
column m2 $drain_x [contact_at MS3 [expr {$last - 1}]] $y
set y [contact_at MS3 1]
bar m2 [expr {$track(su) - 0.16}] $drain_x $y
via2 $track(su) $y
set su_low $y

# MS3's gates joined on their left-hand contacts, out to the vbn track below the drains
rect m1 {*}[gate_bar MS3 0]
set x [gate_level MS3 0]
set y [gate_at MS3 [expr {$last - 1}]]
via1 $x $y v h
bar m2 [expr {$track(vbn) - 0.16}] [expr {$x + 0.16}] $y
via2 $track(vbn) $y
set vbn_low $y

# MS2: source to the right side of the ring, drain out to the pg track
set y [diff_middle MS2]
rect m1 [contact_at MS2 1] [expr {$y - 0.15}] [expr {$cell_width - $ring_width / 2.0}] \
    [expr {$y + 0.15}]
via1 [contact_at MS2 0] $y
bar m2 [expr {$track(pg) - 0.16}] [expr {[contact_at MS2 0] + 0.16}] $y
via2 $track(pg) $y
set pg_low $y

# PMOS mirror: MB3 a diode, its gate bar joined to MB4's across MB4's channel

set y [contact_at MB3 1]
set x [gate_level MB3 1]
rect m1 [diff_middle MB3] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [lindex [gate_bar MB3 1] 1]
set pg_high [gate_at MB4 0]
rect m1 $x [expr {$pg_high - 0.3}] [gate_level MB4 1] [expr {$pg_high + 0.3}]
via_stack $track(pg) $pg_high h

# MC1 gate straight up into MB4's gate contact
set x [gate_level MC1 1]
if {abs($x - [gate_level MB4 1]) > 0.001} {
    error "MC1 and MB4 gate contacts are not in line"
}
rect m1 [expr {$x - 0.115}] [lindex [gate_bar MC1 1] 3] [expr {$x + 0.115}] \
    [lindex [gate_bar MB4 1] 1]

# vcn from MC1's drain, vbn onto MB4's drain and across to MS1's gate
via_stack $track(vcn) [contact_at MC1 0] h
set vcn_high [contact_at MC1 0]
set y [contact_at MB4 1]
via_stack $track(vbn) $y h
via1 [gate_level MS1 1] $y v h
bar m2 [expr {$track(vbn) - 0.16}] [expr {[gate_level MS1 1] + 0.16}] $y
set vbn_high $y

# su onto MS1's drain
set y [contact_at MS1 1]
via_stack $track(su) $y h
set su_high $y

# MC6 and MC5: gates joined between them, MC5 a diode, pc over met2
set y [gate_at MC5 0]
rect m1 [gate_level MC6 1] [expr {$y - 0.3}] [gate_level MC5 0] [expr {$y + 0.3}]
via_stack $track(vcp) $y h
set vcp_high $y
set x [gate_level MC5 0]
set y [contact_at MC5 1]
rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [diff_middle MC5] [expr {$y + 0.115}]
rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [lindex [gate_bar MC5 0] 1]
set y [contact_at MC6 0]
via1 [diff_middle MC6] $y h h
via1 [diff_middle MC5] [contact_at MC5 0] h h
rect m2 [expr {[diff_middle MC6] - 0.16}] [expr {$y - 0.15}] [expr {[diff_middle MC5] + 0.16}] \
    [expr {$y + 0.15}]

# vdd: sources to the top and bottom of the n-tap ring
foreach name {MB3 MB4 MS1} {
    set x [diff_middle $name]
    rect m1 [expr {$x - 0.15}] [contact_at $name 0] [expr {$x + 0.15}] \
        [expr {$pmos_top - $ring_width / 2.0}]
}
foreach name {MC6 MC1} {
    set x [diff_middle $name]
    rect m1 [expr {$x - 0.15}] [expr {$nring_bottom + $ring_width / 2.0}] [expr {$x + 0.15}] \
        [contact_at $name 1]
}

# tracks
# Each track is a straight met3 column with nothing else on met3 above or
# below it, so a wire from either edge of the cell reaches it.

track $track(vcp) $vcp_low $vcp_high
track $track(pg) $pg_low $pg_high
track $track(vcn) $vcn_low $vcn_high
track $track(vbn) $vbn_low $vbn_high
track $track(su) $su_low $su_high

# ports, in schematic order

foreach net {vbn vcp vcn} {
    set pin($net) [list m3 [expr {$track($net) - 0.17}] [expr {$nmos_top}] \
        [expr {$track($net) + 0.17}] [expr {$well_bottom}]]
}
set pin(vdd) [list m1 $nring_left [expr {$pmos_top - $ring_width}] $nring_right $pmos_top]
set pin(vss) [list m1 0 0 $cell_width $ring_width]
make_ports $ports

# check and save

finish $cell $cell_width $cell_height $root
quit -noprompt
