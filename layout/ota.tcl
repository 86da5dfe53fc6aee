source $env(KAYGAP_ROOT)/layout/sizing.tcl

set mos [dict get $sizing mos]
set ports {vdd vss vg va vb vd vbn}

# the sizing names the groups of each subcell; this layout draws exactly these
set drawn {mia mib mt mb}
set assigned {}
dict for {name unit} $mos {
    if {[dict exists $unit cell] && [dict get $unit cell] eq $cell} {
        lappend assigned $name
    }
}
if {[llength $assigned] && [lsort $assigned] ne [lsort $drawn]} {
    error "ota: the sizing puts [join $assigned {, }] in $cell, and this layout draws [join $drawn {, }]"
}

proc group {name} {
    global mos
    if {![dict exists $mos $name]} {
        error "ota: the sizing has no group $name"
    }
    return [dict get $mos $name]
}

# pair plan
#
# Each row holds half of mia and half of mib in an ABBA sequence, and the
# second row is the first with A and B swapped, so both groups have their
# centroid on the middle of the array in x and in y.
set side_a [group mia]
set side_b [group mib]
set pair_count [dict get $side_a count]
foreach name {mia mib} {
    set count [dict get [group $name] count]
    if {$count % 2 || $count < 2} {
        error "ota: $name has $count units; the common-centroid pair needs an even count of at least 2"
    }
}
if {[dict get $side_b count] != $pair_count} {
    error "ota: mia has $pair_count units and mib [dict get $side_b count]; the pair needs equal counts"
}
foreach key {device w l source body} {
    if {[dict get $side_a $key] ne [dict get $side_b $key]} {
        error "ota: mia and mib differ in $key"
    }
}
set common [dict get $side_a source]
if {[dict get $side_a body] ne $common} {
    error "ota: the pair's body must be its common source $common"
}

set first_row {}
for {set i 0} {$i < $pair_count} {incr i} {
    lappend first_row [expr {$i % 4 == 0 || $i % 4 == 3 ? "mia" : "mib"}]
}
set second_row [lmap name $first_row {expr {$name eq "mia" ? "mib" : "mia"}}]

# tail plan: mt and mb spread over one row, dummies at both ends
set tail [group mt]
set bias [group mb]
foreach key {device w l source body} {
    if {[dict get $tail $key] ne [dict get $bias $key]} {
        error "ota: mt and mb differ in $key"
    }
}
if {[dict get $tail drain] ne $common} {
    error "ota: mt must feed the pair's common source $common"
}
if {[dict get $tail source] ne "vss" || [dict get $tail body] ne "vss"} {
    error "ota: mt and mb must have source and body at vss"
}
if {[dict get $bias gate] ne [dict get $tail gate] || [dict get $bias drain] ne [dict get $tail gate]} {
    error "ota: mb must be the diode of mt's gate"
}
set keyed {}
foreach name {mt mb} {
    set count [dict get [group $name] count]
    for {set j 0} {$j < $count} {incr j} {
        lappend keyed [list [expr {($j + 0.5) / $count}] $name]
    }
}
set tail_row [lmap unit [lsort -real -index 0 $keyed] {lindex $unit 1}]

# layout rules beyond the device generator (um)
set cell_gap 1.0
set diffusion_gap 2.8
set drain_to_track 0.8
set track_pitch 1.0
set track_width 0.4
set riser_width 0.4
set strip_width 0.6
set gate_to_track 0.9
set track_to_ring 1.1
set ring_to_ring 2.0
set well_surround 0.9
set well_offset 0.3
set riser_pitch 1.2
set outer_gap 1.5

# from the kit's mos_device: gate extension, contact offsets and the cell outline
set gate_extension 0.13
set gate_to_contact 0.275
set contact_offset 0.145
set cell_margin 0.29
set cell_top 0.57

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

