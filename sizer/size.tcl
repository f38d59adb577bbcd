# Sizing from a spec file: fingers from the gm/ID tables, the printed table and the sizes file

foreach {command file} {::readoutsizer::spec::read spec.tcl ::readoutsizer::lookup::value lookup.tcl} {
    if {[info commands $command] eq ""} {
        source -encoding utf-8 [file join [file dirname [file normalize [info script]]] $file]
    }
}

namespace eval ::readoutsizer::size {
    variable predicted_keys {id gm_id vgs vds vdsat gm gds cgg ft}
    variable prefixes {-15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 M 9 G}
    variable target_units {gain_bandwidth Hz load_capacitance F output_swing V}
}

proc ::readoutsizer::size::command {args} {
    if {[llength $args] != 1} {
        error "size takes one spec file, not [llength $args] arguments"
    }
    set path [lindex $args 0]
    set spec [::readoutsizer::spec::read $path]
    set sized [devices $spec $path]
    set strings [resistors $spec $path]
    set units [capacitors $spec]
    set out sizes/[dict get $spec cell].tcl
    write $out [sizes_text $spec $sized "bin/readoutsizer size $path" $strings $units]
    puts [report $spec $sized $strings $units]
    puts "\nwrote $out"
}

proc ::readoutsizer::size::Fail {path key message} {
    return -code error -errorcode [list READOUTSIZER SIZE $key] "$path: $key: $message"
}

# Fingers nearest to an exact count, in steps of the multiple and never
# fewer than one step. Rounding the exact count straight to the multiple
# avoids the tie that a whole number such as 44 would give against 8.
proc ::readoutsizer::size::fingers {exact {multiple 1}} {
    set steps [expr {round($exact / double($multiple))}]
    expr {max($steps, 1) * $multiple}
}

# lookups
proc ::readoutsizer::size::Lookup {path key device corner column args} {
    set request [list -device [dict get $device type] -length [dict get $device l] -corner $corner]
    if {[catch {::readoutsizer::lookup::value {*}$request {*}$args $column} value]} {
        Fail $path $key $value
    }
    return $value
}

# The lookup inverts gm/ID only, so a current density is inverted here. At
# one VDS the table's id is piecewise linear in VGS, so the crossing between
# two grid points is exact. Only the rising part at the top of the sweep is
# used, because leakage can bend the curve near VGS = 0.
proc ::readoutsizer::size::Density {path key device corner table vds target} {
    set xs [dict get $table grid xs]
    set line [lmap x $xs {Lookup $path $key $device $corner id_w -vgs $x -vds $vds}]
    set top [expr {[llength $xs] - 1}]
    set start $top
    while {$start > 0 && [lindex $line $start-1] < [lindex $line $start]} {
        incr start -1
    }
    set lowest [lindex $line $start]
    set highest [lindex $line $top]
    if {$target < $lowest || $target > $highest} {
        Fail $path $key "current density [format %.6g $target] A/um is outside the range\
            [format %.6g $lowest] to [format %.6g $highest] A/um of [dict get $table name]\
            at VDS [format %.6g $vds] V (VGS [format %.6g [lindex $xs $start]] to [format %.6g [lindex $xs $top]] V)"
    }
    for {set index $start} {$index < $top - 1} {incr index} {
        if {$target <= [lindex $line $index+1]} {
            break
        }
    }
    set lower [lindex $line $index]
    set part [expr {($target - $lower) / ([lindex $line $index+1] - $lower)}]
    set vgs [lindex $xs $index]
    expr {$vgs + $part * ([lindex $xs $index+1] - $vgs)}
}

