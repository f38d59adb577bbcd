# Checks of the CSA gain, loop-gain, start-up and feedback capacitance benches against hand figures on ideal cells

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [info script]] spice_bench.tcl]

namespace eval ::feedback_benches {
    namespace import ::spice_bench::*
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join $root build tests feedback_benches]
    variable runs [dict create]
    variable results [dict create]
    variable settings {9p2 18p4 36p8 73p6}
}

# Every run starts when the file loads, in a folder of its own, and a test waits only for the runs it reads.
proc ::feedback_benches::start {name bench args} {
    variable root
    variable cases
    variable scratch
    variable runs
    set cells [lmap cell $args {file join $cases $cell}]
    set code [catch {
        ::spice_bench::start [file join $scratch $name] $cells \
            [::spice_bench::body [file join $root benches $bench.sp]]
    } run]
    dict set runs $name [expr {$code ? [dict create error $run] : $run}]
}

proc ::feedback_benches::result {name} {
    variable runs
    variable results
    if {![dict exists $results $name]} {
        set run [dict get $runs $name]
        if {[dict exists $run error]} {
            error [dict get $run error]
        }
        dict set results $name [::spice_bench::finish $run]
    }
    dict get $results $name
}

# A miss for every value printed under a name that is further than tolerance from its hand figure, with
# one hand figure for each time that the bench prints the name.
proc ::feedback_benches::compare {result name hands tolerance} {
    set misses {}
    foreach value [figures $result $name [llength $hands]] hand $hands {
        if {!(abs($value - $hand) <= $tolerance)} {
            lappend misses [format "%s %.6g against %.6g by hand" $name $value $hand]
        }
    }
    return $misses
}

::feedback_benches::start gain_ideal csa_gain feedback_bench_amp.spice feedback_bench_feedback.spice
::feedback_benches::start gain_moderate csa_gain feedback_bench_amp_moderate.spice feedback_bench_feedback.spice
::feedback_benches::start gain_wide_unit csa_gain feedback_bench_amp.spice feedback_bench_feedback_wide_unit.spice
::feedback_benches::start feedback_cap csa_feedback_cap feedback_bench_feedback.spice
::feedback_benches::start loopgain loopgain feedback_bench_loop_amp.spice feedback_bench_feedback.spice
::feedback_benches::start loopgain_no_gain loopgain open_loop_no_gain_amp.spice feedback_bench_feedback.spice
::feedback_benches::start startup_follower csa_startup feedback_bench_amp.spice feedback_bench_feedback.spice
::feedback_benches::start startup_stuck_fast csa_startup feedback_bench_amp.spice feedback_bench_feedback_stuck_fast.spice
::feedback_benches::start startup_railed csa_startup feedback_bench_amp_railed.spice feedback_bench_feedback.spice

# Hand model of the ideal cells in the gain bench
# A charge q on the strip gives q/(a s^2 + b s + c) at the output, with a = Ctotal/(A wp), b = Cf + Ctotal/A
# and c the reset servo's transconductance, where Ctotal is every capacitance on the strip including Cf.
# The servo's rest slope k on the strip adds k c/A to c and k c/(A wp) to b.
namespace eval ::feedback_benches::gain {
    variable strip 5e-12
    variable input 0.5e-12
    variable reset 1e-9
    variable slope 0.1
    variable leakage 100e-12
    variable vref 0.65
    variable vcsa_ends {0.40 0.50}
    variable nominal 50e-15
    variable gain_bandwidth [expr {1e-3*1000/530.5e-12}]
    variable read [expr {1.5e-6 - 1.00505e-6}]
    variable units {9p2 8 18p4 4 36p8 2 73p6 1}
    variable charge {9p2 40e-15 18p4 20e-15 36p8 10e-15 73p6 5e-15}
}

proc ::feedback_benches::gain::coefficients {gain unit setting} {
    variable strip
    variable input
    variable reset
    variable slope
    variable gain_bandwidth
    variable units
    set total [expr {$strip + $input + 8*$unit}]
    set feedback [expr {[dict get $units $setting]*$unit}]
    list [expr {$total/$gain_bandwidth}] \
        [expr {$feedback + $total/$gain + $slope*$reset/$gain_bandwidth}] \
        [expr {$reset*(1 + $slope/$gain)}]
}

# out - vref_out at rest, from out = vref_out + k (vcsa - out/A - 0.40) + leakage/c
proc ::feedback_benches::gain::rest_mv {gain vcsa leakage} {
    variable reset
    variable slope
    variable vref
    set out [expr {($vref + $slope*($vcsa - 0.40) + $leakage/$reset)/(1 + $slope/$gain)}]
    expr {1e3*($out - $vref)}
}

