source $env(KAYGAP_ROOT)/layout/sizing.tcl

# array plan
set pnp [dict get $sizing pnp]
set device [dict get $pnp device]
set ratio [dict get $pnp ratio]
set rows [dict get $pnp rows]
set columns [dict get $pnp columns]

if {$rows % 2 == 0 || $columns % 2 == 0 || $rows < 5 || $columns < 5} {
    error "pnp_array: rows and columns must be odd and at least 5"
}
if {($rows - 2) * ($columns - 2) - 1 != $ratio} {
    error "pnp_array: ratio $ratio does not fill the $rows x $columns array inside its dummy ring"
}
set centre_row [expr {$rows / 2}]
set centre_column [expr {$columns / 2}]

proc role {row column} {
    global rows columns centre_row centre_column
    if {$row == 0 || $column == 0 || $row == $rows - 1 || $column == $columns - 1} {
        return dummy
    }
    if {$row == $centre_row && $column == $centre_column} {
        return q1
    }
    return q2
}

# all sizes in internal units of 5 nm
units internal
set defaults [sky130::${device}_defaults]
set pitch_x [expr {round([dict get $defaults xstep] * 200)}]
set pitch_y [expr {round([dict get $defaults ystep] * 200)}]

# kit cell geometry
set size 1340
set centre 670
set collector_outer 26
set collector_inner 125
set base_outer 189
set emitter_low 365
set emitter_high 975
set half_width 100

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

cellname create $cell
load $cell
snap internal

# unit cells
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box values $x $y $x $y
        magic::gencell sky130::$device [role $row $column]_r${row}_c${column} nx 1 ny 1
    }
}
set width [expr {($columns - 1) * $pitch_x + $size}]
set height [expr {($rows - 1) * $pitch_y + $size}]

# base to collector, both sides of every unit
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y + $centre}]
        rect locali [expr {$x + $collector_inner - 5}] [expr {$y - $half_width}] \
            [expr {$x + $base_outer + 5}] [expr {$y + $half_width}]
        rect locali [expr {$x + $size - $base_outer - 5}] [expr {$y - $half_width}] \
            [expr {$x + $size - $collector_inner + 5}] [expr {$y + $half_width}]
    }
}

# vss ring on the outer collector ring
# the contact stays 70 nm inside the metal1 ring, which is the enclosure mcon needs on every side
set inset 14
rect metal1 $collector_outer $collector_outer [expr {$width - $collector_outer}] $collector_inner
rect metal1 $collector_outer [expr {$height - $collector_inner}] [expr {$width - $collector_outer}] [expr {$height - $collector_outer}]
rect metal1 $collector_outer $collector_outer $collector_inner [expr {$height - $collector_outer}]
rect metal1 [expr {$width - $collector_inner}] $collector_outer [expr {$width - $collector_outer}] [expr {$height - $collector_outer}]
set low [expr {$collector_outer + $inset}]
set high [expr {$collector_inner - $inset}]
rect mcon $low $low [expr {$width - $low}] $high
rect mcon $low [expr {$height - $high}] [expr {$width - $low}] [expr {$height - $low}]
rect mcon $low $low $high [expr {$height - $low}]
rect mcon [expr {$width - $high}] $low [expr {$width - $low}] [expr {$height - $low}]

# emitters: q2 units joined to their q2 neighbours, dummies out to the vss ring
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        set role [role $row $column]
        if {$role eq "q2"} {
            if {[role $row [expr {$column + 1}]] eq "q2"} {
                rect metal1 [expr {$x + $emitter_high - $half_width}] [expr {$y + $centre - $half_width}] \
                    [expr {$x + $pitch_x + $emitter_low + $half_width}] [expr {$y + $centre + $half_width}]
            }
            if {[role [expr {$row + 1}] $column] eq "q2"} {
                rect metal1 [expr {$x + $centre - $half_width}] [expr {$y + $emitter_high - $half_width}] \
                    [expr {$x + $centre + $half_width}] [expr {$y + $pitch_y + $emitter_low + $half_width}]
            }
        } elseif {$role eq "dummy"} {
            set left [expr {$x + $centre - $half_width}]
            set right [expr {$x + $centre + $half_width}]
            set bottom [expr {$y + $centre - $half_width}]
            set top [expr {$y + $centre + $half_width}]
            if {$row == 0} {
                rect metal1 $left $collector_outer $right [expr {$y + $emitter_low + $half_width}]
            } elseif {$row == $rows - 1} {
                rect metal1 $left [expr {$y + $emitter_high - $half_width}] $right [expr {$height - $collector_outer}]
            } elseif {$column == 0} {
                rect metal1 $collector_outer $bottom [expr {$x + $emitter_low + $half_width}] $top
            } else {
                rect metal1 [expr {$x + $emitter_high - $half_width}] $bottom [expr {$width - $collector_outer}] $top
            }
        }
    }
}

# e1 leaves q1 upwards and e2 leaves the lowest q2 of the centre column downwards, both on metal2
set spine [expr {$centre_column * $pitch_x + $centre}]
set q1_y [expr {$centre_row * $pitch_y + $centre}]
set q2_y [expr {$pitch_y + $centre}]
rect via1 [expr {$spine - $half_width}] [expr {$q1_y - $half_width}] [expr {$spine + $half_width}] [expr {$q1_y + $half_width}]
rect via1 [expr {$spine - $half_width}] [expr {$q2_y - $half_width}] [expr {$spine + $half_width}] [expr {$q2_y + $half_width}]
rect metal2 [expr {$spine - $half_width - 20}] [expr {$q1_y - $half_width - 20}] [expr {$spine + $half_width + 20}] $height
rect metal2 [expr {$spine - $half_width - 20}] 0 [expr {$spine + $half_width + 20}] [expr {$q2_y + $half_width + 20}]

# ports
proc pin {name layer index use x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name FreeSans 100 0 0 0 center $layer
    select area label
    port make $index
    port class inout
    port use $use
    select clear
}
pin e1 metal2 1 signal [expr {$spine - $half_width - 20}] [expr {$height - 2 * $half_width}] [expr {$spine + $half_width + 20}] $height
pin e2 metal2 2 signal [expr {$spine - $half_width - 20}] 0 [expr {$spine + $half_width + 20}] [expr {2 * $half_width}]
pin vss metal1 3 ground $collector_outer [expr {$q1_y - $half_width}] $collector_inner [expr {$q1_y + $half_width}]

# views
select top cell
puts "pnp_array: $rows x $columns units, [expr {$width / 200.0}] x [expr {$height / 200.0}] um"
gds write $root/build/gds/$cell.gds
lef write $root/build/lef/$cell.lef
save $cell
file copy -force $cell.mag $root/build/mag/$cell.mag
quit -noprompt
