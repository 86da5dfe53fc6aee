source $env(KAYGAP_ROOT)/layout/sizing.tcl

set mos [dict get $sizing mos]
set outputs {m1 m2 m3}
set loads {mla mlb}
set groups [concat $outputs m4 $loads]
set ports {vdd vss vg va vb vtop vd vbn}

# groups and their shared unit
set assigned [lmap name [dict keys $mos] {
    expr {[dict exists $mos $name cell] && [dict get $mos $name cell] eq $cell ? $name : [continue]}
}]
if {[lsort $assigned] ne [lsort $groups]} {
    error "mirror: the sizing puts [join $assigned {, }] in $cell, but the cell draws [join $groups {, }]"
}
foreach name $groups {
    if {![dict exists $mos $name]} {
        error "mirror: the sizing has no group $name"
    }
    set group [dict get $mos $name]
    set count($name) [dict get $group count]
    if {![string is integer -strict $count($name)] || $count($name) < 1} {
        error "mirror: $name has a count of $count($name)"
    }
    if {[dict get $group source] ne "vdd" || [dict get $group body] ne "vdd"} {
        error "mirror: $name must have its source and body on vdd"
    }
    foreach terminal {drain gate} {
        set net [dict get $group $terminal]
        if {$net ni $ports} {
            error "mirror: the $terminal of $name is on $net, which is no port of the cell"
        }
        set ${terminal}_of($name) $net
    }
}
set unit [dict get $mos m1]
set device [dict get $unit device]
set w [dict get $unit w]
set l [dict get $unit l]
foreach name $groups {
    set group [dict get $mos $name]
    if {[dict get $group device] ne $device || [dict get $group w] != $w || [dict get $group l] != $l} {
        error "mirror: $name is [dict get $group device] w=[dict get $group w] l=[dict get $group l],\
                but the rows need the unit of m1 ($device w=$w l=$l)"
    }
}
if {$device ne "sky130_fd_pr__pfet_01v8_lvt"} {
    error "mirror: the unit geometry below is that of sky130_fd_pr__pfet_01v8_lvt, not $device"
}

# row patterns
#
# Every row is centred on the cell's vertical axis. The two mirror rows are
# equal and lie at the same distance above and below the middle row, so a
# group that is mirrored about the axis in its row has its centroid at the
# centre of the array. The pairs of each group go out from the axis as ABC
# then CBA.

proc half_row {names pairs} {
    set half {}
    set round 0
    while 1 {
        set order [expr {$round % 2 ? [lreverse $names] : $names}]
        set placed 0
        foreach name $order {
            if {[dict get $pairs $name] > 0} {
                lappend half $name
                dict incr pairs $name -1
                set placed 1
            }
        }
        if {!$placed} break
        incr round
    }
    return $half
}

# mirror rows: M1, M2 and M3, half of each group a row
set centre {}
set pairs {}
foreach name $outputs {
    if {$count($name) % 2} {
        error "mirror: $name has $count($name) units; the two mirror rows take half each, so its count must be even"
    }
    set per_row [expr {$count($name) / 2}]
    if {$per_row % 2} {
        if {$centre ne ""} {
            error "mirror: $centre and $name both have an odd count a row\
                    ($count($centre) and $count($name) units); only one can take the centre slot"
        }
        set centre $name
    }
    dict set pairs $name [expr {$per_row / 2}]
}
set half [half_row $outputs $pairs]
set mirror_row [concat [lreverse $half] $centre $half]

# middle row: the load pair about the axis, M4 at both ends
#
# Two odd load counts cannot both be mirrored, because only one unit can sit
# on the axis. Their first three units then go as mla mlb mlb X mla mla mlb,
# whose centroids both fall on the axis, and X takes an odd unit of M4 or a
# dummy.
set left {}
set right {}
set centre {}
set pairs [dict create m4 [expr {$count(m4) / 2}]]
if {$count(mla) % 2 && $count(mlb) % 2} {
    foreach name $loads {
        if {$count($name) < 3} {
            error "mirror: $name has $count($name) unit; with odd counts on both\
                    loads ($count(mla) and $count(mlb)) each needs at least 3 to share a centroid"
        }
        dict set pairs $name [expr {($count($name) - 3) / 2}]
    }
    set left {mlb mlb mla}
    set right {mla mla mlb}
    set centre [expr {$count(m4) % 2 ? "m4" : "dummy"}]
} else {
    foreach name [concat $loads m4] {
        if {$count($name) % 2} {
            if {$centre ne ""} {
                error "mirror: $name has $count($name) units; an odd count needs the centre slot\
                        of the middle row, which $centre takes"
            }
            set centre $name
        }
        dict set pairs $name [expr {$count($name) / 2}]
    }
}
set half [half_row $loads $pairs]
lappend half {*}[lrepeat [dict get $pairs m4] m4]
set middle_row [concat [lreverse [concat $left $half]] $centre $right $half]