# v(out) at a time after the charge, taken as an impulse at the pulse's centroid
proc ::feedback_benches::gain::response {gain unit setting time} {
    variable charge
    lassign [coefficients $gain $unit $setting] a b c
    set root [expr {sqrt($b*$b - 4*$a*$c)}]
    set slow [expr {-2*$c/($b + $root)}]
    set fast [expr {-($b + $root)/(2*$a)}]
    expr {[dict get $charge $setting]*(exp($slow*$time) - exp($fast*$time))/($a*($slow - $fast))}
}

proc ::feedback_benches::gain::step_ratio {gain unit setting} {
    variable read
    variable charge
    variable nominal
    variable units
    set ideal [expr {[dict get $charge $setting]/([dict get $units $setting]*$nominal)}]
    expr {[response $gain $unit $setting $read]/$ideal}
}

# 1/omega where the transimpedance 1/(c + j omega b - a omega^2) has turned by 45 degrees
proc ::feedback_benches::gain::tau_us {gain unit setting} {
    lassign [coefficients $gain $unit $setting] a b c
    expr {1e6*($b + sqrt($b*$b + 4*$a*$c))/(2*$c)}
}

proc ::feedback_benches::gain::top_margin_mv {gain unit setting vcsa} {
    variable leakage
    set peak 0
    for {set step 1} {$step <= 600} {incr step} {
        set peak [expr {max($peak, [response $gain $unit $setting [expr {$step*1e-9}]])}]
    }
    expr {1e3*(0.35 - $peak) - [rest_mv $gain $vcsa $leakage]}
}

proc ::feedback_benches::gain::misses {result gain unit} {
    variable leakage
    variable vcsa_ends
    set misses {}
    foreach setting $::feedback_benches::settings {
        set ratio [step_ratio $gain $unit $setting]
        set tau [tau_us $gain $unit $setting]
        set rest [lmap vcsa $vcsa_ends {rest_mv $gain $vcsa 0}]
        set rest_leak [lmap vcsa $vcsa_ends {rest_mv $gain $vcsa $leakage}]
        set top [lmap vcsa $vcsa_ends {top_margin_mv $gain $unit $setting $vcsa}]
        lappend misses {*}[::feedback_benches::compare $result rest_mv_$setting $rest 0.01]
        lappend misses {*}[::feedback_benches::compare $result step_ratio_$setting [list $ratio $ratio] [expr {1e-3*$ratio}]]
        lappend misses {*}[::feedback_benches::compare $result tau_us_$setting [list $tau $tau] [expr {0.01*$tau}]]
        lappend misses {*}[::feedback_benches::compare $result rest_leak_mv_$setting $rest_leak 0.05]
        lappend misses {*}[::feedback_benches::compare $result leak_ratio_$setting {1 1} 1e-3]
        lappend misses {*}[::feedback_benches::compare $result top_margin_mv_$setting $top 0.1]
    }
    return $misses
}

test feedback_bench_gain_ideal {a gain of 1e6 gives the nominal step, R Cf and the leakage's own rest in every setting} -body {
    set result [::feedback_benches::result gain_ideal]
    set misses [::feedback_benches::gain::misses $result 1e6 50e-15]
    foreach setting $::feedback_benches::settings {
        lappend misses {*}[::feedback_benches::compare $result step_ratio_$setting {1 1} 0.01]
    }
    join $misses \n
} -result {}

test feedback_bench_gain_moderate {a gain of 1000 loses Ctotal/(A Cf) of the step and stretches the reset by as much} -body {
    join [::feedback_benches::gain::misses [::feedback_benches::result gain_moderate] 1000 50e-15] \n
} -result {}

test feedback_bench_gain_wide_unit {a unit of 100 fF halves every step ratio} -body {
    set result [::feedback_benches::result gain_wide_unit]
    set misses [::feedback_benches::gain::misses $result 1e6 100e-15]
    foreach setting $::feedback_benches::settings {
        lappend misses {*}[::feedback_benches::compare $result step_ratio_$setting {0.5 0.5} 0.005]
    }
    join $misses \n
} -result {}

test feedback_bench_feedback_cap {each setting reads its own capacitance, 8, 4, 2 and 1 units of 50 fF} -body {
    set result [::feedback_benches::result feedback_cap]
    set misses {}
    foreach setting $::feedback_benches::settings units {8 4 2 1} {
        set hand [expr {50.0*$units}]
        lappend misses {*}[::feedback_benches::compare $result feedback_ff_$setting [list $hand] [expr {0.005*$hand}]]
    }
    join $misses \n
} -result {}

