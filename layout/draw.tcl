# Drawing and routing procedures shared by the Magic layout generators

namespace eval ::draw {
    # internal units per um, set by setup
    variable unit 200
    variable workdir ""
    variable staged 0

    # parsed geometry of every generated device cell
    variable geometry [dict create]

    # columns of the band being built, and every net's track points
    variable columns {}
    variable tracks [dict create]

    # two nets drawn at opposite ends of every slot's columns and band's tracks
    variable apart {}

    # Sizes in um. Vias are Magic contact areas (cut and enclosure), and the
    # column and track pitches leave 0.3 um (met3.2, met4.2) between wires.
    variable rules [dict create \
        via1 0.26 via2 0.28 via3 0.32 \
        column_width 0.34 column_pitch 0.70 \
        track_width 0.34 track_pitch 0.70 \
        strap_height 0.40 bar_height 0.35 pad 0.40 pad3 0.50 \
        slot_gap 0.50 tap_height 0.50 resistor_gap 0.80 \
        m3_min_length 0.80 m4_min_length 0.80 \
        unit_gap 1.50 unit_row_gap 1.60 unit_clear 0.40 \
        array_ring 0.60 array_gap 1.50 dummy_tie 2.00 dummy_bridge 1.00]
}

proc ::draw::fail {message} {
    return -code error -errorcode {DRAW} $message
}

# Magic state for batch drawing; workdir takes the generated device cells
proc ::draw::setup {cell workdir} {
    variable unit
    variable geometry
    variable columns
    variable tracks
    variable apart
    set geometry [dict create]
    set columns {}
    set tracks [dict create]
    set apart {}

    crashbackups stop
    units internal
    snap internal
    cellname rename (UNNAMED) $cell
    box 1um 1um 1um 1um
    set unit [lindex [box values] 0]
    box 0 0 0 0
    file mkdir $workdir
    set ::draw::workdir [file normalize $workdir]
}

# The first net goes to the left of every slot and the bottom of every band,
# the second to the right and the top, so that their columns and tracks
# never run side by side
proc ::draw::keep_apart {first second} {
    variable apart
    set apart [list $first $second]
}

proc ::draw::Apart {nets} {
    variable apart
    if {$apart eq ""} {
        return $nets
    }
    lassign $apart first second
    set order {}
    if {$first in $nets} {lappend order $first}
    foreach net $nets {
        if {$net ni $apart} {lappend order $net}
    }
    if {$second in $nets} {lappend order $second}
    return $order
}

proc ::draw::i {um} {
    variable unit
    return [expr {int(round($um * $unit))}]
}

proc ::draw::um {internal} {
    variable unit
    return [expr {double($internal) / $unit}]
}

proc ::draw::rule {name} {
    variable rules
    return [i [dict get $rules $name]]
}

proc ::draw::rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} {lassign [list $x2 $x1] x1 x2}
    if {$y2 < $y1} {lassign [list $y2 $y1] y1 y2}
    magic::box values ${x1}i ${y1}i ${x2}i ${y2}i
    magic::paint $layer
}

# square of side size centred on x y
proc ::draw::square {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x - $half + $size}] [expr {$y - $half + $size}]
}

# Devices

# Draws one device with the PDK generator below the layout and returns its
# shape: cell, bbox (cell coordinates), instance and offset, for a
# transistor also gate, strips, pads and pitch, and for a resistor ends
# and pitch.
proc ::draw::device {name model params} {
    variable geometry
    variable staged
    # Magic refuses a second copy of a cell at the same place, so every new
    # instance starts at its own spot below the layout until it is moved.
    incr staged
    box values [expr {$staged * [i 20]}]i [i -1000]i [expr {$staged * [i 20]}]i [i -1000]i
    magic::gencell sky130::$model $name {*}$params
    set cell [instance list celldef $name]
    if {$cell eq ""} {
        fail "device generator drew nothing for $name ($model $params)"
    }
    # the generator clamps a value it cannot draw and only warns
    set drawn [cellname list property $cell parameters]
    foreach key {w l nf} {
        if {![dict exists $params $key]} continue
        if {![dict exists $drawn $key] || abs([dict get $drawn $key] - [dict get $params $key]) > 1e-6} {
            fail "device generator cannot draw $name with $key [dict get $params $key]\
                  (it drew [expr {[dict exists $drawn $key] ? [dict get $drawn $key] : "none"}])"
        }
    }
    if {![dict exists $geometry $cell]} {
        dict set geometry $cell [Parse $cell]
    }
    set shape [dict get $geometry $cell]
    set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    if {[dict exists $shape gate] && ([llength [dict get $shape strips]] != $nf + 1
                                      || [llength [dict get $shape pads]] != $nf)} {
        fail "device generator gave [llength [dict get $shape strips]] diffusion strips and\
              [llength [dict get $shape pads]] gate pads for $name with nf $nf"
    }
    if {[dict exists $shape ends] && [dict exists $params nx]
        && [llength [dict get $shape ends]] != [dict get $params nx]} {
        fail "device generator gave [llength [dict get $shape ends]] resistor units for $name\
              with nx [dict get $params nx]"
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    lassign [dict get $shape bbox] cx1 cy1 cx2 cy2
    if {$x2 - $x1 != $cx2 - $cx1 || $y2 - $y1 != $cy2 - $cy1} {
        fail "geometry read back from $cell does not match the drawn cell"
    }
    dict set shape instance $name
    dict set shape offset [list [expr {$x1 - [lindex [dict get $shape bbox] 0]}] \
                                [expr {$y1 - [lindex [dict get $shape bbox] 1]}]]
    return $shape
}

# Fails if anything of the edit cell lies outside x1 y1 x2 y2, such as a
# device left where it was drawn
proc ::draw::check_inside {x1 y1 x2 y2} {
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    select clear
    if {$bx1 < $x1 || $by1 < $y1 || $bx2 > $x2 || $by2 > $y2} {
        fail "the layout spans [um $bx1] [um $by1] [um $bx2] [um $by2] um, outside\
              [um $x1] [um $y1] [um $x2] [um $y2] um"
    }
}

proc ::draw::remove {name} {
    select cell $name
    delete
    select clear
}

# Moves an instance so that its cell origin lands on x y
proc ::draw::place {shape x y} {
    lassign [dict get $shape bbox] bx1 by1
    select cell [dict get $shape instance]
    magic::move to [expr {$x + $bx1}]i [expr {$y + $by1}]i
    select clear
    dict set shape offset [list $x $y]
    return $shape
}

# The cell is written to workdir and its rectangles read back. In a
# transistor, metal1 and contact tiles are merged into diffusion strips
# (over the gate span) and gate pads (above it). In a resistor they are
# merged into the end pads of every unit.
proc ::draw::Parse {cell} {
    variable workdir
    cellname filepath $cell $workdir
    writeall force $cell
    set path [file join $workdir $cell.mag]
    if {[catch {open $path r} channel]} {
        fail "cannot read back generated cell $cell ($channel)"
    }
    set text [read $channel]
    close $channel

    set layer ""
    set metal {}
    set gate {}
    set bodies {}
    set plate {}
    set metal4 {}
    set bbox {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        if {$layer eq "checkpaint"} continue
        set bbox [Union $bbox [list $x1 $y1 $x2 $y2]]
        if {$layer in {metal1 viali mcon}} {
            lappend metal [list $x1 $y1 $x2 $y2]
        } elseif {[string match *mos* $layer]} {
            set gate [Union $gate [list $x1 $y1 $x2 $y2]]
        } elseif {[string match *polyres $layer]} {
            lappend bodies [list $x1 $y1 $x2 $y2]
        }
        if {$layer in {mimcap mimcapcontact}} {
            set plate [Union $plate [list $x1 $y1 $x2 $y2]]
        }
        if {$layer in {metal4 via3 mimcapcontact}} {
            lappend metal4 [list $x1 $y1 $x2 $y2]
        }
    }
    if {$gate eq "" && $bodies ne ""} {
        return [Resistor $cell $bbox $bodies $metal]
    }
    if {$gate eq "" && $plate ne ""} {
        return [Capacitor $cell $bbox $plate $metal4]
    }
    if {$gate eq ""} {
        return [dict create cell $cell bbox $bbox]
    }
    lassign $gate - gy1 - gy2
    set strips {}
    set pads {}
    foreach piece [Merge $metal] {
        lassign $piece x1 y1 x2 y2
        if {$y1 >= $gy2} {
            lappend pads $piece
        } elseif {$y2 > $gy1} {
            lappend strips $piece
        }
    }
    set strips [lsort -integer -index 0 $strips]
    set pads [lsort -integer -index 0 $pads]
    set pitch 0
    if {[llength $strips] > 1} {
        set pitch [expr {[lindex $strips 1 0] - [lindex $strips 0 0]}]
    }
    return [dict create cell $cell bbox $bbox gate $gate strips $strips pads $pads pitch $pitch]
}

# Units of a resistor from left to right, each as its {bottom top} end pads
proc ::draw::Resistor {cell bbox bodies metal} {
    set pieces [Merge $metal]
    set ends {}
    foreach body [lsort -integer -index 0 [Merge $bodies]] {
        lassign $body bx1 by1 bx2 by2
        set bottom {}
        set top {}
        foreach piece $pieces {
            lassign $piece x1 y1 x2 y2
            if {$x2 <= $bx1 || $x1 >= $bx2} continue
            if {$y1 >= $by2} {lappend top $piece}
            if {$y2 <= $by1} {lappend bottom $piece}
        }
        if {[llength $bottom] != 1 || [llength $top] != 1} {
            fail "resistor $cell: a unit has [llength $bottom] bottom and [llength $top] top end pads,\
                  not one each"
        }
        lappend ends [list [lindex $bottom 0] [lindex $top 0]]
    }
    set pitch 0
    if {[llength $ends] > 1} {
        set pitch [expr {[lindex $ends 1 0 0] - [lindex $ends 0 0 0]}]
    }
    return [dict create cell $cell bbox $bbox ends $ends pitch $pitch]
}

# A MIM unit: the capm plate, the metal4 over it (top plate) and the metal4
# of the bottom plate's contact beside it
proc ::draw::Capacitor {cell bbox plate metal4} {
    lassign $plate px1 py1 px2 py2
    set top {}
    set contact {}
    foreach piece [Merge $metal4] {
        lassign $piece x1 y1 x2 y2
        if {$x1 < $px2 && $x2 > $px1 && $y1 < $py2 && $y2 > $py1} {
            lappend top $piece
        } else {
            lappend contact $piece
        }
    }
    if {[llength $top] != 1 || [llength $contact] != 1} {
        fail "capacitor $cell: [llength $top] top plate and [llength $contact] bottom contact pieces\
              of metal4, not one each"
    }
    return [dict create cell $cell bbox $bbox plate $plate top [lindex $top 0] contact [lindex $contact 0]]
}

proc ::draw::Union {a b} {
    if {$a eq ""} {return $b}
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                 [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# bounding boxes of groups of touching rectangles
proc ::draw::Merge {rects} {
    set count [llength $rects]
    for {set k 0} {$k < $count} {incr k} {set parent($k) $k}
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $rects $a] ax1 ay1 ax2 ay2
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $rects $b] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                set ra [Root parent $a]
                set rb [Root parent $b]
                if {$ra != $rb} {set parent($ra) $rb}
            }
        }
    }
    set groups [dict create]
    for {set k 0} {$k < $count} {incr k} {
        set r [Root parent $k]
        set old [expr {[dict exists $groups $r] ? [dict get $groups $r] : ""}]
        dict set groups $r [Union $old [lindex $rects $k]]
    }
    return [dict values $groups]
}

