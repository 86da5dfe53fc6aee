source $env(KAYGAP_ROOT)/layout/sizing.tcl

# groups of the start-up comparator
set mos [dict get $sizing mos]
foreach group {ms msa mse msd mso mst mk} {
    if {![dict exists $mos $group]} {
        error "startup: the sizing has no MOS group $group"
    }
    set unit($group) [dict get $mos $group]
    set count($group) [dict get $unit($group) count]
    if {![string is integer -strict $count($group)] || $count($group) < 1} {
        error "startup: $group has a count of $count($group), not a whole number of units"
    }
}
if {![dict exists $unit(ms) series] || [dict get $unit(ms) series] ne "true"} {
    error "startup: ms must be a series stack"
}
if {$count(ms) < 2} {
    error "startup: the series stack ms needs 2 or more units, not $count(ms)"
}
# msd sits beside the second unit and mso beside the last, so a stack of two
# would put both loads on one track
if {$count(ms) < 3} {
    error "startup: the series stack ms has $count(ms) units; the loads beside it need 3 or more"
}
foreach group {msd mso mst mk} {
    if {$count($group) != 1} {
        error "startup: $group must be one unit, not $count($group)"
    }
}
foreach {first second} {msa mse msd mso} {
    if {[dict get $unit($first) w] != [dict get $unit($second) w]
            || [dict get $unit($first) l] != [dict get $unit($second) l]} {
        error "startup: $first and $second must have one size, as they share a column of the layout"
    }
}
if {[dict get $unit(msa) device] ne [dict get $unit(mse) device]} {
    error "startup: msa and mse must be one device type to be matched"
}

# layout rules beyond the device generator (um)
set via_half 0.13
set track_half 0.18
set trunk_half 0.2
set ring_metal 0.3
set bar 0.3

proc on_grid {x} {
    return [format %.3f [expr {round($x * 200.0) / 200.0}]]
}

