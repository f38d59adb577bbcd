# enc_bench: the noise bench against hand values and against the tool's device terms

package require tcltest 2.5
namespace import ::tcltest::*
cd [file dirname [file dirname [file normalize [info script]]]]
source sizer/enc.tcl
source sizer/enc_bench.tcl
if {[info commands ::readoutsizer::spec::read] eq ""} {
    source sizer/spec.tcl
}

set root [pwd]
set scratch [file join $root build tests enc_bench]
file delete -force -- $scratch
file mkdir $scratch

set electron 1.602176634e-19
set boltzmann 1.380649e-23
set e2 [expr {exp(2)}]

# the chosen input device
set device pfet_01v8_lvt
set length 1.0
set gmid 15.6
set current 20e-6
set tau 0.88e-6
set corner tt

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc chosen {args} {
    list -device $::device -length $::length -corner $::corner -gmid $::gmid -id $::current \
        -tau $::tau {*}$args
}

# The strip node holds the detector, the device's cgg, Cf, the open 4C
# capacitor and the wiring, as the spec file's enc section gives them.
proc strip_capacitance {} {
    set enc [dict get [::readoutsizer::spec::read specs/csa.tcl] enc]
    set terms [::readoutsizer::enc::device_terms {*}[chosen -ctotal 1e-12]]
    set total [dict get $terms cgg]
    foreach key {detector_capacitance feedback_capacitance open_capacitance wiring_capacitance} {
        set total [expr {$total + [dict get $enc $key]}]
    }
    return $total
}

# One bench run at the chosen point serves the gain and comparison cases.
proc chosen_run {} {
    if {![info exists ::chosen_result]} {
        set code [catch {
            set ctotal [strip_capacitance]
            list $ctotal [::readoutsizer::enc_bench::run {*}[chosen -ctotal $ctotal -root [file join $::scratch chosen]]]
        } result]
        set ::chosen_result [list $code $result]
    }
    lassign $::chosen_result code result
    if {$code} {
        error $result
    }
    return $result
}

# charge gain
# A charge Q steps the ideal amplifier by Q/Cf. CR-RC^2 with equal time
# constants turns a unit step into (t/tau)^2/2 exp(-t/tau), which peaks at
# t = 2 tau with k = 2 exp(-2) = 0.2707. Per electron the peak is q k / Cf.
test enc_bench-gain {the charge gain is q/Cf times 2 exp(-2) within 1 percent, at 2 tau} -body {
    lassign [chosen_run] ctotal result
    set hand [expr {$electron * 2 / $e2 / 200e-15}]
    set ratio [expr {[dict get $result gain] / $hand}]
    set time [expr {[dict get $result peak_time] / (2 * $tau)}]
    puts [format "charge gain: bench %.5g V/e-, hand %.5g V/e-, ratio %.5f, peak at %.4f times 2 tau" \
        [dict get $result gain] $hand $ratio $time]
    list [expr {abs($ratio - 1) < 0.01}] [expr {abs($time - 1) < 0.01}]
} -result {1 1}

