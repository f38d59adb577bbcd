# Spec file reader, as strict as the sizes file reader

if {[info commands ::readoutsizer::sizes::read] eq ""} {
    source -encoding utf-8 [file join [file dirname [file normalize [info script]]] sizes.tcl]
}

namespace eval ::readoutsizer::spec {
    variable top_keys {cell corner targets bias devices resistors capacitors enc}
    variable required_keys {cell corner devices}
    variable target_keys {gain_bandwidth load_capacitance output_swing}
    variable device_keys {role type l gm_id id_w id vds nf_multiple match}
    variable required_device_keys {role type l id vds}
    variable sizing_keys {gm_id id_w id vds nf_multiple match}
    variable fixed_keys {role type w nf l}
    variable replica_keys {role type of scale}
    variable capacitor_keys {role type c units}
    variable required_capacitor_keys {role type c}
    variable resistor_keys {role type w r units of match}
    variable required_resistor_keys {role type w r units}
    variable name_pattern {^[A-Za-z_][A-Za-z0-9_]*$}

    # noise budget, in SI units apart from switch_enc (e- rms)
    variable enc_positive {detector_capacitance feedback_capacitance open_capacitance tau
        reset_tail vcsa_resistance vcsa_capacitance leakage_comparison}
    variable enc_not_negative {wiring_capacitance rise vcsa_noise leakage switch_enc}
    variable enc_device_lists {input_pair 2}
}

proc ::readoutsizer::spec::Fail {path key message} {
    set where [expr {$key eq "" ? $path : "$path: $key"}]
    return -code error -errorcode [list READOUTSIZER SPEC $key] "$where: $message"
}

proc ::readoutsizer::spec::PositiveNumber {path key value} {
    if {![::readoutsizer::sizes::IsNumber $value] || !([::readoutsizer::sizes::Value $value] > 0)} {
        Fail $path $key "'$value' is not a positive number"
    }
}

proc ::readoutsizer::spec::Word {path key value what} {
    variable name_pattern
    if {![regexp $name_pattern $value]} {
        Fail $path $key "'$value' is not $what"
    }
}

proc ::readoutsizer::spec::Keys {path key value known required} {
    dict for {name item} $value {
        if {$name ni $known} {
            set prefix [expr {$key eq "" ? "" : "$key."}]
            Fail $path $prefix$name "unknown key (expected one of [join $known {, }])"
        }
    }
    foreach name $required {
        if {![dict exists $value $name]} {
            set prefix [expr {$key eq "" ? "" : "$key."}]
            Fail $path $prefix$name "missing"
        }
    }
}

# A device is drawn as given (w, nf and l), a replica of one that is (of and
# scale), or sized from its current and density
proc ::readoutsizer::spec::kind {device} {
    variable sizing_keys
    if {[dict exists $device of] || [dict exists $device scale]} {
        return replica
    }
    set sizing 0
    foreach field $sizing_keys {
        incr sizing [dict exists $device $field]
    }
    set drawn [expr {[dict exists $device w] + [dict exists $device nf]}]
    if {$drawn == 2 || ($drawn == 1 && $sizing == 0)} {
        return fixed
    }
    return sized
}

proc ::readoutsizer::spec::DeviceType {path key device} {
    Word $path $key.role [dict get $device role] "a role"
    set type [dict get $device type]
    if {$type ni $::readoutsizer::sizes::device_types} {
        Fail $path $key.type "unknown device type '$type'\
            (expected [join $::readoutsizer::sizes::device_types { or }])"
    }
}

proc ::readoutsizer::spec::Length {path key length} {
    PositiveNumber $path $key $length
    if {[::readoutsizer::sizes::Value $length] < $::readoutsizer::sizes::minimum_length} {
        Fail $path $key "$length um is under the $::readoutsizer::sizes::minimum_length um minimum length"
    }
}