# A device drawn as given keeps its geometry, and a replica takes the w and
# l of its device with scale times the fingers.
proc ::readoutsizer::size::Drawn {spec name} {
    set device [dict get $spec devices $name]
    set drawn [dict create kind fixed type [dict get $device type] role [dict get $device role]]
    if {[::readoutsizer::spec::kind $device] eq "replica"} {
        set source [dict get $spec devices [dict get $device of]]
        set scale [dict get $device scale]
        return [dict merge $drawn [dict create w [dict get $source w] l [dict get $source l] \
            nf [expr {$scale * [dict get $source nf]}] of [dict get $device of] scale $scale]]
    }
    dict merge $drawn [dict create w [dict get $device w] l [dict get $device l] nf [dict get $device nf]]
}

# sizing
# Every device is sized at its own current and VDS, and its prediction is
# taken again at the density of the whole fingers it comes out with.
proc ::readoutsizer::size::devices {spec path} {
    set corner [dict get $spec corner]
    if {[catch {::readoutsizer::corners::read} corners]} {
        Fail $path corner $corners
    }
    if {![dict exists $corners $corner]} {
        Fail $path corner "$corner is not a corner of the specification (expected [join [dict keys $corners] {, }])"
    }
    set root $::readoutsizer::lookup::default_root

    set sized [dict create]
    set finger_width ""
    dict for {name device} [dict get $spec devices] {
        if {[::readoutsizer::spec::kind $device] ne "sized"} {
            dict set sized $name [Drawn $spec $name]
            continue
        }
        set key devices.$name
        set type [dict get $device type]
        set length [dict get $device l]

        # table and finger width
        if {[catch {::readoutsizer::lookup::Table $root $corner $type [::readoutsizer::sizes::Value $length] $length} table]} {
            Fail $path $key.l $table
        }
        set width_text [dict get $table header finger_width]
        if {$finger_width eq ""} {
            set finger_width $width_text
            set width_table [dict get $table name]
        } elseif {$width_text != $finger_width} {
            Fail $path $key "the table of [dict get $table name] has $width_text um fingers\
                and the table of $width_table $finger_width um"
        }
        set width [::readoutsizer::sizes::Value $finger_width]

        set vds [::readoutsizer::sizes::Value [dict get $device vds]]
        set ys [dict get $table grid ys]
        if {$vds > [lindex $ys end] + $::readoutsizer::lookup::grid_tolerance
                || $vds < [lindex $ys 0] - $::readoutsizer::lookup::grid_tolerance} {
            Fail $path $key.vds "[dict get $device vds] V is outside the VDS grid of [dict get $table name]\
                ([format %.6g [lindex $ys 0]] to [format %.6g [lindex $ys end]] V)"
        }
        set current [::readoutsizer::sizes::Value [dict get $device id]]

        # design density
        if {[dict exists $device gm_id]} {
            set gm_id [::readoutsizer::sizes::Value [dict get $device gm_id]]
            set density [Lookup $path $key.gm_id $device $corner id_w -gmid $gm_id -vds $vds]
        } else {
            set density [::readoutsizer::sizes::Value [dict get $device id_w]]
            Density $path $key.id_w $device $corner $table $vds $density
        }

        # fingers
        set exact [expr {$current / $density / $width}]
        set multiple 1
        if {[dict exists $device nf_multiple]} {
            set multiple [dict get $device nf_multiple]
        }
        set count [fingers $exact $multiple]

        # prediction at the drawn width
        set actual [expr {$current / ($count * $width)}]
        set vgs [Density $path $key $device $corner $table $vds $actual]
        set point [dict create id $current vds $vds vgs $vgs]
        foreach column {gm_id vdsat gds cgg gm_gds ft} {
            dict set point $column [Lookup $path $key $device $corner $column -vgs $vgs -vds $vds]
        }
        dict set point gm [expr {[dict get $point gm_id] * $current}]
        dict set point gds [expr {[dict get $point gds] * $count}]
        dict set point cgg [expr {[dict get $point cgg] * $count}]

        dict set sized $name [dict create kind sized type $type l $length role [dict get $device role] \
            w $finger_width nf $count exact $exact density $density point $point]
    }

    # matched devices
    dict for {name device} [dict get $spec devices] {
        if {[dict exists $device match]} {
            set other [dict get $device match]
            set count [dict get $sized $name nf]
            set other_count [dict get $sized $other nf]
            if {$count != $other_count} {
                Fail $path devices.$name.match "$name comes out with $count fingers\
                    ([format %.2f [dict get $sized $name exact]] exact) and $other with $other_count\
                    ([format %.2f [dict get $sized $other exact]] exact)"
            }
        }
    }
    return $sized
}