# white ENC from a known source
# Output noise^2 = e_n^2 (C/Cf)^2 integral of |H(f)|^2 df, and for
# H = j w tau / (1 + j w tau)^3 that integral is (1/(2 pi tau)) pi/16 =
# 1/(32 tau). Dividing by the gain per electron q k / Cf with k = 2 e^-2
# gives ENC = e_n C e^2 / (q sqrt(128 tau)). The source is the template's
# 1 kohm Rideal, so e_n^2 = 4 k T R.
test enc_bench-white-ideal {a 1 kohm source gives the hand ENC of white series noise within 2 percent} -body {
    set ctotal 6e-12
    set settings [::readoutsizer::enc_bench::options {*}[chosen -ctotal $ctotal -root [file join $scratch ideal]]]
    set point [::readoutsizer::enc_bench::point $settings]
    set fields [::readoutsizer::enc_bench::fields $settings $point]
    dict set fields switch.device *
    dict set fields switch.ideal ""
    set deck [::readoutsizer::enc_bench::deck $fields]
    set values [::readoutsizer::enc_bench::simulate $deck ideal [dict get $settings root]]
    set result [::readoutsizer::enc_bench::result $settings $point $fields $values]

    set temperature [expr {273.15 + [dict get [::readoutsizer::corners::read] $corner temp]}]
    set density [expr {sqrt(4 * $boltzmann * $temperature * 1e3)}]
    set hand [expr {$density * $ctotal * $e2 / ($electron * sqrt(128 * $tau))}]
    set ratio [expr {[dict get $result enc_e] / $hand}]
    puts [format "white ENC of 1 kohm: bench %.2f e-, hand %.2f e-, ratio %.5f" [dict get $result enc_e] $hand $ratio]
    list [regexp -line {^Rideal plus 0 1k$} $deck] [regexp -line {^\*Vlink } $deck] \
        [expr {abs([dict get $result series_10meg] / $density - 1) < 0.01}] [expr {abs($ratio - 1) < 0.02}]
} -result {1 1 1 1}

# the device
test enc_bench-series-density {the device's series noise at 10 MHz is the table's sid_10meg over gm} -body {
    lassign [chosen_run] ctotal result
    set lookup [list -device $device -length $length -corner $corner -vds 0.6 -gmid $gmid]
    set finger_gm [::readoutsizer::lookup::value {*}$lookup gm]
    set finger_noise [::readoutsizer::lookup::value {*}$lookup sid_10meg]
    set nf [dict get $result nf]
    set table [expr {sqrt($nf) * $finger_noise / ($nf * $finger_gm)}]
    set ratio [expr {[dict get $result series_10meg] / $table}]
    puts [format "series noise at 10 MHz: bench %.4g V/rtHz, tables %.4g V/rtHz, ratio %.4f (%d fingers)" \
        [dict get $result series_10meg] $table $ratio $nf]
    expr {abs($ratio - 1) < 0.02}
} -result 1

test enc_bench-device-terms {the bench ENC agrees with the white and 1/f terms of device_terms within 1.5} -body {
    lassign [chosen_run] ctotal result
    set terms [::readoutsizer::enc::device_terms {*}[chosen -ctotal $ctotal]]
    set tool [expr {hypot([dict get $terms white], [dict get $terms flicker])}]
    set ratio [expr {[dict get $result enc_e] / $tool}]
    puts [format "ENC at %s L = %g um, gm/ID %g, %g uA, C_total %.4g pF, tau %g us, %s:\
        bench %.1f e-, tool %.1f e- (white %.1f, 1/f %.1f), ratio %.4f" \
        $device $length $gmid [expr {$current * 1e6}] [expr {$ctotal * 1e12}] [expr {$tau * 1e6}] $corner \
        [dict get $result enc_e] $tool [dict get $terms white] [dict get $terms flicker] $ratio]
    expr {$ratio > 1 / 1.5 && $ratio < 1.5}
} -result 1

# rise pole
# The rise is the time constant of one pole before the shaper. The hand
# step response is the CR-RC^2 one, g(t) = (t/tau)^2/2 exp(-t/tau), passed
# through that pole: y(t+dt) = y(t) a + g(t + dt/2) (1 - a) with
# a = exp(-dt/rise).
proc rise_peak {tau rise} {
    set step [expr {$tau / 20000}]
    set decay [expr {exp(-$step / $rise)}]
    set value 0.0
    set peak 0.0
    set time 0.0
    for {set index 1} {$index <= 200000} {incr index} {
        set middle [expr {($index - 0.5) * $step / $tau}]
        set value [expr {$value * $decay + $middle * $middle / 2 * exp(-$middle) * (1 - $decay)}]
        if {$value > $peak} {
            set peak $value
            set time [expr {$index * $step}]
        }
    }
    list $peak $time
}

