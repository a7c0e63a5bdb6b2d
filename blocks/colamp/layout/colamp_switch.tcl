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

# device records

set rowinfo [dict create]
foreach {name rows top bottom} $drawing {
    dict set rowinfo $name [list $rows $top $bottom]
}
foreach {name model w l nf m} $sizes {
    lassign [dict get $rowinfo $name] rows top bottom
    set total [expr {$nf * $m}]
    if {$total % $rows != 0} {
        error "$name: $total fingers do not fill $rows rows"
    }
    if {$rows > 1 && !($top && $bottom)} {
        error "$name: shared gate contacts need both top and bottom contacts"
    }
    set device($name,model) $model
    set device($name,w) [expr {double($w) / $nf}]
    set device($name,l) [expr {double($l)}]
    set device($name,fingers) [expr {$total / $rows}]
    set device($name,rows) $rows
    set device($name,top) $top
    set device($name,bottom) $bottom
    if {[string match pfet* $model]} {
        set device($name,margin) 0.18
        set device($name,reach) 0.32
    } else {
        set device($name,margin) 0.0
        set device($name,reach) 0.275
    }
}

# generator geometry
# The outline of a pfet includes its n-well margin. Gate contact centres
# sit "reach" beyond the diffusion, and diffusion contacts 0.145 beyond
# the gate.

proc extent {name side} {
    global device
    set contact $device($name,$side)
    set reach $device($name,reach)
    if {$device($name,margin) > 0} {
        return [expr {($contact ? $reach : 0.13) + 0.18}]
    }
    return [expr {$contact ? $reach + 0.165 : 0.13}]
}

proc pitch {name} {
    global device
    return [expr {$device($name,w) + 2 * $device($name,reach)}]
}

proc width {name} {
    global device
    return [expr {$device($name,fingers) * ($device($name,l) + 0.29) + 0.29 \
        + 2 * $device($name,margin)}]
}

proc height {name} {
    global device
    return [expr {[extent $name bottom] + ($device($name,rows) - 1) * [pitch $name] \
        + $device($name,w) + [extent $name top]}]
}

proc right {name} {
    global device
    return [expr {$device($name,x) + [width $name]}]
}

proc top {name} {
    global device
    return [expr {$device($name,y) + [height $name]}]
}

proc contact_x {name k} {
    global device
    return [expr {$device($name,x) + $device($name,margin) + 0.145 \
        + $k * ($device($name,l) + 0.29)}]
}

proc gate_x {name j} {
    global device
    return [expr {$device($name,x) + $device($name,margin) + 0.29 \
        + $device($name,l) / 2.0 + $j * ($device($name,l) + 0.29)}]
}

proc diff_bottom {name {row 0}} {
    global device
    return [expr {$device($name,y) + [extent $name bottom] + $row * [pitch $name]}]
}

proc diff_top {name {row 0}} {
    global device
    return [expr {[diff_bottom $name $row] + $device($name,w)}]
}

proc diff_middle {name {row 0}} {
    return [expr {([diff_bottom $name $row] + [diff_top $name $row]) / 2.0}]
}

# gate contact level 0 is below row 0, level n above row n-1
proc gate_y {name level} {
    global device
    if {$level == 0} {
        return [expr {[diff_bottom $name] - $device($name,reach)}]
    }
    return [expr {[diff_top $name [expr {$level - 1}]] + $device($name,reach)}]
}

# drawing helpers, in microns

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3f [expr {min($x0, $x1)}]] [format %.3f [expr {min($y0, $y1)}]] \
        [format %.3f [expr {max($x0, $x1)}]] [format %.3f [expr {max($y0, $y1)}]]
    paint $layer
}

proc bar {layer x0 x1 y} {
    rect $layer $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

proc column {layer x y0 y1} {
    rect $layer [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

# A via area already holds the cut enclosure. The metal on each side needs
# 0.03 more at two opposite edges, given here as v (along y) or h (along x).
proc patch {layer x y half extra along} {
    if {$along eq "v"} {
        rect $layer [expr {$x - $half}] [expr {$y - $half - $extra}] \
            [expr {$x + $half}] [expr {$y + $half + $extra}]
    } else {
        rect $layer [expr {$x - $half - $extra}] [expr {$y - $half}] \
            [expr {$x + $half + $extra}] [expr {$y + $half}]
    }
}

proc via1 {x y {lower v} {upper h}} {
    patch m1 $x $y 0.13 0.03 $lower
    patch m2 $x $y 0.13 0.03 $upper
    patch via1 $x $y 0.13 0 h
}

# li to met2 on a contact strip drawn without metal, with the via shifted
# sideways; returns the met2 pad
proc drop {x y shift} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    set via_x [expr {$x + $shift}]
    via1 $via_x $y v v
    return [list m2 [expr {$via_x - 0.13}] [expr {$y - 0.16}] [expr {$via_x + 0.13}] [expr {$y + 0.16}]]
}

# Tap ring. The cuts stop short of the corners, so tap and li run on
# past the ends of every contact strip.
proc ring {tap contact x0 y0 x1 y1} {
    global ring_width
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $ring_width}] h] \
        [list $x0 [expr {$y1 - $ring_width}] $x1 $y1 h] \
        [list $x0 $y0 [expr {$x0 + $ring_width}] $y1 v] \
        [list [expr {$x1 - $ring_width}] $y0 $x1 $y1 v]]
    foreach side $sides {
        lassign $side sx0 sy0 sx1 sy1 along
        foreach layer [list $tap li m1] {
            rect $layer $sx0 $sy0 $sx1 $sy1
        }
        if {$along eq "h"} {
            set y [expr {($sy0 + $sy1) / 2.0}]
            set cut [list [expr {$sx0 + 0.4}] [expr {$y - 0.085}] \
                [expr {$sx1 - 0.4}] [expr {$y + 0.085}]]
        } else {
            set x [expr {($sx0 + $sx1) / 2.0}]
            set cut [list [expr {$x - 0.085}] [expr {$sy0 + 0.4}] \
                [expr {$x + 0.085}] [expr {$sy1 - 0.4}]]
        }
        rect $contact {*}$cut
        rect mcon {*}$cut
    }
}

