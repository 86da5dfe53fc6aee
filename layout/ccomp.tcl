source $env(KAYGAP_ROOT)/layout/sizing.tcl

# unit group
set group mc
if {![dict exists $sizing mos $group]} {
    error "ccomp: the sizing has no mos group $group"
}
set unit [dict get $sizing mos $group]
foreach key {device w l count gate drain source body} {
    if {![dict exists $unit $key]} {
        error "ccomp: mos group $group has no $key"
    }
}
if {[dict exists $unit cell] && [dict get $unit cell] ne $cell} {
    error "ccomp: mos group $group belongs to the cell [dict get $unit cell], not $cell"
}
set device [dict get $unit device]
set w [dict get $unit w]
set l [dict get $unit l]
set count [dict get $unit count]
if {![string is integer -strict $count] || $count < 1} {
    error "ccomp: mos group $group has a count of $count, and at least one unit is needed"
}
if {![string match sky130_fd_pr__pfet_01v8* $device]} {
    error "ccomp: $device is not a pfet_01v8, and only a pfet fits the n-well of this cell"
}
if {[dict get $unit gate] ne "vg"} {
    error "ccomp: the gate of $group is [dict get $unit gate], not vg"
}
foreach key {drain source body} {
    if {[dict get $unit $key] ne "vdd"} {
        error "ccomp: the $key of $group is [dict get $unit $key], not vdd"
    }
}
# the offsets below are the generator's for a unit without dogbones
if {$w < 1 || $l < 1} {
    error "ccomp: w $w and l $l must both be at least 1 um"
}

# near-square array, filled row by row from the bottom; the top row may hold gaps
set columns [expr {int(ceil(sqrt($count)))}]
set rows [expr {($count + $columns - 1) / $columns}]
set gaps [expr {$rows * $columns - $count}]

proc occupied {row column} {
    global rows columns count
    if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
        return 0
    }
    return [expr {$row * $columns + $column < $count}]
}

# layout rules beyond the device generator (um)
set pitch_x [expr {$l + 1.6}]
set pitch_y [expr {$w + 1.3}]
set bar_width [expr {$pitch_x - $l - 0.6}]
set rail_width 0.5
set spine_width 0.6
set strip_width 0.6
set ring_gap 1.2
set tap_inset 0.6

# generator geometry, from the unit centre
set contact_x [expr {$l / 2.0 + 0.03}]
set gate_x [expr {$l / 2.0 - 0.02}]

proc on_grid {x} {
    return [format %.3f [expr {round($x * 200.0) / 200.0}]]
}

proc set_box {x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

cellname create $cell
load $cell
box values 0 0 0 0

# units
#
# gencell places an instance by its lower left corner, so the first unit is
# measured and moved, and every other unit is placed by its centre.
set index 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {![occupied $row $column]} continue
        incr index
        set name ${group}_$index
        if {$index == 1} {
            magic::gencell sky130::$device $name w $w l $l nf 1 guard 0
            select cell $name
            set half_x [expr {[magic::i2u [box width]] / 2.0}]
            set half_y [expr {[magic::i2u [box height]] / 2.0}]
            move to [on_grid -$half_x]um [on_grid -$half_y]um
        } else {
            set x [expr {$column * $pitch_x - $half_x}]
            set y [expr {$row * $pitch_y - $half_y}]
            set_box $x $y $x $y
            magic::gencell sky130::$device $name w $w l $l nf 1 guard 0
        }
        select clear
    }
}

# ring lines and outer bounds
set left [expr {-$pitch_x / 2.0}]
set right [expr {($columns - 0.5) * $pitch_x}]
proc strip_y {boundary} {
    global pitch_y w
    return [expr {$boundary * $pitch_y - $w / 2.0 - 0.65}]
}
set bottom [expr {[strip_y 0] - 1.0}]
set top [expr {[strip_y $rows] + 1.0}]

# vdd: a bar on every column boundary, joined to the contacts of the units beside it
for {set boundary 0} {$boundary <= $columns} {incr boundary} {
    set x [expr {($boundary - 0.5) * $pitch_x}]
    rect m1 [expr {$x - $bar_width / 2.0}] $bottom [expr {$x + $bar_width / 2.0}] $top
    for {set row 0} {$row < $rows} {incr row} {
        if {![occupied $row [expr {$boundary - 1}]] && ![occupied $row $boundary]} continue
        set y [expr {$row * $pitch_y}]
        rect m1 [expr {$x - $pitch_x / 2.0 + $contact_x}] [expr {$y - $w / 2.0}] \
            [expr {$x + $pitch_x / 2.0 - $contact_x}] [expr {$y + $w / 2.0}]
    }
}

