# Checks of the chain, chain pulse and chain start-up benches against hand figures on ideal cells

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [info script]] spice_bench.tcl]

namespace eval ::chain_benches {
    namespace import ::spice_bench::*
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join $root build tests chain_benches]
    variable runs [dict create]
    variable results [dict create]
    variable settings {9p2 18p4 36p8 73p6}
    variable csa {chain_bench_amp.spice chain_bench_feedback.spice}
}

# Every run starts when the file loads, in a folder of its own, and a test waits only for the runs it reads.
proc ::chain_benches::start {name bench args} {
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

proc ::chain_benches::result {name} {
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
proc ::chain_benches::compare {result name hands tolerance} {
    set misses {}
    foreach value [figures $result $name [llength $hands]] hand $hands {
        if {!(abs($value - $hand) <= $tolerance)} {
            lappend misses [format "%s %.7g against %.7g by hand" $name $value $hand]
        }
    }
    return $misses
}

proc ::chain_benches::refuses {result name {count 1}} {
    expr {[catch {figures $result $name $count}] == 1}
}

# The ideal figures are read on the tail and undershoot stand-ins, which carry the ideal CR-RC^2 under
# their planted signals.
::chain_benches::start chain_tail chain {*}$::chain_benches::csa chain_bench_shaper_tail.spice
::chain_benches::start chain_undershoot chain {*}$::chain_benches::csa chain_bench_shaper_undershoot.spice
::chain_benches::start chain_dead chain {*}$::chain_benches::csa chain_bench_shaper_dead.spice
::chain_benches::start pulse_tail chain_pulse {*}$::chain_benches::csa chain_bench_shaper_tail.spice
::chain_benches::start pulse_undershoot chain_pulse {*}$::chain_benches::csa chain_bench_shaper_undershoot.spice
::chain_benches::start pulse_dead chain_pulse {*}$::chain_benches::csa chain_bench_shaper_dead.spice
::chain_benches::start startup_settling chain_startup {*}$::chain_benches::csa chain_bench_shaper_settling.spice
::chain_benches::start startup_stuck chain_startup {*}$::chain_benches::csa chain_bench_shaper_stuck.spice
::chain_benches::start startup_late_small chain_startup {*}$::chain_benches::csa chain_bench_shaper_late_small.spice
::chain_benches::start startup_late_large chain_startup {*}$::chain_benches::csa chain_bench_shaper_late_large.spice
::chain_benches::start startup_railed chain_startup feedback_bench_amp_railed.spice chain_bench_feedback.spice \
    chain_bench_shaper_settling.spice

# Hand model of the ideal chain
# Every setting puts a step of Q/Cf = 100 mV on the CSA output, less the CSA's loss Ctotal/(A Cf), where
# Ctotal is every capacitance on the strip. The step arrives at the charge's centroid, 5.05 ns after its
# start, plus the CSA's rise Ctotal/(A wp Cf). The shaper turns a step V into G V x^2/2 exp(-x) with
# x = t/tau, whose peak is 2 exp(-2) = 0.2707 G V at x = 2, and stage1 into vs1 - G1 V x exp(-x).
namespace eval ::chain_benches::chain {
    variable tau 0.5e-6
    variable shaper_gain 6
    variable stage1_gain 2
    variable vs1 0.9
    variable start 1e-6
    variable centroid 5.05e-9
    variable strip [expr {5e-12 + 0.5e-12 + 8*50e-15}]
    variable unit 50e-15
    variable open_loop 1e6
    variable gain_bandwidth [expr {1e-3*1000/53.05e-12}]
    variable reset 1e-12
    variable units {9p2 8 18p4 4 36p8 2 73p6 1}
    variable charge_fc {9p2 40 18p4 20 36p8 10 73p6 5}
}

proc ::chain_benches::chain::feedback {setting} {
    variable unit
    variable units
    expr {[dict get $units $setting]*$unit}
}

proc ::chain_benches::chain::step {setting charge} {
    variable strip
    variable open_loop
    set feedback [feedback $setting]
    expr {$charge*1e-15/$feedback/(1 + $strip/($open_loop*$feedback))}
}

proc ::chain_benches::chain::delay {setting} {
    variable centroid
    variable strip
    variable gain_bandwidth
    expr {$centroid + $strip/($gain_bandwidth*[feedback $setting])}
}

# the shaped pulse on out at a time, in V above rest
proc ::chain_benches::chain::shaped {setting time} {
    variable tau
    variable shaper_gain
    variable start
    variable charge_fc
    set x [expr {($time - $start - [delay $setting])/$tau}]
    expr {$shaper_gain*[step $setting [dict get $charge_fc $setting]]*$x*$x/2*exp(-$x)}
}

proc ::chain_benches::chain::gain {setting} {
    variable shaper_gain
    variable charge_fc
    set charge [dict get $charge_fc $setting]
    expr {1e3*$shaper_gain*[step $setting $charge]*2*exp(-2)/$charge}
}

proc ::chain_benches::chain::peak_us {setting} {
    variable tau
    expr {1e6*(2*$tau + [delay $setting])}
}

# The weak reset lets the CSA output fall as exp(-alpha t) with alpha = 1 pS/Cf, which leaves
# G V alpha tau exp(-alpha t) below rest on out once the pulse has gone.
proc ::chain_benches::chain::decay_mv {setting} {
    variable tau
    variable shaper_gain
    variable reset
    variable charge_fc
    set alpha [expr {$reset/[feedback $setting]}]
    set step [step $setting [dict get $charge_fc $setting]]
    expr {1e3*$shaper_gain*$step*$alpha*$tau*exp(-$alpha*(20e-6 - [delay $setting]))}
}

# stage1 below vs1 at a time, with 30 fC at 18.4 mV/fC
proc ::chain_benches::chain::stage1_swing {time} {
    variable tau
    variable stage1_gain
    variable start
    set x [expr {($time - $start - [delay 18p4])/$tau}]
    expr {$stage1_gain*[step 18p4 30]*$x*exp(-$x)}
}

# tolerances
# A transient's top is its largest sample, which at the chain bench's 100 ns step can lie 0.25 percent
# below the peak. On these stand-ins the gain at that step also comes out up to 0.3 percent high
# (at 36.8 mV/fC), where a 5 ns step meets the hand figure to 1e-4. At the pulse bench's 50 ns step the
# gain is 0.04 percent high and stage1's lowest level 0.12 mV low, both inside the hand model's tolerances.
namespace eval ::chain_benches::chain {
    variable chain_step_us 0.1
    variable pulse_step_us 0.05
    variable chain_gain_tolerance [expr {2e-3 + 3e-3}]
    variable pulse_gain_tolerance 2e-3
}

# The peak time is the middle of two crossings of 99.9 percent of the top, each interpolated between
# samples. This is its largest distance from the peak, in us, over every phase of the samples on the
# hand pulse.
proc ::chain_benches::chain::sampled_peak_error {step_us} {
    variable tau
    set tau_us [expr {1e6*$tau}]
    set worst 0
    for {set phase 0} {$phase < 100} {incr phase} {
        set times {}
        set values {}
        for {set time [expr {$step_us*$phase/100.0}]} {$time < 4*$tau_us} {set time [expr {$time + $step_us}]} {
            set x [expr {$time/$tau_us}]
            lappend times $time
            lappend values [expr {$x*$x*exp(-$x)}]
        }
        set level [expr {0.999*[tcl::mathfunc::max {*}$values]}]
        set crossings {}
        foreach time [lrange $times 0 end-1] before [lrange $values 0 end-1] after [lrange $values 1 end] {
            if {($before < $level) != ($after < $level)} {
                lappend crossings [expr {$time + $step_us*($level - $before)/($after - $before)}]
            }
        }
        set middle [expr {([lindex $crossings 0] + [lindex $crossings end])/2}]
        set worst [expr {max($worst, abs($middle - 2*$tau_us))}]
    }
    return $worst
}

# The trapezoidal steps also shorten every time constant by the fraction (h/tau)^2/12, which brings the
# peak h^2/(6 tau) early.
proc ::chain_benches::chain::peak_tolerance {step_us} {
    variable tau
    expr {0.003 + [sampled_peak_error $step_us] + $step_us*$step_us/(6e6*$tau)}
}

proc ::chain_benches::chain::misses {result gains peaks baselines} {
    variable chain_step_us
    variable chain_gain_tolerance
    set misses {}
    foreach setting $::chain_benches::settings gain $gains peak $peaks baseline $baselines {
        lappend misses {*}[::chain_benches::compare $result gain_$setting [list $gain] \
            [expr {$chain_gain_tolerance*$gain}]]
        lappend misses {*}[::chain_benches::compare $result peak_us_$setting [list $peak] \
            [peak_tolerance $chain_step_us]]
        lappend misses {*}[::chain_benches::compare $result baseline_mv_$setting [list $baseline] 0.02]
    }
    return $misses
}

# The pulse bench prints each stage1 figure twice, from its measure and from its print.
proc ::chain_benches::chain::pulse_misses {result gain peak stage1_min} {
    variable pulse_step_us
    variable pulse_gain_tolerance
    concat \
        [::chain_benches::compare $result gain_18p4 [list $gain] [expr {$pulse_gain_tolerance*$gain}]] \
        [::chain_benches::compare $result peak_us_18p4 [list $peak] [peak_tolerance $pulse_step_us]] \
        [::chain_benches::compare $result stage1_rest {0.9 0.9} 1e-4] \
        [::chain_benches::compare $result stage1_min_v [list $stage1_min $stage1_min] 2e-4]
}

proc ::chain_benches::chain::ideal_gains {} {
    lmap setting $::chain_benches::settings {gain $setting}
}

proc ::chain_benches::chain::ideal_peaks {} {
    lmap setting $::chain_benches::settings {peak_us $setting}
}

proc ::chain_benches::chain::ideal_stage1_min {} {
    variable vs1
    variable tau
    variable start
    expr {$vs1 - [stage1_swing [expr {$start + [delay 18p4] + $tau}]]}
}

# The tail and undershoot stand-ins plant a bump on out at 6.8 us, a dip on stage1 at 5.8 us and a tail on
# out from 9 us. On the tail stand-in the pulse's own peak comes first and stands above the bump.
test chain_bench_tail {an ideal CR-RC^2 of gain 6 gives 0.2707 G/Cf and peaks at 2 tau, a smaller later bump is passed over and a tail of 4 mV at 21 us reads as the baseline} -body {
    set baselines [lmap setting $::chain_benches::settings {
        expr {abs(4 - [::chain_benches::chain::decay_mv $setting])}
    }]
    join [::chain_benches::chain::misses [::chain_benches::result chain_tail] \
        [::chain_benches::chain::ideal_gains] [::chain_benches::chain::ideal_peaks] $baselines] \n
} -result {}

# Here the later bump on out is the larger, so the gain and peak time are the bump's, 250 mV on the
# pulse's remainder at 6.8 us.
test chain_bench_undershoot {an undershoot of 7 mV at 21 us reads as a positive baseline and a larger later bump is taken} -body {
    set gains [lmap setting $::chain_benches::settings {
        expr {1e3*(0.250 + [::chain_benches::chain::shaped $setting 6.8e-6])
            /[dict get $::chain_benches::chain::charge_fc $setting]}
    }]
    set baselines [lmap setting $::chain_benches::settings {
        expr {abs(-7 - [::chain_benches::chain::decay_mv $setting])}
    }]
    join [::chain_benches::chain::misses [::chain_benches::result chain_undershoot] \
        $gains {5.8 5.8 5.8 5.8} $baselines] \n
} -result {}

# The pulse bench's run ends at 8 us, before the tail starts.
test chain_pulse_tail {the pulse bench gives the ideal gain and peak time at 18.4 mV/fC, passes over a smaller later bump, and takes a deeper later dip of stage1 below its G1 V/e} -body {
    set stage1_min [expr {0.9 - 0.150 - [::chain_benches::chain::stage1_swing 5.8e-6]}]
    join [::chain_benches::chain::pulse_misses [::chain_benches::result pulse_tail] \
        [::chain_benches::chain::gain 18p4] [::chain_benches::chain::peak_us 18p4] $stage1_min] \n
} -result {}

test chain_pulse_undershoot {the pulse bench takes a larger later bump on out and passes over a shallower later dip of stage1, which dips by G1 V/e} -body {
    set gain [expr {1e3*(0.250 + [::chain_benches::chain::shaped 18p4 6.8e-6])/20}]
    join [::chain_benches::chain::pulse_misses [::chain_benches::result pulse_undershoot] \
        $gain 5.8 [::chain_benches::chain::ideal_stage1_min]] \n
} -result {}

test chain_bench_charge_gain {the charge gain is the 18.4 mV/fC setting's gain in V per electron} -body {
    set result [::chain_benches::result chain_tail]
    set hand [expr {[::chain_benches::chain::gain 18p4]*1.602176634e-7}]
    set own [expr {[::spice_bench::figure $result gain_18p4]*1.602176634e-7}]
    concat \
        [::chain_benches::compare $result charge_gain [list $hand] \
            [expr {$::chain_benches::chain::chain_gain_tolerance*$hand}]] \
        [::chain_benches::compare $result charge_gain [list $own] [expr {1e-5*$own}]]
} -result {}

# The noise of R on C integrates to 4 k T R fc (atan(f2/fc) - atan(f1/fc)) between f1 and f2.
test chain_bench_noise {the output noise is 10 kohm on 159.15 pF from 10 Hz to 100 MHz, all of it in the planted resistor's share} -body {
    set result [::chain_benches::result chain_tail]
    set resistance 10e3
    set corner [expr {1/(2*acos(-1)*$resistance*159.15e-12)}]
    set hand [expr {sqrt(4*1.380649e-23*300.15*$resistance*$corner*(atan(100e6/$corner) - atan(10/$corner)))}]
    set misses [::chain_benches::compare $result onoise_total [list $hand] [expr {0.01*$hand}]]
    set path [file join [file dirname [dict get $result log]] noise_contributions.txt]
    if {![regexp -line {^onoise_total_r\.xshaper\.rnoise\s*=\s*(\S+)$} [::spice_bench::read_text $path] -> share]} {
        lappend misses "no share of xshaper.rnoise in $path"
    } elseif {!(abs($share - $hand) <= 0.01*$hand)} {
        lappend misses "xshaper.rnoise's share $share against $hand by hand"
    }
    join $misses \n
} -result {}

# The baseline reads fine on a dead output, and is refused with the rest of the run.
test chain_bench_dead_output {an output that never moves fails the peak time's crossings and voids the run} -body {
    set result [::chain_benches::result chain_dead]
    list \
        [expr {"rising" in [dict get $result failed]}] \
        [::chain_benches::refuses $result gain_9p2] \
        [::chain_benches::refuses $result baseline_mv_73p6]
} -result {1 1 1}

test chain_pulse_dead_output {an output that never moves fails the pulse bench's crossings and voids its stage1 figures too} -body {
    set result [::chain_benches::result pulse_dead]
    list \
        [expr {"rising" in [dict get $result failed]}] \
        [::chain_benches::refuses $result gain_18p4] \
        [::chain_benches::refuses $result stage1_min_v 2]
} -result {1 1 1}

# Hand figures of the start-up bench
# Fast falls from 1.2 V at 4 us to 0 at 4.01 us, and each stand-in lets go of its offset as fast passes
# 0.6 V, at 4.005 us. An offset held through 1 kohm against R settles at the target times 1 mS/(1 mS + 1/R).
namespace eval ::chain_benches::startup {
    variable release 4.005
    variable band_mv 2.0
    variable step_us 0.05
}

proc ::chain_benches::startup::held_mv {target_mv resistance} {
    expr {$target_mv*1e-3/(1e-3 + 1/$resistance)}
}

proc ::chain_benches::startup::misses {result settle end_error {settle_tolerance 0.02}} {
    concat \
        [::chain_benches::compare $result settle_us [list $settle] $settle_tolerance] \
        [::chain_benches::compare $result end_error_mv [list $end_error] [expr {max(0.01, 1e-3*abs($end_error))}]]
}

# The settling time is the last sample outside the band, so at the bench's 50 ns step it lands up to one
# step before the output's crossing back into the band. The window moves back by that step.
proc ::chain_benches::startup::crossing_misses {result crossing end_error} {
    variable step_us
    misses $result [expr {$crossing - $step_us/2}] $end_error [expr {0.02 + $step_us/2}]
}

test chain_startup_settling {an offset of 100 mV that decays with a tau of 5 us leaves the 2 mV band 5 ln(50) us after fast falls} -body {
    namespace upvar ::chain_benches::startup release release band_mv band_mv
    set held [::chain_benches::startup::held_mv 100 5e6]
    set settle [expr {$release + 5*log($held/$band_mv)}]
    set end_error [expr {$held*exp(-(30 - $release)/5)}]
    set result [::chain_benches::result startup_settling]
    concat \
        [::chain_benches::startup::crossing_misses $result $settle $end_error] \
        [::chain_benches::compare $result out_op {0.35} 1e-4]
} -result {}

test chain_startup_stuck {an offset of -100 mV that decays with a tau of 1 s prints 30 us and its own size at the end} -body {
    set held [::chain_benches::startup::held_mv -100 1e12]
    set end_error [expr {$held*exp(-(30 - $::chain_benches::startup::release)*1e-6)}]
    ::chain_benches::startup::misses [::chain_benches::result startup_stuck] 30 $end_error 1e-3
} -result {}

# The last excursion sets the figure in both orders, here 14 + 0.1 (1 - 2/5) us where the dip comes back.
test chain_startup_late_small {a small dip after a large early offset sets the settling time} -body {
    ::chain_benches::startup::crossing_misses [::chain_benches::result startup_late_small] [expr {14 + 0.1*(1 - 2.0/5)}] 0
} -result {}

test chain_startup_late_large {a large bump after a small early offset sets the settling time} -body {
    ::chain_benches::startup::crossing_misses [::chain_benches::result startup_late_large] [expr {18 + 0.1*(1 - 2.0/100)}] 0
} -result {}

# The clamped follower sends the powered operating point back to the sources at t = 0.
test chain_startup_unconverged {a powered operating point that fell back to the sources at t = 0 voids the run} -body {
    set result [::chain_benches::result startup_railed]
    list \
        [::chain_benches::refuses $result settle_us] \
        [::chain_benches::refuses $result end_error_mv] \
        [expr {[lsearch -glob [dict get $result errors] *powered_operating_point_not_converged*] >= 0}]
} -result {1 1 1}

# broken logs
# These read the logs of the chain and pulse benches on the tail stand-in and of the settling start-up,
# cut or garbled here.
proc ::chain_benches::log_of {name} {
    ::spice_bench::read_text [dict get [result $name] log]
}

test chain_bench_cut_log {a chain log cut after the 36.8 mV/fC setting, or inside its last line, is refused} -body {
    set text [::chain_benches::log_of chain_tail]
    set lines [split $text \n]
    set last [lsearch -regexp $lines {^baseline_mv_36p8\s*=}]
    set half [join [lrange $lines 0 $last] \n]
    set noise [string last "\nonoise_total" $text]
    set inside [string range $text 0 [expr {$noise + 18}]]
    list \
        [::chain_benches::refuses [::spice_bench::parse $half 0 "" half] gain_9p2] \
        [::chain_benches::refuses [::spice_bench::parse $half 0 "" half] gain_73p6] \
        [::chain_benches::refuses [::spice_bench::parse $inside 0 "" inside] onoise_total] \
        [::chain_benches::refuses [::spice_bench::parse $text 0 "" whole] onoise_total]
} -result {1 1 1 0}

test chain_bench_garbled_value {a chain figure that does not read as a number is refused, never taken as zero} -body {
    set text [regsub {(?n)^(baseline_mv_18p4\s*=\s*)\S+} [::chain_benches::log_of chain_tail] {\1nan}]
    set result [::spice_bench::parse $text 0 "" garbled]
    list [::chain_benches::refuses $result baseline_mv_18p4] [::chain_benches::refuses $result gain_73p6]
} -result {1 1}

test chain_bench_missing_figure {a chain figure that the log never prints is refused} -body {
    set text [regsub -all {(?n)^peak_us_36p8\s*=.*$} [::chain_benches::log_of chain_tail] {}]
    set result [::spice_bench::parse $text 0 "" missing]
    list [::chain_benches::refuses $result peak_us_36p8] [::chain_benches::refuses $result peak_us_73p6]
} -result {1 0}

test chain_bench_exit_status {a chain run that ngspice ends with an error status is refused} -body {
    set result [::spice_bench::parse [::chain_benches::log_of chain_tail] 1 "child process exited abnormally" status]
    ::chain_benches::refuses $result gain_9p2
} -result 1

test chain_startup_broken_log {a start-up log with its settling time garbled or missing is refused} -body {
    set text [::chain_benches::log_of startup_settling]
    set garbled [regsub {(?n)^(settle_us\s*=\s*)\S+} $text {\1-}]
    set missing [regsub -all {(?n)^settle_us\s*=.*$} $text {}]
    list \
        [::chain_benches::refuses [::spice_bench::parse $garbled 0 "" garbled] settle_us] \
        [::chain_benches::refuses [::spice_bench::parse $missing 0 "" missing] settle_us] \
        [::chain_benches::refuses [::spice_bench::parse $missing 0 "" missing] end_error_mv] \
        [::chain_benches::refuses [::spice_bench::parse $text 0 "" whole] settle_us]
} -result {1 1 0 0}

test chain_pulse_broken_log {a pulse log cut before its stage1 figures, or with stage1_min_v garbled or missing, is refused} -body {
    set text [::chain_benches::log_of pulse_tail]
    set lines [split $text \n]
    set cut [join [lrange $lines 0 [lsearch -regexp $lines {^peak_us_18p4\s*=}]] \n]
    set garbled [regsub {(?n)^(stage1_min_v\s*=\s*)\S+$} $text {\1-}]
    set missing [regsub -all {(?n)^stage1_min_v\s*=.*$} $text {}]
    list \
        [::chain_benches::refuses [::spice_bench::parse $cut 0 "" cut] gain_18p4] \
        [::chain_benches::refuses [::spice_bench::parse $cut 0 "" cut] stage1_min_v 2] \
        [::chain_benches::refuses [::spice_bench::parse $garbled 0 "" garbled] stage1_min_v 2] \
        [::chain_benches::refuses [::spice_bench::parse $missing 0 "" missing] stage1_min_v] \
        [::chain_benches::refuses [::spice_bench::parse $missing 0 "" missing] gain_18p4] \
        [::chain_benches::refuses [::spice_bench::parse $text 0 "" whole] stage1_min_v 2]
} -result {1 1 1 1 0 0}

# runs that no test read
foreach name [dict keys $::chain_benches::runs] {
    catch {::chain_benches::result $name}
}

cleanupTests
