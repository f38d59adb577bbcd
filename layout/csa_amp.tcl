# Magic generator for csa_amp: folded cascode with a common-centroid PMOS pair and degenerated sinks

namespace eval ::csa_amp {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable ports {in vcsa out vbp vbn vbnc vdd vss}

    # device -> type gate drain source (PMOS bodies are vdd, NMOS bodies vss)
    variable topology {
        tail     {pfet_01v8_lvt vbp  cs       vdd}
        pair_a   {pfet_01v8_lvt in   fold_out cs}
        pair_b   {pfet_01v8_lvt vcsa fold_mir cs}
        sink_out {nfet_01v8_lvt vbn  fold_out deg_out}
        sink_mir {nfet_01v8_lvt vbn  fold_mir deg_mir}
        casc_out {nfet_01v8_lvt vbnc out      fold_out}
        casc_mir {nfet_01v8_lvt vbnc mir      fold_mir}
        load_out {pfet_01v8_lvt mir  out      vdd}
        load_mir {pfet_01v8_lvt mir  mir      vdd}
    }
    # resistor -> type r0 r1 (the body is the substrate)
    variable resistor_topology {
        deg_out {res_high_po deg_out vss}
        deg_mir {res_high_po deg_mir vss}
    }
    # matched pairs are given as {first second}
    variable nmos_order {{sink_out sink_mir} deg_out deg_mir {casc_out casc_mir}}
    variable pmos_order {{load_out load_mir} tail}
}

proc ::csa_amp::fail {message} {
    return -code error -errorcode {CSA_AMP} $message
}

# Every entry of the topology is there with its type, and nothing else is
proc ::csa_amp::check_section {path entries topology what} {
    dict for {name row} $topology {
        if {![dict exists $entries $name]} {
            fail "$path: $what $name is missing"
        }
        if {[dict get $entries $name type] ne [lindex $row 0]} {
            fail "$path: $what $name must be [lindex $row 0], not [dict get $entries $name type]"
        }
    }
    dict for {name entry} $entries {
        if {![dict exists $topology $name]} {
            fail "$path: $what $name is not part of csa_amp"
        }
    }
}

proc ::csa_amp::check_sizes {sizes path} {
    variable topology
    variable resistor_topology
    if {[dict get $sizes cell] ne "csa_amp"} {
        fail "$path: cell is '[dict get $sizes cell]', not csa_amp"
    }
    set devices [dict get $sizes devices]
    check_section $path $devices $topology device
    if {![dict exists $sizes resistors]} {
        fail "$path: the resistors section is missing"
    }
    check_section $path [dict get $sizes resistors] $resistor_topology resistor
    foreach key {w l nf} {
        if {[dict get $devices pair_a $key] != [dict get $devices pair_b $key]} {
            fail "$path: pair_a and pair_b differ in $key ([dict get $devices pair_a $key] and\
                  [dict get $devices pair_b $key]), so the pair cannot be common-centroid"
        }
    }
    set nf [dict get $devices pair_a nf]
    if {$nf % 8} {
        fail "$path: pair nf $nf is not a multiple of 8 (two ABBA rows need an even number of\
              fingers in each group)"
    }
}

proc ::csa_amp::params {device nf} {
    return [list w [dict get $device w] l [dict get $device l] nf $nf guard 0 topc 1 botc 0]
}

proc ::csa_amp::resistor_params {resistor} {
    return [list w [dict get $resistor w] l [dict get $resistor l] nx [dict get $resistor units] guard 0]
}

proc ::csa_amp::nets {name} {
    variable topology
    variable resistor_topology
    if {[dict exists $resistor_topology $name]} {
        lassign [dict get $resistor_topology $name] - r0 r1
        return [dict create r0 $r0 r1 $r1]
    }
    lassign [dict get $topology $name] - gate drain source
    return [dict create gate $gate drain $drain source $source]
}