proc set_box {x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    set_box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# device outline from the generator's rules: half length of the diffusion,
# centre of the source and drain contacts, centre of the gate contacts
proc outline {group} {
    global unit
    set w [dict get $unit($group) w]
    set l [dict get $unit($group) l]
    set gate_contact [expr {[string match *pfet* [dict get $unit($group) device]] ? 0.32 : 0.275}]
    return [dict create w $w l $l \
        diff [expr {$l / 2.0 + 0.29}] \
        contact [expr {$l / 2.0 + 0.145}] \
        pad [expr {$w / 2.0 + $gate_contact}] \
        poly [expr {$w / 2.0 + $gate_contact + 0.165}]]
}
foreach group {ms msa msd mst mk} {
    set shape($group) [outline $group]
}
set shape(mse) $shape(msa)
set shape(mso) $shape(msd)
proc get {group key} {
    global shape
    return [dict get $shape($group) $key]
}

foreach group {ms msa mse msd mso mst mk} {
    if {[get $group w] < 0.5 || [get $group l] < 0.5} {
        error "startup: $group is [get $group w] by [get $group l] um; the routing needs w and l of 0.5 um or more"
    }
}

# input row: msa and mse on one centroid
#
# Every order of the units with up to two dummies is tried, and the first
# whose msa and mse centroids coincide is kept, with fewest dummies and msa
# nearest the middle. One dummy more closes the row at each end.
proc arrangements {a e d} {
    if {$a + $e + $d == 0} {return {{}}}
    set result {}
    foreach {kind left} [list A [list [expr {$a - 1}] $e $d] E [list $a [expr {$e - 1}] $d] D [list $a $e [expr {$d - 1}]]] {
        if {[lindex $left 0] < 0 || [lindex $left 1] < 0 || [lindex $left 2] < 0} continue
        foreach tail [arrangements {*}$left] {
            lappend result [concat $kind $tail]
        }
    }
    return $result
}

proc centroid {row kind} {
    set sum 0
    set n 0
    foreach i [lsearch -all $row $kind] {
        incr sum $i
        incr n
    }
    return [expr {double($sum) / $n}]
}

if {$count(msa) + $count(mse) > 10} {
    error "startup: $count(msa) msa and $count(mse) mse units are more than the input row takes (10)"
}
set pattern {}
for {set dummies 0} {$dummies <= 2 && $pattern eq ""} {incr dummies} {
    set best {}
    foreach row [arrangements $count(msa) $count(mse) $dummies] {
        if {[lindex $row 0] eq "D" || [lindex $row end] eq "D"} continue
        if {abs([centroid $row A] - [centroid $row E]) > 1e-9} continue
        set off [expr {abs([centroid $row A] - ([llength $row] - 1) / 2.0)}]
        if {$best eq "" || $off < [lindex $best 0]} {
            set best [list $off $row]
        }
    }
    if {$best ne ""} {set pattern [lindex $best 1]}
}
if {$pattern eq ""} {
    error "startup: no order of $count(msa) msa and $count(mse) mse units shares one centroid"
}
set pattern [concat D $pattern D]
puts "startup: input row [join $pattern {}]"

# floor plan
#
# Three stacked regions, bottom to top: the substrate with mk and mst in a
# vss ring; the p-well of msa and mse over deep n-well, tied to vsc by its own
# ring; the pfets. One n-well with a hole for the p-well covers the deep
# n-well and the pfets, and its vdd ring runs round both.
set slot_pitch [expr {2 * [get msa diff] + 0.42}]
set slots [llength $pattern]
set row_half [expr {($slots - 1) * $slot_pitch / 2.0 + [get msa diff]}]
set ptap_x [expr {$row_half + 0.6}]
set hole_x [expr {$ptap_x + 0.6}]
set well_x [expr {$hole_x + 1.7}]
set ring_x [expr {$well_x - 0.3}]

set ms_pitch [expr {2 * [get ms poly] + 0.33}]
set link_gap 0.14
set ms_x [expr {-$ring_x + 0.5 + $bar + $link_gap + [get ms contact] + 0.115}]
set load_x [expr {$ms_x + [get ms contact] + 0.115 + $link_gap + $bar + 0.6 + [get msd diff]}]
set vdd_bar_x [expr {$load_x + [get msd contact] + 0.115 + 0.5}]
if {$vdd_bar_x + $bar + 0.6 > $ring_x || $ms_x - [get ms diff] < -$ring_x + 0.5} {
    set width_needed [expr {2 * $ring_x}]
    error "startup: the pfets do not fit beside each other in the $width_needed um wide well"
}

# substrate row
set sub_y 0.0
set sub_half [expr {max([get mst poly], [get mk poly]) + 0.9}]
set mk_x [expr {-$ring_x + 0.8 + [get mk diff]}]
set mst_x [expr {$ring_x - 2.0 - [get mst diff]}]
set mk_bar_x [expr {$mk_x + [get mk contact] + 0.115 + 0.35}]
set mst_bar_x [expr {$mst_x + [get mst contact] + 0.115 + 0.35}]
if {$mk_bar_x + $bar + 0.6 > $mst_x - [get mst diff]} {
    error "startup: mk and mst do not fit beside each other in the substrate ring"
}

# well and p-well heights
set well_bottom [expr {$sub_y + $sub_half + 0.5}]
set hole_bottom [expr {$well_bottom + 1.6}]
set row_y [expr {$hole_bottom + 0.6 + [get msa poly] + 1.75}]
set ptap_half [expr {$row_y - $hole_bottom - 0.6}]
set hole_top [expr {$row_y + $ptap_half + 0.6}]
set ms_y0 [expr {$hole_top + 0.5 + [get ms poly]}]
set ms_top [expr {$ms_y0 + ($count(ms) - 1) * $ms_pitch}]
set msd_y [expr {$ms_y0 + $ms_pitch}]
set mso_y $ms_top
if {$mso_y - $msd_y < 2 * [get msd poly] + 0.5} {
    error "startup: msd and mso do not fit beside the stack ms"
}
set well_top [expr {max($ms_top + [get ms poly], $mso_y + [get msd poly]) + 1.0}]
set cell_bottom [expr {$sub_y - $sub_half - $ring_metal}]

# tracks on metal2 within the input row, and trunks on metal3
set su_y [expr {$row_y - 1.2}]
set vsd_y $row_y
set vsc_y [expr {$row_y + 1.2}]
set va_y [expr {$row_y - [get msa poly] - 0.55}]
set ve2_y [expr {$row_y + [get msa poly] + 0.55}]
if {[get msa w] < 3.0} {
    error "startup: msa and mse need w of 3 um or more for three tracks across the row"
}
set trunk_x [dict create vg [expr {$mk_x - [get mk contact] + 0.95}] va -9.0 su -6.0 vsd -3.0 vsc 0.0 ve2 3.0 vbn 6.0]

# device cells
units internal
cellname create $cell
load $cell
snap internal
box values 0 0 0 0

set devicecells [dict create]
proc place {group name x y} {
    global unit devicecells
    set device [dict get $unit($group) device]
    box values 0 0 0 0
    magic::gencell sky130::$device $name w [dict get $unit($group) w] l [dict get $unit($group) l] \
        nf 1 m 1 guard 0 topc 1 botc 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[magic::u2i [on_grid $x]] - ($x1 + $x2) / 2}]
    set dy [expr {[magic::u2i [on_grid $y]] - ($y1 + $y2) / 2}]
    move to [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    select clear
    dict set devicecells [instance list celldef $name] 1
}

