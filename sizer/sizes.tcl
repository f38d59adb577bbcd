# Sizes file reader, plain Tcl so that Magic generators can source it too

namespace eval ::readoutsizer::sizes {
    variable top_keys {cell devices resistors capacitors bias predicted}
    variable device_keys {type w nf l}
    variable resistor_keys {type w l units r}
    variable predicted_keys {id gm_id vgs vds vdsat gm gds cgg ft}
    variable device_types {nfet_01v8_lvt pfet_01v8_lvt}
    variable minimum_length 0.35
    variable resistor_widths {res_high_po {0.35 0.69 1.41 2.85 5.73}}
    variable resistor_minimum_length 0.50
    variable capacitor_keys {type c w l}
    # cap_mim_m3_1 at the typical corner: area and perimeter capacitance and the drawn-width bias of the
    # kit's model, and the smallest side that Magic's generator draws
    variable capacitor_models {cap_mim_m3_1 {area 2.0e-15 perimeter 0.19e-15 bias -0.025 minimum 2.0}}
    variable capacitor_tolerance 0.01
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ::readoutsizer::sizes::CapacitorModel {type} {
    variable capacitor_models
    if {![dict exists $capacitor_models $type]} {
        return -code error -errorcode {READOUTSIZER SIZES capacitor} \
            "unknown capacitor type '$type' (expected [join [dict keys $capacitor_models] { or }])"
    }
    dict get $capacitor_models $type
}

# Capacitance of a W x L um unit in the kit's typical model
proc ::readoutsizer::sizes::capacitance {type w l} {
    set model [CapacitorModel $type]
    set wc [expr {[Value $w] + [dict get $model bias]}]
    set lc [expr {[Value $l] + [dict get $model bias]}]
    expr {[dict get $model area] * $wc * $lc + [dict get $model perimeter] * 2 * ($wc + $lc)}
}

# Side of a square unit of capacitance c, rounded up to 0.01 um
proc ::readoutsizer::sizes::capacitor_side {type c} {
    set model [CapacitorModel $type]
    set a [dict get $model area]
    set p [expr {4 * [dict get $model perimeter]}]
    set exact [expr {(-$p + sqrt($p * $p + 4 * $a * [Value $c])) / (2 * $a) - [dict get $model bias]}]
    set side [expr {ceil($exact * 100 - 1e-6) / 100.0}]
    return [format %.2f [expr {max($side, [dict get $model minimum])}]]
}

# Text of an input file, or an error that names it
proc ::readoutsizer::read_text {path what errorcode} {
    if {![file exists $path]} {
        return -code error -errorcode $errorcode "$path: $what not found"
    }
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode $errorcode "$path: $what is not readable"
    }
    if {[catch {open $path r} channel]} {
        return -code error -errorcode $errorcode "$path: $what is not readable ($channel)"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# A Tcl dict file with whole-line # comments, checked for repeated keys at the top
proc ::readoutsizer::read_dict {path what errorcode} {
    set text [read_text $path $what $errorcode]
    set kept {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            lappend kept $line
        }
    }
    return [::readoutsizer::sizes::Dict $path "" [join $kept \n]]
}

# Rows of text cells as aligned columns; ALIGN holds l or r for every column
proc ::readoutsizer::text_table {rows align} {
    set widths [lrepeat [llength [lindex $rows 0]] 0]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set lines {}
    foreach row $rows {
        set cells {}
        set index 0
        foreach cell $row width $widths {
            set side [string index $align $index]
            incr index
            lappend cells [format [expr {$side eq "r" ? "%*s" : "%-*s"}] $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    join $lines \n
}

proc ::readoutsizer::sizes::Fail {path key message} {
    set where [expr {$key eq "" ? $path : "$path: $key"}]
    return -code error -errorcode [list READOUTSIZER SIZES $key] "$where: $message"
}

# Every level is checked for an even list without repeated keys, because a
# plain dict silently keeps only the last of two equal keys.
proc ::readoutsizer::sizes::Dict {path key value} {
    if {[catch {llength $value} count]} {
        Fail $path $key "not a Tcl dict ($count)"
    }
    if {$count % 2} {
        Fail $path $key "not a Tcl dict (odd number of words)"
    }
    set seen {}
    foreach {name item} $value {
        if {$name in $seen} {
            Fail $path $key "key $name is given twice"
        }
        lappend seen $name
    }
    return $value
}

proc ::readoutsizer::sizes::IsNumber {value} {
    variable number_pattern
    return [regexp $number_pattern $value]
}

# scan reads 08 as eight, where expr would take it for a bad octal number
proc ::readoutsizer::sizes::Value {value} {
    scan $value %g number
    return $number
}

proc ::readoutsizer::sizes::PositiveNumber {path key value} {
    if {![IsNumber $value] || !([Value $value] > 0)} {
        Fail $path $key "'$value' is not a positive number"
    }
}

# resistor kit
# A width as the kit spells it, or nothing for a width that the kit does not draw
proc ::readoutsizer::sizes::resistor_width {type width} {
    variable resistor_widths
    if {![IsNumber $width] || ![dict exists $resistor_widths $type]} {
        return ""
    }
    foreach kit [dict get $resistor_widths $type] {
        if {abs([Value $width] - $kit) < 1e-9} {
            return $kit
        }
    }
    return ""
}

proc ::readoutsizer::sizes::resistor_model {type width} {
    variable resistor_widths
    if {![dict exists $resistor_widths $type]} {
        return -code error -errorcode {READOUTSIZER SIZES resistor} \
            "unknown resistor type '$type' (expected [join [dict keys $resistor_widths] { or }])"
    }
    set kit [resistor_width $type $width]
    if {$kit eq ""} {
        return -code error -errorcode {READOUTSIZER SIZES resistor} \
            "'$width' is not a width of $type (expected one of [join [dict get $resistor_widths $type] {, }] um)"
    }
    return sky130_fd_pr__${type}_[string map {. p} $kit]
}

proc ::readoutsizer::sizes::Resistors {path sizes} {
    variable resistor_keys
    variable resistor_widths
    variable resistor_minimum_length

    set resistors [Section $path $sizes resistors resistor $resistor_keys {devices "a device"}]
    dict for {name resistor} $resistors {
        set key resistors.$name
        set type [dict get $resistor type]
        if {![dict exists $resistor_widths $type]} {
            Fail $path $key.type "unknown resistor type '$type' (expected [join [dict keys $resistor_widths] { or }])"
        }
        if {[catch {resistor_model $type [dict get $resistor w]} message]} {
            Fail $path $key.w $message
        }
        PositiveNumber $path $key.l [dict get $resistor l]
        set length [dict get $resistor l]
        if {[Value $length] < $resistor_minimum_length} {
            Fail $path $key.l "$length um is under the $resistor_minimum_length um minimum length of $type"
        }
        set units [dict get $resistor units]
        if {![regexp {^[1-9][0-9]*$} $units]} {
            Fail $path $key.units "'$units' is not a positive integer"
        }
        PositiveNumber $path $key.r [dict get $resistor r]
    }
}

# The entries of a section, each a dict with exactly the given keys and a name of its own. others maps
# the sections whose names an entry may not take to the words for them in the message.
proc ::readoutsizer::sizes::Section {path sizes section what keys {others {}} {optional {}}} {
    set entries [Dict $path $section [dict get $sizes $section]]
    if {[dict size $entries] == 0} {
        Fail $path $section "no $section"
    }
    set checked [dict create]
    dict for {name entry} $entries {
        set key $section.$name
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            Fail $path $key "'$name' is not a $what name"
        }
        dict for {other words} $others {
            if {[dict exists $sizes $other $name]} {
                Fail $path $key "$name is also the name of $words"
            }
        }
        set entry [Dict $path $key $entry]
        dict for {field value} $entry {
            if {$field ni $keys && $field ni $optional} {
                Fail $path $key.$field "unknown key (expected [join [concat $keys $optional] {, }])"
            }
        }
        foreach field $keys {
            if {![dict exists $entry $field]} {
                Fail $path $key.$field "missing"
            }
        }
        dict set checked $name $entry
    }
    return $checked
}

# Every capacitor unit must be drawn at the size that gives its c
proc ::readoutsizer::sizes::Capacitors {path sizes} {
    variable capacitor_keys
    variable capacitor_models
    variable capacitor_tolerance

    set capacitors [Section $path $sizes capacitors capacitor $capacitor_keys \
        {devices "one of the devices" resistors "one of the resistors"} units]
    dict for {name capacitor} $capacitors {
        set key capacitors.$name
        set type [dict get $capacitor type]
        if {![dict exists $capacitor_models $type]} {
            Fail $path $key.type "unknown capacitor type '$type' (expected [join [dict keys $capacitor_models] { or }])"
        }
        foreach field {c w l} {
            PositiveNumber $path $key.$field [dict get $capacitor $field]
        }
        if {[dict exists $capacitor units] && ![regexp {^[1-9][0-9]*$} [dict get $capacitor units]]} {
            Fail $path $key.units "'[dict get $capacitor units]' is not a positive integer"
        }
        set minimum [dict get $capacitor_models $type minimum]
        foreach field {w l} {
            if {[Value [dict get $capacitor $field]] < $minimum} {
                Fail $path $key.$field "[dict get $capacitor $field] um is under the $minimum um minimum side of $type"
            }
        }
        set c [Value [dict get $capacitor c]]
        set drawn [capacitance $type [Value [dict get $capacitor w]] [Value [dict get $capacitor l]]]
        if {abs($drawn - $c) > $capacitor_tolerance * $c} {
            Fail $path $key "[dict get $capacitor w] x [dict get $capacitor l] um gives\
                [format %.4g [expr {$drawn * 1e15}]] fF, not the [format %.4g [expr {$c * 1e15}]] fF of c"
        }
    }
}

proc ::readoutsizer::sizes::read {path} {
    variable top_keys
    variable device_keys
    variable device_types
    variable minimum_length
    variable predicted_keys

    set sizes [::readoutsizer::read_dict $path "sizes file" {READOUTSIZER SIZES file}]

    # top level
    foreach key {cell devices} {
        if {![dict exists $sizes $key]} {
            Fail $path $key "missing"
        }
    }
    dict for {key value} $sizes {
        if {$key ni $top_keys} {
            Fail $path $key "unknown key (expected one of [join $top_keys {, }])"
        }
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $sizes cell]]} {
        Fail $path cell "'[dict get $sizes cell]' is not a cell name"
    }

    # devices
    set devices [Section $path $sizes devices device $device_keys]
    dict for {name device} $devices {
        set type [dict get $device type]
        if {$type ni $device_types} {
            Fail $path devices.$name.type "unknown device type '$type' (expected [join $device_types { or }])"
        }
        PositiveNumber $path devices.$name.w [dict get $device w]
        PositiveNumber $path devices.$name.l [dict get $device l]
        set nf [dict get $device nf]
        if {![regexp {^[1-9][0-9]*$} $nf]} {
            Fail $path devices.$name.nf "'$nf' is not a positive integer"
        }
        set length [dict get $device l]
        if {[Value $length] < $minimum_length} {
            Fail $path devices.$name.l "$length um is under the $minimum_length um minimum length"
        }
    }

    # resistors
    if {[dict exists $sizes resistors]} {
        Resistors $path $sizes
    }

    # capacitors
    if {[dict exists $sizes capacitors]} {
        Capacitors $path $sizes
    }

    # bias
    if {[dict exists $sizes bias]} {
        set bias [Dict $path bias [dict get $sizes bias]]
        dict for {name value} $bias {
            if {![IsNumber $value]} {
                Fail $path bias.$name "'$value' is not a number"
            }
        }
    }

    # predicted operating points
    # A device drawn as given has no point and is listed under fixed instead.
    if {[dict exists $sizes predicted]} {
        set predicted [Dict $path predicted [dict get $sizes predicted]]
        foreach name {corner fixed} {
            if {[dict exists $devices $name]} {
                Fail $path devices.$name "$name is a key of predicted and cannot name a device"
            }
        }
        if {![dict exists $predicted corner]} {
            Fail $path predicted.corner "missing"
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $predicted corner]]} {
            Fail $path predicted.corner "'[dict get $predicted corner]' is not a corner name"
        }
        set fixed {}
        if {[dict exists $predicted fixed]} {
            set fixed [dict get $predicted fixed]
            if {[catch {llength $fixed} count] || $count == 0} {
                Fail $path predicted.fixed "'$fixed' is not a list of device names"
            }
            if {[llength [lsort -unique $fixed]] != $count} {
                Fail $path predicted.fixed "a device is named twice"
            }
            foreach name $fixed {
                if {![dict exists $devices $name]} {
                    Fail $path predicted.fixed "no device $name in devices"
                }
                if {[dict exists $predicted $name]} {
                    Fail $path predicted.$name "$name is listed as fixed and has a point"
                }
            }
        }
        dict for {name point} $predicted {
            if {$name in {corner fixed}} {
                continue
            }
            if {![dict exists $devices $name]} {
                Fail $path predicted.$name "no such device in devices"
            }
            set point [Dict $path predicted.$name $point]
            dict for {key value} $point {
                if {$key ni $predicted_keys} {
                    Fail $path predicted.$name.$key "unknown key (expected [join $predicted_keys {, }])"
                }
                if {![IsNumber $value]} {
                    Fail $path predicted.$name.$key "'$value' is not a number"
                }
            }
            foreach key $predicted_keys {
                if {![dict exists $point $key]} {
                    Fail $path predicted.$name.$key "missing"
                }
            }
        }
        foreach name [dict keys $devices] {
            if {![dict exists $predicted $name] && $name ni $fixed} {
                Fail $path predicted.$name "missing"
            }
        }
        if {[llength $fixed] == [dict size $devices]} {
            Fail $path predicted "every device is listed as fixed, so the section has nothing to predict"
        }
    }

    return $sizes
}