proc ::draw::Root {parentVar k} {
    upvar 1 $parentVar parent
    while {$parent($k) != $k} {set k $parent($k)}
    return $k
}

# Widths and splitting

# Width of a device of k fingers, taken from a drawn one of nf fingers. A
# resistor takes what it needs beyond the slot gap to keep resistor_gap
# from its neighbours.
proc ::draw::width {shape nf k} {
    lassign [dict get $shape bbox] x1 - x2
    set width [expr {$x2 - $x1 - ($nf - $k) * [dict get $shape pitch]}]
    if {[dict exists $shape ends]} {
        incr width [expr {2 * max(0, [rule resistor_gap] - [rule slot_gap])}]
    }
    return $width
}

# Slot width: the device, or room for its columns if that is wider
proc ::draw::slot_width {device_width columns} {
    return [expr {max($device_width, $columns * [rule column_pitch])}]
}

# Fills rows of at most target width. An item is {name nf columns shape}
# or {pair nameA nameB nf columns shape} for two devices that must match.
# A matched pair sits side by side in one row, or, if it needs more, in
# new rows with one segment of each side per row, swapped on every
# other row so that an even row count is common-centroid. A pair may run
# 10 percent over the target. Every other item goes whole into the first
# row with room, or is split into the room left in rows and then evenly
# over new rows, keeping at least two fingers in every piece. Those new
# rows may also run 10 percent over the target where that saves one.
# Returns rows of slots {name first count width}.
proc ::draw::pack {items target} {
    set gap [rule slot_gap]
    set rows {}
    set used {}

    # segment count of each matched pair; those in several rows go first
    set whole {}
    foreach item $items {
        if {[lindex $item 0] ne "pair"} {
            lappend whole $item
            continue
        }
        lassign $item - first_name second_name nf ncols shape
        set count 1
        while {$count < $nf} {
            set k [expr {($nf + $count - 1) / $count}]
            set slot [slot_width [width $shape $nf $k] $ncols]
            if {2 * $slot + $gap <= 1.1 * $target} break
            set count [expr {$count == 1 ? 2 : $count + 2}]
        }
        set count [expr {min($count, $nf)}]
        if {$count == 1} {
            lappend whole $item
            continue
        }
        set first 0
        for {set r 0} {$r < $count} {incr r} {
            set k [expr {($nf - $first) / ($count - $r)}]
            set slot [slot_width [width $shape $nf $k] $ncols]
            set a [list $first_name $first $k $slot]
            set b [list $second_name $first $k $slot]
            lappend rows [expr {$r % 2 ? [list $b $a] : [list $a $b]}]
            lappend used [expr {2 * $slot + $gap}]
            incr first $k
        }
    }

    foreach item $whole {
        if {[lindex $item 0] eq "pair"} {
            lassign $item - first_name second_name nf ncols shape
            set slot [slot_width [width $shape $nf $nf] $ncols]
            set pieces [list [list $first_name 0 $nf $slot] [list $second_name 0 $nf $slot]]
            set limit [expr {max(1.1 * $target, 2 * $slot + $gap)}]
        } else {
            lassign $item name nf ncols shape
            set slot [slot_width [width $shape $nf $nf] $ncols]
            set pieces [list [list $name 0 $nf $slot]]
            set limit $target
        }
        set size [expr {[llength $pieces] * ($slot + $gap) - $gap}]

        # whole, into the first row with room
        set placed 0
        for {set r 0} {$r < [llength $rows]} {incr r} {
            if {[lindex $used $r] + $gap + $size <= $limit} {
                lset rows $r [concat [lindex $rows $r] $pieces]
                lset used $r [expr {[lindex $used $r] + $gap + $size}]
                set placed 1
                break
            }
        }
        if {$placed} continue
        if {[lindex $item 0] eq "pair" || $size <= $target} {
            lappend rows $pieces
            lappend used $size
            continue
        }

        # split, into the room left in rows first, then over new rows
        set first 0
        for {set r 0} {$r < [llength $rows] && $first < $nf} {incr r} {
            set left [expr {$nf - $first}]
            set room [expr {$target - [lindex $used $r] - $gap}]
            set k [Fit $shape $nf $ncols $left $room]
            if {$k == 0} continue
            set slot [slot_width [width $shape $nf $k] $ncols]
            lset rows $r [concat [lindex $rows $r] [list [list $name $first $k $slot]]]
            lset used $r [expr {[lindex $used $r] + $gap + $slot}]
            incr first $k
        }
        set left [expr {$nf - $first}]
        if {$left == 0} continue
        set most [Fit $shape $nf $ncols $left $target]
        if {$most == 0} {
            # wider than the target even alone
            set most $left
        }
        set count [expr {($left + $most - 1) / $most}]
        if {$count > 1} {
            set k [expr {($left + $count - 2) / ($count - 1)}]
            if {[slot_width [width $shape $nf $k] $ncols] <= 1.1 * $target} {
                incr count -1
            }
        }
        set count [expr {max(1, min($count, $left / 2))}]
        for {set r 0} {$r < $count} {incr r} {
            set k [expr {($nf - $first) / ($count - $r)}]
            set slot [slot_width [width $shape $nf $k] $ncols]
            lappend rows [list [list $name $first $k $slot]]
            lappend used $slot
            incr first $k
        }
    }
    return $rows
}