set rows [list $mirror_row $middle_row $mirror_row]
foreach row $rows {
    puts "mirror: row [join $row { }]"
}

# unit geometry, for the device turned by 90 degrees (gate length along y)
set pitch [expr {$w + 1.25}]
set gate_strip_outer [expr {$w / 2.0 + 0.435}]
set strip_inner [expr {$l / 2.0 + 0.03}]
set strip_outer [expr {$l / 2.0 + 0.26}]
set diffusion_end [expr {$l / 2.0 + 0.29}]

# routing rules beyond the device generator (um)
set track_width 0.4
set track_pitch 0.9
set channel_gap 0.6
set bar_width 0.7
set tap_offset 0.7
set bar_overlap 0.11
set stub_width 0.5
set ring_gap 1.0
set ring_metal 0.34
set well_margin 0.5
set substrate_gap 1.2
set strap_width 0.4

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

proc in_port_order {nets} {
    global ports
    set ordered {}
    foreach net $ports {
        if {$net in $nets} {lappend ordered $net}
    }
    return $ordered
}

# drain nets of each row, one track each, in port order
set row_drains {}
foreach row $rows {
    set units [lsearch -all -inline -not -exact $row dummy]
    lappend row_drains [in_port_order [lmap name $units {set drain_of($name)}]]
}
set tracks [tcl::mathfunc::max {*}[lmap nets $row_drains {llength $nets}]]

# row centres, equally spaced so that the mirror rows sit symmetric about the middle
set first_track [expr {$strip_outer + $channel_gap + $track_width / 2.0}]
set last_track [expr {$first_track + ($tracks - 1) * $track_pitch}]
set bar_low [expr {$strip_outer - $bar_overlap}]
set row_pitch [expr {$last_track + $track_width / 2.0 + $channel_gap + $bar_width + $bar_low}]
set row_y [list $row_pitch 0 [expr {-$row_pitch}]]

proc track_y {row track} {
    global row_y first_track track_pitch
    return [expr {[lindex $row_y $row] - $first_track - $track * $track_pitch}]
}

# ring and cell outline
set slots [tcl::mathfunc::max {*}[lmap row $rows {llength $row}]]
set slots [expr {$slots + 2}]
set ring_x [expr {$slots * $pitch / 2.0 + $ring_gap}]
set ring_top [expr {[lindex $row_y 0] + $diffusion_end + $ring_gap + 0.085}]
set ring_bottom [expr {[track_y 2 [expr {[llength [lindex $row_drains 2]] - 1}]] \
        - $track_width / 2.0 - $ring_gap - 0.085}]
set well_x [expr {$ring_x + $well_margin}]
set well_top [expr {$ring_top + $well_margin}]
set well_bottom [expr {$ring_bottom - $well_margin}]
set substrate_x [expr {$well_x + $substrate_gap + 0.085}]
set substrate_top [expr {$well_top + $substrate_gap + 0.085}]
set substrate_bottom [expr {$well_bottom - $substrate_gap - 0.085}]
# the outline takes in the tap implant, 0.21 um beyond the ring's centre line
set edge_x [expr {$substrate_x + 0.3}]
set edge_top [expr {$substrate_top + 0.3}]
set edge_bottom [expr {$substrate_bottom - 0.3}]

# device cell
set parameters [magic::gencell_defaults $device sky130 [list w $w l $l nf 1 guard 0 topc 1 botc 1 full_metal 1]]
set parameters [sky130::${device}_check $parameters]
set devicecell [magic::gencell_makecell sky130::$device {*}$parameters]

cellname create $cell
load $cell
box values 0 0 0 0