# Place one generated device with its outline's lower left at x, y, and
# stop if the generator drew it other than the geometry above expects.
# Further generator parameters follow the position.
proc place {name x y args} {
    global device
    set device($name,x) $x
    set device($name,y) $y
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    magic::gencell sky130::sky130_fd_pr__$device($name,model) $name \
        w $device($name,w) l $device($name,l) nf $device($name,fingers) \
        m $device($name,rows) topc $device($name,top) botc $device($name,bottom) \
        poverlap [expr {$device($name,rows) > 1}] guard 0 {*}$args
    select cell $name
    set drawn [box values]
    select clear
    foreach value $drawn expected [list $x $y [right $name] [top $name]] {
        if {abs($value - $expected) > 0.003} {
            error "$name drawn at $drawn, expected $x $y [right $name] [top $name]"
        }
    }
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
set nmos_right [expr {2 * $edge + [width MN]}]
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

set y [expr {[gate_y MP 0] + $device(MN,reach) - [extent MN bottom]}]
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
rect m1 $half_ring [expr {$middle - 0.115}] [expr {[contact_x MN 0] + 0.115}] \
    [expr {$middle + 0.115}]
set x [contact_x MP 1]
rect m1 [expr {$x - 0.115}] [diff_top MP] [expr {$x + 0.115}] [expr {$nring_top - $half_ring}]

# rst: both gates on one met2 bar across the rings

set y [gate_y MP 0]
set x0 [gate_x MN 0]
set x1 [gate_x MP 0]
via1 $x0 $y h h
via1 $x1 $y h h
bar m2 [expr {$x0 - 0.16}] [expr {$x1 + 0.16}] $y
set pin(rst) [list m2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]]

# rstb: drains joined on met2, then up and over to MS's gate
# The via sits above MS's fb contact, away from the x side.

set x0 [contact_x MN 1]
set x1 [contact_x MP 0]
via1 $x0 $middle
via1 $x1 $middle
bar m2 [expr {$x0 - 0.16}] [expr {$x1 + 0.15}] $middle
set gate [gate_y MS 1]
set x2 [contact_x MS 0]
column m2 $x1 [expr {$middle - 0.15}] [expr {$gate + 0.15}]
via1 $x2 $gate h h
rect m1 $x2 [expr {$gate - 0.115}] [gate_x MS 0] [expr {$gate + 0.115}]
bar m2 [expr {$x1 - 0.15}] [expr {$x2 + 0.16}] $gate

# x and fb: x high and shifted outwards, fb low
# MS is drawn without metal on its contacts, so that its two sides face
# each other only on li. Nothing else on met2 lies above x or below fb,
# so a vertical wire from the top edge reaches x and one from the bottom
# edge reaches fb.

set pin(x) [drop [contact_x MS 1] [expr {[diff_top MS] - 0.2}] 0.1]
set pin(fb) [drop [contact_x MS 0] [expr {[diff_bottom MS] + 0.2}] 0]

# ports, in schematic order

set pin(vdd) [list m1 $nring_left [expr {$nring_top - $ring_width}] $nring_right $nring_top]
set pin(vss) [list m1 0 $pring_bottom $nmos_right [expr {$pring_bottom + $ring_width}]]
set index 1
foreach {name direction use} $ports {
    lassign $pin($name) layer x0 y0 x1 y1
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
    port class $direction
    port use $use
    incr index
}

# full DRC, then save

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "$cell: [format %.2f $cell_width] x [format %.2f $cell_height] um, $errors DRC errors"
foreach {rule boxes} [drc listall why] {
    puts "  $rule ([llength $boxes])"
}

file mkdir $root/build/mag $root/build/gds
cd $root/build/mag
writeall force $cell {*}[cellname list children $cell]
cd $root
gds write $root/build/gds/$cell.gds
quit -noprompt
