# ENC of one input device from an ngspice noise run through an ideal CR-RC^2 chain

foreach {command file} {
    ::readoutsizer::tables::Ngspice tables.tcl
    ::readoutsizer::corners::read corners.tcl
    ::readoutsizer::lookup::value lookup.tcl
    ::readoutsizer::template::fill template.tcl
} {
    if {[info commands $command] eq ""} {
        source -encoding utf-8 [file join [file dirname [file normalize [info script]]] $file]
    }
}

namespace eval ::readoutsizer::enc_bench {
    variable template [file join [file dirname [file dirname [file normalize [info script]]]] templates enc_device.sp]
    variable default_root build/enc_bench
    variable default_tables build/tables
    variable devices {nfet_01v8_lvt pfet_01v8_lvt}
    variable finger_width 4.0
    variable electron 1.602176634e-19
    variable test_charge 1e-15
    variable default_feedback 200e-15
    variable required {device length corner gmid id ctotal tau}
    variable options {-device device -length length -corner corner -gmid gmid -id id -ctotal ctotal
        -tau tau -rise rise -feedback feedback -root root -tables tables}

    # The device must sit at the table point that it stands for. Linear
    # interpolation in 10 mV steps of VGS is good to well under a percent.
    variable point_tolerance 0.05

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable printed {device_gm device_id series_1k series_10meg output_noise}
}

proc ::readoutsizer::enc_bench::Fail {message {code {}}} {
    return -code error -errorcode [list READOUTSIZER ENC_BENCH {*}$code] $message
}

proc ::readoutsizer::enc_bench::Number {text} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        return ""
    }
    scan $text %g value
    if {$value != $value || abs($value) > 1e300} {
        return ""
    }
    return $value
}

# options
proc ::readoutsizer::enc_bench::options {args} {
    variable options
    variable required
    variable devices
    variable default_root
    variable default_tables
    variable default_feedback
    set settings [dict create rise 0.0 feedback $default_feedback root $default_root tables $default_tables]
    set given {}
    set flags [lmap {flag name} $options {set flag}]
    for {set index 0} {$index < [llength $args]} {incr index} {
        set word [lindex $args $index]
        if {![dict exists $options $word]} {
            Fail "unknown option '$word' (expected [join $flags {, }])" usage
        }
        if {$index + 1 >= [llength $args]} {
            Fail "option $word needs a value" usage
        }
        set name [dict get $options $word]
        if {$name in $given} {
            Fail "option $word is given twice" usage
        }
        lappend given $name
        dict set settings $name [lindex $args [incr index]]
    }
    foreach name $required {
        if {$name ni $given} {
            Fail "option -$name is missing" usage
        }
    }

    if {[dict get $settings device] ni $devices} {
        Fail "unknown device '[dict get $settings device]' (expected [join $devices { or }])" usage
    }
    set corners [::readoutsizer::corners::read]
    if {![dict exists $corners [dict get $settings corner]]} {
        Fail "unknown corner '[dict get $settings corner]' (expected one of [join [dict keys $corners] {, }])" usage
    }
    foreach name {length gmid id ctotal tau rise feedback} {
        set value [Number [dict get $settings $name]]
        if {$value eq "" || ($name eq "rise" ? $value < 0 : !($value > 0))} {
            set kind [expr {$name eq "rise" ? "a number of zero or more" : "a positive number"}]
            Fail "option -$name: '[dict get $settings $name]' is not $kind" usage
        }
        dict set settings $name $value
    }
    if {!([dict get $settings ctotal] > [dict get $settings feedback])} {
        Fail "option -ctotal: [dict get $settings ctotal] F does not exceed the feedback capacitance\
            [dict get $settings feedback] F it includes" usage
    }
    return $settings
}

proc ::readoutsizer::enc_bench::name {settings} {
    format %s_L%g_gmid%g_%s [dict get $settings device] [dict get $settings length] \
        [dict get $settings gmid] [dict get $settings corner]
}

