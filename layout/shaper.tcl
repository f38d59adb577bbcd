# Magic generator for shaper: both OTAs, the pole-zero replica, trimmed resistor strings and one MIM array

namespace eval ::shaper {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell shaper

    # The OTAs' devices come from their own sizes file beside the shaper's
    variable ota_cell shaper_ota

    # Bodies by type. The substrate, the resistors' bodies, the tap ring, the
    # array's dummies and its metal3 ring are all on ground.
    variable bodies {nfet_01v8_lvt vss pfet_01v8_lvt vdd res_high_po vss}
    variable ground vss

    # Virtual grounds and the replica's mirror gate, in order of need: their
    # devices are packed first and their spines sit nearest the rows
    variable sensitive {sum1 sum2 kgate}

    # Stage 1's gain is the ratio of these kinds, so they share a
    # common-centroid block at the top of the array
    variable centroid {cz c1}
}

proc ::shaper::fail {message} {
    return -code error -errorcode {SHAPER} $message
}

# Adds the devices of the OTA sizes file in the folder of sizes_path.
# Returns the merged sizes, the OTA file and the owner of each OTA entry.
proc ::shaper::merge {sizes sizes_path} {
    variable cell
    variable ota_cell
    if {[dict get $sizes cell] ne $cell} {
        fail "$sizes_path: cell is '[dict get $sizes cell]', not $cell"
    }
    set ota_path [file join [file dirname $sizes_path] $ota_cell.tcl]
    set ota [::readoutsizer::sizes::read $ota_path]
    if {[dict get $ota cell] ne $ota_cell} {
        fail "$ota_path: cell is '[dict get $ota cell]', not $ota_cell"
    }
    foreach section {resistors capacitors} {
        if {[dict exists $ota $section]} {
            fail "$ota_path: $section: only the devices of $ota_cell are drawn"
        }
    }
    set owners [dict create]
    dict for {name device} [dict get $ota devices] {
        foreach section {devices resistors capacitors} {
            if {[dict exists $sizes $section $name]} {
                fail "$ota_path: devices.$name is also $section.$name of $sizes_path"
            }
        }
        dict set sizes devices $name $device
        dict set owners devices.$name $ota_path
    }
    return [list $sizes $ota_path $owners]
}

# One array takes units of one size, and each kind has as many units in the
# template as its entry gives
proc ::shaper::check_capacitors {instances sizes sizes_path template_path} {
    set capacitors [expr {[dict exists $sizes capacitors] ? [dict get $sizes capacitors] : {}}]
    set first [lindex [dict keys $capacitors] 0]
    dict for {kind capacitor} $capacitors {
        foreach key {type w l} {
            set value [dict get $capacitor $key]
            set wanted [dict get $capacitors $first $key]
            if {$key eq "type" ? $value ne $wanted
                    : [::readoutsizer::sizes::Value $value] != [::readoutsizer::sizes::Value $wanted]} {
                fail "$sizes_path: capacitors.$kind.$key is $value and capacitors.$first.$key is $wanted,\
                      but one array takes units of one size"
            }
        }
    }
    set counts [dict create]
    dict for {name instance} $instances {
        if {[dict exists $instance nets top]} {
            dict incr counts [dict get $instance kind]
        }
    }
    dict for {kind capacitor} $capacitors {
        if {[dict exists $capacitor units] && [dict get $counts $kind] != [dict get $capacitor units]} {
            fail "$template_path: [dict get $counts $kind] units of $kind, but capacitors.$kind.units\
                  of $sizes_path is [dict get $capacitor units]"
        }
    }
}

# Resistor strings