# vg: gate contacts on each row boundary, joined on metal2 to a spine on the left
set spine [expr {$left - $ring_gap / 2.0}]
for {set boundary 0} {$boundary <= $rows} {incr boundary} {
    set y [strip_y $boundary]
    for {set column 0} {$column < $columns} {incr column} {
        if {![occupied [expr {$boundary - 1}] $column] && ![occupied $boundary $column]} continue
        set x [expr {$column * $pitch_x}]
        rect m1 [expr {$x - $gate_x}] [expr {$y - 0.445}] [expr {$x + $gate_x}] [expr {$y + 0.445}]
        set_box [expr {$x - $gate_x + 0.3}] [expr {$y - 0.15}] [expr {$x + $gate_x - 0.3}] [expr {$y + 0.15}]
        sky130::via1_draw
    }
    rect m2 [expr {$spine - $spine_width / 2.0}] [expr {$y - $strip_width / 2.0}] \
        [expr {($columns - 1) * $pitch_x + $gate_x}] [expr {$y + $strip_width / 2.0}]
}
rect m2 [expr {$spine - $spine_width / 2.0}] [expr {[strip_y 0] - $strip_width / 2.0}] \
    [expr {$spine + $spine_width / 2.0}] [expr {[strip_y $rows] + $strip_width / 2.0}]

# guard rings
#
# The side rows of mcon are left out because the kit's ring draws them into
# the corners of the top and bottom rows, closer than mcon spacing allows.
proc ring {x1 y1 x2 y2 rules} {
    global rail_width
    set_box [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] \
        [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $rules
    foreach y [list $y1 $y2] {
        rect m1 $x1 [expr {$y - $rail_width / 2.0}] $x2 [expr {$y + $rail_width / 2.0}]
    }
}
set ring_rules [dict merge $sky130::ruleset {
    full_metal 1 glc 1 grc 1 gtc 1 gbc 1 viagb 100 viagt 100 viagl 0 viagr 0
}]

# p-tap ring to vss, drawn first because the kit fills the inside with its substrate type
set outer_left [expr {$left - $ring_gap}]
set outer_right [expr {$right + $ring_gap}]
set outer_bottom [expr {$bottom - $ring_gap}]
set outer_top [expr {$top + $ring_gap}]
ring $outer_left $outer_bottom $outer_right $outer_top [dict merge $ring_rules {
    plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_surround 0
}]

# n-tap ring to vdd, which fills its inside with n-well
ring $left $bottom $right $top [dict merge $ring_rules {
    plus_diff_type nsd plus_contact_type nsc sub_type nwell
}]

# n-tap under every inner vdd bar, since a ring alone leaves the middle of a
# 20 um unit more than 15 um from a tap (LU.3)
set tap_length [expr {$top - $bottom - 2 * $tap_inset}]
for {set boundary 1} {$boundary < $columns} {incr boundary} {
    set x [expr {($boundary - 0.5) * $pitch_x}]
    rect nsd [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
    set_box $x [expr {($bottom + $top) / 2.0}] $x [expr {($bottom + $top) / 2.0}]
    sky130::draw_contact 0 $tap_length 0 0.08 0.17 nsd nsc li vert
    set_box [expr {$x - 0.085}] [expr {$bottom + $tap_inset}] [expr {$x + 0.085}] [expr {$top - $tap_inset}]
    sky130::mcon_draw vert
}

# ports in schematic order
proc pin {name layer index use x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port $name class inout
    port $name use $use
}
set middle [expr {($columns - 1) * $pitch_x / 2.0}]
pin vdd m1 1 power [expr {$middle - 0.25}] [expr {$top - 0.25}] [expr {$middle + 0.25}] [expr {$top + 0.25}]
pin vss m1 2 ground [expr {$middle - 0.25}] [expr {$outer_bottom - 0.25}] [expr {$middle + 0.25}] [expr {$outer_bottom + 0.25}]
pin vg m2 3 signal [expr {$spine - 0.25}] [expr {($bottom + $top) / 2.0 - 0.25}] \
    [expr {$spine + 0.25}] [expr {($bottom + $top) / 2.0 + 0.25}]

# outputs
select top cell
# box values print in internal units here while property reads lambda, so the units are set first
units internal
property FIXED_BBOX [box values]
puts "ccomp: $count units of w $w l $l in $rows x $columns with $gaps gaps,\
    [magic::i2u [box width]] by [magic::i2u [box height]] um"
gds write $root/build/gds/$cell.gds
lef write $root/build/lef/$cell.lef
cd $root/build/mag
writeall force $cell [instance list celldef ${group}_1]
quit -noprompt
