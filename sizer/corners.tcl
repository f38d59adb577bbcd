# Corners of the specification, from the [[corner]] blocks of the limits file

if {[info commands ::readoutsizer::read_text] eq ""} {
    source -encoding utf-8 [file join [file dirname [file normalize [info script]]] sizes.tcl]
}

namespace eval ::readoutsizer::corners {
    variable default_limits signoff/channel.limits.toml
    variable corner_keys {name process vdd temp}
    variable processes {tt ss ff sf fs}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ::readoutsizer::corners::Fail {path line message} {
    set where [expr {$line eq "" ? $path : "$path line $line"}]
    return -code error -errorcode {READOUTSIZER CORNERS} "$where: $message"
}

# One TOML value of the forms the limits file uses: a basic string, a
# number, a boolean or a one-line array. Anything else is taken as garbled.
proc ::readoutsizer::corners::Value {path number text} {
    variable number_pattern
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> value]} {
        return $value
    }
    regsub {\s*#.*$} $text {} text
    if {[regexp $number_pattern $text] || $text in {true false} || [regexp {^\[.*\]$} $text]} {
        return $text
    }
    Fail $path $number "cannot read the value '$text'"
}

proc ::readoutsizer::corners::read {{limits ""}} {
    variable default_limits
    variable corner_keys
    variable processes
    variable number_pattern
    if {$limits eq ""} {
        set limits $default_limits
    }
    set text [::readoutsizer::read_text $limits "limits file" {READOUTSIZER CORNERS}]

    # corner blocks
    set blocks {}
    set block ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $line -> table]} {
            if {$block ne ""} {
                lappend blocks $block
            }
            set block [expr {$table eq "corner" ? [dict create line $number] : ""}]
            continue
        }
        if {[regexp {^\[\s*[A-Za-z0-9_.-]+\s*\]\s*(#.*)?$} $line]} {
            if {$block ne ""} {
                lappend blocks $block
            }
            set block ""
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key value]} {
            Fail $limits $number "not a TOML key and value: '$line'"
        }
        set value [Value $limits $number $value]
        if {$block eq ""} {
            continue
        }
        if {$key ni $corner_keys} {
            Fail $limits $number "unknown corner key '$key' (expected [join $corner_keys {, }])"
        }
        if {[dict exists $block $key]} {
            Fail $limits $number "corner key '$key' is given twice"
        }
        dict set block $key $value
    }
    if {$block ne ""} {
        lappend blocks $block
    }

    # checks
    set corners [dict create]
    foreach block $blocks {
        set line [dict get $block line]
        foreach key $corner_keys {
            if {![dict exists $block $key]} {
                Fail $limits $line "corner without '$key'"
            }
        }
        set name [dict get $block name]
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            Fail $limits $line "'$name' is not a corner name"
        }
        if {[dict exists $corners $name]} {
            Fail $limits $line "corner $name is given twice"
        }
        set process [dict get $block process]
        if {$process ni $processes} {
            Fail $limits $line "corner $name: unknown process '$process' (expected [join $processes {, }])"
        }
        foreach key {temp vdd} {
            if {![regexp $number_pattern [dict get $block $key]]} {
                Fail $limits $line "corner $name: $key '[dict get $block $key]' is not a number"
            }
        }
        dict set corners $name [dict create process $process temp [dict get $block temp] vdd [dict get $block vdd]]
    }
    if {[dict size $corners] == 0} {
        Fail $limits "" "no \[\[corner\]\] blocks"
    }
    return $corners
}