# Packs items as pack does and redraws every device that was split, through the command prefix redraw
# with NAME FIRST COUNT, after removing its whole drawn instance once. fingers holds the finger count of
# each device that may be split. Returns rows of pieces {name first count width shape}.
proc ::draw::pack_drawn {items target shapes fingers redraw} {
    set rows {}
    set removed {}
    foreach packed [pack $items $target] {
        set pieces {}
        foreach piece $packed {
            lassign $piece name first count width
            set shape [dict get $shapes $name]
            if {[dict exists $fingers $name] && $count != [dict get $fingers $name]} {
                if {$name ni $removed} {
                    remove $name
                    lappend removed $name
                }
                set shape [{*}$redraw $name $first $count]
            }
            lappend pieces [list $name $first $count $width $shape]
        }
        lappend rows $pieces
    }
    return $rows
}

# Fingers of the left ones that fit in room, leaving no piece of one finger
proc ::draw::Fit {shape nf ncols left room} {
    set k $left
    while {$k > 0 && [slot_width [width $shape $nf $k] $ncols] > $room} {incr k -1}
    if {$k < $left && ($k < 2 || $left - $k < 2)} {
        set k [expr {$left - $k < 2 && $k >= 3 ? $k - 1 : 0}]
    }
    return $k
}

# Per-device wiring

# Straps, gate bar and column taps for a transistor placed in slot x1..x2,
# with nets {gate NET drain NET source NET}. Strips alternate drain and
# source from the left, as the PDK generator draws them. Returns the taps
# of each distinct net (net -> {{y layer} ...}) for columns.
proc ::draw::wire_mos {shape nets x1 x2} {
    variable apart
    lassign [dict get $shape offset] ox oy
    lassign [dict get $shape gate] - gy1 - gy2
    set gy1 [expr {$gy1 + $oy}]
    set gy2 [expr {$gy2 + $oy}]
    set span [expr {$gy2 - $gy1}]
    set strap [rule strap_height]
    set half [expr {$strap / 2}]
    if {$span / 2 < $strap + [i 0.14]} {
        fail "[dict get $shape instance]: a finger of [um $span] um is too narrow for separate\
              source and drain straps"
    }
    set ydrain [expr {$gy1 + 3 * $span / 4}]
    set ysource [expr {$gy1 + $span / 4}]

    # straps across the slot, but where the apart nets are drain and source
    # each strap only reaches from its strips to its own column
    set spans [dict create $ydrain [list $x1 $x2] $ysource [list $x1 $x2]]
    set drain [dict get $nets drain]
    set source [dict get $nets source]
    if {$apart ne "" && [lsort [list $drain $source]] eq [lsort $apart]} {
        set order [Apart [dict keys [dict create [dict get $nets gate] - $drain - $source -]]]
        set reach [expr {[rule pad] / 2}]
        foreach y [list $ydrain $ysource] net [list $drain $source] parity {0 1} {
            # the net's column, where columns will put it
            set k [lsearch $order $net]
            set xs [list [expr {$x1 + (2 * $k + 1) * ($x2 - $x1) / (2 * [llength $order])}]]
            set index 0
            foreach strip [dict get $shape strips] {
                lassign $strip sx1 - sx2
                if {$index % 2 == $parity} {
                    lappend xs [expr {($sx1 + $sx2) / 2 + $ox}]
                }
                incr index
            }
            dict set spans $y [list [expr {[tcl::mathfunc::min {*}$xs] - $reach}] \
                                    [expr {[tcl::mathfunc::max {*}$xs] + $reach}]]
        }
    }
    foreach {y span} $spans {
        lassign $span sx1 sx2
        rect metal2 $sx1 [expr {$y - $half}] $sx2 [expr {$y - $half + $strap}]
    }
    set index 0
    foreach strip [dict get $shape strips] {
        lassign $strip sx1 - sx2
        set x [expr {($sx1 + $sx2) / 2 + $ox}]
        set y [expr {$index % 2 == 0 ? $ydrain : $ysource}]
        # the strip is narrower than a via1, so the via gets its own metal1 patch
        set cut [rule via1]
        set patch [expr {$cut / 2 + [i 0.05]}]
        rect metal1 [expr {$x - $cut / 2}] [expr {$y - $patch}] [expr {$x - $cut / 2 + $cut}] [expr {$y + $patch}]
        square via1 $x $y $cut
        incr index
    }

    # gate bar over the pads
    set pady1 [lindex [dict get $shape pads] 0 1]
    foreach pad [dict get $shape pads] {
        set pady1 [expr {min($pady1, [lindex $pad 1])}]
    }
    set bar1 [expr {$pady1 + $oy}]
    set bar2 [expr {$bar1 + [rule bar_height]}]
    rect metal1 $x1 $bar1 $x2 $bar2
    set ygate [expr {($bar1 + $bar2) / 2}]

    set taps [dict create]
    dict lappend taps [dict get $nets gate] [list $ygate m1]
    dict lappend taps [dict get $nets drain] [list $ydrain m2]
    dict lappend taps [dict get $nets source] [list $ysource m2]
    return $taps
}

# Distinct nets of a transistor or resistor
proc ::draw::net_list {nets} {
    return [lsort -unique [dict values $nets]]
}

# Series jumpers, straps and column taps for a resistor placed in slot
# x1..x2, with nets {r0 NET r1 NET}. Units are joined on metal1 at
# alternate ends, so r0 is the bottom of the first unit and r1 the free end
# of the last. Each terminal gets a metal2 strap to its own column.
proc ::draw::wire_resistor {shape nets x1 x2} {
    lassign [dict get $shape offset] ox oy
    set ends [lmap unit [dict get $shape ends] {
        lmap pad $unit {
            lassign $pad px1 py1 px2 py2
            list [expr {$px1 + $ox}] [expr {$py1 + $oy}] [expr {$px2 + $ox}] [expr {$py2 + $oy}]
        }
    }]
    set count [llength $ends]

    # series jumpers, top after an even unit and bottom after an odd one
    for {set k 0} {$k < $count - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? 1 : 0}]
        lassign [lindex $ends $k $side] ax1 ay1 ax2 ay2
        lassign [lindex $ends [expr {$k + 1}] $side] bx1 by1 bx2 by2
        rect metal1 $ax1 [expr {max($ay1, $by1)}] $bx2 [expr {min($ay2, $by2)}]
    }

    # terminals
    set cut [rule via1]
    set patch [expr {$cut / 2 + [i 0.05]}]
    set half [expr {[rule pad] / 2}]
    set strap [rule strap_height]
    set k 0
    foreach {terminal pad} [list r0 [lindex $ends 0 0] r1 [lindex $ends end [expr {$count % 2}]]] {
        lassign $pad px1 py1 px2 py2
        set x [expr {($px1 + $px2) / 2}]
        set y [expr {($py1 + $py2) / 2}]
        set xcolumn [expr {$x1 + (2 * $k + 1) * ($x2 - $x1) / 4}]
        rect metal1 [expr {$x - $cut / 2}] [expr {$y - $patch}] [expr {$x - $cut / 2 + $cut}] [expr {$y + $patch}]
        square via1 $x $y $cut
        rect metal2 [expr {min($x, $xcolumn) - $half}] [expr {$y - $strap / 2}] \
            [expr {max($x, $xcolumn) + $half}] [expr {$y - $strap / 2 + $strap}]
        column [dict get $nets $terminal] $xcolumn [list [list $y m2]]
        incr k
    }
}