# Chains the resistor units into strings between nets that anything else
# touches (a port, a device, a MIM or a unit of another kind). Returns
# strings {kind KIND line N units {NAME ...} nets {FROM INNER ... TO}}.
proc ::shaper::strings {instances ports template_path} {
    set uses [dict create]
    foreach port $ports {
        dict incr uses $port
    }
    set ends [dict create]
    dict for {name instance} $instances {
        foreach net [dict values [dict get $instance nets]] {
            dict incr uses $net
        }
        if {[dict exists $instance nets r0]} {
            set r0 [dict get $instance nets r0]
            set r1 [dict get $instance nets r1]
            if {$r0 eq $r1} {
                fail "$template_path:[dict get $instance line]: X$name has both ends on $r0"
            }
            dict lappend ends $r0 $name
            dict lappend ends $r1 $name
        }
    }

    # a net inside a string joins two units of one kind and nothing else
    set inner {}
    dict for {net names} $ends {
        if {[dict get $uses $net] != 2 || [llength $names] != 2} continue
        lassign $names a b
        if {[dict get $instances $a kind] eq [dict get $instances $b kind]} {
            lappend inner $net
        }
    }

    set strings {}
    set visited {}
    dict for {name instance} $instances {
        if {![dict exists $instance nets r0] || $name in $visited} continue
        set start ""
        foreach net [dict values [dict get $instance nets]] {
            if {$net ni $inner} {
                set start $net
                break
            }
        }
        if {$start eq ""} continue
        set units {}
        set nets [list $start]
        set unit $name
        set net $start
        while 1 {
            lappend units $unit
            lappend visited $unit
            set net [lindex [lsearch -all -inline -exact -not [dict values [dict get $instances $unit nets]] $net] 0]
            lappend nets $net
            if {$net ni $inner} break
            set unit [lindex [lsearch -all -inline -exact -not [dict get $ends $net] $unit] 0]
        }
        lappend strings [dict create kind [dict get $instance kind] line [dict get $instance line] \
            units $units nets $nets]
    }
    dict for {name instance} $instances {
        if {[dict exists $instance nets r0] && $name ni $visited} {
            fail "$template_path:[dict get $instance line]: X$name is in a loop of resistor units\
                  with no end on another net"
        }
    }
    return $strings
}

# Most units of a resistor kind in one piece no wider than target
proc ::shaper::most_units {sizes kind target} {
    set resistor [dict get $sizes resistors $kind]
    set model [::readoutsizer::sizes::resistor_model [dict get $resistor type] [dict get $resistor w]]
    set shape [draw::device resistor_probe $model \
        [list w [dict get $resistor w] l [dict get $resistor l] nx 2 guard 0]]
    draw::remove resistor_probe
    set pitch [dict get $shape pitch]
    set two [draw::slot_width [draw::width $shape 1 1] 2]
    set most [expr {($target - $two) / $pitch + 2}]
    if {$most < 1} {
        fail "a unit of resistor $kind is wider than the [draw::um $target] um rows"
    }
    return $most
}

# Strings cut into pieces of at most most units each, as instances for the
# rows, each named after its first unit. A cut's net is routed like any other.
proc ::shaper::pieces {strings sizes target} {
    set pieces [dict create]
    set most [dict create]
    foreach string $strings {
        set kind [dict get $string kind]
        if {![dict exists $most $kind]} {
            dict set most $kind [most_units $sizes $kind $target]
        }
        set units [dict get $string units]
        set nets [dict get $string nets]
        set total [llength $units]
        set count [expr {($total + [dict get $most $kind] - 1) / [dict get $most $kind]}]
        set first 0
        for {set k 0} {$k < $count} {incr k} {
            set size [expr {($total - $first) / ($count - $k)}]
            set last [expr {$first + $size}]
            dict set pieces [lindex $units $first] [dict create kind $kind type res_high_po \
                line [dict get $string line] units $size \
                nets [dict create r0 [lindex $nets $first] r1 [lindex $nets $last]]]
            set first $last
        }
    }
    return $pieces
}

# Capacitor array

