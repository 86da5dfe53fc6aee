source $env(KAYGAP_ROOT)/layout/sizing.tcl

set resistor [dict get $sizing resistor]
set device [dict get $resistor device]
set width [dict get $resistor width]
set unit_length [dict get $resistor unit_length]
set trim_length [dict get $resistor trim_length]
set dummies [dict get $resistor dummies_each_end]
set strings [dict get $resistor strings]

# layout rules beyond the device generator (um)
set pitch 3.33
set riser 1.2
set via_width 1.0
set track_width 0.4
set track_pitch 0.9
set track_gap 0.5
set channel_gap 1.0
set ring_gap 1.5

proc on_grid {x} {
    return [format %.3f [expr {round($x * 200.0) / 200.0}]]
}

proc set_box {x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

# segment order
#
# Each string is split in two mirrored halves, so every string has its
# centroid on the middle slot. A string with an odd unit count takes the
# middle slot itself, and only one may. The trim segments come in pairs on
# either side of the middle, nearest to it, where their offset matters least.

set odd_string ""
set half_units {}
set trim_strings {}
foreach name [dict keys $strings] {
    set units [dict get $strings $name units]
    if {$units % 2} {
        if {$odd_string ne ""} {
            error "res_array: $odd_string and $name both have an odd unit count"
        }
        set odd_string $name
    }
    for {set j 0} {$j < $units / 2} {incr j} {
        lappend half_units [list $name $j [expr {$units / 2}]]
    }
    # a trim of true is the shared length of the matched R2 pair, a number
    # is the string's own length
    set trim [dict get $strings $name trim]
    if {$trim eq "true"} {
        set trim_of($name) $trim_length
        lappend trim_strings $name
    } elseif {$trim ne "false"} {
        if {![string is double -strict $trim] || $trim <= 0} {
            error "res_array: $name has a trim of $trim, not true, false or a length"
        }
        set trim_of($name) $trim
        lappend trim_strings $name
    }
}
if {[llength $trim_strings] % 2} {
    error "res_array: trim segments must come in pairs, got $trim_strings"
}

# spread each string evenly over the half; ties swap order on every other
# unit so that equal strings run as ABBA
set order [dict keys $strings]
set keyed {}
foreach unit $half_units {
    lassign $unit name j count
    set rank [lsearch $order $name]
    if {$j % 2} {set rank [expr {-$rank}]}
    lappend keyed [list [expr {($j + 0.5) / $count}] $rank $name]
}
set half {}
foreach unit [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {
    lappend half [list [lindex $unit 2] unit]
}

set left_trims {}
set right_trims {}
foreach {left right} $trim_strings {
    lappend left_trims [list $left trim]
    lappend right_trims [list $right trim]
}
set right [concat $right_trims $half]
set left [concat $left_trims $half]

set row {}
for {set i 0} {$i < $dummies} {incr i} {lappend row {dummy unit}}
foreach segment [lreverse $left] {lappend row $segment}
if {$odd_string ne ""} {lappend row [list $odd_string unit]}
foreach segment $right {lappend row $segment}
for {set i 0} {$i < $dummies} {incr i} {lappend row {dummy unit}}

set count [llength $row]
set middle [expr {($count - 1) / 2.0}]
puts "res_array: [join [lmap segment $row {join $segment :}] { }]"

# segment lengths, and one device cell for each length
set segment_length {}
foreach segment $row {
    lassign $segment name kind
    lappend segment_length [expr {double($kind eq "trim" ? $trim_of($name) : $unit_length)}]
}
set base [list w $width guard 0]
foreach length [lsort -real -unique $segment_length] {
    set parameters [magic::gencell_defaults $device sky130 [concat $base [list l $length]]]
    set parameters [sky130::${device}_check $parameters]
    set devicecell($length) [magic::gencell_makecell sky130::$device {*}$parameters]
}

# pad centre and outer end of a segment, from the generator's geometry
proc pad_y {length} {return [expr {$length / 2.0 + 1.905}]}
proc end_y {length} {return [expr {$length / 2.0 + 2.08}]}

load $cell
box values 0 0 0 0

# place segments
set segment_x {}
set seen [dict create]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $row $i] name kind
    set x [on_grid [expr {($i - $middle) * $pitch}]]
    lappend segment_x $x
    dict incr seen $name
    set instance [getcell $devicecell([lindex $segment_length $i]) child 0 0 parent ${x}um 0um]
    select cell $instance
    identify ${name}_[dict get $seen $name]
    select clear
}

# pins: each segment end has one connection, on the top or bottom side
#
# Strings run left to right and start on the bottom channel. vss ends and
# the dummies rise straight to the ring.

set pins {}
foreach name [dict keys $strings] {
    set from [dict get $strings $name from]
    set to [dict get $strings $name to]
    set members [lsearch -all -index 0 $row $name]
    set side bottom
    set link 0
    foreach i $members {
        set near [expr {$link == 0 ? $from : "${name}_$link"}]
        incr link
        set far [expr {$link == [llength $members] ? $to : "${name}_$link"}]
        set other [expr {$side eq "bottom" ? "top" : "bottom"}]
        lappend pins [list $near $i $side] [list $far $i $other]
        set side $other
    }
}
for {set i 0} {$i < $count} {incr i} {
    if {[lindex $row $i 0] eq "dummy"} {
        lappend pins [list vss $i top] [list vss $i bottom]
    }
}