# Columns and bands

# Spreads columns for the taps (net -> {{y layer} ...}) over slot x1..x2
proc ::draw::columns {taps x1 x2} {
    variable columns
    set count [dict size $taps]
    set k 0
    dict for {net list} $taps {
        set x [expr {$x1 + (2 * $k + 1) * ($x2 - $x1) / (2 * $count)}]
        lappend columns [list $net $x $list]
        incr k
    }
}

proc ::draw::column {net x taps} {
    variable columns
    lappend columns [list $net $x $taps]
}

# Tracks for every net with a column since the last band, from y upwards.
# Returns the band's top.
proc ::draw::band {y} {
    variable columns
    variable tracks
    set pitch [rule track_pitch]
    set nets {}
    foreach column $columns {
        set net [lindex $column 0]
        if {$net ni $nets} {lappend nets $net}
    }
    set nets [Apart $nets]
    set band [dict create]
    set k 0
    foreach net $nets {
        dict set band $net [expr {$y + $pitch / 2 + $k * $pitch}]
        incr k
    }

    set width [rule column_width]
    set cut3 [rule via3]
    foreach column $columns {
        lassign $column net x taps
        set ytrack [dict get $band $net]
        set bottom $ytrack
        foreach tap $taps {
            lassign $tap ytap layer
            set bottom [expr {min($bottom, $ytap)}]
            if {$layer eq "m1"} {
                square metal2 $x $ytap [rule pad]
                square via1 $x $ytap [rule via1]
            }
            square via2 $x $ytap [rule via2]
        }
        set bottom [expr {$bottom - [rule via2] / 2 - [i 0.05]}]
        set top [expr {$ytrack + $cut3 / 2 + [i 0.05]}]
        if {$top - $bottom < [rule m3_min_length]} {
            set bottom [expr {$top - [rule m3_min_length]}]
        }
        rect metal3 [expr {$x - $width / 2}] $bottom [expr {$x - $width / 2 + $width}] $top
        square via3 $x $ytrack $cut3
        dict lappend tracks $net [list $ytrack $x]
    }
    set columns {}
    return [expr {$y + $k * $pitch}]
}

# Every net's tracks: net -> {{y x} ...} (one entry per column)
proc ::draw::tracks {} {
    variable tracks
    return $tracks
}

# Joins the tracks of net in every band by a metal3 spine at x
proc ::draw::spine {net x} {
    variable tracks
    if {![dict exists $tracks $net]} {
        fail "net $net has no track to join"
    }
    set ys [lsort -unique -integer [lmap entry [dict get $tracks $net] {lindex $entry 0}]]
    if {[llength $ys] < 2} return
    set cut3 [rule via3]
    set width [rule column_width]
    set bottom [expr {[lindex $ys 0] - $cut3 / 2 - [i 0.05]}]
    set top [expr {[lindex $ys end] + $cut3 / 2 + [i 0.05]}]
    rect metal3 [expr {$x - $width / 2}] $bottom [expr {$x - $width / 2 + $width}] $top
    foreach y $ys {
        square via3 $x $y $cut3
        dict lappend tracks $net [list $y $x]
    }
}

# Stack from metal1 up to a track of net at y: via1, via2, via3
proc ::draw::stack {net x y} {
    variable tracks
    square metal2 $x $y [rule pad]
    square metal3 $x $y [rule pad3]
    square via1 $x $y [rule via1]
    square via2 $x $y [rule via2]
    square via3 $x $y [rule via3]
    dict lappend tracks $net [list $y $x]
}

# Draws every track from its leftmost to its rightmost point
proc ::draw::finish_tracks {} {
    variable tracks
    set width [rule track_width]
    set extend [expr {[rule via3] / 2 + [i 0.05]}]
    dict for {net entries} $tracks {
        set rows [dict create]
        foreach entry $entries {
            lassign $entry y x
            dict lappend rows $y $x
        }
        dict for {y xs} $rows {
            set xs [lsort -integer $xs]
            set left [expr {[lindex $xs 0] - $extend}]
            set right [expr {[lindex $xs end] + $extend}]
            if {$right - $left < [rule m4_min_length]} {
                set right [expr {$left + [rule m4_min_length]}]
            }
            rect metal4 $left [expr {$y - $width / 2}] $right [expr {$y - $width / 2 + $width}]
        }
    }
}

# Rows

# A row is {well NET tap n|p|"" slots SLOTS}, with well "" for the
# substrate. A slot is {tap NET width W} for the column of the row's tap
# strip, or {shape SHAPE nets NETS width W} for a transistor or resistor.

# Bands each net appears in: net -> count
proc ::draw::row_nets {rows} {
    set seen [dict create]
    foreach row $rows {
        set names {}
        foreach slot [dict get $row slots] {
            if {[dict exists $slot tap]} {
                lappend names [dict get $slot tap]
            } else {
                lappend names {*}[net_list [dict get $slot nets]]
            }
        }
        foreach net [lsort -unique $names] {dict incr seen $net}
    }
    return $seen
}

# Bottom of a device in cell coordinates. A resistor is kept resistor_gap
# from the tap strip below, where a transistor needs only the 0.30 um that
# rows leave. Poly.9 asks 0.48 um from a poly resistor to diffusion, and
# the rpm.3 + rpm.6 + nsd.5a check about 0.79 um from its poly to N+.
proc ::draw::shape_bottom {shape} {
    set bottom [lindex [dict get $shape bbox] 1]
    if {[dict exists $shape ends]} {
        set bottom [expr {$bottom - [rule resistor_gap] + [i 0.30]}]
    }
    return $bottom
}

# Top of a device including a transistor's gate bar, in cell coordinates
proc ::draw::shape_top {shape} {
    set top [lindex [dict get $shape bbox] 3]
    if {[dict exists $shape pads]} {
        foreach pad [dict get $shape pads] {
            set top [expr {max($top, [lindex $pad 1] + [rule bar_height])}]
        }
    }
    return $top
}

