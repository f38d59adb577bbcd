# Peak time and peak factor of the CR-RC^2 shaper behind the CSA's own rise

foreach {command file} {::readoutsizer::sizes::read sizes.tcl ::readoutsizer::spec::read spec.tcl} {
    if {[info commands $command] eq ""} {
        source -encoding utf-8 [file join [file dirname [file normalize [info script]]] $file]
    }
}

namespace eval ::readoutsizer::pulse {
    # resistor and capacitor of each shaper time constant, by their names in the sizes file
    variable sections {t1 {r1 c1} t2 {rc c2} t3 {rp cp}}
    variable steps_per_pole 500
    variable step_limit 200000

    # peak targets, each a value and its relative tolerance
    variable targets {time {2.0e-6 0.05} factor {0.267 0.03}}
}

proc ::readoutsizer::pulse::Fail {key message} {
    return -code error -errorcode [list READOUTSIZER PULSE $key] $message
}

proc ::readoutsizer::pulse::Positive {key where value} {
    if {![::readoutsizer::sizes::IsNumber $value] || !([::readoutsizer::sizes::Value $value] > 0)} {
        Fail $key "$where: '$value' is not a positive number"
    }
    ::readoutsizer::sizes::Value $value
}

# A field of a sizes or spec entry, which must be there and positive
proc ::readoutsizer::pulse::Field {path data key} {
    set keys [split $key .]
    for {set depth 1} {$depth <= [llength $keys]} {incr depth} {
        set part [lrange $keys 0 $depth-1]
        if {![dict exists $data {*}$part]} {
            Fail [join $part .] "$path: [join $part .] missing"
        }
    }
    Positive $key "$path: $key" [dict get $data {*}$keys]
}

# Time constants in seconds, t1 to t3 from a shaper sizes file and the rise from the CSA's spec. The tau trim
# is left at its nominal code, where every string has exactly its units.
proc ::readoutsizer::pulse::time_constants {sizes_path spec_path} {
    variable sections
    set sizes [::readoutsizer::sizes::read $sizes_path]
    set spec [::readoutsizer::spec::read $spec_path]

    set constants [dict create rise [Field $spec_path $spec enc.rise]]
    dict for {name pair} $sections {
        lassign $pair resistor capacitor
        set r [Field $sizes_path $sizes resistors.$resistor.r]
        set r_units [Field $sizes_path $sizes resistors.$resistor.units]
        set c [Field $sizes_path $sizes capacitors.$capacitor.c]
        set c_units [Field $sizes_path $sizes capacitors.$capacitor.units]
        dict set constants $name [expr {$r_units * $r * $c_units * $c}]
    }
    return $constants
}

# Time derivative of every pole's state, each pole driven by the one before
proc ::readoutsizer::pulse::Slope {poles state} {
    set derivative {}
    set previous 0.0
    foreach tau $poles x $state {
        lappend derivative [expr {($previous - $x) / $tau}]
        set previous $x
    }
    return $derivative
}

# Fine numerical solution: t1 times the impulse response of the four poles, integrated by RK4 and interpolated
proc ::readoutsizer::pulse::peak {rise t1 t2 t3} {
    variable steps_per_pole
    variable step_limit
    set poles {}
    foreach name {rise t1 t2 t3} {
        lappend poles [Positive $name $name [set $name]]
    }
    set t1 [lindex $poles 1]
    set step [expr {[tcl::mathfunc::min {*}$poles] / $steps_per_pole}]

    # The impulse leaves the first pole at 1/rise and the others at rest.
    set state [list [expr {1.0 / [lindex $poles 0]}] 0.0 0.0 0.0]
    set slope [Slope $poles $state]
    set half [expr {$step / 2}]
    for {set count 1} {$count <= $step_limit} {incr count} {
        set k1 $slope
        set k2 [Slope $poles [lmap x $state k $k1 {expr {$x + $half * $k}}]]
        set k3 [Slope $poles [lmap x $state k $k2 {expr {$x + $half * $k}}]]
        set k4 [Slope $poles [lmap x $state k $k3 {expr {$x + $step * $k}}]]
        set next [lmap x $state a $k1 b $k2 c $k3 d $k4 {expr {$x + $step * ($a + 2 * $b + 2 * $c + $d) / 6}}]
        set next_slope [Slope $poles $next]
        if {[lindex $next_slope 3] <= 0} {
            break
        }
        set state $next
        set slope $next_slope
    }
    if {$count > $step_limit} {
        Fail steps "no peak within $step_limit steps of [format %.4g $step] s,\
            the time constants span too wide a range"
    }

    # The slope crosses zero linearly between the two samples, and the value follows the cubic through
    # both samples and their slopes.
    set before [lindex $slope 3]
    set after [lindex $next_slope 3]
    set fraction [expr {$before / ($before - $after)}]
    set y0 [lindex $state 3]
    set y1 [lindex $next 3]
    set u $fraction
    set value [expr {(2*$u**3 - 3*$u**2 + 1) * $y0 + ($u**3 - 2*$u**2 + $u) * $step * $before
        + (-2*$u**3 + 3*$u**2) * $y1 + ($u**3 - $u**2) * $step * $after}]
    dict create time [expr {($count - 1 + $fraction) * $step}] factor [expr {$t1 * $value}]
}

# Peak of the shaper in a sizes file behind the rise in a spec file, with the time constants
proc ::readoutsizer::pulse::shaper {sizes_path spec_path} {
    set constants [time_constants $sizes_path $spec_path]
    dict merge $constants [peak {*}[lmap name {rise t1 t2 t3} {dict get $constants $name}]]
}

# Every figure of a peak that misses its target, as a line of text
proc ::readoutsizer::pulse::misses {result} {
    variable targets
    set misses {}
    dict for {name target} $targets {
        lassign $target goal tolerance
        if {![dict exists $result $name]} {
            Fail $name "the peak gives no $name"
        }
        set value [dict get $result $name]
        if {![string is double -strict $value]} {
            Fail $name "peak $name '$value' is not a number"
        }
        if {!(abs($value - $goal) <= $tolerance * $goal)} {
            set scale [expr {$name eq "time" ? 1e6 : 1}]
            set unit [expr {$name eq "time" ? " us" : ""}]
            lappend misses [format "peak %s %.4g%s is outside %.4g%s +-%g %%" $name [expr {$value * $scale}] \
                $unit [expr {$goal * $scale}] $unit [expr {100 * $tolerance}]]
        }
    }
    return $misses
}