proc ::readoutsizer::spec::Fixed {path key device} {
    variable sizing_keys
    variable fixed_keys
    foreach field $sizing_keys {
        if {[dict exists $device $field]} {
            Fail $path $key.$field "a device drawn at its w, nf and l takes no $field"
        }
    }
    Keys $path $key $device $fixed_keys $fixed_keys
    DeviceType $path $key $device
    PositiveNumber $path $key.w [dict get $device w]
    set fingers [dict get $device nf]
    if {![regexp {^[1-9][0-9]*$} $fingers]} {
        Fail $path $key.nf "'$fingers' is not a positive integer"
    }
    Length $path $key.l [dict get $device l]
}

proc ::readoutsizer::spec::Sized {path key device} {
    variable device_keys
    variable required_device_keys
    foreach {field why} {w "its finger width is the tables'" nf "its fingers come from id and the density"} {
        if {[dict exists $device $field]} {
            Fail $path $key.$field "a sized device takes no $field, $why"
        }
    }
    Keys $path $key $device $device_keys $required_device_keys
    DeviceType $path $key $device
    Length $path $key.l [dict get $device l]

    if {[dict exists $device gm_id] && [dict exists $device id_w]} {
        Fail $path $key "give exactly one of gm_id and id_w, not both"
    }
    if {![dict exists $device gm_id] && ![dict exists $device id_w]} {
        Fail $path $key "give exactly one of gm_id and id_w"
    }
    foreach field {gm_id id_w id vds} {
        if {[dict exists $device $field]} {
            PositiveNumber $path $key.$field [dict get $device $field]
        }
    }

    if {[dict exists $device nf_multiple]} {
        set multiple [dict get $device nf_multiple]
        if {![regexp {^[1-9][0-9]*$} $multiple]} {
            Fail $path $key.nf_multiple "'$multiple' is not a positive integer"
        }
    }
}

# A replica takes the w and l of a device drawn as given, and scale times its fingers
proc ::readoutsizer::spec::Replica {path key devices device} {
    DeviceType $path $key $device
    set source [dict get $device of]
    if {![dict exists $devices $source]} {
        Fail $path $key.of "no device $source in devices"
    }
    set original [dict get $devices $source]
    switch [kind $original] {
        replica {Fail $path $key.of "$source is itself a replica (of [dict get $original of])"}
        sized {Fail $path $key.of "$source is sized, and a replica can only copy a device drawn as given"}
    }
    set type [dict get $device type]
    set source_type [dict get $original type]
    if {$type ne $source_type} {
        Fail $path $key.type "$type where $source is a $source_type"
    }
    set scale [dict get $device scale]
    if {![regexp {^[1-9][0-9]*$} $scale]} {
        Fail $path $key.scale "'$scale' is not a positive integer"
    }
}

# The entries of a section, each a dict under a name of its own. others maps the sections whose names
# an entry may not take to the words for them in the message.
proc ::readoutsizer::spec::Section {path spec section what {others {}}} {
    set entries [::readoutsizer::sizes::Dict $path $section [dict get $spec $section]]
    if {[dict size $entries] == 0} {
        Fail $path $section "no $section"
    }
    set checked [dict create]
    dict for {name entry} $entries {
        set key $section.$name
        Word $path $key $name "a $what name"
        dict for {other words} $others {
            if {[dict exists $spec $other $name]} {
                Fail $path $key "$name is also the name of $words"
            }
        }
        dict set checked $name [::readoutsizer::sizes::Dict $path $key $entry]
    }
    return $checked
}