# units and dummies, a dummy at each row end
set placed {}
set serial [dict create]
set row_index 0
foreach row $rows y $row_y {
    set row [concat dummy $row dummy]
    set middle [expr {([llength $row] - 1) / 2.0}]
    for {set i 0} {$i < [llength $row]} {incr i} {
        set name [lindex $row $i]
        set x [expr {($i - $middle) * $pitch}]
        set instance [getcell $devicecell 90 child 0 0 parent [on_grid $x]um [on_grid $y]um]
        select cell $instance
        dict incr serial $name
        identify ${name}_[dict get $serial $name]
        select clear
        lappend placed [list $name $x $y $row_index]
    }
    incr row_index
}

# m2 segments of each net: {y low high}
set segments [dict create]
proc segment {net y x} {
    global segments
    dict lappend segments $net [list $y $x $x]
}

# sources and dummies on vdd bars, which reach the ring
#
# An n-tap under each bar keeps the far ends of the units within the 15 um
# of LU.3 from a well tap.
foreach y $row_y {
    set top [expr {$y == [lindex $row_y 0] ? $ring_top + $ring_metal / 2.0 : $y + $bar_low + $bar_width}]
    rect m1 [expr {-$ring_x}] [expr {$y + $bar_low}] $ring_x $top
    set tap [expr {$y + $l / 2.0 + $tap_offset}]
    rect nsd [expr {-$ring_x}] [expr {$tap - 0.085}] $ring_x [expr {$tap + 0.085}]
    rect li [expr {-$ring_x}] [expr {$tap - 0.085}] $ring_x [expr {$tap + 0.085}]
    rect nsc [expr {0.4 - $ring_x}] [expr {$tap - 0.085}] [expr {$ring_x - 0.4}] [expr {$tap + 0.085}]
    set_box [expr {0.5 - $ring_x}] [expr {$tap - 0.085}] [expr {$ring_x - 0.5}] [expr {$tap + 0.085}]
    sky130::mcon_draw horz
}
foreach unit $placed {
    lassign $unit name x y
    if {$name eq "dummy"} {
        rect m1 [expr {$x - $gate_strip_outer}] [expr {$y - $strip_outer}] \
                [expr {$x - $w / 2.0 + 0.1}] [expr {$y + $strip_outer}]
    }
}

# gate buses across each row, one for each gate net
set row_index 0
foreach row $rows y $row_y {
    set units [lsearch -all -inline -not -exact $row dummy]
    set nets [in_port_order [lmap name $units {set gate_of($name)}]]
    set offset [expr {-([llength $nets] - 1)}]
    foreach net $nets {
        set bus_y($row_index,$net) [expr {$y + $offset}]
        incr offset 2
    }
    incr row_index
}
foreach unit $placed {
    lassign $unit name x y row_index
    if {$name eq "dummy"} continue

    # gate, on the left gate strip, its pad turned in over the gate
    set net $gate_of($name)
    set bus $bus_y($row_index,$net)
    set_box [expr {$x - $gate_strip_outer + 0.055}] [expr {$bus - 0.13}] \
            [expr {$x - $gate_strip_outer + 0.315}] [expr {$bus + 0.13}]
    sky130::via1_draw
    segment $net $bus [expr {$x - $gate_strip_outer + 0.185}]

    # drain, down to its track in the channel below the row
    set net $drain_of($name)
    set track_y [track_y $row_index [lsearch [lindex $row_drains $row_index] $net]]
    rect m1 [expr {$x - $stub_width / 2.0}] [expr {$track_y - $track_width / 2.0}] \
            [expr {$x + $stub_width / 2.0}] [expr {$y - $strip_inner}]
    set_box [expr {$x - 0.2}] [expr {$track_y - 0.15}] [expr {$x + 0.2}] [expr {$track_y + 0.15}]
    sky130::via1_draw
    segment $net $track_y $x
}

# merge each net's pieces on one y into a segment
set merged [dict create]
dict for {net pieces} $segments {
    foreach piece $pieces {
        lassign $piece y low high
        set key [on_grid $y]
        if {[dict exists $merged $net $key]} {
            lassign [dict get $merged $net $key] low0 high0
            set low [expr {min($low, $low0)}]
            set high [expr {max($high, $high0)}]
        }
        dict set merged $net $key [list $low $high]
    }
}