test enc_bench-rise-gain {with a 0.2 us rise pole the gain and peak time follow the hand step response} -body {
    set rise 0.2e-6
    lassign [rise_peak $tau $rise] factor time
    set result [::readoutsizer::enc_bench::run {*}[chosen -ctotal 6e-12 -rise $rise -root [file join $scratch rise]]]
    set hand [expr {$electron * $factor / 200e-15}]
    set ratio [expr {[dict get $result gain] / $hand}]
    puts [format "with rise %g us: peak factor %.4f at %.3f us by hand, gain ratio %.5f, bench peak at %.3f us" \
        [expr {$rise * 1e6}] $factor [expr {$time * 1e6}] $ratio [expr {[dict get $result peak_time] * 1e6}]]
    list [expr {abs($ratio - 1) < 0.01}] [expr {abs([dict get $result peak_time] / $time - 1) < 0.01}]
} -result {1 1}

# run folder
proc with_fake {fake script} {
    set ::env(READOUTSIZER_NGSPICE) [list sh [file join $::root tests cases enc_bench_ngspice_$fake.sh]]
    try {
        uplevel 1 $script
    } finally {
        unset -nocomplain ::env(READOUTSIZER_NGSPICE)
    }
}

test enc_bench-run-folder {a run has its own folder with the deck, the log and a one-thread .spiceinit} -body {
    with_fake values {
        set result [::readoutsizer::enc_bench::run {*}[chosen -ctotal 6e-12 -root [file join $scratch folder]]]
    }
    set run [file join $scratch folder pfet_01v8_lvt_L1_gmid15.6_tt]
    set deck [read_text [file join $run deck.sp]]
    list [lsort [glob -tails -directory $run -- * .spiceinit]] [read_text [file join $run .spiceinit]] \
        [expr {[dict get $result log] eq [file join $run ngspice.log]}] \
        [regexp -line {^Xdut drain_inner gate source source sky130_fd_pr__pfet_01v8_lvt W=184 L=1 nf=46$} $deck] \
        [regexp -line {^Vgate source gate dc 0\.45} $deck] \
        [regexp -line {^Vlink plus series dc 0$} $deck] [regexp -line {^\*Rideal } $deck] \
        [format %.1f [dict get $result enc_e]]
} -result {{.spiceinit deck.sp ngspice.log} {set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
} 1 1 1 1 1 166.3}

# failed runs
test enc_bench-run-exit {a non-zero exit names the run and shows the log} -body {
    with_fake exit {
        ::readoutsizer::enc_bench::run {*}[chosen -ctotal 6e-12 -root build/tests/enc_bench/exit]
    }
} -returnCodes error -match glob -result {noise bench run pfet_01v8_lvt_L1_gmid15.6_tt: ngspice failed: exit status 1
last lines of build/tests/enc_bench/exit/pfet_01v8_lvt_L1_gmid15.6_tt/ngspice.log:
*fake ngspice: giving up with exit status 1}

test enc_bench-run-error-line {an error line in the log names the run and the line} -body {
    with_fake error {
        ::readoutsizer::enc_bench::run {*}[chosen -ctotal 6e-12 -root build/tests/enc_bench/error]
    }
} -returnCodes error -match glob -result {noise bench run pfet_01v8_lvt_L1_gmid15.6_tt: ngspice reported an error in line 5 of the log: Error: no such vector onoise_total
last lines of build/tests/enc_bench/error/pfet_01v8_lvt_L1_gmid15.6_tt/ngspice.log:
*fake ngspice: done}

test enc_bench-run-missing {a value missing from the output names the run and the value} -body {
    with_fake missing {
        ::readoutsizer::enc_bench::run {*}[chosen -ctotal 6e-12 -root build/tests/enc_bench/missing]
    }
} -returnCodes error -match glob -result {noise bench run pfet_01v8_lvt_L1_gmid15.6_tt: no output_noise in the ngspice output
last lines of *}