# Hand model of the loop in the loop-gain bench, broken at the amplifier's output
# The amplifier is a current G(s) into Zs, and out sees the feedback network's Zl, so the return ratio is
# G beta Zs Zl/(Zs + Zl). In fast mode the capacitors are parked and the reset is held.
namespace eval ::feedback_benches::loop {
    namespace import ::spice_bench::c*
    variable first_gm 1e-3
    variable first_r 1e3
    variable first_c 4.547e-12
    variable out_gm 0.875e-3
    variable out_r 10e6
    variable out_c 100e-15
    variable input 0.5e-12
    variable strip 5e-12
    variable feedback 400e-15
    variable reset 1e-9
    variable slope 0.1
    variable switch 0.1
}

proc ::feedback_benches::loop::return_ratio {frequency fast} {
    variable first_gm
    variable first_r
    variable first_c
    variable out_gm
    variable out_r
    variable out_c
    variable input
    variable strip
    variable feedback
    variable reset
    variable slope
    variable switch
    set w [expr {2*acos(-1)*$frequency}]
    set gain [cdiv [list [expr {$first_gm*$first_r*$out_gm}] 0] [list 1 [expr {$w*$first_r*$first_c}]]]
    if {$fast} {
        set across [list $switch 0]
        set servo {0 0}
        set ground [list 0 [expr {$w*($strip + $input + $feedback)}]]
    } else {
        set across [list 0 [expr {$w*$feedback}]]
        set servo [list $reset 0]
        set ground [list [expr {$slope*$reset}] [expr {$w*($strip + $input)}]]
    }
    set beta [cdiv [cadd $across $servo] [cadd $across $ground]]
    set load [cdiv {1 0} [cmul $across [csub {1 0} $beta]]]
    set source [cdiv [list $out_r 0] [list 1 [expr {$w*$out_r*$out_c}]]]
    set parallel [cdiv [cmul $source $load] [cadd $source $load]]
    cmul [cmul $gain $beta] $parallel
}

proc ::feedback_benches::loop::crossing {fast} {
    set low 1e3
    set high 1e9
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        if {[cabs [return_ratio $middle $fast]] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low*$high)}
}

test feedback_bench_loopgain {loop gain, crossing and phase margin of a two-pole loop match the hand figures in both modes} -body {
    set result [::feedback_benches::result loopgain]
    set misses {}
    foreach {prefix fast} {"" 0 fast_ 1} {
        set ugf [::feedback_benches::loop::crossing $fast]
        set pm [expr {180 + [::spice_bench::carg [::feedback_benches::loop::return_ratio $ugf $fast]]}]
        set dc [expr {20*log10([::spice_bench::cabs [::feedback_benches::loop::return_ratio 1 $fast]])}]
        set ugf_mhz [expr {$ugf/1e6}]
        lappend misses {*}[::feedback_benches::compare $result ${prefix}dc_loop_db [list $dc $dc] 0.2]
        lappend misses {*}[::feedback_benches::compare $result ${prefix}ugf_mhz [list $ugf_mhz $ugf_mhz] [expr {0.02*$ugf_mhz}]]
        lappend misses {*}[::feedback_benches::compare $result ${prefix}pm_deg [list $pm $pm] 1.0]
    }
    set midband [expr {20*log10([::spice_bench::cabs [::feedback_benches::loop::return_ratio 1e4 0]])}]
    lappend misses {*}[::feedback_benches::compare $result midband_loop_db [list $midband $midband] 0.2]
    join $misses \n
} -result {}

# Hand figures of the start-up bench at vcsa_end = 0.40
# The mirror filter is 1 Mohm and 1 pF from vref_out, which ramps to 0.65 V in 10 ns.
namespace eval ::feedback_benches::startup {
    variable vcsa 0.40
    variable vref 0.65
    variable total [expr {5e-12 + 0.5e-12 + 8*50e-15}]
    variable parked [expr {8*50e-15}]
    variable mirror_edge_mv [expr {-1e3*0.65*(1e-6/10e-9)*(exp(10e-9/1e-6) - 1)*exp(-4e-6/1e-6)}]
}

proc ::feedback_benches::startup::misses {result strip_edge_mv residual_mv} {
    variable mirror_edge_mv
    set misses {}
    lappend misses {*}[::feedback_benches::compare $result strip_edge_mv [list $strip_edge_mv] 0.01]
    if {$residual_mv ne ""} {
        lappend misses {*}[::feedback_benches::compare $result residual_2us_mv [list $residual_mv] 0.1]
    }
    lappend misses {*}[::feedback_benches::compare $result mirror_edge_mv [list $mirror_edge_mv] 0.05]
    lappend misses {*}[::feedback_benches::compare $result mirror_error_mv [list [expr {abs($mirror_edge_mv)}]] 0.05]
    return $misses
}