# Places rows bottom up from x0 y: tap strip, devices, band. Wells of
# different nets are kept 1.27 um apart (nwell.2a) with some margin.
# Returns {top Y xmax X wells {NET {y1 y2}} taps {{kind well y1 y2} ...}}.
proc ::draw::place_rows {rows x0 y} {
    set gap [rule slot_gap]
    set previous ""
    set well_top 0
    set wells [dict create]
    set taps {}
    set xmax $x0
    foreach row $rows {
        set well [dict get $row well]
        if {$well ne "" && $well ne $previous} {
            set y [expr {max($y + [i 0.30], $well_top + [i 1.70])}]
        }
        set tap1 $y
        set tap2 [expr {$y + [rule tap_height]}]
        set ytap [expr {($tap1 + $tap2) / 2}]
        if {[dict get $row tap] ne ""} {
            lappend taps [list [dict get $row tap] $well $tap1 $tap2]
        }

        set low 0
        set high 0
        foreach slot [dict get $row slots] {
            if {[dict exists $slot shape]} {
                set shape [dict get $slot shape]
                set low [expr {min($low, [shape_bottom $shape])}]
                set high [expr {max($high, [shape_top $shape])}]
            }
        }
        set origin [expr {$tap2 + [i 0.30] - $low}]

        set x $x0
        foreach slot [dict get $row slots] {
            set x2 [expr {$x + [dict get $slot width]}]
            if {[dict exists $slot tap]} {
                column [dict get $slot tap] [expr {($x + $x2) / 2}] [list [list $ytap m1]]
            } else {
                set shape [dict get $slot shape]
                lassign [dict get $shape bbox] bx1 - bx2
                set shape [place $shape [expr {($x + $x2) / 2 - ($bx1 + $bx2) / 2}] $origin]
                if {[dict exists $shape gate]} {
                    set connections [wire_mos $shape [dict get $slot nets] $x $x2]
                    set ordered [dict create]
                    foreach net [Apart [dict keys $connections]] {
                        dict set ordered $net [dict get $connections $net]
                    }
                    columns $ordered $x $x2
                } else {
                    wire_resistor $shape [dict get $slot nets] $x $x2
                }
            }
            set xmax [expr {max($xmax, $x2)}]
            set x [expr {$x2 + $gap}]
        }

        set row_top [expr {$origin + $high}]
        if {$well ne ""} {
            set bottom [expr {[dict exists $wells $well] ? [lindex [dict get $wells $well] 0] : $tap1}]
            dict set wells $well [list $bottom $row_top]
            set well_top [expr {$row_top + [i 0.30]}]
        }
        set previous $well
        set y [expr {[band [expr {$row_top + [i 0.30]}]] + [i 0.30]}]
    }
    return [dict create top $y xmax $xmax wells $wells taps $taps]
}

# N-wells over x1..x2 and the tap strips of placed rows; n-taps stay in
# their well, p-taps run over p1..p2
proc ::draw::wells {placed x1 x2 p1 p2} {
    dict for {well span} [dict get $placed wells] {
        lassign $span y1 y2
        rect nwell $x1 [expr {$y1 - [i 0.30]}] $x2 [expr {$y2 + [i 0.30]}]
    }
    foreach tap [dict get $placed taps] {
        lassign $tap kind well y1 y2
        if {$kind eq "n"} {
            tap_strip n [expr {$x1 + [i 0.30]}] $y1 [expr {$x2 - [i 0.30]}] $y2
        } else {
            tap_strip p $p1 $y1 $p2 $y2
        }
    }
}

# Taps and ring

# Tap strip (kind n or p) along the longer side of x1 y1 x2 y2: diffusion,
# contacts, li, mcon and metal1
proc ::draw::tap_strip {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    set horizontal [expr {($x2 - $x1) >= ($y2 - $y1)}]
    rect $diff $x1 $y1 $x2 $y2
    set c [i 0.17]
    if {$horizontal} {
        set ym [expr {($y1 + $y2) / 2 - $c / 2}]
        set inset [i 0.15]
        rect locali [expr {$x1 + $inset - [i 0.08]}] $ym [expr {$x2 - $inset + [i 0.08]}] [expr {$ym + $c}]
        rect $cont [expr {$x1 + $inset}] $ym [expr {$x2 - $inset}] [expr {$ym + $c}]
        set inset [i 0.30]
        rect metal1 [expr {$x1 + $inset - [i 0.06]}] [expr {$ym - [i 0.06]}] \
            [expr {$x2 - $inset + [i 0.06]}] [expr {$ym + $c + [i 0.06]}]
        rect mcon [expr {$x1 + $inset}] $ym [expr {$x2 - $inset}] [expr {$ym + $c}]
    } else {
        set xm [expr {($x1 + $x2) / 2 - $c / 2}]
        set inset [i 0.15]
        rect locali $xm [expr {$y1 + $inset - [i 0.08]}] [expr {$xm + $c}] [expr {$y2 - $inset + [i 0.08]}]
        rect $cont $xm [expr {$y1 + $inset}] [expr {$xm + $c}] [expr {$y2 - $inset}]
        set inset [i 0.30]
        rect metal1 [expr {$xm - [i 0.06]}] [expr {$y1 + $inset - [i 0.06]}] \
            [expr {$xm + $c + [i 0.06]}] [expr {$y2 - $inset + [i 0.06]}]
        rect mcon $xm [expr {$y1 + $inset}] [expr {$xm + $c}] [expr {$y2 - $inset}]
    }
}

# Closed p+ tap ring of width w whose outer edge is x1 y1 x2 y2
proc ::draw::ring {x1 y1 x2 y2 w} {
    tap_strip p $x1 $y1 $x2 [expr {$y1 + $w}]
    tap_strip p $x1 [expr {$y2 - $w}] $x2 $y2
    tap_strip p $x1 $y1 [expr {$x1 + $w}] $y2
    tap_strip p [expr {$x2 - $w}] $y1 $x2 $y2
}

# MIM arrays

# An array holds the used units in rows of a given count from the bottom
# left, dummies in the empty places and a ring of dummies round them, all
# inside a metal3 ring. A used unit takes its top plate down and its bottom
# plate up into the channels between rows of units. Tops leave the array on
# the left and bottoms on the right, on one metal4 track for each run of
# units on the same net, and the tracks are stepped so that no stub crosses
# another net's track. An outer dummy has its plates joined on metal4 and
# its bottom plate tied to the ring on metal3; an inner dummy is wired like a
# used unit with both plates on the ring's net. Where the ring lies over a
# p+ tap, drop ties it down.