# table point and fields
# The tables hold one finger, so the device gets as many fingers as carry
# the current at the table's gm/ID, drawn as nf fingers of the finger width
# like the sized cells.
proc ::readoutsizer::enc_bench::point {settings} {
    variable finger_width
    set vds $::readoutsizer::tables::noise_vds
    set lookup [list -device [dict get $settings device] -length [dict get $settings length] \
        -corner [dict get $settings corner] -vds $vds -gmid [dict get $settings gmid] \
        -root [dict get $settings tables]]
    set vgs [::readoutsizer::lookup::value {*}$lookup vgs]
    set finger_id [::readoutsizer::lookup::value {*}$lookup id]
    set finger_gm [::readoutsizer::lookup::value {*}$lookup gm]
    set fingers [expr {max(1, round([dict get $settings id] / $finger_id))}]
    dict create vgs $vgs vds $vds nf $fingers w [expr {$fingers * $finger_width}] \
        id [expr {$fingers * $finger_id}] gm [expr {$fingers * $finger_gm}]
}

proc ::readoutsizer::enc_bench::fields {settings point} {
    variable test_charge
    set corner [dict get [::readoutsizer::corners::read] [dict get $settings corner]]
    set tau [dict get $settings tau]
    set rise [dict get $settings rise]
    set delay [expr {$tau / 10}]
    set pfet [string match pfet* [dict get $settings device]]
    dict create \
        model_file [::readoutsizer::tables::model_file] \
        process [dict get $corner process] \
        temperature [dict get $corner temp] \
        device.model sky130_fd_pr__[dict get $settings device] \
        device.wtotal [format %g [dict get $point w]] \
        device.nf [dict get $point nf] \
        device.l [format %g [dict get $settings length]] \
        bias.gate [expr {$pfet ? "source gate" : "gate source"}] \
        bias.drain [expr {$pfet ? "source drain" : "drain source"}] \
        bias.vgs [format %.10g [dict get $point vgs]] \
        bias.vds [format %.10g [dict get $point vds]] \
        switch.device "" \
        switch.ideal "*" \
        amplifier.cin [format %.10g [expr {[dict get $settings ctotal] - [dict get $settings feedback]}]] \
        amplifier.cf [format %.10g [dict get $settings feedback]] \
        shaper.tau [format %.10g $tau] \
        shaper.rise [format %.10g $rise] \
        charge.q [format %.10g $test_charge] \
        charge.delay [format %.10g $delay] \
        tran.step [format %.10g [expr {min($tau, $rise > 0 ? $rise : $tau) / 500}]] \
        tran.stop [format %.10g [expr {$delay + 12 * $tau + 6 * $rise}]]
}

proc ::readoutsizer::enc_bench::deck {fields} {
    variable template
    set text [::readoutsizer::read_text $template template {READOUTSIZER ENC_BENCH template}]
    try {
        return [::readoutsizer::template::fill $text $fields]
    } trap {READOUTSIZER TEMPLATE} {message} {
        Fail "$template: $message" template
    }
}

proc ::readoutsizer::enc_bench::Problem {text failure} {
    variable printed
    variable ::readoutsizer::tables::error_pattern

    # log lines
    set found [dict create]
    set error_line ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*peak\s*=\s*(\S+)\s+at\s*=\s*(\S+)\s*$} $line -> peak time]} {
            dict set found peak $peak
            dict set found peak_time $time
        } elseif {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> vector value]} {
            dict set found [string tolower $vector] $value
        } elseif {$error_line eq "" && [regexp $error_pattern $line]} {
            set error_line "ngspice reported an error in line $number of the log: [string trim $line]"
        }
    }
    if {$failure ne ""} {
        return [list $failure]
    }
    if {$error_line ne ""} {
        return [list $error_line]
    }

    # values
    set values [dict create]
    foreach vector [concat $printed peak peak_time] {
        if {![dict exists $found $vector]} {
            return [list "no $vector in the ngspice output"]
        }
        set value [Number [dict get $found $vector]]
        if {$value eq ""} {
            return [list "$vector is '[dict get $found $vector]', not a number"]
        }
        dict set values $vector $value
    }
    foreach vector {device_gm output_noise peak series_10meg} {
        if {!([dict get $values $vector] > 0)} {
            return [list "$vector is [dict get $values $vector], where a positive value was expected"]
        }
    }
    return [list "" $values]
}