test feedback_bench_startup_follower {a follower of gain 1e6 leaves the strip vcsa/(1 + A) short and out back at rest} -body {
    set hand [expr {1e3*$::feedback_benches::startup::vcsa/(1 + 1e6)}]
    join [::feedback_benches::startup::misses [::feedback_benches::result startup_follower] $hand 0] \n
} -result {}

# Without the fast-start switch the strip holds only what the parked capacitors couple in from vref_out.
test feedback_bench_startup_stuck_fast {a fast-start switch that never closes leaves the strip far below vcsa at the edge} -body {
    namespace upvar ::feedback_benches::startup vcsa vcsa vref vref total total parked parked
    set hand [expr {1e3*($vcsa - $parked*$vref/$total)}]
    join [::feedback_benches::startup::misses [::feedback_benches::result startup_stuck_fast] $hand ""] \n
} -result {}

# A clamped amplifier that Newton cannot bring to rest makes ngspice fall back to its transient operating
# point, whose sources stand at their t = 0 values. The bench cannot give the settled figures without the
# powered operating point, so this case stays a listed miss.
test feedback_bench_startup_railed {a follower clamped to the rails settles the strip as the linear one does} -body {
    set hand [expr {1e3*$::feedback_benches::startup::vcsa/(1 + 1e6)}]
    join [::feedback_benches::startup::misses [::feedback_benches::result startup_railed] $hand 0] \n
} -result {}

# broken logs
# These read the log of the ideal gain run, cut or garbled here.
proc ::feedback_benches::refuses {result name {count 2}} {
    expr {[catch {figures $result $name $count}] == 1}
}

# The bench voids such a run, so a row that reads it fails rather than judging figures taken against vcsa = 0.
test feedback_bench_startup_unconverged {a powered operating point that fell back to the sources at t = 0 voids the run} -body {
    ::feedback_benches::refuses [::feedback_benches::result startup_railed] strip_edge_mv 1
} -result 1

proc ::feedback_benches::gain_log {} {
    ::spice_bench::read_text [dict get [result gain_ideal] log]
}

test feedback_bench_cut_log {a log cut after the first vcsa end, or inside its last line, is refused} -body {
    set text [::feedback_benches::gain_log]
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^top_margin_mv_73p6\s*=}]
    set half [join [lrange $lines 0 $first] \n]
    set last [string last "\ntop_margin_mv_73p6" $text]
    set inside [string range $text 0 [expr {$last + 24}]]
    list \
        [::feedback_benches::refuses [::spice_bench::parse $half 0 "" half] top_margin_mv_73p6] \
        [::feedback_benches::refuses [::spice_bench::parse $inside 0 "" inside] top_margin_mv_73p6] \
        [::feedback_benches::refuses [::spice_bench::parse $text 0 "" whole] top_margin_mv_73p6]
} -result {1 1 0}

test feedback_bench_garbled_value {a figure that does not read as a number is refused, never taken as zero} -body {
    set text [regsub {(?n)^(step_ratio_18p4\s*=\s*)\S+} [::feedback_benches::gain_log] {\1nan}]
    set result [::spice_bench::parse $text 0 "" garbled]
    list [::feedback_benches::refuses $result step_ratio_18p4] [::feedback_benches::refuses $result tau_us_9p2]
} -result {1 1}

test feedback_bench_missing_figure {a figure that the log never prints is refused} -body {
    set text [regsub -all {(?n)^tau_us_36p8\s*=.*$} [::feedback_benches::gain_log] {}]
    set result [::spice_bench::parse $text 0 "" missing]
    list [::feedback_benches::refuses $result tau_us_36p8] [::feedback_benches::refuses $result tau_us_73p6]
} -result {1 0}

test feedback_bench_exit_status {a run that ngspice ends with an error status is refused} -body {
    set result [::spice_bench::parse [::feedback_benches::gain_log] 1 "child process exited abnormally" status]
    ::feedback_benches::refuses $result step_ratio_9p2
} -result 1

test feedback_bench_failed_measure {a loop that never reaches 0 dB fails its measures and voids every figure of the run} -body {
    set result [::feedback_benches::result loopgain_no_gain]
    list \
        [expr {"ugf_hz" in [dict get $result failed]}] \
        [::feedback_benches::refuses $result pm_deg] \
        [::feedback_benches::refuses $result dc_loop_db] \
        [dict exists [dict get $result figures] dc_loop_db]
} -result {1 1 1 1}

# runs that no test read
foreach name [dict keys $::feedback_benches::runs] {
    catch {::feedback_benches::result $name}
}

cleanupTests