# tracks: left-edge assignment of net spans in each channel
set ports {va vb ve2 vtop vref}
set edge_left [expr {-$middle * $pitch - $width / 2.0 - $ring_gap - 0.3}]
set edge_right [expr {-$edge_left}]
foreach side {top bottom} {
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net i pin_side
        if {$pin_side ne $side || $net eq "vss"} continue
        set x [lindex $segment_x $i]
        dict lappend spans $net $x
    }
    set intervals {}
    dict for {net xs} $spans {
        set low [expr {[tcl::mathfunc::min {*}$xs] - $riser / 2.0}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + $riser / 2.0}]
        if {$net in $ports} {
            set mean [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
            if {$mean < 0} {set low $edge_left} else {set high $edge_right}
        }
        lappend intervals [list $net $low $high]
    }
    set ends {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $track_gap > $low} {incr track}
        if {$track == [llength $ends]} {lappend ends $high} else {lset ends $track $high}
        dict set track_of $side $net [list $track $low $high]
    }
    set tracks($side) [llength $ends]
}
foreach net $ports {
    if {[dict exists $track_of top $net] && [dict exists $track_of bottom $net]} {
        error "res_array: $net lands on both channels"
    }
}

# channel and ring heights, measured outward from the middle line
set outer_end [end_y [tcl::mathfunc::max {*}$segment_length]]
set first_track [expr {$outer_end + $channel_gap + $track_width / 2.0}]
foreach side {top bottom} {
    set ring_y($side) [expr {$first_track + ($tracks($side) - 1) * $track_pitch \
            + $track_width / 2.0 + $ring_gap}]
}
set sign(top) 1
set sign(bottom) -1

proc track_y {side track} {
    global first_track track_pitch sign
    return [expr {$sign($side) * ($first_track + $track * $track_pitch)}]
}

# tracks and risers
dict for {side nets} $track_of {
    dict for {net span} $nets {
        lassign $span track low high
        set y [track_y $side $track]
        set_box $low [expr {$y - $track_width / 2.0}] $high [expr {$y + $track_width / 2.0}]
        paint m2
        if {$net in $ports} {
            set label_x [expr {$low == $edge_left ? $low + 0.2 : $high - 0.2}]
            set_box [expr {$label_x - 0.2}] [expr {$y - 0.2}] [expr {$label_x + 0.2}] [expr {$y + 0.2}]
            label $net c m2
            port make
        }
    }
}
foreach pin $pins {
    lassign $pin net i side
    set x [lindex $segment_x $i]
    set s $sign($side)
    set pad [expr {$s * [pad_y [lindex $segment_length $i]]}]
    if {$net eq "vss"} {
        set reach [expr {$s * ($ring_y($side) + 0.3)}]
    } else {
        set y [track_y $side [lindex [dict get $track_of $side $net] 0]]
        set reach [expr {$y + $s * $track_width / 2.0}]
        set_box [expr {$x - $via_width / 2.0}] [expr {$y - 0.15}] [expr {$x + $via_width / 2.0}] [expr {$y + 0.15}]
        sky130::via1_draw
    }
    set_box [expr {$x - $riser / 2.0}] [expr {min($pad, $reach)}] [expr {$x + $riser / 2.0}] [expr {max($pad, $reach)}]
    paint m1
}

# substrate ring, tied to vss on metal1 along top and bottom
#
# The side rows of mcon are left out because the kit's ring draws them into
# the corners of the top and bottom rows, closer than mcon spacing allows.
set ring_x [expr {$middle * $pitch + $width / 2.0 + $ring_gap}]
set ring_rules [dict merge $sky130::ruleset {
    plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_surround 0
    full_metal 1 glc 1 grc 1 gtc 1 gbc 1 viagb 100 viagt 100 viagl 0 viagr 0
}]
set ring_centre [expr {($ring_y(top) - $ring_y(bottom)) / 2.0}]
set_box 0 $ring_centre 0 $ring_centre
sky130::guard_ring [expr {2 * $ring_x}] [expr {$ring_y(top) + $ring_y(bottom)}] $ring_rules
foreach side {top bottom} {
    set y [expr {$sign($side) * $ring_y($side)}]
    set_box [expr {-$ring_x}] [expr {$y - 0.3}] $ring_x [expr {$y + 0.3}]
    paint m1
}
set_box -0.3 [expr {-$ring_y(bottom) - 0.3}] 0.3 [expr {-$ring_y(bottom) + 0.3}]
label vss c m1
port make

# ports in schematic order
set index 1
foreach net [concat $ports vss] {
    port $net index $index
    port $net class inout
    port $net use [expr {$net eq "vss" ? "ground" : "signal"}]
    incr index
}

# outputs
select top cell
property FIXED_BBOX [box values]
puts "res_array: [llength $row] segments, [magic::i2u [box width]] by [magic::i2u [box height]] um"
gds write $root/build/gds/$cell.gds
lef write $root/build/lef/$cell.lef
cd $root/build/mag
writeall force $cell {*}[lmap length [array names devicecell] {set devicecell($length)}]
quit -noprompt