# Each capacitor is one square unit of the kit's MIM capacitor
proc ::readoutsizer::spec::Capacitors {path spec} {
    variable capacitor_keys
    variable required_capacitor_keys
    set capacitors [Section $path $spec capacitors capacitor \
        {devices "one of the devices" resistors "one of the resistors"}]
    dict for {name capacitor} $capacitors {
        set key capacitors.$name
        Keys $path $key $capacitor $capacitor_keys $required_capacitor_keys
        Word $path $key.role [dict get $capacitor role] "a role"
        set type [dict get $capacitor type]
        if {[catch {::readoutsizer::sizes::CapacitorModel $type} model]} {
            Fail $path $key.type $model
        }
        set c [dict get $capacitor c]
        PositiveNumber $path $key.c $c
        if {[dict exists $capacitor units] && ![regexp {^[1-9][0-9]*$} [dict get $capacitor units]]} {
            Fail $path $key.units "'[dict get $capacitor units]' is not a positive integer"
        }

        # The smallest square must come within the sizes reader's tolerance of c.
        set minimum [dict get $model minimum]
        set smallest [::readoutsizer::sizes::capacitance $type $minimum $minimum]
        if {[::readoutsizer::sizes::Value $c] * (1 + $::readoutsizer::sizes::capacitor_tolerance) < $smallest} {
            Fail $path $key.c "$c F is too small for $type, whose smallest unit\
                ($minimum x $minimum um) is [format %.4g [expr {$smallest * 1e15}]] fF"
        }
    }
}

# Each resistor is a string of UNITS equal units in series, R ohm each
proc ::readoutsizer::spec::Resistors {path spec} {
    variable resistor_keys
    variable required_resistor_keys
    set kit $::readoutsizer::sizes::resistor_widths

    set resistors [Section $path $spec resistors resistor {devices "a device"}]
    set devices [dict get $spec devices]
    dict for {name resistor} $resistors {
        set key resistors.$name
        Keys $path $key $resistor $resistor_keys $required_resistor_keys

        Word $path $key.role [dict get $resistor role] "a role"
        set type [dict get $resistor type]
        if {![dict exists $kit $type]} {
            Fail $path $key.type "unknown resistor type '$type' (expected [join [dict keys $kit] { or }])"
        }
        if {[catch {::readoutsizer::sizes::resistor_model $type [dict get $resistor w]} message]} {
            Fail $path $key.w $message
        }
        PositiveNumber $path $key.r [dict get $resistor r]
        set units [dict get $resistor units]
        if {![regexp {^[1-9][0-9]*$} $units]} {
            Fail $path $key.units "'$units' is not a positive integer"
        }
        if {[dict exists $resistor of] && ![dict exists $devices [dict get $resistor of]]} {
            Fail $path $key.of "no device [dict get $resistor of] in devices"
        }
    }

    # matched resistors
    dict for {name resistor} $resistors {
        if {![dict exists $resistor match]} {
            continue
        }
        set key resistors.$name.match
        set other [dict get $resistor match]
        if {$other eq $name} {
            Fail $path $key "a resistor cannot match itself"
        }
        if {![dict exists $resistors $other]} {
            Fail $path $key "no resistor $other in resistors"
        }
        set twin [dict get $resistors $other]
        if {[dict get $resistor type] ne [dict get $twin type]} {
            Fail $path $key "$name is a [dict get $resistor type] and $other a [dict get $twin type]"
        }
        foreach {field what unit} {w W um r R {ohm per unit}} {
            set value [dict get $resistor $field]
            set other_value [dict get $twin $field]
            if {[::readoutsizer::sizes::Value $value] != [::readoutsizer::sizes::Value $other_value]} {
                Fail $path $key "$name has $what = $value $unit and $other $what = $other_value $unit"
            }
        }
    }
}