# Every resistor is a string of equal units in series. The unit length is
# the one for the spec's unit resistance at the spec's corner, rounded to
# 0.01 um, and the unit resistance is taken again at that length.
proc ::readoutsizer::size::resistors {spec path} {
    if {![dict exists $spec resistors]} {
        return {}
    }
    set corner [dict get $spec corner]
    set root $::readoutsizer::lookup::default_root

    set sized [dict create]
    dict for {name resistor} [dict get $spec resistors] {
        set key resistors.$name
        set type [dict get $resistor type]
        set width [::readoutsizer::sizes::resistor_width $type [dict get $resistor w]]
        set target [::readoutsizer::sizes::Value [dict get $resistor r]]
        if {[catch {::readoutsizer::tables::resistor_length $root $corner $type $width $target} exact]} {
            Fail $path $key.r $exact
        }
        set length [format %.2f $exact]
        if {[catch {::readoutsizer::tables::resistance $root $corner $type $width $length} unit]} {
            Fail $path $key.r $unit
        }
        dict set sized $name [dict create role [dict get $resistor role] \
            type $type w $width l $length units [dict get $resistor units] r $unit exact $exact]
        if {[dict exists $resistor of]} {
            dict set sized $name of [dict get $resistor of]
        }
    }

    # matched resistors
    dict for {name resistor} [dict get $spec resistors] {
        if {[dict exists $resistor match]} {
            set other [dict get $resistor match]
            set length [dict get $sized $name l]
            set other_length [dict get $sized $other l]
            if {$length != $other_length} {
                Fail $path resistors.$name.match "$name comes out with L = $length um\
                    ([format %.4f [dict get $sized $name exact]] exact) and $other with L = $other_length um\
                    ([format %.4f [dict get $sized $other exact]] exact)"
            }
        }
    }
    return $sized
}

# Every capacitor is one square unit. Its c is written in the shortest
# exponent form that gives back the spec's value, such as 5.0e-14 for 50e-15.
proc ::readoutsizer::size::capacitors {spec} {
    if {![dict exists $spec capacitors]} {
        return {}
    }
    set units [dict create]
    dict for {name capacitor} [dict get $spec capacitors] {
        set type [dict get $capacitor type]
        set value [::readoutsizer::sizes::Value [dict get $capacitor c]]
        for {set digits 1} {$digits < 17} {incr digits} {
            set c [format %.*e $digits $value]
            if {$c == $value} {
                break
            }
        }
        set side [::readoutsizer::sizes::capacitor_side $type $value]
        dict set units $name [dict create role [dict get $capacitor role] type $type c $c w $side l $side \
            drawn [::readoutsizer::sizes::capacitance $type $side $side]]
        if {[dict exists $capacitor units]} {
            dict set units $name units [dict get $capacitor units]
        }
    }
    return $units
}