proc ::csa_amp::draw {sizes} {
    variable nmos_order
    variable pmos_order
    variable ports
    set devices [dict get $sizes devices]
    set gap [draw::rule slot_gap]
    set pitch [draw::rule column_pitch]

    # pair rows: dummy, four groups, dummy, with the n-tap column first
    set pair [dict get $devices pair_a]
    set model sky130_fd_pr__[dict get $pair type]
    set group [expr {[dict get $pair nf] / 4}]
    set dummy_nets [dict create gate vdd drain vdd source vdd]
    set rows {}
    foreach {row order} {1 {a b b a} 2 {b a a b}} {
        set slots [list [dict create tap vdd width $pitch]]
        set shape [draw::device dummy_${row}_left $model [params $pair 1]]
        lappend slots [dict create shape $shape nets $dummy_nets \
            width [draw::slot_width [draw::width $shape 1 1] 1]]
        set k 0
        foreach side $order {
            set shape [draw::device pair_${side}_${row}_$k $model [params $pair $group]]
            lappend slots [dict create shape $shape nets [nets pair_$side] \
                width [draw::slot_width [draw::width $shape $group $group] 3]]
            incr k
        }
        set shape [draw::device dummy_${row}_right $model [params $pair 1]]
        lappend slots [dict create shape $shape nets $dummy_nets \
            width [draw::slot_width [draw::width $shape 1 1] 1]]
        lappend rows [dict create well vdd tap n slots $slots]
    }
    set target 0
    foreach slot [dict get [lindex $rows 0] slots] {
        incr target [expr {[dict get $slot width] + $gap}]
    }
    set target [expr {$target - $gap}]

    # other devices packed into rows about as wide as the pair, where a PMOS
    # row leaves room for its n-tap column
    set nmos_rows [Pack $sizes $nmos_order $target]
    set pmos_rows [Pack $sizes $pmos_order [expr {$target - $pitch - $gap}]]
    set nmos {}
    set pmos {}
    foreach row $nmos_rows {
        lappend nmos [dict create well "" tap p slots $row]
    }
    foreach row $pmos_rows {
        lappend pmos [dict create well vdd tap n slots [linsert $row 0 [dict create tap vdd width $pitch]]]
    }
    # the pair sits in the middle of the PMOS rows, all in one vdd well
    set half [expr {([llength $pmos] + 1) / 2}]
    set rows [concat $nmos [lrange $pmos 0 [expr {$half - 1}]] $rows [lrange $pmos $half end]]

    # nets that appear in more than one band get a spine; vss has the ring
    set spines {}
    dict for {net count} [draw::row_nets $rows] {
        if {$count > 1 && $net ne "vss"} {lappend spines $net}
    }

    # horizontal plan: ring, spines, rows
    set ring_width [draw::i 0.60]
    set spine_x0 [expr {$ring_width + [draw::i 0.50]}]
    set x0 [expr {$spine_x0 + [llength $spines] * $pitch + [draw::i 1.00]}]

    set placed [draw::place_rows $rows $x0 [expr {$ring_width + [draw::i 0.40]}]]
    set well_x1 [expr {$x0 - [draw::i 0.50]}]
    set well_x2 [expr {[dict get $placed xmax] + [draw::i 0.50]}]
    set ring_x2 [expr {$well_x2 + [draw::i 1.00] + $ring_width}]
    set ring_y2 [expr {[dict get $placed top] + [draw::i 0.40] + $ring_width}]

    # wells, taps and the ring; p-taps run from ring to ring
    draw::wells $placed $well_x1 $well_x2 0 $ring_x2
    draw::ring 0 0 $ring_x2 $ring_y2 $ring_width

    # spines, vss into the ring, tracks, ports
    set k 0
    foreach net $spines {
        draw::spine $net [expr {$spine_x0 + $pitch / 2 + $k * $pitch}]
        incr k
    }
    set tracks [draw::tracks]
    if {![dict exists $tracks vss]} {
        fail "no vss track was drawn"
    }
    foreach y [lsort -unique -integer [lmap entry [dict get $tracks vss] {lindex $entry 0}]] {
        draw::stack vss [expr {$ring_width / 2}] $y
    }
    draw::finish_tracks
    draw::pins $ports
    draw::check_inside 0 0 $ring_x2 $ring_y2
    return [list $ring_x2 $ring_y2]
}

# Draws every device and resistor of order once at full size, packs them
# into rows and redraws the devices that were split. Returns rows of slots.
proc ::csa_amp::Pack {sizes order target} {
    set devices [dict get $sizes devices]
    set resistors [dict get $sizes resistors]
    set items {}
    set shapes [dict create]
    foreach entry $order {
        if {[dict exists $resistors $entry]} {
            set resistor [dict get $resistors $entry]
            set model [::readoutsizer::sizes::resistor_model [dict get $resistor type] [dict get $resistor w]]
            dict set shapes $entry [draw::device $entry $model [resistor_params $resistor]]
            lappend items [list $entry 1 2 [dict get $shapes $entry]]
            continue
        }
        set names {}
        foreach name $entry {
            set device [dict get $devices $name]
            set model sky130_fd_pr__[dict get $device type]
            dict set shapes $name [draw::device $name $model [params $device [dict get $device nf]]]
            lappend names $name
        }
        set device [dict get $devices [lindex $names 0]]
        set columns [llength [draw::net_list [nets [lindex $names 0]]]]
        set matched [expr {[llength $names] == 2}]
        if {$matched} {
            set other [dict get $devices [lindex $names 1]]
            foreach key {w l nf} {
                if {[dict get $device $key] != [dict get $other $key]} {set matched 0}
            }
        }
        if {$matched} {
            lappend items [list pair {*}$names [dict get $device nf] $columns \
                [dict get $shapes [lindex $names 0]]]
        } else {
            foreach name $names {
                set device [dict get $devices $name]
                lappend items [list $name [dict get $device nf] \
                    [llength [draw::net_list [nets $name]]] [dict get $shapes $name]]
            }
        }
    }
    set fingers [dict map {name device} $devices {dict get $device nf}]
    set rows {}
    foreach pieces [draw::pack_drawn $items $target $shapes $fingers [list ::csa_amp::Redraw $devices]] {
        lappend rows [lmap piece $pieces {
            lassign $piece name - - width shape
            dict create shape $shape nets [nets $name] width $width
        }]
    }
    return $rows
}

# One piece of a split device
proc ::csa_amp::Redraw {devices name first count} {
    set device [dict get $devices $name]
    return [draw::device ${name}_$first sky130_fd_pr__[dict get $device type] [params $device $count]]
}

proc ::csa_amp::build {sizes} {
    global env
    check_sizes $sizes $env(SIZES)
    return [draw $sizes]
}

# A generator that cannot load the shared procedures still removes a stale GDS and fails.
if {[catch {source [file join $::csa_amp::root layout draw.tcl]} message]} {
    puts stderr "csa_amp layout: $message"
    catch {file delete -force $::env(GDS)}
    exit 1
}
draw::generate csa_amp $::csa_amp::root ::csa_amp::build