proc via1 {x y} {
    set_box [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    sky130::via1_draw
}

proc via2 {x y} {
    set_box [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    sky130::via2_draw
}

load $cell
box values 0 0 0 0

# one row of units
#
# A row stands on a tap strip at y0 and grows away from it, up for a sign of
# 1 and down for -1. Drain tracks lie between the strip and the devices, gate
# tracks beyond the gate contacts, and the ring side lies past them. Sources
# and dummies reach the strip on metal1; drains and gates reach their tracks
# on metal1 and drop a via onto metal2 there. Returns the offset of the ring
# side and the half width of the row.
proc draw_row {units y0 sign drain_tracks gate_tracks} {
    global mos diffusion_gap drain_to_track track_pitch track_width riser_width \
        gate_to_track track_to_ring gate_extension gate_to_contact contact_offset \
        cell_margin cell_top cell_gap placed track_spans

    set first [dict get $mos [lindex $units 0 1]]
    set w [dict get $first w]
    set l [dict get $first l]
    set width [expr {$l + 2 * $cell_margin}]
    set pitch [expr {$width + $cell_gap}]
    set middle [expr {([llength $units] - 1) / 2.0}]
    set gate_offset [expr {$diffusion_gap + $w + $gate_to_contact}]

    set offset [expr {$diffusion_gap - $drain_to_track + $track_pitch}]
    foreach track $drain_tracks {
        set offset [expr {$offset - $track_pitch}]
        set offset_of(drain,$track) $offset
    }
    set offset [expr {$gate_offset + $gate_to_track - $track_pitch}]
    foreach track $gate_tracks {
        set offset [expr {$offset + $track_pitch}]
        set offset_of(gate,$track) $offset
    }
    set ring_offset [expr {$offset + $track_to_ring}]

    for {set i 0} {$i < [llength $units]} {incr i} {
        lassign [lindex $units $i] name group index
        set unit [dict get $mos $group]
        set x [expr {($i - $middle) * $pitch}]
        if {$sign > 0} {
            set bottom [expr {$y0 + $diffusion_gap - $gate_extension}]
            set contacts {topc 1 botc 0}
        } else {
            set bottom [expr {$y0 - $diffusion_gap + $gate_extension - $w - $cell_top}]
            set contacts {topc 0 botc 1}
        }
        set_box [expr {$x - $width / 2.0}] $bottom [expr {$x - $width / 2.0}] $bottom
        set instance [expr {$name eq "dummy" ? "dummy_$index" : "${group}_$index"}]
        magic::gencell sky130::[dict get $unit device] $instance \
            w $w l $l nf 1 guard 0 {*}$contacts
        lappend placed [list $instance $x [expr {$y0 + $sign * ($diffusion_gap + $w / 2.0)}]]

        set drain_x [expr {$x - $l / 2.0 - $contact_offset}]
        set source_x [expr {$x + $l / 2.0 + $contact_offset}]
        set near [expr {$y0 + $sign * ($diffusion_gap + 0.3)}]
        set half [expr {$riser_width / 2.0}]

        # sources, and every terminal of a dummy, to the strip
        rect m1 [expr {$source_x - $half}] $y0 [expr {$source_x + $half}] $near
        if {$name eq "dummy"} {
            rect m1 [expr {$drain_x - $half}] $y0 [expr {$drain_x + $half}] $near
            rect m1 [expr {$x - $half}] [expr {$y0 + $sign * ($gate_offset - 0.1)}] \
                [expr {$x + $half}] [expr {$y0 + $sign * $ring_offset}]
            continue
        }

        # drain and gate to their tracks
        set drain [dict get $unit drain]
        set gate [dict get $unit gate]
        set drain_y [expr {$y0 + $sign * $offset_of(drain,$drain)}]
        set gate_y [expr {$y0 + $sign * $offset_of(gate,$gate)}]
        rect m1 [expr {$drain_x - $half}] [expr {$drain_y - $sign * $track_width / 2.0}] \
            [expr {$drain_x + $half}] $near
        via1 $drain_x $drain_y
        rect m1 [expr {$x - $half}] [expr {$y0 + $sign * ($gate_offset - 0.1)}] \
            [expr {$x + $half}] [expr {$gate_y + $sign * $track_width / 2.0}]
        via1 $x $gate_y
    }

    # track spans are drawn by the caller, which knows where each net leaves
    set reach [expr {$middle * $pitch + $width / 2.0}]
    foreach {kind tracks} [list drain $drain_tracks gate $gate_tracks] {
        foreach track $tracks {
            lappend track_spans [list $track [expr {$y0 + $sign * $offset_of($kind,$track)}] $reach]
        }
    }
    return [list $ring_offset $reach]
}

proc numbered {names} {
    global seen
    set units {}
    foreach name $names {
        dict incr seen $name
        lappend units [list unit $name [dict get $seen $name]]
    }
    return $units
}

proc with_dummies {units group} {
    global seen
    dict incr seen dummy
    set left [list dummy $group [dict get $seen dummy]]
    dict incr seen dummy
    set right [list dummy $group [dict get $seen dummy]]
    return [concat [list $left] $units [list $right]]
}

set seen [dict create]
set placed {}
set track_spans {}

# pair rows on a shared vt strip at y = 0
#
# The rows swap inner and outer tracks, so each net has as many units on a
# near track as on a far one.
set drain_a [dict get $side_a drain]
set drain_b [dict get $side_b drain]
set gate_a [dict get $side_a gate]
set gate_b [dict get $side_b gate]
lassign [draw_row [with_dummies [numbered $first_row] mia] 0 1 \
    [list $drain_a $drain_b] [list $gate_a $gate_b]] pair_ring pair_reach
lassign [draw_row [with_dummies [numbered $second_row] mia] 0 -1 \
    [list $drain_b $drain_a] [list $gate_b $gate_a]] pair_ring pair_reach
set pair_spans $track_spans
set track_spans {}

# vt strip between the rows
set ring_x [expr {$pair_reach + 1.2}]
rect psd [expr {-$ring_x}] -0.205 $ring_x 0.205
rect li [expr {-$ring_x}] -0.085 $ring_x 0.085
rect m1 [expr {-$ring_x + 0.6}] [expr {-$strip_width / 2.0}] [expr {$ring_x - 0.6}] [expr {$strip_width / 2.0}]
rect psc [expr {-$ring_x + 0.5}] -0.085 [expr {$ring_x - 0.5}] 0.085
rect mcon [expr {-$ring_x + 0.7}] -0.085 [expr {$ring_x - 0.7}] 0.085

# rings
#
# The side rows of mcon are left out because the kit's ring draws them into
# the corners of the top and bottom rows, closer than mcon spacing allows.
proc ring {x1 y1 x2 y2 rules} {
    global strip_width
    set_box [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] \
        [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $rules
    foreach y [list $y1 $y2] {
        rect m1 $x1 [expr {$y - $strip_width / 2.0}] $x2 [expr {$y + $strip_width / 2.0}]
    }
}
set tap_rules [dict merge $sky130::ruleset {
    plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_surround 0
    full_metal 1 glc 1 grc 1 gtc 1 gbc 1 viagb 100 viagt 100 viagl 0 viagr 0
}]
set well_rules [dict merge $sky130::ruleset [list \
    plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_surround $well_surround \
    full_metal 1 glc 1 grc 1 gtc 1 gbc 1 viagb 100 viagt 100 viagl 0 viagr 0]]

# vt ring of the isolated p-well, inside the deep n-well
ring [expr {-$ring_x}] [expr {-$pair_ring}] $ring_x $pair_ring $tap_rules

# n-well ring over the deep n-well edge, to vdd
set well_x [expr {$ring_x + $ring_to_ring}]
set well_y [expr {$pair_ring + $ring_to_ring}]
ring [expr {-$well_x}] [expr {-$well_y}] $well_x $well_y $well_rules
set deep_x [expr {$well_x + $well_offset}]
set deep_y [expr {$well_y + $well_offset}]
rect dnwell [expr {-$deep_x}] [expr {-$deep_y}] $deep_x $deep_y
set well_edge [expr {$well_y + 0.085 + $well_surround}]

# Magic writes every part of the deep n-well that holds no pwell as NWELL, so
# the isolated p-well inside the ring is painted explicitly.
set inner_x [expr {$well_x - 0.085 - $well_surround}]
set inner_y [expr {$well_y - 0.085 - $well_surround}]
rect pwell [expr {-$inner_x}] [expr {-$inner_y}] $inner_x $inner_y

# pair nets leave on metal3 risers, A side left and B side right
set riser_x(inner) [expr {$well_x + 0.085 + $well_surround + $outer_gap}]
set riser_x(outer) [expr {$riser_x(inner) + $riser_pitch}]
set exits [list $gate_a -inner $drain_a -outer $gate_b inner $drain_b outer]
foreach {net place} $exits {
    set sign [expr {[string index $place 0] eq "-" ? -1 : 1}]
    set x [expr {$sign * $riser_x([string trimleft $place -])}]
    set exit_x($net) $x
    set ys {}
    foreach span $pair_spans {
        lassign $span track y reach
        if {$track ne $net} continue
        rect m2 [expr {$x - $sign * 0.15}] [expr {$y - $track_width / 2.0}] \
            [expr {-$sign * $reach}] [expr {$y + $track_width / 2.0}]
        via2 $x $y
        lappend ys $y
    }
    rect m3 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# tail row below the pair, outside the deep n-well
#
# The vss ring's lower side is the source strip of the row.
set tail_units [with_dummies [numbered $tail_row] mt]
set tail_drain [dict get $tail drain]
set bias_drain [dict get $bias drain]
set bias_gate [dict get $tail gate]
set tail_w [dict get $tail w]
set tail_ring [expr {$diffusion_gap + $tail_w + $gate_to_contact + $gate_to_track + $track_to_ring}]
set tail_y [expr {-$well_edge - $outer_gap - $tail_ring}]
lassign [draw_row $tail_units $tail_y 1 [list $tail_drain $bias_drain] [list $bias_gate]] \
    tail_ring tail_reach
set tail_x [expr {$tail_reach + 1.2}]
ring [expr {-$tail_x}] $tail_y $tail_x [expr {$tail_y + $tail_ring}] $tap_rules

# tail tracks: vt rises to the pair at x = 0, vbn joins on the right
set bias_x [expr {$tail_x + $outer_gap}]
set bias_ys {}
foreach span $track_spans {
    lassign $span track y reach
    if {$track eq $tail_drain} {
        rect m2 [expr {-$reach}] [expr {$y - $track_width / 2.0}] $reach [expr {$y + $track_width / 2.0}]
        via2 0 $y
        set vt_y $y
    } else {
        rect m2 [expr {-$reach}] [expr {$y - $track_width / 2.0}] [expr {$bias_x + 0.15}] [expr {$y + $track_width / 2.0}]
        via2 $bias_x $y
        lappend bias_ys $y
    }
}
rect m3 [expr {$bias_x - 0.3}] [expr {[tcl::mathfunc::min {*}$bias_ys] - 0.2}] \
    [expr {$bias_x + 0.3}] [expr {[tcl::mathfunc::max {*}$bias_ys] + 0.2}]

# vt lands on the strip between the pair rows, which carries the source
# current, and on the ring it passes
rect m3 -0.3 [expr {$vt_y - 0.2}] 0.3 0.2
foreach y [list [expr {-$pair_ring}] 0] {
    via1 0 $y
    via2 0 $y
}

# ports in schematic order
proc pin {net layer x y} {
    global ports
    set_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    select area label
    port make [expr {[lsearch $ports $net] + 1}]
    port class inout
    port use [expr {$net eq "vdd" ? "power" : $net eq "vss" ? "ground" : "signal"}]
    select clear
}
pin vdd m1 0 $well_y
pin vss m1 0 $tail_y
foreach net [list $gate_a $drain_a $gate_b $drain_b] {
    pin $net m3 $exit_x($net) 0
}
pin $bias_gate m3 $bias_x [expr {[tcl::mathfunc::min {*}$bias_ys] + 0.5}]

# placement record
foreach unit [lsort -index 0 $placed] {
    lassign $unit name x y
    puts "ota: place $name [format %.3f $x] [format %.3f $y]"
}

# outputs
#
# The units are set before the box is read: magic::gencell leaves them
# changed, and FIXED_BBOX then came out at twice the size of the cell.
units internal
select top cell
property FIXED_BBOX [box values]
puts "ota: pair $first_row / $second_row, tail $tail_row, [magic::i2u [box width]] by [magic::i2u [box height]] um"
gds write $root/build/gds/$cell.gds
lef write $root/build/lef/$cell.lef
cd $root/build/mag
writeall force
quit -noprompt
