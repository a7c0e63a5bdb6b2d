# drawing procedures for the colamp layout scripts, sourced by each of them

# device records
# A piece is one generated cell. Its entry in a pieces table gives the
# device of every finger, row by row, then the rows, the gate contacts
# (top, bottom) and whether the piece is turned.

proc records {sizes pieces} {
    global device
    foreach {name model w l nf m} $sizes {
        set schematic($name) [list $model [expr {double($w) / $nf}] [expr {double($l)}] \
            [expr {$nf * $m}]]
        set drawn($name) 0
    }
    foreach {name fingers rows top bottom turn} $pieces {
        set models {}
        foreach finger $fingers {
            lassign $schematic($finger) model w l
            lappend models [list $model $w $l]
            incr drawn($finger)
        }
        if {[llength [lsort -unique $models]] != 1} {
            error "$name: fingers $fingers differ in model or size"
        }
        if {[llength $fingers] % $rows != 0} {
            error "$name: [llength $fingers] fingers do not fill $rows rows"
        }
        if {$rows > 1 && !($top && $bottom)} {
            error "$name: shared gate contacts need both top and bottom contacts"
        }
        lassign [lindex $models 0] model w l
        set device($name,model) $model
        set device($name,w) $w
        set device($name,l) $l
        set device($name,fingers) [expr {[llength $fingers] / $rows}]
        set device($name,rows) $rows
        set device($name,top) $top
        set device($name,bottom) $bottom
        set device($name,turn) $turn
        if {[string match pfet* $model]} {
            set device($name,margin) 0.18
            set device($name,reach) 0.32
        } else {
            set device($name,margin) 0.0
            set device($name,reach) 0.275
        }
    }
    foreach name [array names schematic] {
        set count [lindex $schematic($name) 3]
        if {$drawn($name) != $count} {
            error "$name: schematic has $count fingers, layout draws $drawn($name)"
        }
    }
}

# one upright piece a device, from a table of rows and gate contacts
proc upright_pieces {sizes drawing} {
    foreach {name model w l nf m} $sizes {
        set count($name) [expr {$nf * $m}]
    }
    set pieces {}
    foreach {name rows top bottom} $drawing {
        lappend pieces $name [lrepeat $count($name) $name] $rows $top $bottom 0
    }
    return $pieces
}

# generator geometry
# The outline of a pfet includes its n-well margin. Gate contact centres
# sit "reach" beyond the diffusion, and diffusion contacts 0.145 beyond
# the gate. "along" runs with the fingers and "across" over the diffusion
# width, on x and y for an upright piece and on y and x for a turned one.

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

proc span {name} {
    global device
    return [expr {$device($name,fingers) * ($device($name,l) + 0.29) + 0.29 \
        + 2 * $device($name,margin)}]
}

proc depth {name} {
    global device
    return [expr {[extent $name bottom] + ($device($name,rows) - 1) * [pitch $name] \
        + $device($name,w) + [extent $name top]}]
}

proc right {name} {
    global device
    return [expr {$device($name,x) + ($device($name,turn) ? [depth $name] : [span $name])}]
}

proc top {name} {
    global device
    return [expr {$device($name,y) + ($device($name,turn) ? [span $name] : [depth $name])}]
}

proc along {name u} {
    global device
    if {$device($name,turn)} {
        return [expr {$device($name,y) + [span $name] - $u}]
    }
    return [expr {$device($name,x) + $u}]
}

proc across {name v} {
    global device
    if {$device($name,turn)} {
        return [expr {$device($name,x) + $v}]
    }
    return [expr {$device($name,y) + $v}]
}

# a rectangle given along and across a piece, as x0 y0 x1 y1
proc frame {name a0 c0 a1 c1} {
    global device
    if {$device($name,turn)} {
        return [list $c0 $a0 $c1 $a1]
    }
    return [list $a0 $c0 $a1 $c1]
}

proc contact_at {name k} {
    global device
    return [along $name [expr {$device($name,margin) + 0.145 + $k * ($device($name,l) + 0.29)}]]
}