# Units in a row, about twice as many as there are rows so that the array
# is as wide as the rows of long PMOS above it need. The nearest width within
# a factor of two that divides the centroid kinds' count is taken instead, so
# that they fill whole rows.
proc ::shaper::units_per_row {instances} {
    variable centroid
    set count 0
    set block 0
    dict for {name instance} $instances {
        if {![dict exists $instance nets top]} continue
        incr count
        if {[dict get $instance kind] in $centroid} {incr block}
    }
    set wanted [expr {int(ceil(sqrt(2 * $count)))}]
    set best $wanted
    set distance $wanted
    for {set width [expr {($wanted + 1) / 2}]} {$width <= 2 * $wanted} {incr width} {
        if {$block && $block % $width == 0 && abs($width - $wanted) < $distance} {
            set best $width
            set distance [expr {abs($width - $wanted)}]
        }
    }
    return $best
}

# Units {name top bottom} in the order that fills the array from the bottom
# left, with empty places first where the units leave some. The centroid
# kinds take the top rows, the smaller kinds on the places nearest the
# block's centre. Below them the other kinds follow in template order, those
# on a sensitive net last.
proc ::shaper::array_units {instances per_row} {
    variable centroid
    variable sensitive
    set kinds {}
    set block {}
    set others {}
    dict for {name instance} $instances {
        if {![dict exists $instance nets top]} continue
        set kind [dict get $instance kind]
        if {$kind ni $kinds} {lappend kinds $kind}
        set unit [list $name [dict get $instance nets top] [dict get $instance nets bottom] $kind]
        if {$kind in $centroid} {
            lappend block $unit
        } else {
            set near [expr {[lindex $unit 1] in $sensitive || [lindex $unit 2] in $sensitive}]
            lappend others [list {*}$unit $near [lsearch $kinds $kind]]
        }
    }
    set others [lsort -integer -index 4 [lsort -integer -index 5 $others]]
    set total [expr {[llength $others] + [llength $block]}]
    set empty [expr {($per_row - $total % $per_row) % $per_row}]
    set order [concat [lrepeat $empty {}] [lmap unit $others {lrange $unit 0 2}]]

    # places of the block and its centre, in rows and columns
    set offset [llength $order]
    set places {}
    set row_sum 0.0
    set column_sum 0.0
    for {set k $offset} {$k < $offset + [llength $block]} {incr k} {
        set row [expr {$k / $per_row}]
        set column [expr {$k % $per_row}]
        lappend places [list $k $row $column]
        set row_sum [expr {$row_sum + $row}]
        set column_sum [expr {$column_sum + $column}]
    }
    if {![llength $places]} {
        return $order
    }
    set row_centre [expr {$row_sum / [llength $places]}]
    set column_centre [expr {$column_sum / [llength $places]}]
    set ranked [lsort -real -index 3 [lmap place $places {
        lassign $place k row column
        list $k $row $column [expr {($row - $row_centre) ** 2 + ($column - $column_centre) ** 2}]
    }]]

    # smaller kinds first onto the nearest places
    set groups [dict create]
    foreach unit $block {
        dict lappend groups [lindex $unit 3] [lrange $unit 0 2]
    }
    set counts [lsort -integer -index 1 [lmap kind [dict keys $groups] {list $kind [llength [dict get $groups $kind]]}]]
    set slots [dict create]
    set next 0
    foreach entry $counts {
        foreach unit [dict get $groups [lindex $entry 0]] {
            dict set slots [lindex $ranked $next 0] $unit
            incr next
        }
    }
    foreach k [lsort -integer [dict keys $slots]] {
        lappend order [dict get $slots $k]
    }
    return $order
}

# Drawing