# Geometry of an array of units {name top bottom}, with per_row used units
# in a row (an empty unit keeps its place for an inner dummy), relative to
# its lower left corner: width, height, every unit
# {name top bottom x y edge} (edge is bottom, top, left, right, or "" for a
# used or inner unit, and x y is the cell origin), and every track {net y
# side xs} with its stubs {x y1 y2}
proc ::draw::capacitor_plan {units shape per_row ring} {
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    lassign [dict get $shape top] tx1 ty1 tx2 ty2
    lassign [dict get $shape contact] cx1 cy1 cx2 cy2
    if {$per_row < 1 || [llength $units] == 0} {
        fail "a capacitor array needs at least one unit and one unit in a row"
    }
    set width [expr {$bx2 - $bx1}]
    set height [expr {$by2 - $by1}]
    set used_rows [expr {([llength $units] + $per_row - 1) / $per_row}]
    set columns [expr {$per_row + 2}]
    set rows [expr {$used_rows + 2}]
    set margin [expr {[rule array_ring] + [rule array_gap]}]
    set pitch [rule track_pitch]
    set half [expr {[rule track_width] / 2}]
    set clear [expr {[rule unit_clear] + $half}]

    # nets of every place, and the terminals that each channel takes
    set grid [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set k [expr {($row - 1) * $per_row + $column - 1}]
            set inside [expr {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1}]
            if {$inside && $k < [llength $units] && [llength [lindex $units $k]]} {
                lassign [lindex $units $k] name top bottom
                set edge ""
            } else {
                lassign [list dummy_${row}_$column $ring $ring] name top bottom
                set edge [expr {$row == 0 ? "bottom" : $row == $rows - 1 ? "top" :
                                $column == 0 ? "left" : $column == $columns - 1 ? "right" : ""}]
            }
            set ox [expr {$margin + $column * ($width + [rule unit_gap]) - $bx1}]
            dict set grid $row $column [list $name $top $bottom $ox $edge]
        }
    }

    # channel k lies between rows k - 1 and k
    set runs [dict create]
    for {set k 1} {$k < $rows} {incr k} {
        set tops {}
        set bottoms {}
        for {set column 1} {$column < $columns - 1} {incr column} {
            if {$k < $rows - 1} {
                lassign [dict get $grid $k $column] - top - ox edge
                if {$edge eq ""} {lappend tops [list $top [expr {$ox + ($tx1 + $tx2) / 2}]]}
            }
            if {$k > 1} {
                lassign [dict get $grid [expr {$k - 1}] $column] - - bottom ox edge
                if {$edge eq ""} {lappend bottoms [list $bottom [expr {$ox + ($cx1 + $cx2) / 2}]]}
            }
        }
        dict set runs $k [list [Runs $bottoms] [Runs $tops]]
    }

    # rows bottom up, each channel as tall as its tracks need
    set m4_top [expr {max($ty2, $cy2) - $by1}]
    set m4_bottom [expr {min($ty1, $cy1) - $by1}]
    set y $margin
    set row_y [list $y]
    set tracks {}
    for {set k 1} {$k < $rows} {incr k} {
        lassign [dict get $runs $k] bottom_runs top_runs
        set count [expr {[llength $bottom_runs] + [llength $top_runs]}]
        set span [expr {$count == 0 ? 0 : 2 * $clear + ($count - 1) * $pitch}]
        set gap [expr {max([rule unit_row_gap], $span - ($height - $m4_top) - $m4_bottom)}]
        set low [expr {$y + $m4_top}]
        set high [expr {$y + $height + $gap + $m4_bottom}]
        set ytrack [expr {($low + $high) / 2 - ($count - 1) * $pitch / 2}]
        foreach {side list} [list right $bottom_runs left $top_runs] {
            foreach run $list {
                lassign $run net xs
                set stubs {}
                foreach x $xs {
                    if {$side eq "right"} {
                        lappend stubs [list $x [expr {$y + $cy2 - $by1 - $half}] [expr {$ytrack + $half}]]
                    } else {
                        lappend stubs [list $x [expr {$ytrack - $half}] [expr {$y + $height + $gap + $ty1 - $by1 + $half}]]
                    }
                }
                lappend tracks [list $net $ytrack $side $xs $stubs]
                incr ytrack $pitch
            }
        }
        set y [expr {$y + $height + $gap}]
        lappend row_y $y
    }

    set placed {}
    dict for {row line} $grid {
        dict for {column entry} $line {
            lassign $entry name top bottom ox edge
            lappend placed [list $name $top $bottom $ox [expr {[lindex $row_y $row] - $by1}] $edge]
        }
    }
    set array_width [expr {2 * $margin + $columns * $width + ($columns - 1) * [rule unit_gap]}]
    set array_height [expr {$y + $height + $margin}]
    return [dict create width $array_width height $array_height units $placed tracks $tracks]
}

# Terminals {net x}, sorted from the right, in runs of one net: {net xs}
proc ::draw::Runs {terminals} {
    set runs {}
    foreach terminal [lsort -integer -decreasing -index 1 $terminals] {
        lassign $terminal net x
        if {[llength $runs] && [lindex $runs end 0] eq $net} {
            lset runs end 1 [concat [lindex $runs end 1] $x]
        } else {
            lappend runs [list $net [list $x]]
        }
    }
    return $runs
}

# Draws a planned array at x y with units of model and params. Tracks on
# ring end on the metal3 ring; the others become track points, which a
# spine on the left or the right has to join. Returns {x1 y1 x2 y2} and the
# nets that leave on the left and on the right.
proc ::draw::capacitor_array {plan model params ring x y} {
    variable tracks
    set x2 [expr {$x + [dict get $plan width]}]
    set y2 [expr {$y + [dict get $plan height]}]
    set ring_width [rule array_ring]
    set half [expr {[rule track_width] / 2}]
    set width [rule track_width]

    # metal3 ring
    rect metal3 $x $y $x2 [expr {$y + $ring_width}]
    rect metal3 $x [expr {$y2 - $ring_width}] $x2 $y2
    rect metal3 $x $y [expr {$x + $ring_width}] $y2
    rect metal3 [expr {$x2 - $ring_width}] $y $x2 $y2

    # units
    foreach unit [dict get $plan units] {
        lassign $unit name top bottom ox oy edge
        set shape [place [device $name $model $params] [expr {$x + $ox}] [expr {$y + $oy}]]
        if {$top ne $ring || $bottom ne $ring} continue
        lassign [dict get $shape bbox] bx1 by1 bx2 by2
        lassign [dict get $shape plate] px1 py1 px2 py2
        lassign [dict get $shape top] tx1 - tx2 -
        lassign [dict get $shape contact] cx1 - cx2 -
        set ox [expr {$x + $ox}]
        set oy [expr {$y + $oy}]
        set xc [expr {$ox + ($px1 + $px2) / 2}]
        set yc [expr {$oy + ($py1 + $py2) / 2}]
        set bridge [expr {[rule dummy_bridge] / 2}]
        rect metal4 [expr {$ox + ($tx1 + $tx2) / 2}] [expr {$yc - $bridge}] \
            [expr {$ox + ($cx1 + $cx2) / 2}] [expr {$yc + $bridge}]
        set tie [expr {[rule dummy_tie] / 2}]
        switch -- $edge {
            bottom {rect metal3 [expr {$xc - $tie}] [expr {$y + $ring_width / 2}] [expr {$xc + $tie}] [expr {$oy + $by1 + $half}]}
            top    {rect metal3 [expr {$xc - $tie}] [expr {$oy + $by2 - $half}] [expr {$xc + $tie}] [expr {$y2 - $ring_width / 2}]}
            left   {rect metal3 [expr {$x + $ring_width / 2}] [expr {$yc - $tie}] [expr {$ox + $bx1 + $half}] [expr {$yc + $tie}]}
            right  {rect metal3 [expr {$ox + $bx2 - $half}] [expr {$yc - $tie}] [expr {$x2 - $ring_width / 2}] [expr {$yc + $tie}]}
        }
    }

    # stubs and tracks
    set left {}
    set right {}
    set extend [expr {[rule via3] / 2 + [i 0.05]}]
    foreach track [dict get $plan tracks] {
        lassign $track net ytrack side xs stubs
        set ytrack [expr {$y + $ytrack}]
        foreach stub $stubs {
            lassign $stub sx sy1 sy2
            set sx [expr {$x + $sx}]
            rect metal4 [expr {$sx - $half}] [expr {$y + $sy1}] [expr {$sx - $half + $width}] [expr {$y + $sy2}]
        }
        set xs [lmap sx $xs {expr {$x + $sx}}]
        if {$net eq $ring} {
            if {$side eq "left"} {
                set xring [expr {$x + $ring_width / 2}]
                set xnear [expr {$xring - $extend}]
                set xfar [expr {[tcl::mathfunc::max {*}$xs] + $extend}]
            } else {
                set xring [expr {$x2 - $ring_width / 2}]
                set xnear [expr {$xring + $extend}]
                set xfar [expr {[tcl::mathfunc::min {*}$xs] - $extend}]
            }
            rect metal4 $xnear [expr {$ytrack - $half}] $xfar [expr {$ytrack - $half + $width}]
            square via3 $xring $ytrack [rule via3]
            continue
        }
        foreach sx $xs {
            dict lappend tracks $net [list $ytrack $sx]
        }
        if {$side eq "left" && $net ni $left} {lappend left $net}
        if {$side eq "right" && $net ni $right} {lappend right $net}
    }
    return [dict create bbox [list $x $y $x2 $y2] left $left right $right]
}

# Vias from metal3 down to metal1 at x y, for a metal3 ring over a tap strip
proc ::draw::drop {x y} {
    square metal2 $x $y [rule pad]
    square via1 $x $y [rule via1]
    square via2 $x $y [rule via2]
}

