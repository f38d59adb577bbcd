# Peak time and factor of the shaper from its sizes file, against the targets and an ideal chain in ngspice

package require tcltest 2.5
namespace import ::tcltest::*
cd [file dirname [file dirname [file normalize [info script]]]]
source sizer/pulse.tcl
source tests/spice_bench.tcl

namespace eval ::shaper_peak {
    variable sizes sizes/shaper.tcl
    variable spec specs/csa.tcl
    variable cases tests/cases
    variable scratch build/tests/shaper_peak
    variable names {rise t1 t2 t3}
}
file delete -force -- $::shaper_peak::scratch
file mkdir $::shaper_peak::scratch

proc ::shaper_peak::peak_of {constants} {
    variable names
    ::readoutsizer::pulse::peak {*}[lmap name $names {dict get $constants $name}]
}

proc ::shaper_peak::relative {value reference} {
    expr {abs($value / $reference - 1)}
}

# ideal chain
# The deck reads its resistors and capacitors from the sizes file itself rather than through the product's
# time constants, so that a wrong pairing or a lost factor there shows up as a difference.
proc ::shaper_peak::deck {sizes_path spec_path} {
    set sizes [::readoutsizer::sizes::read $sizes_path]
    set spec [::readoutsizer::spec::read $spec_path]
    set values [dict create]
    foreach name {r1 rc rp} {
        set entry [dict get $sizes resistors $name]
        dict set values $name [expr {double([dict get $entry units]) * [dict get $entry r]}]
    }
    foreach name {c1 c2 cp} {
        set entry [dict get $sizes capacitors $name]
        dict set values $name [expr {double([dict get $entry units]) * [dict get $entry c]}]
    }
    set rise [expr {double([dict get $spec enc rise])}]
    dict with values {
        set stop [expr {3 * ($rise + $r1 * $c1 + $rc * $c2 + $rp * $cp)}]
    }
    set step [expr {$stop / 8000}]

    set lines [list \
        "* shaper peak on an ideal chain" \
        "vstep step 0 pwl(0 0 1p 1)" \
        "rrise step rise 1k" \
        [format "crise rise 0 %.10g" [expr {$rise / 1e3}]] \
        "erise csa 0 rise 0 1" \
        [format "c1 csa high %.10g" [dict get $values c1]] \
        [format "r1 high 0 %.10g" [dict get $values r1]] \
        "e1 stage1 0 high 0 1" \
        [format "rc stage1 pole2 %.10g" [dict get $values rc]] \
        [format "c2 pole2 0 %.10g" [dict get $values c2]] \
        "e2 stage2 0 pole2 0 1" \
        [format "rp stage2 out %.10g" [dict get $values rp]] \
        [format "cp out 0 %.10g" [dict get $values cp]] \
        ".options reltol=1e-6 seed=1" \
        ".control" \
        [format "tran %.6g %.6g 0 %.6g" $step $stop $step] \
        "meas tran peak max v(out)" \
        "let slope = deriv(v(out))" \
        "meas tran peak_time when slope=0 fall=1" \
        ".endc" \
        ".end"]
    join $lines \n
}

proc ::shaper_peak::ngspice {name sizes_path spec_path} {
    variable scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts $channel [deck $sizes_path $spec_path]
    close $channel

    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b deck.sp >& run.log} message]
    cd $here
    set log [file join $folder run.log]
    if {![file exists $log]} {
        error "$name: ngspice left no log ($message)"
    }
    set result [::spice_bench::parse [::spice_bench::read_text $log] $code $message $log]
    dict create time [lindex [::spice_bench::figures $result peak_time 1] 0] \
        factor [lindex [::spice_bench::figures $result peak 1] 0]
}

# The committed chain runs once as the file loads, and every test that reads it fails with its error.
set ::shaper_peak::ideal_code [catch {
    ::shaper_peak::ngspice committed $::shaper_peak::sizes $::shaper_peak::spec
} ::shaper_peak::ideal]

proc ::shaper_peak::ideal {} {
    variable ideal
    if {$::shaper_peak::ideal_code} {
        error $ideal
    }
    return $ideal
}

# Step response of distinct poles, t1 sum_k w_k tau_k exp(-t/tau_k) with w_k = tau_k / prod_j (tau_k - tau_j),
# and its slope, -t1 sum_k w_k exp(-t/tau_k)
proc ::shaper_peak::closed {poles time} {
    set value 0.0
    set slope 0.0
    foreach tau $poles {
        set weight $tau
        foreach other $poles {
            if {$other != $tau} {
                set weight [expr {$weight / ($tau - $other)}]
            }
        }
        set value [expr {$value + $weight * $tau * exp(-$time / $tau)}]
        set slope [expr {$slope - $weight * exp(-$time / $tau)}]
    }
    set t1 [lindex $poles 1]
    dict create value [expr {$t1 * $value}] slope [expr {$t1 * $slope}]
}