proc ::readoutsizer::spec::read {path} {
    variable top_keys
    variable required_keys
    variable target_keys
    variable replica_keys

    set spec [::readoutsizer::read_dict $path "spec file" {READOUTSIZER SPEC file}]

    # top level
    Keys $path "" $spec $top_keys $required_keys
    Word $path cell [dict get $spec cell] "a cell name"
    Word $path corner [dict get $spec corner] "a corner name"

    if {[dict exists $spec targets]} {
        set targets [::readoutsizer::sizes::Dict $path targets [dict get $spec targets]]
        Keys $path targets $targets $target_keys $target_keys
        dict for {name value} $targets {
            PositiveNumber $path targets.$name $value
        }
    }

    if {[dict exists $spec bias]} {
        set bias [::readoutsizer::sizes::Dict $path bias [dict get $spec bias]]
        dict for {name value} $bias {
            Word $path bias.$name $name "a bias name"
            if {![::readoutsizer::sizes::IsNumber $value]} {
                Fail $path bias.$name "'$value' is not a number"
            }
        }
    }

    # devices
    set devices [Section $path $spec devices device]
    dict for {name device} $devices {
        set key devices.$name
        switch [kind $device] {
            fixed {Fixed $path $key $device}
            replica {Keys $path $key $device $replica_keys $replica_keys}
            sized {Sized $path $key $device}
        }
    }

    # replicas
    dict for {name device} $devices {
        if {[kind $device] eq "replica"} {
            Replica $path devices.$name $devices $device
        }
    }

    # matched devices
    dict for {name device} $devices {
        if {![dict exists $device match]} {
            continue
        }
        set other [dict get $device match]
        if {$other eq $name} {
            Fail $path devices.$name.match "a device cannot match itself"
        }
        if {![dict exists $devices $other]} {
            Fail $path devices.$name.match "no device $other in devices"
        }
        if {[kind [dict get $devices $other]] ne "sized"} {
            Fail $path devices.$name.match "$other is drawn as given, so there is nothing to match"
        }
        set type [dict get $device type]
        set other_type [dict get $devices $other type]
        if {$type ne $other_type} {
            Fail $path devices.$name.match "$name is a $type and $other a $other_type"
        }
        set length [dict get $device l]
        set other_length [dict get $devices $other l]
        if {[::readoutsizer::sizes::Value $length] != [::readoutsizer::sizes::Value $other_length]} {
            Fail $path devices.$name.match "$name has L = $length um and $other L = $other_length um"
        }
    }

    if {[dict exists $spec resistors]} {
        Resistors $path $spec
    }
    if {[dict exists $spec capacitors]} {
        Capacitors $path $spec
    }
    if {[dict exists $spec enc]} {
        Enc $path $spec
    }
    return $spec
}

proc ::readoutsizer::spec::Enc {path spec} {
    variable enc_positive
    variable enc_not_negative
    variable enc_device_lists

    set enc [::readoutsizer::sizes::Dict $path enc [dict get $spec enc]]
    set keys [concat $enc_positive $enc_not_negative [dict keys $enc_device_lists]]
    Keys $path enc $enc $keys $keys
    foreach name $enc_positive {
        PositiveNumber $path enc.$name [dict get $enc $name]
    }
    foreach name $enc_not_negative {
        set value [dict get $enc $name]
        if {![::readoutsizer::sizes::IsNumber $value] || [::readoutsizer::sizes::Value $value] < 0} {
            Fail $path enc.$name "'$value' is not a number of zero or more"
        }
    }

    # The first input_pair device has its gate on the strip.
    set devices [dict get $spec devices]
    dict for {name count} $enc_device_lists {
        set list [dict get $enc $name]
        if {[catch {llength $list} length] || $length == 0} {
            Fail $path enc.$name "'$list' is not a list of device names"
        }
        if {$count && $length != $count} {
            Fail $path enc.$name "$length devices where $count are needed"
        }
        if {[llength [lsort -unique $list]] != $length} {
            Fail $path enc.$name "a device is named twice"
        }
        foreach device $list {
            if {![dict exists $devices $device]} {
                Fail $path enc.$name "no device $device in devices"
            }
        }
    }
    set types [lsort -unique [lmap device [dict get $enc input_pair] {dict get $devices $device type}]]
    if {[llength $types] != 1} {
        Fail $path enc.input_pair "the two devices are of different types"
    }
}