# sizes file
# The predicted section holds a point for every sized device and lists the
# ones drawn as given under fixed. A cell with no sized device has none.
proc ::readoutsizer::size::sizes_text {spec sized command {strings {}} {units {}}} {
    variable predicted_keys
    set widest [tcl::mathfunc::max {*}[lmap name [dict keys $sized] {string length $name}]]
    set lines [list "# Generated by $command; edit the spec, not this file." "cell [dict get $spec cell]" "devices \{"]
    dict for {name device} $sized {
        set fields [list type [dict get $device type] w [dict get $device w] nf [dict get $device nf] l [dict get $device l]]
        lappend lines [format "    %-*s {%s}" $widest $name $fields]
    }
    lappend lines "\}"
    if {[dict size $strings]} {
        set longest [tcl::mathfunc::max {*}[lmap name [dict keys $strings] {string length $name}]]
        lappend lines "resistors \{"
        dict for {name resistor} $strings {
            set fields [list type [dict get $resistor type] w [dict get $resistor w] l [dict get $resistor l] \
                units [dict get $resistor units] r [format %.3e [dict get $resistor r]]]
            lappend lines [format "    %-*s {%s}" $longest $name $fields]
        }
        lappend lines "\}"
    }
    if {[dict size $units]} {
        set longest [tcl::mathfunc::max {*}[lmap name [dict keys $units] {string length $name}]]
        lappend lines "capacitors \{"
        dict for {name unit} $units {
            set fields [list type [dict get $unit type] c [dict get $unit c] w [dict get $unit w] l [dict get $unit l]]
            if {[dict exists $unit units]} {
                lappend fields units [dict get $unit units]
            }
            lappend lines [format "    %-*s {%s}" $longest $name $fields]
        }
        lappend lines "\}"
    }
    if {[dict exists $spec bias]} {
        lappend lines "bias \{"
        dict for {name value} [dict get $spec bias] {
            lappend lines "    $name $value"
        }
        lappend lines "\}"
    }
    set fixed [dict keys [dict filter $sized script {name device} {expr {[dict get $device kind] eq "fixed"}}]]
    if {[llength $fixed] == [dict size $sized]} {
        return [join $lines \n]\n
    }
    lappend lines "predicted \{" "    [format %-*s $widest corner] [dict get $spec corner]"
    if {[llength $fixed]} {
        lappend lines "    [format %-*s $widest fixed] [list $fixed]"
    }
    dict for {name device} $sized {
        if {[dict get $device kind] eq "fixed"} {
            continue
        }
        set point [dict get $device point]
        set fields {}
        foreach key $predicted_keys {
            set value [dict get $point $key]
            if {$key in {gm_id vgs vds vdsat}} {
                lappend fields $key [format %.4g $value]
            } else {
                lappend fields $key [format %.3e $value]
            }
        }
        lappend lines [format "    %-*s {%s}" $widest $name $fields]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# The text goes to a file beside the target and is read back before the
# rename, so the target is either the old file or a complete new one.
proc ::readoutsizer::size::write {path text} {
    set folder [file dirname $path]
    file mkdir $folder
    set temporary [file join $folder .[file tail $path].[pid].tmp]
    set status [catch {
        set channel [open $temporary w]
        fconfigure $channel -encoding utf-8 -translation lf
        puts -nonewline $channel $text
        close $channel
        ::readoutsizer::sizes::read $temporary
        file rename -force -- $temporary $path
    } message options]
    if {$status} {
        catch {close $channel}
        file delete -- $temporary
        return -options $options $message
    }
}

# printed table
proc ::readoutsizer::size::engineering {value} {
    variable prefixes
    if {$value == 0} {
        return 0
    }
    set exponent [expr {int(floor(log10(abs($value)) / 3.0)) * 3}]
    set exponent [expr {min(max($exponent, -15), 9)}]
    set mantissa [expr {$value / pow(10, $exponent)}]
    if {abs([format %.3g $mantissa]) >= 1000 && $exponent < 9} {
        incr exponent 3
        set mantissa [expr {$value / pow(10, $exponent)}]
    }
    set digits [expr {abs($mantissa) >= 100 ? 0 : abs($mantissa) >= 10 ? 1 : 2}]
    return [format %.*f $digits $mantissa][dict get $prefixes $exponent]
}

proc ::readoutsizer::size::report {spec sized {strings {}} {units {}}} {
    variable target_units
    set lines {}

    # sized devices
    set rows [list {device role type {L (um)} {W (um)} nf {VGS (V)} {VDSAT (V)} {gm (S)} {gds (S)} gm/gds {cgg (F)} {ft (Hz)}}]
    set first ""
    dict for {name device} $sized {
        if {[dict get $device kind] ne "sized"} {
            continue
        }
        if {$first eq ""} {
            set first [dict get $device w]
        }
        set point [dict get $device point]
        set total [expr {[::readoutsizer::sizes::Value [dict get $device w]] * [dict get $device nf]}]
        lappend rows [list $name [dict get $device role] [dict get $device type] \
            [format %g [dict get $device l]] [format %g $total] [dict get $device nf] \
            [format %.3f [dict get $point vgs]] [format %.3f [dict get $point vdsat]] \
            [engineering [dict get $point gm]] [engineering [dict get $point gds]] \
            [format %.1f [dict get $point gm_gds]] [engineering [dict get $point cgg]] \
            [engineering [dict get $point ft]]]
    }
    # names and words left, numbers right
    if {$first ne ""} {
        lappend lines "[dict get $spec cell] sized at [dict get $spec corner] with $first um fingers,\
            VGS and VDSAT as magnitudes" ""
        lappend lines {*}[split [::readoutsizer::text_table $rows lllrrrrrrrrrr] \n]
    }

    # devices drawn as given
    set rows [list {device role type {L (um)} {W (um)} nf {finger (um)} {replica of}}]
    dict for {name device} $sized {
        if {[dict get $device kind] ne "fixed"} {
            continue
        }
        set width [::readoutsizer::sizes::Value [dict get $device w]]
        set copied [expr {[dict exists $device of] ? "[dict get $device of] x [dict get $device scale]" : ""}]
        lappend rows [list $name [dict get $device role] [dict get $device type] \
            [format %g [dict get $device l]] [format %.12g [expr {$width * [dict get $device nf]}]] \
            [dict get $device nf] [format %g $width] $copied]
    }
    if {[llength $rows] > 1} {
        if {$first eq ""} {
            lappend lines "[dict get $spec cell] has no device to size, every one is drawn as given"
        } else {
            lappend lines "" "Drawn as given"
        }
        lappend lines "" {*}[split [::readoutsizer::text_table $rows lllrrrrl] \n]
    }

    if {[dict size $strings]} {
        set rows [list {resistor role of {W (um)} {L/unit (um)} units {R total (ohm)}}]
        dict for {name resistor} $strings {
            set count [dict get $resistor units]
            set owner [expr {[dict exists $resistor of] ? [dict get $resistor of] : "-"}]
            lappend rows [list $name [dict get $resistor role] $owner \
                [dict get $resistor w] [dict get $resistor l] $count [engineering [expr {$count * [dict get $resistor r]}]]]
        }
        lappend lines "" {*}[split [::readoutsizer::text_table $rows lllrrrr] \n]
    }

    if {[dict size $units]} {
        set rows [list {capacitor role type {C (F)} {W (um)} {L (um)} {drawn C (fF)}}]
        dict for {name unit} $units {
            lappend rows [list $name [dict get $unit role] [dict get $unit type] [engineering [dict get $unit c]] \
                [dict get $unit w] [dict get $unit l] [format %.2f [expr {[dict get $unit drawn] * 1e15}]]]
        }
        lappend lines "" {*}[split [::readoutsizer::text_table $rows lllrrrr] \n]
    }

    if {[dict exists $spec targets]} {
        set targets [lmap {name value} [dict get $spec targets] {
            set unit [expr {[dict exists $target_units $name] ? [dict get $target_units $name] : ""}]
            string cat $name " " [engineering [::readoutsizer::sizes::Value $value]] $unit
        }]
        lappend lines "" "Targets, printed only and not used for sizing yet: [join $targets {, }]"
    }
    return [join $lines \n]
}