proc gate_at {name j} {
    global device
    return [along $name [expr {$device($name,margin) + 0.29 + $device($name,l) / 2.0 \
        + $j * ($device($name,l) + 0.29)}]]
}

proc diff_low {name {row 0}} {
    return [across $name [expr {[extent $name bottom] + $row * [pitch $name]}]]
}

proc diff_high {name {row 0}} {
    global device
    return [expr {[diff_low $name $row] + $device($name,w)}]
}

proc diff_middle {name {row 0}} {
    return [expr {([diff_low $name $row] + [diff_high $name $row]) / 2.0}]
}

# gate contact level 0 is below row 0, level n above row n-1
proc gate_level {name level} {
    global device
    if {$level == 0} {
        return [expr {[diff_low $name] - $device($name,reach)}]
    }
    return [expr {[diff_high $name [expr {$level - 1}]] + $device($name,reach)}]
}

# met1 over every gate contact of one level
proc gate_bar {name level} {
    global device
    set half [expr {($device($name,l) - 0.04) / 2.0}]
    set first [gate_at $name 0]
    set last [gate_at $name [expr {$device($name,fingers) - 1}]]
    set c [gate_level $name $level]
    return [frame $name [expr {min($first, $last) - $half}] [expr {$c - 0.115}] \
        [expr {max($first, $last) + $half}] [expr {$c + 0.115}]]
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

# wires of any width, along x and along y
proc hbar {layer x0 x1 y width} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vbar {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc track {x y0 y1} {
    rect m3 [expr {$x - 0.17}] [expr {min($y0, $y1) - 0.17}] \
        [expr {$x + 0.17}] [expr {max($y0, $y1) + 0.17}]
}

# A via area already holds the cut enclosure. The metal on each side needs
# 0.03 more (0.045 for met2 on via2) at two opposite edges, given here as
# v (along y) or h (along x).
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

proc via2 {x y {lower h}} {
    patch m2 $x $y 0.14 0.045 $lower
    patch m3 $x $y 0.17 0 h
    patch via2 $x $y 0.14 0 h
}

proc via_stack {x y {lower v}} {
    via1 $x $y $lower v
    via2 $x $y v
}

# The via area holds the cut and its metal3 enclosure, metal3 needs 0.03
# more at two opposite edges, and metal4 0.005 more all round.
proc via3 {x y {lower v}} {
    patch m3 $x $y 0.16 0.03 $lower
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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

# Stop if a generated cell is drawn other than the geometry above expects.
proc check_drawn {name expected} {
    select cell $name
    set drawn [box values]
    select clear
    foreach value $drawn edge $expected {
        if {abs($value - $edge) > 0.003} {
            error "$name drawn at $drawn, expected $expected"
        }
    }
}

# Place one generated piece with its outline's lower left at x, y. Further
# generator parameters follow the position.
proc place {name x y args} {
    global device
    set device($name,x) $x
    set device($name,y) $y
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    magic::gencell sky130::sky130_fd_pr__$device($name,model) $name \
        w $device($name,w) l $device($name,l) nf $device($name,fingers) \
        m $device($name,rows) topc $device($name,top) botc $device($name,bottom) \
        poverlap [expr {$device($name,rows) > 1}] guard 0 {*}$args
    if {$device($name,turn)} {
        select cell $name
        clockwise 90
        select clear
    }
    check_drawn $name [list $x $y [right $name] [top $name]]
}

# Label the pins of the caller's pin array as ports, in the order of the
# port table (name, class, use).
proc make_ports {ports} {
    upvar 1 pin pin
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
}

# full DRC, then the cell and its generated children into build/mag and the GDS into build/gds
# A cell built from other layout scripts' cells passes children 0, so that
# only the cell itself is written.
proc finish {cell width height root {children 1}} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "$cell: [format %.2f $width] x [format %.2f $height] um, $errors DRC errors"
    foreach {rule boxes} [drc listall why] {
        puts "  $rule ([llength $boxes])"
    }

    file mkdir $root/build/mag $root/build/gds
    cd $root/build/mag
    if {$children} {
        writeall force $cell {*}[cellname list children $cell]
    } else {
        save $cell
    }
    cd $root
    gds write $root/build/gds/$cell.gds
}
