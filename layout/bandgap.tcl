source $env(KAYGAP_ROOT)/layout/sizing.tcl

set subcells {pnp_array res_array mirror ota startup ccomp}
set ports {vdd vss vref}

# subcell views
#
# Every subcell is read from its .mag in build/mag, and its bounding box and
# pin shapes from its LEF in build/lef, both written by its own generator.
proc read_lef {name} {
    global root
    set handle [open $root/build/lef/$name.lef]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+([-0-9.]+)\s+BY\s+([-0-9.]+)} $text -> width height]
            || ![regexp {ORIGIN\s+([-0-9.]+)\s+([-0-9.]+)} $text -> origin_x origin_y]} {
        error "bandgap: build/lef/$name.lef has no SIZE or ORIGIN"
    }
    set shapes {}
    set pin ""
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} continue
        if {$pin eq ""} continue
        if {[regexp {^\s*END\s+(\S+)} $line -> name] && $name eq $pin} {
            set pin ""
        } elseif {[regexp {LAYER\s+(\S+)} $line -> layer]} {
        } elseif {[regexp {RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $pin [list $layer $x1 $y1 $x2 $y2]
        }
    }
    return [dict create x1 [expr {-$origin_x}] y1 [expr {-$origin_y}] \
        x2 [expr {$width - $origin_x}] y2 [expr {$height - $origin_y}] shapes $shapes]
}

foreach name $subcells {
    foreach {folder suffix} {mag mag lef lef} {
        if {![file exists $root/build/$folder/$name.$suffix]} {
            error "bandgap: the subcell $name has no view build/$folder/$name.$suffix;\
                build it first with layout/magic.sh $name"
        }
    }
    set view($name) [read_lef $name]
}

proc bound {name key} {
    global view
    return [dict get $view($name) $key]
}

# the pin shape of a net on one layer that reaches furthest in a direction
# (the cell's own coordinates)
proc pin_shape {name net layer side} {
    global view
    set shapes [dict get $view($name) shapes]
    if {![dict exists $shapes $net]} {
        error "bandgap: $name has no pin $net in its LEF"
    }
    set best ""
    foreach shape [dict get $shapes $net] {
        lassign $shape on x1 y1 x2 y2
        if {$on ne $layer} continue
        switch $side {
            left {set reach [expr {-$x1}]}
            right {set reach $x2}
            bottom {set reach [expr {-$y1}]}
            top {set reach $y2}
        }
        if {$best eq "" || $reach > [lindex $best 0]} {
            set best [list $reach $x1 $y1 $x2 $y2]
        }
    }
    if {$best eq ""} {
        error "bandgap: $name has no $layer shape of pin $net"
    }
    return [lrange $best 1 end]
}

# drawing helpers (um)
proc on_grid {x} {
    return [format %.3f [expr {round($x * 200.0) / 200.0}]]
}