# Template order, with the devices on sensitive nets first, the first
# sensitive net's before the next one's
proc ::shaper::packing_order {names instances} {
    variable sensitive
    set keyed {}
    foreach name $names {
        set nets [dict values [dict get $instances $name nets]]
        set rank [llength $sensitive]
        foreach net $sensitive {
            if {$net in $nets} {
                set rank [lsearch $sensitive $net]
                break
            }
        }
        lappend keyed [list $name $rank [dict get $instances $name line]]
    }
    return [lmap entry [lsort -integer -index 1 [lsort -integer -index 2 $keyed]] {lindex $entry 0}]
}

proc ::shaper::draw {template instances sizes template_path} {
    variable ground
    variable sensitive
    set pitch [draw::rule column_pitch]
    set gap [draw::rule slot_gap]

    # capacitor array
    set kind ""
    dict for {name instance} $instances {
        if {[dict exists $instance nets top]} {set kind [dict get $instance kind]}
    }
    if {$kind eq ""} {
        fail "the template has no capacitor units to draw an array of"
    }
    set per_row [units_per_row $instances]
    set units [array_units $instances $per_row]
    set capacitor [dict get $sizes capacitors $kind]
    set model sky130_fd_pr__[dict get $capacitor type]
    # The top plate's contact covers a tenth of the plate. Magic counts metal4 over the plate as coupling to
    # the metal3 bottom plate through the capm, and that coupling would add to every unit.
    set unit_params [list w [dict get $capacitor w] l [dict get $capacitor l] ccov 10]
    set shape [draw::device unit_probe $model $unit_params]
    draw::remove unit_probe
    set plan [draw::capacitor_plan $units $shape $per_row $ground]
    set target [dict get $plan width]

    # resistor strings in pieces that fit a row, packed ahead of the NMOS so
    # that they share as few tall rows as they can
    set drawn [dict create]
    dict for {name instance} $instances {
        if {[dict exists $instance nets gate]} {
            dict set drawn $name $instance
        }
    }
    set strings [strings $instances [dict get $template ports] $template_path]
    dict for {name piece} [pieces $strings $sizes $target] {
        dict set drawn $name $piece
    }
    set groups [dict create res_high_po {} nfet_01v8_lvt {} pfet_01v8_lvt {}]
    foreach name [packing_order [dict keys $drawn] $drawn] {
        dict lappend groups [dict get $drawn $name type] $name
    }
    set rows {}
    set substrate [concat [dict get $groups res_high_po] [dict get $groups nfet_01v8_lvt]]
    foreach row [draw::pack_instances $drawn $sizes $substrate $target] {
        lappend rows [dict create well "" tap p slots $row]
    }
    foreach row [draw::pack_instances $drawn $sizes [dict get $groups pfet_01v8_lvt] [expr {$target - $pitch - $gap}]] {
        lappend rows [dict create well vdd tap n slots [linsert $row 0 [dict create tap vdd width $pitch]]]
    }

    return [draw::array_cell $plan $model $unit_params $ground $rows [lreverse $sensitive] \
        [dict get $template ports]]
}

proc ::shaper::build {sizes} {
    variable root
    variable cell
    variable bodies
    global env

    # TEMPLATE, where the tests set it, replaces the cell's own template
    set template_path [file join $root templates $cell.spice]
    if {[info exists env(TEMPLATE)] && $env(TEMPLATE) ne ""} {
        set template_path $env(TEMPLATE)
    }
    lassign [merge $sizes $env(SIZES)] sizes ota_path owners
    set template [draw::read_template $template_path $cell]
    set instances [draw::instances $template $sizes $template_path "$env(SIZES) with $ota_path" $cell \
        $bodies {devices resistors capacitors} $owners]
    check_capacitors $instances $sizes $env(SIZES) $template_path
    return [draw $template $instances $sizes $template_path]
}

# A generator that cannot load the shared procedures still removes a stale GDS and fails.
if {[catch {source [file join $::shaper::root layout draw.tcl]} message]} {
    puts stderr "shaper layout: $message"
    catch {file delete -force $::env(GDS)}
    exit 1
}
draw::generate shaper $::shaper::root ::shaper::build
