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

# Every instance's kind is in the sizes with the right number of nets, and
# every entry of the sizes is used; one array takes units of one size
proc ::csa_feedback::check {template sizes template_path sizes_path} {
    variable cell
    variable bodies
    set instances [draw::instances $template $sizes $template_path $sizes_path $cell $bodies \
        {devices capacitors}]
    set capacitors [expr {[dict exists $sizes capacitors] ? [dict get $sizes capacitors] : {}}]
    if {[dict size $capacitors] > 1} {
        fail "$sizes_path: capacitors: one array takes units of one size, and there are\
              [dict size $capacitors] ([join [dict keys $capacitors] {, }])"
    }
    return $instances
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
    foreach row [draw::pack_instances $instances $sizes [dict get $groups nfet_01v8_lvt] $target] {
        lappend rows [dict create well "" tap p slots $row]
    }
    foreach row [draw::pack_instances $instances $sizes [dict get $groups pfet_01v8_lvt] [expr {$target - $pitch - $gap}]] {
        lappend rows [dict create well vdd tap n slots [linsert $row 0 [dict create tap vdd width $pitch]]]
    }

    return [draw::array_cell $plan $model $unit_params $ground $rows [list $left_net] \
        [dict get $template ports]]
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
    set template [draw::read_template $template_path $cell]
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