proc set_box {x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via1 and via2 with their metal pads; from m1 up to m3 when both are asked
proc via {x y cuts} {
    foreach cut $cuts {
        set_box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        sky130::${cut}_draw
    }
    if {"via1" in $cuts} {rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    if {"via2" in $cuts} {rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
}

# instances, placed by their own origin; flip turns a cell upside down
set placed [dict create]
proc place {name x y flip} {
    global placed
    box values 0 0 0 0
    set orient [expr {$flip ? "v" : "0"}]
    set instance [getcell $name $orient child 0 0 parent [on_grid $x]um [on_grid $y]um]
    select cell $instance
    # magic goes on with an empty cell when a .mag cannot be read
    if {[box width] == 0} {
        error "bandgap: build/mag/$name.mag could not be read"
    }
    identify x[string map {pnp_array pnp res_array res} $name]
    select clear
    dict set placed $name [list $x $y [expr {$flip ? -1 : 1}]]
}

# a point of a placed subcell, from its own coordinates
proc at {name x y} {
    global placed
    lassign [dict get $placed $name] origin_x origin_y sign
    return [list [expr {$origin_x + $x}] [expr {$origin_y + $sign * $y}]]
}

# the placed pin shape, as x1 y1 x2 y2, with the side as placed
proc pin_at {name net layer side} {
    global placed
    if {[lindex [dict get $placed $name] 2] < 0} {
        set side [string map {top bottom bottom top} $side]
    }
    lassign [pin_shape $name $net $layer $side] x1 y1 x2 y2
    lassign [at $name $x1 $y1] a b
    lassign [at $name $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

proc width_of {name} {return [expr {[bound $name x2] - [bound $name x1]}]}
proc height_of {name} {return [expr {[bound $name y2] - [bound $name y1]}]}

# floorplan (um)
#
# Bottom to top: res_array; a gap with the ve2 track and a vss rail; ccomp,
# pnp_array and startup; the routing channel; mirror and ota, both turned
# upside down so that their straps and risers end on the channel. A column
# on the left takes va, vb and vtop from the resistor ports up to the
# channel, and vss down to the rails.
#
# The column runs vss, va, vb, vss, vtop from left to right. The second vss
# wire keeps vtop off vb, and the first sits 0.3 um from va as the second does
# from vb, so that both inputs see the same neighbours.
set column_vss 0.8
set column_shield 3.45
set column_x [dict create va 1.85 vb 2.65 vtop 4.25]
set left 5.1
set lower_gap 1.6
set pnp_gap 1.0
# startup's deep n-well sits 0.5 um inside its edge and the PNP bases about
# 0.8 um inside theirs, so 3.5 um keeps the 4.5 um of nwell.7
set startup_gap 3.5
set row_gap 3.0
set wide 1.2
set thin 0.5
set strap 0.6

addpath $root/build/mag
units internal
cellname create $cell
load $cell
snap internal

set res_x [expr {$left - [bound res_array x1]}]
set res_y [expr {-[bound res_array y1]}]
place res_array $res_x $res_y 0
set res_top [height_of res_array]

set row_bottom [expr {$res_top + $lower_gap}]
set row_top [expr {$row_bottom + [height_of ccomp]}]
place ccomp [expr {$left - [bound ccomp x1]}] [expr {$row_bottom - [bound ccomp y1]}] 0
set pnp_left [expr {$left + [width_of ccomp] + $pnp_gap}]
place pnp_array [expr {$pnp_left - [bound pnp_array x1]}] [expr {$row_top - [bound pnp_array y2]}] 0
set startup_left [expr {$pnp_left + [width_of pnp_array] + $startup_gap}]
place startup [expr {$startup_left - [bound startup x1]}] [expr {$row_top + [bound startup y1]}] 1

# channel tracks, bottom to top, as offsets from the top of the middle row;
# va and vb lie between two vss tracks so that both see the same neighbours
set track [dict create vss 1.0 va 2.2 vb 3.0 shield 3.8 vg 4.6 vbn 5.4 vtop 6.2 vd 7.0 vdd 8.45]
set channel 9.55
dict for {net offset} $track {
    dict set track $net [expr {$row_top + $offset}]
}
set row_a [expr {$row_top + $channel}]

set mirror_x [expr {$left - [bound mirror x1]}]
place mirror $mirror_x [expr {$row_a + [bound mirror y2]}] 1
set ota_left [expr {$left + [width_of mirror] + $row_gap}]
set ota_x [expr {$ota_left - [bound ota x1]}]
place ota $ota_x [expr {$row_a + [bound ota y2]}] 1
set top [expr {$row_a + max([height_of mirror], [height_of ota])}]
set right [expr {max($startup_left + [width_of startup], $ota_left + [width_of ota] + 1.3)}]

# channel connections: net -> list of x where a vertical lands on the track
set reach [dict create]
proc land {net x} {
    global reach
    dict lappend reach $net $x
}

# a vertical on metal3 from y down or up to the track of net, with via2 there
proc drop {net x y width} {
    global track
    set track_y [dict get $track $net]
    vwire m3 $x $y $track_y $width
    via $x $track_y via2
    land $net $x
}

# left column: resistor ports to the channel
foreach net {va vb vtop} {
    lassign [pin_at res_array $net met2 left] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set x [dict get $column_x $net]
    hwire m2 $y $x $x1 [expr {$y2 - $y1}]
    via $x $y via2
    drop $net $x $y $thin
}
lassign [pin_at res_array vref met2 left] x1 y1 x2 y2
rect m2 0 $y1 $x2 $y2
set vref_box [list 0 $y1 0.6 $y2]

# mirror straps, down from its lower edge
foreach net {vg va vb vtop vd vbn} {
    lassign [pin_at mirror $net met3 bottom] x1 y1 x2 y2
    rect m3 $x1 [expr {$y1 - 0.1}] $x2 [expr {$y1 + 0.5}]
    drop $net [expr {($x1 + $x2) / 2.0}] $y1 [expr {$x2 - $x1}]
}

# ota risers: va on the left and vb on the right, both straight down
foreach net {va vb} side {left right} {
    lassign [pin_at ota $net met3 $side] x1 y1 x2 y2
    drop $net [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.3}] $strap
}

# ota vg from its left edge down the gap to the mirror, vd down its right side
lassign [pin_at ota vg met3 left] x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2.0}]
set x [expr {$ota_left - $row_gap / 2.0}]
hwire m3 $y $x [expr {$x2 - 0.3}] $strap
drop vg $x $y $strap
lassign [pin_at ota vd met3 right] x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2.0}]
set x [expr {$x2 + 0.8}]
hwire m3 $y [expr {$x1 + 0.3}] $x $strap
drop vd $x $y $strap

