# three columns of one cell at the array pitch, to check the spacing between neighbours
# The Makefile names the cell in COLUMN.

set column $env(COLUMN)
set cell ${column}_x3
set columns 3
set pitch 15.0

# built column and its ports

set root [pwd]
cd $root/build/mag
load $column
box values 0 0 0 0
units microns
select top cell
set outline [box values]
select clear

set ports {}
for {set index [port first]} {$index > 0} {set index [port $index next]} {
    set name [port $index name]
    findlabel $name
    set area [box values]
    select area labels
    set layer ""
    foreach found [lindex [what -list] 1] {
        lassign $found text type
        if {$text eq $name} {
            set layer $type
        }
    }
    select clear
    if {$layer eq ""} {
        error "$column: no label for port $name"
    }
    lappend ports [list $name $layer $area [port $index class] [port $index use]]
}

# Supply rings take one name in every column and are joined a level up.
set signals {}
set supplies {}
foreach port $ports {
    if {[lindex $port 4] in {power ground}} {
        lappend supplies $port
    } else {
        lappend signals $port
    }
}

# array
# The cell is created empty rather than loaded, because a stale
# array .mag beside the column would be read and placed on again.

cellname create $cell
load $cell
box values 0 0 0 0
for {set number 1} {$number <= $columns} {incr number} {
    set x [expr {($number - 1) * $pitch}]
    getcell $column child 0 0 parent $x 0
    identify x$number
    set placed [box values]
    foreach value $placed edge $outline shift [list $x 0 $x 0] {
        if {abs($value - $edge - $shift) > 0.001} {
            error "x$number placed at $placed, expected its outline $outline moved by $x"
        }
    }
    select clear
}

# ports: signals column by column, then the supplies

proc pin {text index layer area class use shift} {
    lassign $area x0 y0 x1 y1
    box values [expr {$x0 + $shift}] $y0 [expr {$x1 + $shift}] $y1
    label $text c $layer
    port make $index
    port class $class
    port use $use
}

set index 1
for {set number 1} {$number <= $columns} {incr number} {
    set shift [expr {($number - 1) * $pitch}]
    foreach port $signals {
        lassign $port name layer area class use
        pin $name$number $index $layer $area $class $use $shift
        incr index
    }
}
foreach port $supplies {
    lassign $port name layer area class use
    for {set number 1} {$number <= $columns} {incr number} {
        pin $name $index $layer $area $class $use [expr {($number - 1) * $pitch}]
    }
    incr index
}

# save

file mkdir $root/build/gds
save $cell
gds write $root/build/gds/$cell.gds
quit -noprompt
