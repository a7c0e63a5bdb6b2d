# colamp_switch layout, drawn from nothing with the sky130 device generators

# device sizes, as in the schematic (w is the total width over all fingers)
set sizes {
    MS  pfet_01v8  1     0.15  1  1
    MP  pfet_01v8  0.84  0.15  1  1
    MN  nfet_01v8  0.42  0.15  1  1
}

# rows of fingers and gate contacts (top, bottom) for each device
set drawing {
    MS  1  1 0
    MP  1  0 1
    MN  1  0 1
}

set cell colamp_switch
set ports {
    x    inout  signal
    fb   inout  signal
    rst  input  signal
    vdd  inout  power
    vss  inout  ground
}
set max_width 15.0

set ring_width 0.33
set ring_gap 0.27
set well_margin 0.18
set well_gap 0.5

# shared drawing procedures, and the device records

source [file join [file dirname [info script]] draw.tcl]
records $sizes [upright_pieces $sizes $drawing]

# li to met2 on a contact strip drawn without metal, with the via shifted
# sideways; returns the met2 pad
proc drop {x y shift} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    set via_x [expr {$x + $shift}]
    via1 $via_x $y v v
    return [list m2 [expr {$via_x - 0.13}] [expr {$y - 0.16}] [expr {$via_x + 0.13}] [expr {$y + 0.16}]]
}

# empty cell

set root [pwd]
load $cell
box values 0 0 0 0
units microns

# PMOS: inverter half MP, then the switch MS at the far end from the NMOS
# MP has its gate contact below, MS above, so that rstb reaches MS over
# the fb side of its gate and the x side stays clear up to the top edge.

set edge [expr {$ring_width + $ring_gap}]
set nmos_right [expr {2 * $edge + [span MN]}]
set nring_left [expr {$nmos_right + $well_gap + $well_margin}]
set nring_bottom $well_margin

set y [expr {$nring_bottom + $edge}]
place MP [expr {$nring_left + $edge}] $y
place MS [right MP] $y viasrc 0 viadrn 0

set nring_right [expr {[right MS] + $edge}]
set nring_top [expr {max([top MP], [top MS]) + $edge}]
set cell_width [expr {$nring_right + $well_margin}]
if {$cell_width > $max_width} {
    error "cell is [format %.2f $cell_width] um wide, over $max_width um"
}
set cell_height [expr {$nring_top + $well_margin}]

# NMOS: the inverter's other half, gate contact level with MP's

set y [expr {[gate_level MP 0] + $device(MN,reach) - [extent MN bottom]}]
place MN $edge $y
set pring_bottom [expr {$y - $edge}]
set pring_top [expr {[top MN] + $edge}]

# rings and well

ring psd psc 0 $pring_bottom $nmos_right $pring_top
ring nsd nsc $nring_left $nring_bottom $nring_right $nring_top
rect nwell [expr {$nring_left - $well_margin}] 0 $cell_width $cell_height
set half_ring [expr {$ring_width / 2.0}]

# supplies: MN source to the p-tap ring, MP source up into the n-tap ring

set middle [diff_middle MN]
rect m1 $half_ring [expr {$middle - 0.115}] [expr {[contact_at MN 0] + 0.115}] \
    [expr {$middle + 0.115}]
set x [contact_at MP 1]
rect m1 [expr {$x - 0.115}] [diff_high MP] [expr {$x + 0.115}] [expr {$nring_top - $half_ring}]

# rst: both gates on one met2 bar across the rings

set y [gate_level MP 0]
set x0 [gate_at MN 0]
set x1 [gate_at MP 0]
via1 $x0 $y h h
via1 $x1 $y h h
bar m2 [expr {$x0 - 0.16}] [expr {$x1 + 0.16}] $y
set pin(rst) [list m2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]]

# rstb: drains joined on met2, then up and over to MS's gate
# The via sits above MS's fb contact, away from the x side.

set x0 [contact_at MN 1]
set x1 [contact_at MP 0]
via1 $x0 $middle
via1 $x1 $middle
bar m2 [expr {$x0 - 0.16}] [expr {$x1 + 0.15}] $middle
set gate [gate_level MS 1]
set x2 [contact_at MS 0]
column m2 $x1 [expr {$middle - 0.15}] [expr {$gate + 0.15}]
via1 $x2 $gate h h
rect m1 $x2 [expr {$gate - 0.115}] [gate_at MS 0] [expr {$gate + 0.115}]
bar m2 [expr {$x1 - 0.15}] [expr {$x2 + 0.16}] $gate

# x and fb: x high and shifted outwards, fb low
# MS is drawn without metal on its contacts, so that its two sides face
# each other only on li. Nothing else on met2 lies above x or below fb,
# so a vertical wire from the top edge reaches x and one from the bottom
# edge reaches fb.

set pin(x) [drop [contact_at MS 1] [expr {[diff_high MS] - 0.2}] 0.1]
set pin(fb) [drop [contact_at MS 0] [expr {[diff_low MS] + 0.2}] 0]

# ports, in schematic order

set pin(vdd) [list m1 $nring_left [expr {$nring_top - $ring_width}] $nring_right $nring_top]
set pin(vss) [list m1 0 $pring_bottom $nmos_right [expr {$pring_bottom + $ring_width}]]
make_ports $ports

# check and save

finish $cell $cell_width $cell_height $root
quit -noprompt