proc via1 {x y} {
    global via_half
    set_box [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
    sky130::via1_draw
}

# a terminal dropped onto its net's trunk: via1 at the terminal, metal2 to
# the trunk, via2 on it
set reach [dict create]
proc drop {net x y} {
    global trunk_x track_half reach
    set tx [dict get $trunk_x $net]
    via1 $x $y
    rect m2 [expr {min($x, $tx) - 0.13}] [expr {$y - $track_half}] [expr {max($x, $tx) + 0.14}] [expr {$y + $track_half}]
    set_box [expr {$tx - 0.14}] [expr {$y - 0.14}] [expr {$tx + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
    dict lappend reach $net $y
}

# substrate: mk and mst
place mk mk_1 $mk_x $sub_y
place mst mst_1 $mst_x $sub_y

drop vg [expr {$mk_x - [get mk contact]}] $sub_y
drop su [expr {[dict get $trunk_x su] + 0.6}] [expr {$sub_y - [get mk pad]}]
drop vsc [expr {$mst_x - [get mst contact]}] [expr {$sub_y + 1.0}]
drop vbn $mst_x [expr {$sub_y + [get mst pad]}]

# sources to the bottom of the vss ring
set ring_bottom [expr {$sub_y - $sub_half}]
foreach {group x bar_x stub_y} [list mk $mk_x $mk_bar_x $sub_y mst $mst_x $mst_bar_x [expr {$sub_y - [get mst w] / 4.0}]] {
    set strip [expr {$x + [get $group contact]}]
    set half [expr {min(0.2, [get $group w] / 2.0 - 0.05)}]
    rect m1 [expr {$strip - 0.1}] [expr {$stub_y - $half}] [expr {$bar_x + $bar}] [expr {$stub_y + $half}]
    rect m1 $bar_x $ring_bottom [expr {$bar_x + $bar}] [expr {$stub_y + $half}]
}

# input row
set seen [dict create]
set slot_x {}
for {set i 0} {$i < $slots} {incr i} {
    set kind [lindex $pattern $i]
    set group [dict get {A msa E mse D dummy} $kind]
    dict incr seen $group
    set x [expr {($i - ($slots - 1) / 2.0) * $slot_pitch}]
    lappend slot_x $x
    place msa ${group}_[dict get $seen $group] $x $row_y
    set drain [expr {$x - [get msa contact]}]
    set source [expr {$x + [get msa contact]}]
    set top_pad [expr {$row_y + [get msa pad]}]
    set bottom_pad [expr {$row_y - [get msa pad]}]
    switch $kind {
        A {
            via1 $drain $su_y
            rect m1 [expr {$x - 0.15}] [expr {$bottom_pad + 0.1}] [expr {$x + 0.15}] $va_y
            via1 $x $va_y
            via1 $source $vsc_y
        }
        E {
            via1 $drain $vsd_y
            rect m1 [expr {$x - 0.15}] [expr {$top_pad - 0.1}] [expr {$x + 0.15}] $ve2_y
            via1 $x $ve2_y
            via1 $source $vsc_y
        }
        D {
            via1 $drain $vsc_y
            via1 $source $vsc_y
            rect m1 [expr {$x - 0.15}] [expr {$top_pad - 0.1}] [expr {$x + 0.15}] [expr {$row_y + $ptap_half}]
        }
    }
}
set a_x [lmap x $slot_x kind $pattern {expr {$kind eq "A" ? $x : [continue]}}]
set e_x [lmap x $slot_x kind $pattern {expr {$kind eq "E" ? $x : [continue]}}]
set a_drain [lmap x $a_x {expr {$x - [get msa contact]}}]
set e_drain [lmap x $e_x {expr {$x - [get msa contact]}}]
proc span {net y xs} {
    global trunk_x track_half reach
    set tx [dict get $trunk_x $net]
    set low [expr {min($tx, [tcl::mathfunc::min {*}$xs]) - 0.13}]
    set high [expr {max($tx, [tcl::mathfunc::max {*}$xs]) + 0.13}]
    rect m2 $low [expr {$y - $track_half}] $high [expr {$y + $track_half}]
    set_box [expr {$tx - 0.14}] [expr {$y - 0.14}] [expr {$tx + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
    dict lappend reach $net $y
}
span su $su_y $a_drain
span vsd $vsd_y $e_drain
span vsc $vsc_y [list [expr {[lindex $slot_x 0] - [get msa contact]}] [expr {[lindex $slot_x end] + [get msa contact]}]]
span va $va_y $a_x
span ve2 $ve2_y $e_x

# p-well ring on vsc, and the vsc trunk onto it
set ring_rules [dict merge $sky130::ruleset {
    plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_surround 0
    full_metal 1 glc 1 grc 1 gtc 1 gbc 1 viagb 100 viagt 100 viagl 0 viagr 0
}]
proc guard {rules x_half y_low y_high} {
    global ring_metal
    set centre [expr {($y_low + $y_high) / 2.0}]
    set_box 0 $centre 0 $centre
    sky130::guard_ring [expr {2 * $x_half}] [expr {$y_high - $y_low}] $rules
    foreach y [list $y_low $y_high] {
        rect m1 [expr {-$x_half}] [expr {$y - $ring_metal}] $x_half [expr {$y + $ring_metal}]
    }
}
guard $ring_rules $ptap_x [expr {$row_y - $ptap_half}] [expr {$row_y + $ptap_half}]
drop vsc [expr {[dict get $trunk_x vsc] + 0.6}] [expr {$row_y + $ptap_half}]

# vss ring round the substrate row
guard $ring_rules $ring_x [expr {$sub_y - $sub_half}] [expr {$sub_y + $sub_half}]

# n-well with the p-well hole, deep n-well under both, vdd ring
#
# The kit's ring fills its whole inside with its well, so the hole is cut
# after the ring is drawn.
rect nwell [expr {-$well_x}] $well_bottom $well_x $well_top
set ntap_rules [dict merge $ring_rules {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
guard $ntap_rules $ring_x [expr {$well_bottom + 0.3}] [expr {$well_top - 0.3}]
set_box [expr {-$hole_x}] $hole_bottom $hole_x $hole_top
erase nwell
paint pwell
rect dnwell [expr {-$well_x + 0.5}] [expr {$well_bottom + 0.5}] [expr {$well_x - 0.5}] [expr {$well_top - 0.5}]

# pull-up stack: units alternate their free side, so the links run down
# the left and right edges in turn and ms_1 starts on the right at vdd
set left [expr {$ms_x - [get ms contact]}]
set right [expr {$ms_x + [get ms contact]}]
set pad_half [expr {[get ms l] / 2.0 - 0.02}]
set strip_half [expr {min(0.2, [get ms w] / 2.0)}]
for {set k 1} {$k <= $count(ms)} {incr k} {
    set y [expr {$ms_y0 + ($k - 1) * $ms_pitch}]
    place ms ms_$k $ms_x $y
    if {$k < $count(ms)} {
        set up [expr {$y + $ms_pitch}]
        rect m1 [expr {$ms_x - $pad_half}] [expr {$y + [get ms pad] - 0.1}] [expr {$ms_x + $pad_half}] [expr {$up - [get ms pad] + 0.1}]
        if {$k % 2} {
            set x0 [expr {$left - 0.1}]
            set x1 [expr {$left - 0.115 - $link_gap - $bar}]
        } else {
            set x0 [expr {$right + 0.1}]
            set x1 [expr {$right + 0.115 + $link_gap + $bar}]
        }
        rect m1 $x0 [expr {$y - $strip_half}] $x1 [expr {$y + $strip_half}]
        rect m1 $x0 [expr {$up - $strip_half}] $x1 [expr {$up + $strip_half}]
        set bar_x [expr {$x1 + ($k % 2 ? $bar : -$bar)}]
        rect m1 $x1 [expr {$y - $strip_half}] $bar_x [expr {$up + $strip_half}]
    }
}
set last_side [expr {$count(ms) % 2 ? $left : $right}]
set first_side $right

# loads msd and mso, gates joined on metal1, msd gate to its drain
place msd msd_1 $load_x $msd_y
place mso mso_1 $load_x $mso_y
set load_drain [expr {$load_x - [get msd contact]}]
set load_source [expr {$load_x + [get msd contact]}]
rect m1 [expr {$load_x - 0.3}] [expr {$msd_y + [get msd pad] - 0.1}] [expr {$load_x + 0.3}] [expr {$mso_y - [get msd pad] + 0.1}]
rect m1 [expr {$load_drain - 0.115}] [expr {$msd_y + 0.1}] [expr {$load_x - [get msd l] / 2.0 + 0.3}] [expr {$msd_y + [get msd pad] + 0.115}]

# vdd: load sources and ms_1 to a bar up to the top of the ring
set well_ring_top [expr {$well_top - 0.3}]
foreach y [list $msd_y $mso_y] {
    set half [expr {min(0.3, [get msd w] / 2.0)}]
    rect m1 [expr {$load_source - 0.1}] [expr {$y - $half}] [expr {$vdd_bar_x + $bar}] [expr {$y + $half}]
}
rect m1 $vdd_bar_x [expr {$ms_y0 - 0.2}] [expr {$vdd_bar_x + $bar}] $well_ring_top
via1 $first_side $ms_y0
via1 [expr {$vdd_bar_x + $bar / 2.0}] $ms_y0
rect m2 [expr {$first_side - 0.13}] [expr {$ms_y0 - $track_half}] [expr {$vdd_bar_x + $bar / 2.0 + 0.13}] [expr {$ms_y0 + $track_half}]

# su, vsd and vbn of the pfets
via1 $last_side $ms_top
via1 $load_drain $mso_y
span su $mso_y [list $last_side $load_drain]
via1 $load_drain $msd_y
span vsd $msd_y [list $load_drain]
drop vbn [expr {[dict get $trunk_x vbn] - 0.6}] [expr {$ms_y0 + $ms_pitch / 2.0}]

# trunks; ports reach the bottom (vg, va) or the top (ve2, vbn) of the cell
set ends [dict create vg bottom va bottom ve2 top vbn top]
dict for {net ys} $reach {
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.19}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
    if {[dict exists $ends $net]} {
        if {[dict get $ends $net] eq "bottom"} {set low $cell_bottom} else {set high $well_top}
    }
    set tx [dict get $trunk_x $net]
    rect m3 [expr {$tx - $trunk_half}] $low [expr {$tx + $trunk_half}] $high
}
foreach net {vg va ve2 vbn} {
    set tx [dict get $trunk_x $net]
    set y [expr {[dict get $ends $net] eq "bottom" ? $cell_bottom + 0.2 : $well_top - 0.2}]
    set_box [expr {$tx - $trunk_half}] [expr {$y - 0.2}] [expr {$tx + $trunk_half}] [expr {$y + 0.2}]
    label $net c m3
    port make
}
set_box -0.3 [expr {$well_top - 0.6}] 0.3 $well_top
label vdd c m1
port make
set_box -0.3 $cell_bottom 0.3 [expr {$cell_bottom + 0.6}]
label vss c m1
port make

# ports in the contract's order
set index 1
foreach net {vdd vss vg va ve2 vbn} {
    port $net index $index
    port $net class inout
    port $net use [expr {$net eq "vdd" ? "power" : $net eq "vss" ? "ground" : "signal"}]
    incr index
}

# outputs
select top cell
property FIXED_BBOX [box values]
puts "startup: [magic::i2u [box width]] by [magic::i2u [box height]] um"
gds write $root/build/gds/$cell.gds
lef write $root/build/lef/$cell.lef
cd $root/build/mag
writeall force $cell {*}[dict keys $devicecells]
quit -noprompt