# The slope's turn is bracketed in steps of 10 % and then bisected.
proc ::shaper_peak::closed_form {poles} {
    set low [expr {[tcl::mathfunc::min {*}$poles] / 10}]
    set high $low
    for {set count 0} {[dict get [closed $poles $high] slope] > 0} {incr count} {
        if {$count >= 1000} {
            error "no turn of the slope within 1000 steps"
        }
        set low $high
        set high [expr {$high * 1.1}]
    }
    for {set count 0} {$count < 200} {incr count} {
        set middle [expr {($low + $high) / 2}]
        if {[dict get [closed $poles $middle] slope] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set time [expr {($low + $high) / 2}]
    dict create time $time factor [dict get [closed $poles $time] value]
}

# committed shaper
test shaper_peak_committed_targets {the committed shaper peaks within the time and factor targets} -body {
    ::readoutsizer::pulse::misses [::readoutsizer::pulse::shaper $::shaper_peak::sizes $::shaper_peak::spec]
} -result {}

test shaper_peak_committed_ngspice {the derived peak time and factor are within 1 % of ngspice's ideal chain} -body {
    set derived [::readoutsizer::pulse::shaper $::shaper_peak::sizes $::shaper_peak::spec]
    set simulated [::shaper_peak::ideal]
    set misses {}
    foreach name {time factor} {
        set difference [::shaper_peak::relative [dict get $derived $name] [dict get $simulated $name]]
        if {!($difference <= 0.01)} {
            lappend misses [format "%s %.6g derived against %.6g in ngspice" $name \
                [dict get $derived $name] [dict get $simulated $name]]
        }
    }
    set misses
} -result {}

test shaper_peak_doubled_constant_caught {twice any one time constant moves the peak more than 1 % off ngspice} -body {
    set constants [::readoutsizer::pulse::time_constants $::shaper_peak::sizes $::shaper_peak::spec]
    set simulated [::shaper_peak::ideal]
    set missed {}
    foreach name $::shaper_peak::names {
        set wrong [::shaper_peak::peak_of [dict replace $constants $name [expr {2 * [dict get $constants $name]}]]]
        set time [::shaper_peak::relative [dict get $wrong time] [dict get $simulated time]]
        set factor [::shaper_peak::relative [dict get $wrong factor] [dict get $simulated factor]]
        if {$time <= 0.01 && $factor <= 0.01} {
            lappend missed $name
        }
    }
    set missed
} -result {}

test shaper_peak_package_loads {the package index loads the peak procedures with the rest of the sizer} -body {
    set child [interp create]
    try {
        $child eval [list set auto_path [linsert $auto_path 0 [file normalize sizer]]]
        $child eval {package require readoutsizer}
        $child eval {lsort [info commands ::readoutsizer::pulse::\[a-z\]*]}
    } finally {
        interp delete $child
    }
} -result {::readoutsizer::pulse::misses ::readoutsizer::pulse::peak ::readoutsizer::pulse::shaper ::readoutsizer::pulse::time_constants}

# accuracy and order
test shaper_peak_closed_form {the numerical peak is within 0.1 % of the closed form for distinct poles} -body {
    set poles {0.3e-6 0.8e-6 0.5e-6 1.1e-6}
    set numerical [::readoutsizer::pulse::peak {*}$poles]
    set exact [::shaper_peak::closed_form $poles]
    set misses {}
    foreach name {time factor} {
        if {!([::shaper_peak::relative [dict get $numerical $name] [dict get $exact $name]] <= 1e-3)} {
            lappend misses "$name [dict get $numerical $name] against [dict get $exact $name]"
        }
    }
    set misses
} -result {}

test shaper_peak_order_of_poles {unequal t2 and t3 give the same peak in either order} -body {
    set forward [::readoutsizer::pulse::peak 0.33e-6 0.82e-6 0.4e-6 1.2e-6]
    set backward [::readoutsizer::pulse::peak 0.33e-6 0.82e-6 1.2e-6 0.4e-6]
    list [expr {[::shaper_peak::relative [dict get $forward time] [dict get $backward time]] < 1e-9}] \
        [expr {[::shaper_peak::relative [dict get $forward factor] [dict get $backward factor]] < 1e-9}]
} -result {1 1}

test shaper_peak_order_of_files {sizes files with t2 and t3 swapped give the same peak} -body {
    set forward [::readoutsizer::pulse::shaper $::shaper_peak::cases/shaper_peak_unequal.tcl $::shaper_peak::spec]
    set backward [::readoutsizer::pulse::shaper $::shaper_peak::cases/shaper_peak_unequal_swapped.tcl \
        $::shaper_peak::spec]
    list [format "%.4g %.4g" [dict get $forward t2] [dict get $forward t3]] \
        [format "%.4g %.4g" [dict get $backward t2] [dict get $backward t3]] \
        [expr {[::shaper_peak::relative [dict get $forward time] [dict get $backward time]] < 1e-9}] \
        [expr {[::shaper_peak::relative [dict get $forward factor] [dict get $backward factor]] < 1e-9}]
} -result {{3.84e-07 1.152e-06} {1.152e-06 3.84e-07} 1 1}

# target limits
foreach {name time factor expected} {
    time_below_low   1.899998e-6 0.267 {{peak time 1.9 us is outside 2 us +-5 %}}
    time_above_low   1.900002e-6 0.267 {}
    time_below_high  2.099998e-6 0.267 {}
    time_above_high  2.100002e-6 0.267 {{peak time 2.1 us is outside 2 us +-5 %}}
    factor_below_low  2.0e-6 0.258989 {{peak factor 0.259 is outside 0.267 +-3 %}}
    factor_above_low  2.0e-6 0.258991 {}
    factor_below_high 2.0e-6 0.275009 {}
    factor_above_high 2.0e-6 0.275011 {{peak factor 0.275 is outside 0.267 +-3 %}}
} {
    test shaper_peak_limit_$name "a peak at $time s and $factor against the targets" -body {
        ::readoutsizer::pulse::misses [dict create time $time factor $factor]
    } -result $expected
}

test shaper_peak_double_resistor_unit {twice the ohms of every resistor unit puts the peak time above its target} -body {
    ::readoutsizer::pulse::misses [::readoutsizer::pulse::shaper $::shaper_peak::cases/shaper_peak_double_r.tcl \
        $::shaper_peak::spec]
} -match glob -result {{peak time 3.* us is outside 2 us +-5 %}*}

test shaper_peak_half_resistor_unit {half the ohms of every resistor unit puts the peak time below its target} -body {
    ::readoutsizer::pulse::misses [::readoutsizer::pulse::shaper $::shaper_peak::cases/shaper_peak_half_r.tcl \
        $::shaper_peak::spec]
} -match glob -result {{peak time 1.1* us is outside 2 us +-5 %}*}

# broken inputs
foreach {name sizes spec pattern} {
    missing_resistor shaper_peak_missing_rp.tcl {} {*shaper_peak_missing_rp.tcl: resistors.rp missing}
    missing_units shaper_peak_no_units.tcl {} {*shaper_peak_no_units.tcl: capacitors.cp.units missing}
    garbled_sizes shaper_peak_garbled.tcl {} {*shaper_peak_garbled.tcl: not a Tcl dict*}
    missing_sizes shaper_peak_nothing.tcl {} {*shaper_peak_nothing.tcl: sizes file not found}
    missing_rise shaper_peak_unequal.tcl shaper_peak_no_enc_spec.tcl {*shaper_peak_no_enc_spec.tcl: enc missing}
    zero_rise shaper_peak_unequal.tcl shaper_peak_zero_rise_spec.tcl
        {*shaper_peak_zero_rise_spec.tcl: enc.rise: '0' is not a positive number}
} {
    set spec_path [expr {$spec eq "" ? $::shaper_peak::spec : "$::shaper_peak::cases/$spec"}]
    test shaper_peak_$name "$sizes and [file tail $spec_path] fail" -body {
        ::readoutsizer::pulse::shaper $::shaper_peak::cases/$sizes $spec_path
    } -returnCodes error -match glob -result $pattern
}

foreach {name constants pattern} {
    zero_rise {0 0.8e-6 0.8e-6 0.8e-6} {rise: '0' is not a positive number}
    negative_t3 {0.33e-6 0.8e-6 0.8e-6 -0.8e-6} {t3: '-0.8e-6' is not a positive number}
    garbled_t1 {0.33e-6 0.8u 0.8e-6 0.8e-6} {t1: '0.8u' is not a positive number}
    wide_span {1e-9 1e-6 1e-6 1e-6} {no peak within 200000 steps of 2e-12 s,*}
} {
    test shaper_peak_constants_$name "the time constants $constants fail" -body {
        ::readoutsizer::pulse::peak {*}$constants
    } -returnCodes error -match glob -result $pattern
}

test shaper_peak_result_without_factor {a peak without its factor cannot be checked} -body {
    ::readoutsizer::pulse::misses {time 2.0e-6}
} -returnCodes error -result {the peak gives no factor}

test shaper_peak_result_garbled {a peak time that is not a number cannot be checked} -body {
    ::readoutsizer::pulse::misses {time 2us factor 0.267}
} -returnCodes error -result {peak time '2us' is not a number}

cleanupTests