proc ::readoutsizer::sizes::fields {sizes} {
    set fields [dict create cell [dict get $sizes cell]]
    dict for {name device} [dict get $sizes devices] {
        set type [dict get $device type]
        set width [dict get $device w]
        set fingers [dict get $device nf]
        dict set fields $name.type $type
        dict set fields $name.model sky130_fd_pr__$type
        dict set fields $name.w $width
        dict set fields $name.nf $fingers
        dict set fields $name.l [dict get $device l]
        # 12 digits drop the binary noise of products such as 0.42 * 3
        dict set fields $name.wtotal [format %.12g [expr {[Value $width] * [Value $fingers]}]]
    }
    if {[dict exists $sizes resistors]} {
        dict for {name resistor} [dict get $sizes resistors] {
            set type [dict get $resistor type]
            dict set fields $name.type $type
            dict set fields $name.model [resistor_model $type [dict get $resistor w]]
            foreach key {w l units r} {
                dict set fields $name.$key [dict get $resistor $key]
            }
        }
    }
    if {[dict exists $sizes capacitors]} {
        dict for {name capacitor} [dict get $sizes capacitors] {
            set type [dict get $capacitor type]
            dict set fields $name.type $type
            dict set fields $name.model sky130_fd_pr__$type
            foreach key {c w l units} {
                if {[dict exists $capacitor $key]} {
                    dict set fields $name.$key [dict get $capacitor $key]
                }
            }
        }
    }
    if {[dict exists $sizes bias]} {
        dict for {name value} [dict get $sizes bias] {
            dict set fields bias.$name $value
        }
    }
    return $fields
}