# one metal3 strap a net, from its lowest segment up to the cell's top edge
set strap_nets [in_port_order [dict keys $merged]]
set first_strap [expr {-[llength $strap_nets] / 2}]
set index 0
foreach net $strap_nets {
    set x [expr {($first_strap + $index + 0.25) * $pitch}]
    set strap_x($net) $x
    set lowest $edge_top
    dict for {key span} [dict get $merged $net] {
        lassign $span low high
        set low [expr {min($low, $x) - 0.2}]
        set high [expr {max($high, $x) + 0.2}]
        rect m2 $low [expr {$key - $track_width / 2.0}] $high [expr {$key + $track_width / 2.0}]
        set_box [expr {$x - 0.15}] [expr {$key - 0.15}] [expr {$x + 0.15}] [expr {$key + 0.15}]
        sky130::via2_draw
        set lowest [expr {min($lowest, $key)}]
    }
    rect m3 [expr {$x - $strap_width / 2.0}] [expr {$lowest - 0.2}] [expr {$x + $strap_width / 2.0}] $edge_top
    incr index
}

proc ring {x_half top bottom rules} {
    global ring_metal
    set centre [expr {($top + $bottom) / 2.0}]
    set_box 0 $centre 0 $centre
    sky130::guard_ring [expr {2 * $x_half}] [expr {$top - $bottom}] $rules
    set half [expr {$ring_metal / 2.0}]
    rect m1 [expr {-$x_half - $half}] [expr {$top - $half}] [expr {$x_half + $half}] [expr {$top + $half}]
    rect m1 [expr {-$x_half - $half}] [expr {$bottom - $half}] [expr {$x_half + $half}] [expr {$bottom + $half}]
    rect m1 [expr {-$x_half - $half}] $bottom [expr {-$x_half + $half}] $top
    rect m1 [expr {$x_half - $half}] $bottom [expr {$x_half + $half}] $top
}

# the side rows of mcon are left out, as in res_array, because the kit's ring
# draws them into the corners of the top and bottom rows
#
# The kit's ring fills its inside with its substrate type, so the substrate
# ring goes first and the n-well is painted over its inside.
set ring_rules {full_metal 1 glc 1 grc 1 gtc 1 gbc 1 viagb 100 viagt 100 viagl 0 viagr 0 guard_sub_surround 0}
ring $substrate_x $substrate_top $substrate_bottom [dict merge $sky130::ruleset $ring_rules {
    plus_diff_type psd plus_contact_type psc sub_type psub}]
rect nwell [expr {-$well_x}] $well_bottom $well_x $well_top
ring $ring_x $ring_top $ring_bottom [dict merge $sky130::ruleset $ring_rules {
    plus_diff_type nsd plus_contact_type nsc sub_type nwell}]

# ports in the order of the subcell's schematic
set half [expr {$ring_metal / 2.0}]
set_box -0.3 [expr {$ring_top - $half}] 0.3 [expr {$ring_top + $half}]
label vdd c m1
port make
set_box -0.3 [expr {$substrate_top - $half}] 0.3 [expr {$substrate_top + $half}]
label vss c m1
port make
foreach net $strap_nets {
    set x $strap_x($net)
    set_box [expr {$x - $strap_width / 2.0}] [expr {$edge_top - 0.4}] [expr {$x + $strap_width / 2.0}] $edge_top
    label $net c m3
    port make
}
set index 1
foreach net $ports {
    port $net index $index
    port $net class inout
    port $net use [expr {$net eq "vdd" ? "power" : $net eq "vss" ? "ground" : "signal"}]
    incr index
}

# outputs
set_box [expr {-$edge_x}] $edge_bottom $edge_x $edge_top
property FIXED_BBOX [box values]
set units [concat {*}$rows]
set dummies [expr {[llength [lsearch -all $units dummy]] + 2 * [llength $rows]}]
puts "mirror: [expr {[llength $units] + 2 * [llength $rows] - $dummies}] units and $dummies dummies,\
        [format %.2f [magic::i2u [box width]]] by [format %.2f [magic::i2u [box height]]] um"
gds write $root/build/gds/$cell.gds
lef write $root/build/lef/$cell.lef
cd $root/build/mag
writeall force $cell $devicecell
quit -noprompt