# Runs one deck in ROOT/NAME and returns the values it prints. A failed
# run is an error that names it and shows the end of its log.
proc ::readoutsizer::enc_bench::simulate {deck name {root ""}} {
    variable default_root
    variable ::readoutsizer::tables::spiceinit
    if {$root eq ""} {
        set root $default_root
    }
    set dir [file join $root $name]
    file delete -force -- $dir
    file mkdir $dir
    ::readoutsizer::tables::WriteFile [file join $dir deck.sp] $deck
    ::readoutsizer::tables::WriteFile [file join $dir .spiceinit] \
        [join [lmap line [split [string trim $spiceinit] \n] {string trim $line}] \n]\n

    set log [file join $dir ngspice.log]
    set failure ""
    if {[catch {::readoutsizer::tables::start_ngspice $dir} channel]} {
        set failure $channel
        ::readoutsizer::tables::WriteFile $log ""
    } else {
        set output [read $channel]
        set code [catch {close $channel} message options]
        ::readoutsizer::tables::WriteFile $log $output
        if {$code} {
            set status [dict get $options -errorcode]
            switch -- [lindex $status 0] {
                CHILDSTATUS { set failure "ngspice failed: exit status [lindex $status 2]" }
                CHILDKILLED { set failure "ngspice failed: killed by [lindex $status 2]" }
                default { set failure "ngspice failed: $message" }
            }
        }
    }

    lassign [Problem [::readoutsizer::read_text $log "ngspice log" {READOUTSIZER ENC_BENCH log}] $failure] \
        problem values
    if {$problem ne ""} {
        Fail "noise bench run $name: $problem\nlast lines of $log:\n[::readoutsizer::tables::Tail $log]" run
    }
    dict set values log $log
    return $values
}

# ENC is the rms output noise over the peak output of one electron.
proc ::readoutsizer::enc_bench::result {settings point fields values} {
    variable electron
    variable point_tolerance
    set name [name $settings]
    set gm [dict get $values device_gm]
    set id [expr {abs([dict get $values device_id])}]
    foreach {label simulated table} [list ID $id [dict get $point id] gm $gm [dict get $point gm]] {
        if {abs($simulated / $table - 1) > $point_tolerance} {
            Fail [format "noise bench run %s: the device carries %s = %.4g where the table point gives %.4g,\
                so it does not stand for that point (see %s)" $name $label $simulated $table [dict get $values log]] point
        }
    }
    set gain [expr {[dict get $values peak] / ([dict get $fields charge.q] / $electron)}]
    dict create \
        enc_e [expr {[dict get $values output_noise] / $gain}] \
        gain $gain \
        onoise [dict get $values output_noise] \
        log [dict get $values log] \
        peak_time [expr {[dict get $values peak_time] - [dict get $fields charge.delay]}] \
        gm $gm \
        id $id \
        vgs [dict get $point vgs] \
        nf [dict get $point nf] \
        w [dict get $point w] \
        series_1k [dict get $values series_1k] \
        series_10meg [dict get $values series_10meg]
}

# run -device D -length L -corner C -gmid G -id I -ctotal F -tau T ?-rise T?
# ?-feedback F? ?-root DIR? ?-tables DIR? gives enc_e (electrons rms), gain
# (V per electron at the shaper's peak), onoise (V rms) and the log, with
# the device's gm, id, vgs, nf, w and its series noise density (V/rtHz) at
# 1 kHz and 10 MHz. The rise is the time constant of the amplifier's pole.
proc ::readoutsizer::enc_bench::run {args} {
    set settings [options {*}$args]
    set point [point $settings]
    set fields [fields $settings $point]
    set values [simulate [deck $fields] [name $settings] [dict get $settings root]]
    result $settings $point $fields $values
}
