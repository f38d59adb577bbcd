# Magic generator for csa_feedback: feedback capacitors and their switches, reset, fast start and gain decoder

namespace eval ::csa_feedback {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell csa_feedback

    # MOS bodies by type; the substrate, the tap ring, the array's dummies
    # and its metal3 ring are all on ground
    variable bodies {nfet_01v8_lvt vss pfet_01v8_lvt vdd}
    variable ground vss

    # The feedback loop's ends: out stays on the left of the rows and in on
    # the right, where in also leaves the capacitor array
    variable apart {out in}
}

proc ::csa_feedback::fail {message} {
    return -code error -errorcode {CSA_FEEDBACK} $message
}

# Ports and instances of the template. Every instance line is
# X<name> <nets> ${<kind>.model} <parameters of that kind>, with MOS nets
# drain gate source body and MIM nets top bottom. Returns {ports PORTS
# instances {NAME {kind KIND line N nets {NET ...}}}}.
proc ::csa_feedback::read_template {path} {
    variable cell
    set text [::readoutsizer::read_text $path "template" {CSA_FEEDBACK}]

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

# Every instance's kind is in the sizes with the right number of nets, and
# every entry of the sizes is used. Gives each instance its type and its
# nets by name.
proc ::csa_feedback::check {template sizes template_path sizes_path} {
    variable cell
    variable bodies
    if {[dict get $sizes cell] ne $cell} {
        fail "$sizes_path: cell is '[dict get $sizes cell]', not $cell"
    }
    foreach supply [dict values $bodies] {
        if {$supply ni [dict get $template ports]} {
            fail "$template_path: $supply is not a port of $cell"
        }
    }
    if {[dict exists $sizes resistors]} {
        fail "$sizes_path: resistors: $cell draws no resistors"
    }
    set devices [dict get $sizes devices]
    set capacitors [expr {[dict exists $sizes capacitors] ? [dict get $sizes capacitors] : {}}]

    set instances [dict create]
    set used {}
    dict for {name instance} [dict get $template instances] {
        set kind [dict get $instance kind]
        set nets [dict get $instance nets]
        set where "$template_path:[dict get $instance line]: X$name"
        if {[dict exists $devices $kind]} {
            if {[llength $nets] != 4} {
                fail "$where has [llength $nets] nets, not drain gate source body"
            }
            lassign $nets drain gate source body
            set type [dict get $devices $kind type]
            if {$body ne [dict get $bodies $type]} {
                fail "$where has its body on $body, but every $type of $cell sits on [dict get $bodies $type]"
            }
            dict set instances $name [dict create kind $kind type $type \
                nets [dict create gate $gate drain $drain source $source]]
        } elseif {[dict exists $capacitors $kind]} {
            if {[llength $nets] != 2} {
                fail "$where has [llength $nets] nets, not top bottom"
            }
            lassign $nets top bottom
            dict set instances $name [dict create kind $kind type [dict get $capacitors $kind type] \
                nets [dict create top $top bottom $bottom]]
        } else {
            fail "$where is a $kind, and $sizes_path has no devices.$kind or capacitors.$kind"
        }
        if {$kind ni $used} {lappend used $kind}
    }
    foreach {section entries} [list devices $devices capacitors $capacitors] {
        foreach kind [dict keys $entries] {
            if {$kind ni $used} {
                fail "$sizes_path: $section.$kind is not used by $template_path"
            }
        }
    }
    if {[dict size $capacitors] > 1} {
        fail "$sizes_path: capacitors: one array takes units of one size, and there are\
              [dict size $capacitors] ([join [dict keys $capacitors] {, }])"
    }
    return $instances
}

proc ::csa_feedback::params {device nf} {
    return [list w [dict get $device w] l [dict get $device l] nf $nf guard 0 topc 1 botc 0]
}

# 0 for a device on out alone, 1 on neither, 2 on both and 3 on in alone,
# so that sorting on it puts out on the left of a row and in on the right
proc ::csa_feedback::side {nets} {
    variable apart
    lassign $apart left right
    set values [dict values $nets]
    expr {$right in $values ? ($left in $values ? 2 : 3) : ($left in $values ? 0 : 1)}
}

# Draws every device of names once at full size, packs them into rows and
# redraws the devices that were split. Returns rows of slots.
proc ::csa_feedback::Pack {instances sizes names target} {
    set devices [dict get $sizes devices]
    set items {}
    set shapes [dict create]
    set fingers [dict create]
    foreach name $names {
        set device [dict get $devices [dict get $instances $name kind]]
        set model sky130_fd_pr__[dict get $device type]
        dict set shapes $name [draw::device $name $model [params $device [dict get $device nf]]]
        # A device between out and in takes a slot twice as wide as its
        # columns need, so that its outer columns clear its diffusion strips
        # and neither net's column runs over a strip of the other.
        set nets [dict get $instances $name nets]
        set columns [llength [draw::net_list $nets]]
        if {[side $nets] == 2} {
            set columns [expr {2 * $columns}]
        }
        lappend items [list $name [dict get $device nf] $columns [dict get $shapes $name]]
        dict set fingers $name [dict get $device nf]
    }
    set rows {}
    set redraw [list ::csa_feedback::Redraw $devices $instances]
    foreach pieces [draw::pack_drawn $items $target $shapes $fingers $redraw] {
        set slots {}
        foreach piece $pieces {
            lassign $piece name - - width shape
            set nets [dict get $instances $name nets]
            lappend slots [list [side $nets] [dict create shape $shape nets $nets width $width]]
        }
        lappend rows [lmap slot [lsort -integer -index 0 $slots] {lindex $slot 1}]
    }
    return $rows
}

# One piece of a split device
proc ::csa_feedback::Redraw {devices instances name first count} {
    set device [dict get $devices [dict get $instances $name kind]]
    return [draw::device ${name}_$first sky130_fd_pr__[dict get $device type] [params $device $count]]
}

proc ::csa_feedback::draw {template instances sizes} {
    variable apart
    variable ground
    lassign $apart left_net right_net
    set pitch [draw::rule column_pitch]
    set gap [draw::rule slot_gap]
    draw::keep_apart {*}$apart

    # capacitor array: units sorted by bottom and top net, in rows about as
    # many as there are units in a row
    set units {}
    set mos {}
    dict for {name instance} $instances {
        if {[dict exists $instance nets top]} {
            lappend units [list $name [dict get $instance nets top] [dict get $instance nets bottom]]
        } else {
            lappend mos $name
        }
    }
    if {![llength $units]} {
        fail "the template has no capacitor units to draw an array of"
    }
    set order {}
    foreach unit $units {
        foreach net [lrange $unit 1 2] {
            if {$net ni $order} {lappend order $net}
        }
    }
    set keyed [lmap unit $units {
        list {*}$unit [lsearch $order [lindex $unit 2]] [lsearch $order [lindex $unit 1]]
    }]
    set units [lmap unit [lsort -integer -index 3 [lsort -integer -index 4 $keyed]] {lrange $unit 0 2}]
    set capacitor [dict get $sizes capacitors [dict get $instances [lindex $units 0 0] kind]]
    set model sky130_fd_pr__[dict get $capacitor type]
    # The top plate's contact covers a tenth of the plate. Magic counts metal4 over the plate as coupling to
    # the metal3 bottom plate through the capm, about 3 fF on a 50 fF unit at full coverage, and that
    # coupling adds to every feedback capacitor.
    set unit_params [list w [dict get $capacitor w] l [dict get $capacitor l] ccov 10]
    set shape [draw::device unit_probe $model $unit_params]
    draw::remove unit_probe
    set per_row [expr {int(ceil(sqrt([llength $units])))}]
    set plan [draw::capacitor_plan $units $shape $per_row $ground]

    # rows about as wide as the array, with the devices on in packed first
    # so that they sit in the lowest rows of each type
    set groups [dict create nfet_01v8_lvt {} pfet_01v8_lvt {}]
    foreach wanted {1 0} {
        foreach name $mos {
            if {($right_net in [dict values [dict get $instances $name nets]]) == $wanted} {
                dict lappend groups [dict get $instances $name type] $name
            }
        }
    }
    set target [dict get $plan width]
    set rows {}
    foreach row [Pack $instances $sizes [dict get $groups nfet_01v8_lvt] $target] {
        lappend rows [dict create well "" tap p slots $row]
    }
    foreach row [Pack $instances $sizes [dict get $groups pfet_01v8_lvt] [expr {$target - $pitch - $gap}]] {
        lappend rows [dict create well vdd tap n slots [linsert $row 0 [dict create tap vdd width $pitch]]]
    }

    # nets that leave the array on the left or sit in more than one band get
    # a spine, with out nearest the rows; nets that leave it on the right get
    # a riser beyond the rows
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
    set counts [draw::row_nets $rows]
    set spines {}
    foreach net [concat [dict get $sides left] [dict keys $counts]] {
        if {$net in $spines || $net in $rising || $net eq $ground} continue
        if {$net in [dict get $sides left] || [dict get $counts $net] > 1} {
            lappend spines $net
        }
    }
    if {$left_net in $spines} {
        set spines [concat [lsearch -all -inline -exact -not $spines $left_net] [list $left_net]]
    }

    # horizontal plan: ring, spines, rows over the array, risers
    set ring_width [draw::i 0.60]
    set spine_x0 [expr {$ring_width + [draw::i 0.50]}]
    set x0 [expr {$spine_x0 + [llength $spines] * $pitch + [draw::i 1.00]}]

    set array [draw::capacitor_array $plan $model $unit_params $ground $x0 0]
    lassign [dict get $array bbox] - - array_x2 array_y2
    set placed [draw::place_rows $rows $x0 [expr {$array_y2 + [draw::i 0.50]}]]
    set well_x1 [expr {$x0 - [draw::i 0.50]}]
    set well_x2 [expr {[dict get $placed xmax] + [draw::i 0.50]}]
    set riser_x0 [expr {max($well_x2, $array_x2) + [draw::i 1.50]}]
    set ring_x2 [expr {$riser_x0 + [llength $rising] * $pitch + [draw::i 1.00] + $ring_width}]
    set ring_y2 [expr {[dict get $placed top] + [draw::i 0.40] + $ring_width}]

    # wells, taps, the ring and the array's ring tied down onto it
    draw::wells $placed $well_x1 $well_x2 0 $ring_x2
    draw::ring 0 0 $ring_x2 $ring_y2 $ring_width
    set drop1 [expr {$x0 + $ring_width / 2}]
    set drop2 [expr {$array_x2 - $ring_width / 2}]
    set count [expr {($drop2 - $drop1) / [draw::i 5.00] + 1}]
    for {set k 0} {$k <= $count} {incr k} {
        draw::drop [expr {$drop1 + $k * ($drop2 - $drop1) / $count}] [expr {$ring_width / 2}]
    }

    # spines, risers, ground into the ring, tracks, ports
    set k 0
    foreach net $spines {
        draw::spine $net [expr {$spine_x0 + $pitch / 2 + $k * $pitch}]
        incr k
    }
    set k 0
    foreach net $rising {
        draw::spine $net [expr {$riser_x0 + $pitch / 2 + $k * $pitch}]
        incr k
    }
    set tracks [draw::tracks]
    if {![dict exists $tracks $ground]} {
        fail "no $ground track was drawn"
    }
    foreach y [lsort -unique -integer [lmap entry [dict get $tracks $ground] {lindex $entry 0}]] {
        draw::stack $ground [expr {$ring_width / 2}] $y
    }
    draw::finish_tracks
    draw::pins [dict get $template ports]
    draw::probes {mirror_gate}
    draw::check_inside 0 0 $ring_x2 $ring_y2
    return [list $ring_x2 $ring_y2]
}

proc ::csa_feedback::build {sizes} {
    variable root
    variable cell
    global env

    # TEMPLATE, where the tests set it, replaces the cell's own template
    set template_path [file join $root templates $cell.spice]
    if {[info exists env(TEMPLATE)] && $env(TEMPLATE) ne ""} {
        set template_path $env(TEMPLATE)
    }
    set template [read_template $template_path]
    set instances [check $template $sizes $template_path $env(SIZES)]
    return [draw $template $instances $sizes]
}

# A generator that cannot load the shared procedures still removes a stale GDS and fails.
if {[catch {source [file join $::csa_feedback::root layout draw.tcl]} message]} {
    puts stderr "csa_feedback layout: $message"
    catch {file delete -force $::env(GDS)}
    exit 1
}
draw::generate csa_feedback $::csa_feedback::root ::csa_feedback::build