# Templates

# Ports and instances of the .subckt cell in a template. Every instance line
# is X<name> <nets> ${<kind>.model} <parameters of that kind>, continuation
# lines joined. Returns {ports PORTS instances {NAME {kind KIND line N nets
# {NET ...}}}}.
proc ::draw::read_template {path cell} {
    set text [::readoutsizer::read_text $path "template" {DRAW}]

    # continuation lines joined to their first line
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "$path:$number: a continuation line with nothing to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set ports {}
    set instances [dict create]
    set ended 0
    foreach entry $lines {
        lassign $entry number line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name names]} {
            if {$name ne $cell || $ports ne ""} {
                fail "$path:$number: expected one .subckt $cell, found .subckt $name"
            }
            set ports $names
            if {![llength $ports]} {
                fail "$path:$number: .subckt $cell has no ports"
            }
            continue
        }
        if {[regexp -nocase {^\.ends(\s+(\S+))?$} $line]} {
            set ended 1
            continue
        }
        if {$ports eq "" || $ended} {
            fail "$path:$number: '[lindex $line 0]' stands outside .subckt $cell"
        }
        if {![regexp {^X(\S+)\s+(.+?)\s+\$\{([A-Za-z_][A-Za-z0-9_]*)\.model\}(.*)$} $line -> name nets kind rest]} {
            fail "$path:$number: cannot read '[string range $line 0 59]' as X<name> <nets>\
                  \${<kind>.model} <parameters>"
        }
        foreach {- other} [regexp -all -inline {\$\{([^.\}]*)\.[^\}]*\}} $rest] {
            if {$other ne $kind} {
                fail "$path:$number: X$name is a $kind but takes a parameter of $other"
            }
        }
        if {[dict exists $instances $name]} {
            fail "$path:$number: X$name is given twice"
        }
        dict set instances $name [dict create kind $kind line $number nets $nets]
    }
    if {$ports eq ""} {
        fail "$path: no .subckt $cell"
    }
    if {!$ended} {
        fail "$path: .subckt $cell has no .ends"
    }
    if {![dict size $instances]} {
        fail "$path: .subckt $cell holds no instances"
    }
    return [dict create ports $ports instances $instances]
}

# Gives every instance of a template its type and its nets by name: a MOS
# {gate drain source}, a resistor {r0 r1} and a MIM {top bottom}. Every kind
# must be an entry of one of the sizes sections that the cell draws (devices,
# resistors, capacitors), and every entry must be used. bodies maps each MOS
# and resistor type to the net its body sits on. owners may name the file of
# an entry (section.kind) where the sizes were merged from several.
proc ::draw::instances {template sizes template_path sizes_path cell bodies sections {owners {}}} {
    if {[dict get $sizes cell] ne $cell} {
        fail "$sizes_path: cell is '[dict get $sizes cell]', not $cell"
    }
    foreach supply [dict values $bodies] {
        if {$supply ni [dict get $template ports]} {
            fail "$template_path: $supply is not a port of $cell"
        }
    }
    foreach section {devices resistors capacitors} {
        if {$section ni $sections && [dict exists $sizes $section]} {
            fail "$sizes_path: $section: $cell draws no $section"
        }
    }
    set entries [dict create]
    foreach section $sections {
        dict set entries $section [expr {[dict exists $sizes $section] ? [dict get $sizes $section] : {}}]
    }

    set instances [dict create]
    set used {}
    dict for {name instance} [dict get $template instances] {
        set kind [dict get $instance kind]
        set nets [dict get $instance nets]
        set line [dict get $instance line]
        set where "$template_path:$line: X$name"
        set section ""
        foreach candidate $sections {
            if {[dict exists $entries $candidate $kind]} {
                set section $candidate
                break
            }
        }
        if {$section eq ""} {
            set names [lmap candidate $sections {string cat $candidate . $kind}]
            if {[llength $names] > 1} {
                set names [list [join [lrange $names 0 end-1] ", "] [lindex $names end]]
            }
            fail "$where is a $kind, and $sizes_path has no [join $names { or }]"
        }
        set type [dict get $entries $section $kind type]
        switch -- $section {
            devices {
                if {[llength $nets] != 4} {
                    fail "$where has [llength $nets] nets, not drain gate source body"
                }
                lassign $nets drain gate source body
                set named [dict create gate $gate drain $drain source $source]
            }
            resistors {
                if {[llength $nets] != 3} {
                    fail "$where has [llength $nets] nets, not two ends and a body"
                }
                lassign $nets r0 r1 body
                set named [dict create r0 $r0 r1 $r1]
            }
            capacitors {
                if {[llength $nets] != 2} {
                    fail "$where has [llength $nets] nets, not top bottom"
                }
                lassign $nets top bottom
                set named [dict create top $top bottom $bottom]
            }
        }
        if {$section ne "capacitors" && $body ne [dict get $bodies $type]} {
            fail "$where has its body on $body, but every $type of $cell sits on [dict get $bodies $type]"
        }
        dict set instances $name [dict create kind $kind type $type nets $named line $line]
        if {$kind ni $used} {lappend used $kind}
    }
    foreach section $sections {
        foreach kind [dict keys [dict get $entries $section]] {
            if {$kind ni $used} {
                set owner [expr {[dict exists $owners $section.$kind] ? [dict get $owners $section.$kind] : $sizes_path}]
                fail "$owner: $section.$kind is not used by $template_path"
            }
        }
    }
    return $instances
}

proc ::draw::mos_params {device nf} {
    return [list w [dict get $device w] l [dict get $device l] nf $nf guard 0 topc 1 botc 0]
}

# Packing instances

# 0 for a slot on the first apart net alone, 1 on neither, 2 on both and 3
# on the second alone, so that sorting on it puts the first on the left of a
# row and the second on the right
proc ::draw::Side {nets} {
    variable apart
    lassign $apart left right
    set values [dict values $nets]
    expr {$right in $values ? ($left in $values ? 2 : 3) : ($left in $values ? 0 : 1)}
}

# Draws every instance of names once at full size, a resistor as a string of
# its units (nx, from units in the instance, or one), packs them into rows
# of target width and redraws the devices that were split. Returns rows of
# slots {shape SHAPE nets NETS width W}.
proc ::draw::pack_instances {instances sizes names target} {
    set devices [dict get $sizes devices]
    set items {}
    set shapes [dict create]
    set fingers [dict create]
    foreach name $names {
        set instance [dict get $instances $name]
        set nets [dict get $instance nets]
        set columns [llength [net_list $nets]]
        if {[dict exists $nets r0]} {
            set resistor [dict get $sizes resistors [dict get $instance kind]]
            set model [::readoutsizer::sizes::resistor_model [dict get $resistor type] [dict get $resistor w]]
            set units [expr {[dict exists $instance units] ? [dict get $instance units] : 1}]
            dict set shapes $name [device $name $model \
                [list w [dict get $resistor w] l [dict get $resistor l] nx $units guard 0]]
            lappend items [list $name 1 $columns [dict get $shapes $name]]
            continue
        }
        set device [dict get $devices [dict get $instance kind]]
        set model sky130_fd_pr__[dict get $device type]
        dict set shapes $name [device $name $model [mos_params $device [dict get $device nf]]]
        # A device between the apart nets takes a slot twice as wide as its
        # columns need, so that its outer columns clear its diffusion strips
        # and neither net's column runs over a strip of the other.
        if {[Side $nets] == 2} {
            set columns [expr {2 * $columns}]
        }
        lappend items [list $name [dict get $device nf] $columns [dict get $shapes $name]]
        dict set fingers $name [dict get $device nf]
    }
    set rows {}
    set redraw [list ::draw::Redraw $devices $instances]
    foreach pieces [pack_drawn $items $target $shapes $fingers $redraw] {
        set slots {}
        foreach piece $pieces {
            lassign $piece name - - width shape
            set nets [dict get $instances $name nets]
            lappend slots [list [Side $nets] [dict create shape $shape nets $nets width $width]]
        }
        lappend rows [lmap slot [lsort -integer -index 0 $slots] {lindex $slot 1}]
    }
    return $rows
}