test enc_bench-run-garbled {a value that is not a number names the run and the value} -body {
    with_fake garbled {
        ::readoutsizer::enc_bench::run {*}[chosen -ctotal 6e-12 -root build/tests/enc_bench/garbled]
    }
} -returnCodes error -match glob -result {noise bench run pfet_01v8_lvt_L1_gmid15.6_tt: peak is 'nan', not a number
last lines of *}

test enc_bench-run-off-point {a device current off the table point fails} -body {
    with_fake off_point {
        ::readoutsizer::enc_bench::run {*}[chosen -ctotal 6e-12 -root build/tests/enc_bench/off_point]
    }
} -returnCodes error -match glob -result {noise bench run pfet_01v8_lvt_L1_gmid15.6_tt: the device carries ID = 9.99e-06 where the table point gives 2.003e-05, so it does not stand for that point (see *)}

# options
test enc_bench-option-missing {a missing option fails naming it} -body {
    ::readoutsizer::enc_bench::options -device pfet_01v8_lvt -length 1 -corner tt -gmid 15.6 -id 20e-6 -ctotal 6e-12
} -returnCodes error -result {option -tau is missing}

test enc_bench-option-unknown {an unknown option fails} -body {
    ::readoutsizer::enc_bench::options {*}[chosen -ctotal 6e-12 -ctot 6e-12]
} -returnCodes error -result {unknown option '-ctot' (expected -device, -length, -corner, -gmid, -id, -ctotal, -tau, -rise, -feedback, -root, -tables)}

test enc_bench-option-twice {an option given twice fails} -body {
    ::readoutsizer::enc_bench::options {*}[chosen -ctotal 6e-12 -tau 1e-6]
} -returnCodes error -result {option -tau is given twice}

test enc_bench-option-nokit {a device of another kit fails} -body {
    ::readoutsizer::enc_bench::options -device nokit_pfet -length 1 -corner tt -gmid 15.6 -id 20e-6 \
        -ctotal 6e-12 -tau 0.88e-6
} -returnCodes error -result {unknown device 'nokit_pfet' (expected nfet_01v8_lvt or pfet_01v8_lvt)}

test enc_bench-option-corner {an unknown corner fails} -body {
    ::readoutsizer::enc_bench::options -device pfet_01v8_lvt -length 1 -corner tt_col -gmid 15.6 -id 20e-6 \
        -ctotal 6e-12 -tau 0.88e-6
} -returnCodes error -result {unknown corner 'tt_col' (expected one of tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot)}

test enc_bench-option-number {a capacitance with a unit fails} -body {
    ::readoutsizer::enc_bench::options {*}[chosen -ctotal 6p]
} -returnCodes error -result {option -ctotal: '6p' is not a positive number}

test enc_bench-option-negative-rise {a negative rise fails} -body {
    ::readoutsizer::enc_bench::options {*}[chosen -ctotal 6e-12 -rise -1e-7]
} -returnCodes error -result {option -rise: '-1e-7' is not a number of zero or more}

test enc_bench-option-small-ctotal {a total capacitance under the feedback capacitance fails} -body {
    ::readoutsizer::enc_bench::options {*}[chosen -ctotal 100e-15]
} -returnCodes error -result {option -ctotal: 1e-13 F does not exceed the feedback capacitance 2e-13 F it includes}

test enc_bench-template-field {a field left out of the fill fails naming the template and the field} -body {
    set settings [::readoutsizer::enc_bench::options {*}[chosen -ctotal 6e-12]]
    set fields [::readoutsizer::enc_bench::fields $settings [::readoutsizer::enc_bench::point $settings]]
    ::readoutsizer::enc_bench::deck [dict remove $fields shaper.tau]
} -returnCodes error -match glob -result {*/templates/enc_device.sp: no value for field ${shaper.tau}}

cleanupTests