# ota vbn crosses the cell on metal3, where the cell has none
lassign [pin_at ota vbn met3 top] x1 y1 x2 y2
drop vbn [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.3}] $strap

# pnp_array: e1 up to va
lassign [pin_at pnp_array e1 met2 top] x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2.0}]
via $x [expr {$y2 - 0.6}] via2
drop va $x [expr {$y2 - 0.6}] $thin

# startup: va, vg and vbn up to the channel
foreach net {va vg vbn} {
    lassign [pin_at startup $net met3 top] x1 y1 x2 y2
    drop $net [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.2}] [expr {$x2 - $x1}]
}

# ccomp: vg from the top of its spine
lassign [pin_at ccomp vg met2 left] x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2.0}]
lassign [at ccomp 0 53.25] - y
via $x $y via2
drop vg $x $y $thin

# ve2: pnp_array e2, the resistor port and startup on one track below the middle row
set ve2_y [expr {$res_top + 0.8}]
lassign [pin_at pnp_array e2 met2 bottom] x1 y1 x2 y2
set pnp_e2 [expr {($x1 + $x2) / 2.0}]
vwire m2 $pnp_e2 $ve2_y [expr {$y1 + 0.5}] $strap
lassign [pin_at res_array ve2 met2 right] x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2.0}]
set res_e2 [expr {$x2 + 0.8}]
hwire m2 $y [expr {$x2 - 0.3}] $res_e2 [expr {$y2 - $y1}]
via $res_e2 $y via2
vwire m3 $res_e2 $y $ve2_y $thin
via $res_e2 $ve2_y via2
lassign [pin_at startup ve2 met3 bottom] x1 y1 x2 y2
set startup_e2 [expr {($x1 + $x2) / 2.0}]
vwire m3 $startup_e2 [expr {$y1 + 0.2}] $ve2_y [expr {$x2 - $x1}]
via $startup_e2 $ve2_y via2
hwire m2 $ve2_y $pnp_e2 [expr {max($res_e2, $startup_e2)}] $strap

# vdd
#
# mirror and ota drop from their n-tap rings on metal2, since vdd is the top
# track; ccomp and startup rise on metal3 across the other tracks.
set vdd_y [dict get $track vdd]
foreach name {mirror ota} xs {{-32 -20 20 32} {-25 -10 10 25}} {
    lassign [pin_shape $name vdd met1 top] - ring_low - ring_high
    foreach local $xs {
        lassign [at $name $local [expr {($ring_low + $ring_high) / 2.0}]] x y
        via $x $y via1
        vwire m2 $x $y $vdd_y $strap
        land vdd $x
    }
}
lassign [pin_shape ccomp vdd met1 top] - - - ring_high
foreach local {5 30} {
    lassign [at ccomp $local [expr {$ring_high - 0.25}]] x y
    via $x $y {via1 via2}
    drop vdd $x $y $thin
}
lassign [pin_shape startup vdd met1 top] - ring_low - ring_high
lassign [at startup 8.5 [expr {($ring_low + $ring_high) / 2.0}]] x y
via $x $y {via1 via2}
drop vdd $x $y $thin