# One piece of a split device
proc ::draw::Redraw {devices instances name first count} {
    set device [dict get $devices [dict get $instances $name kind]]
    return [device ${name}_$first sky130_fd_pr__[dict get $device type] [mos_params $device $count]]
}

# A MIM array under rows

# Draws a planned MIM array at the origin with rows of devices above it, all
# inside a p+ tap ring on ground. Nets that leave the array on the left or
# sit in more than one band get a spine left of the rows, with the near nets
# nearest the rows (the last one closest). Nets that leave the array on the
# right get a riser beyond the rows. Labels ports and returns the width and
# height.
proc ::draw::array_cell {plan model unit_params ground rows near ports} {
    set pitch [rule column_pitch]

    # spines and risers
    set sides [dict create left {} right {}]
    foreach track [dict get $plan tracks] {
        lassign $track net - side
        if {$net ne $ground && $net ni [dict get $sides $side]} {
            dict lappend sides $side $net
        }
    }
    set rising {}
    foreach net [dict get $sides right] {
        if {$net in [dict get $sides left]} {
            fail "net $net is on top and bottom plates, so it would leave the array on both sides"
        }
        lappend rising $net
    }
    set counts [row_nets $rows]
    set spines {}
    foreach net [concat [dict get $sides left] [dict keys $counts]] {
        if {$net in $spines || $net in $rising || $net eq $ground} continue
        if {$net in [dict get $sides left] || [dict get $counts $net] > 1} {
            lappend spines $net
        }
    }
    foreach net $near {
        if {$net in $spines} {
            set spines [concat [lsearch -all -inline -exact -not $spines $net] [list $net]]
        }
    }

    # horizontal plan: ring, spines, rows over the array, risers
    set ring_width [i 0.60]
    set spine_x0 [expr {$ring_width + [i 0.50]}]
    set x0 [expr {$spine_x0 + [llength $spines] * $pitch + [i 1.00]}]

    set array [capacitor_array $plan $model $unit_params $ground $x0 0]
    lassign [dict get $array bbox] - - array_x2 array_y2
    set placed [place_rows $rows $x0 [expr {$array_y2 + [i 0.50]}]]
    set well_x1 [expr {$x0 - [i 0.50]}]
    set well_x2 [expr {[dict get $placed xmax] + [i 0.50]}]
    set riser_x0 [expr {max($well_x2, $array_x2) + [i 1.50]}]
    set ring_x2 [expr {$riser_x0 + [llength $rising] * $pitch + [i 1.00] + $ring_width}]
    set ring_y2 [expr {[dict get $placed top] + [i 0.40] + $ring_width}]

    # wells, taps, the ring and the array's ring tied down onto it
    wells $placed $well_x1 $well_x2 0 $ring_x2
    ring 0 0 $ring_x2 $ring_y2 $ring_width
    set drop1 [expr {$x0 + $ring_width / 2}]
    set drop2 [expr {$array_x2 - $ring_width / 2}]
    set count [expr {($drop2 - $drop1) / [i 5.00] + 1}]
    for {set k 0} {$k <= $count} {incr k} {
        drop [expr {$drop1 + $k * ($drop2 - $drop1) / $count}] [expr {$ring_width / 2}]
    }

    # spines, risers, ground into the ring, tracks, ports
    set k 0
    foreach net $spines {
        spine $net [expr {$spine_x0 + $pitch / 2 + $k * $pitch}]
        incr k
    }
    set k 0
    foreach net $rising {
        spine $net [expr {$riser_x0 + $pitch / 2 + $k * $pitch}]
        incr k
    }
    set drawn [tracks]
    if {![dict exists $drawn $ground]} {
        fail "no $ground track was drawn"
    }
    foreach y [lsort -unique -integer [lmap entry [dict get $drawn $ground] {lindex $entry 0}]] {
        stack $ground [expr {$ring_width / 2}] $y
    }
    finish_tracks
    pins $ports

    check_inside 0 0 $ring_x2 $ring_y2
    return [list $ring_x2 $ring_y2]
}

# Ports

# Labels every net of ports on its topmost track, at the right end,
# numbered in order
proc ::draw::pins {ports} {
    set index 1
    foreach net $ports {
        lassign [TopTrack $net port] y xs
        pin $net $index [tcl::mathfunc::max {*}$xs] $y
        incr index
    }
}

# The topmost track of net: {y {x ...}}
proc ::draw::TopTrack {net what} {
    variable tracks
    if {![dict exists $tracks $net]} {
        fail "$what $net has no track"
    }
    set top [lindex [lsort -integer -index 0 -decreasing [dict get $tracks $net]] 0 0]
    set xs [lmap entry [dict get $tracks $net] {
        if {[lindex $entry 0] != $top} continue
        lindex $entry 1
    }]
    return [list $top $xs]
}

# Labels inner nets on their topmost track, at the left end, without making them ports, so that benches
# can probe them in the netlist that a planted layout fault leaves
proc ::draw::probes {nets} {
    set half [expr {[rule track_width] / 2}]
    foreach net $nets {
        lassign [TopTrack $net "probed net"] y xs
        set x [tcl::mathfunc::min {*}$xs]
        box values ${x}i [expr {$y - $half}]i ${x}i [expr {$y + $half}]i
        magic::label $net c metal4
    }
}

# Runs a layout generator from the environment (GDS, SIZES) and exits. build takes the sizes dict,
# draws the cell and returns its width and height. Whatever fails, no GDS is left at the path.
proc ::draw::generate {cell root build} {
    if {[catch {Generate $cell $root $build} message options]} {
        puts stderr "$cell layout: $message"
        puts [dict get $options -errorinfo]
        remove_outputs
        exit 1
    }
    exit 0
}

proc ::draw::Generate {cell root build} {
    global env

    # a stale GDS goes first, whatever fails later
    if {![info exists env(GDS)] || $env(GDS) eq ""} {
        fail "environment variable GDS is not set"
    }
    set gds $env(GDS)
    if {[file extension $gds] ne ".gds"} {
        fail "GDS path $gds does not end in .gds"
    }
    remove_outputs
    if {![info exists env(SIZES)] || $env(SIZES) eq ""} {
        fail "environment variable SIZES is not set"
    }
    file mkdir [file dirname $gds]

    source [file join $root sizer sizes.tcl]
    set sizes [::readoutsizer::sizes::read $env(SIZES)]
    set workdir [file rootname $gds].cells
    setup $cell $workdir
    lassign [{*}$build $sizes] width height
    puts "$cell: [format %.2f [um $width]] x [format %.2f [um $height]] um"

    # written beside the target and renamed into place
    set temporary [file rootname $gds].partial.gds
    select top cell
    gds write $temporary
    if {![file exists $temporary]} {
        fail "Magic wrote no GDS"
    }
    file rename -force $temporary $gds
    file delete -force $workdir
}

# The GDS that env(GDS) names, its partial copy and the generated device cells
proc ::draw::remove_outputs {} {
    if {[info exists ::env(GDS)] && [file extension $::env(GDS)] eq ".gds"} {
        set stem [file rootname $::env(GDS)]
        catch {file delete -force $::env(GDS) $stem.partial.gds $stem.cells}
    }
}

# Labels net on metal4 at x y as port number index
proc ::draw::pin {net index x y} {
    set half [expr {[rule track_width] / 2}]
    box values ${x}i [expr {$y - $half}]i ${x}i [expr {$y + $half}]i
    magic::label $net c metal4
    select area label
    magic::port make $index
    select clear
}