# vss
#
# The middle row ties its top rings up to the vss track on metal2, the mirror
# its lower ring down on metal3, across vdd.
set vss_y [dict get $track vss]
set pnp_width [width_of pnp_array]
foreach name {ccomp pnp_array startup} xs [list {15 45} [list [expr {0.2 * $pnp_width}] [expr {0.8 * $pnp_width}]] {10}] {
    set side [expr {$name eq "startup" ? "bottom" : "top"}]
    lassign [pin_shape $name vss met1 $side] - ring_low - ring_high
    foreach local $xs {
        lassign [at $name $local [expr {($ring_low + $ring_high) / 2.0}]] x y
        via $x $y via1
        vwire m2 $x $y $vss_y $strap
        land vss $x
    }
}
lassign [pin_shape mirror vss met1 top] - ring_low - ring_high
foreach local {-25 25} {
    lassign [at mirror $local [expr {($ring_low + $ring_high) / 2.0}]] x y
    rect m1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via $x $y {via1 via2}
    vwire m3 $x $y $vss_y $strap
    via $x $vss_y via2
    via $x [dict get $track shield] via2
    land vss $x
    land shield $x
}

# vss rails: on top of mirror and ota, and between the resistors and the
# middle row, joined by the column on the left
set rail_low [expr {$top - 0.6}]
rect m1 $left $rail_low [expr {$ota_left + [width_of ota]}] $top
lassign [pin_at ota vss met1 top] x1 y1 x2 y2
rect m1 $x1 $y1 $x2 $top
rect m1 [expr {$column_vss - 0.5}] [expr {$res_top - 0.6}] [expr {$left + [width_of res_array]}] [expr {$row_bottom + 0.5}]
rect m1 [expr {$column_vss - 0.5}] 0 [expr {$left + 1.0}] 0.6
via $column_vss 0.3 {via1 via2}
via $column_vss [expr {$res_top + 0.6}] {via1 via2}
via $column_shield 0.3 {via1 via2}
via $column_shield [expr {$res_top + 0.6}] {via1 via2}
foreach net {vss shield} {
    foreach x [list $column_vss $column_shield] {
        via $x [dict get $track $net] via2
        land $net $x
    }
}
rect m3 [expr {$column_vss - 0.5}] 0.1 [expr {$column_vss + 0.5}] [expr {[dict get $track shield] + 0.2}]
vwire m3 $column_shield 0.3 [dict get $track shield] $thin

# channel tracks, each from its first to its last landing; va, vb and the
# vss tracks share one span so that both inputs carry the same length
set span_low [dict get $column_x va]
set span_high [tcl::mathfunc::max {*}[dict get $reach vb]]
dict for {net xs} $reach {
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$net in {va vb vss shield}} {
        set low [expr {min($low, $span_low)}]
        set high [expr {max($high, $span_high)}]
    }
    set width [expr {$net in {vss vdd} ? $wide : $thin}]
    if {$net in {vss vdd}} {set low [expr {$width / 2.0}]}
    hwire m2 [dict get $track $net] $low $high $width
}

# ports in schematic order, on the left edge
proc pin {name index x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c m2
    port make $index
    port $name class inout
    port $name use [expr {$name eq "vdd" ? "power" : $name eq "vss" ? "ground" : "signal"}]
}
pin vdd 1 0 [expr {$vdd_y - 0.3}] 0.6 [expr {$vdd_y + 0.3}]
pin vss 2 0 [expr {$vss_y - 0.3}] 0.6 [expr {$vss_y + 0.3}]
pin vref 3 {*}$vref_box

# outputs
select top cell
set_box 0 0 $right $top
property FIXED_BBOX [box values]
puts "bandgap: [on_grid $right] by [on_grid $top] um, [format %.0f [expr {$right * $top}]] um2"
gds write $root/build/gds/$cell.gds
lef write $root/build/lef/$cell.lef
cd $root/build/mag
writeall force $cell
quit -noprompt
