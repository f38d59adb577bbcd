# Hand ENC equations, the csa noise budget and the input pair sweep

package require tcltest 2.5
namespace import ::tcltest::*
cd [file dirname [file dirname [file normalize [info script]]]]
source sizer/enc.tcl

set scratch build/tests/enc
file delete -force -- $scratch
file mkdir $scratch

set charge 1.602176634e-19
set boltzmann 1.380649e-23

proc read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc relative {value reference} {
    expr {abs($value - $reference) / abs($reference)}
}

# Every named value within the relative tolerance of its expected value
proc close_to {values expected tolerance} {
    set misses {}
    dict for {name reference} $expected {
        set value [dict get $values $name]
        if {[relative $value $reference] > $tolerance} {
            lappend misses "$name [format %.6g $value] where [format %.6g $reference] was expected"
        }
    }
    join $misses \n
}

# The tt tables are built before the tests, so a missing one is a failure.
proc need_tables {} {
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        if {[llength [::readoutsizer::tables::lengths build/tables tt $device]] == 0} {
            error "no $device tables in build/tables/tt, build them with make tables-tt"
        }
    }
}

# project copy for the command, with the tables of the given corners only
proc make_project {corners} {
    set project [file normalize $::scratch/project[incr ::projects]]
    file mkdir $project/specs $project/sizes $project/build/tables $project/signoff
    foreach corner $corners {
        file link -symbolic $project/build/tables/$corner [file normalize build/tables/$corner]
    }
    file copy signoff/channel.limits.toml $project/signoff/
    file copy specs/csa.tcl $project/specs/csa.tcl
    return $project
}

# The csa spec with one dict edit, written as a case to the scratch folder
proc spec_case {name operation args} {
    set lines [split [read_text specs/csa.tcl] \n]
    set spec [join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n]
    set keys [expr {$operation eq "set" ? [lrange $args 0 end-1] : $args}]
    if {![dict exists $spec {*}$keys]} {
        error "specs/csa.tcl: no [join $keys .], so the $name case cannot be built"
    }
    dict $operation spec {*}$args
    set path $::scratch/cases/$name.tcl
    write_text $path "# specs/csa.tcl after dict $operation $args\n$spec\n"
    return $path
}

proc run_tool {project args} {
    need_tables
    set output $::scratch/tool.stdout
    set errors $::scratch/tool.stderr
    set ::env(READOUTSIZER_ROOT) $project
    set status [catch {exec bin/readoutsizer {*}$args > $output 2> $errors} message options]
    unset ::env(READOUTSIZER_ROOT)
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [string trim [read_text $output]] [string trim [read_text $errors]]
}

# shaping factors
# CR-RC with equal time constants, with tau as the shaping time:
# F_v = F_i = e^2/8, F_f = e^2/2 at slope 1, peak 1/e at t = tau.
test enc-shaping-cr-rc {CR-RC factors agree with their closed forms} -body {
    set factors [::readoutsizer::enc::shaping -order 1 -tau 1e-6]
    close_to $factors [dict create series [expr {exp(2) / 8}] parallel [expr {exp(2) / 8}] \
        flicker [expr {exp(2) / 2}] peak_time 1e-6 peak_factor [expr {exp(-1)}]] 0.005
} -result {}

# CR-RC^2: w = (x^2/2) e^-x over its peak 2 e^-2 at x = 2, so
# F_i = 3 e^4 / 128, F_v = e^4 / 128 and F_f = e^4 / 16 at slope 1.
test enc-shaping-cr-rc2 {CR-RC^2 factors agree with their closed forms} -body {
    set factors [::readoutsizer::enc::shaping -order 2 -tau 0.5e-6]
    close_to $factors [dict create series [expr {exp(4) / 128}] parallel [expr {3 * exp(4) / 128}] \
        flicker [expr {exp(4) / 16}] peak_time 1e-6 peak_factor [expr {2 * exp(-2)}]] 0.005
} -result {}

test enc-shaping-rise {a 0.2 us rise pole puts the peak of tau = 0.88 us near 2.25 tau and 0.267 of the step} -body {
    set factors [::readoutsizer::enc::shaping -tau 0.88e-6 -rise 0.2e-6]
    list [format %.2f [expr {[dict get $factors peak_time] / 0.88e-6}]] [format %.3f [dict get $factors peak_factor]]
} -result {2.25 0.267}

test enc-shaping-slope-zero {the frequency-domain factor at slope 0 is 2 pi times the time-domain F_v} -body {
    set factors [::readoutsizer::enc::shaping -tau 0.88e-6 -rise 0.2e-6 -slope 0]
    format %.4f [expr {[dict get $factors flicker] / (2 * acos(-1) * [dict get $factors series])}]
} -result 1.0000

test enc-shaping-bad-order {order 0 fails} -body {
    ::readoutsizer::enc::shaping -order 0 -tau 1e-6
} -returnCodes error -result {shaping: order '0' is not a whole number from 1 to 8}

test enc-shaping-no-tau {shaping without tau fails} -body {
    ::readoutsizer::enc::shaping -order 2
} -returnCodes error -result {shaping: option -tau is missing}

# hand ENC
# 5 nV/rtHz white on 6 pF, CR-RC at tau = 1 us:
# ENC = 5e-9 * 6e-12 * sqrt(0.92363 / 1e-6) / 1.602177e-19 = 179.96 e-
test enc-hand-series {white series noise against the hand figure} -body {
    set factors [::readoutsizer::enc::shaping -order 1 -tau 1e-6]
    set enc [::readoutsizer::enc::series_white [expr {5e-9 ** 2}] 6e-12 1e-6 $factors]
    expr {[relative $enc 179.96] < 0.005 ? "ok" : $enc}
} -result ok

# 4kT/R of 500 Mohm at 300 K is 3.3136e-29 A^2/Hz, CR-RC at tau = 1 us:
# ENC = sqrt(3.3136e-29 * 1e-6 * 0.92363) / 1.602177e-19 = 34.52 e-
test enc-hand-parallel {white parallel noise against the hand figure} -body {
    set factors [::readoutsizer::enc::shaping -order 1 -tau 1e-6]
    set enc [::readoutsizer::enc::parallel [expr {4 * $boltzmann * 300 / 500e6}] 1e-6 $factors]
    expr {[relative $enc 34.52] < 0.005 ? "ok" : $enc}
} -result ok

# At slope 1 the 1/f term is C sqrt(A_f F_f) / q, with A_f = e_1k^2 * 1 kHz.
# 50 nV/rtHz at 1 kHz on 6 pF, CR-RC: sqrt(2.5e-15 * 1e3 * 3.6945) = 3.0391e-6 V,
# times 6e-12 over q is 113.81 e-, whatever tau is.
test enc-hand-flicker {1/f series noise at slope 1 against the hand figure} -body {
    set values {}
    foreach tau {0.5e-6 2e-6} {
        set factors [::readoutsizer::enc::shaping -order 1 -tau $tau]
        lappend values [format %.1f [::readoutsizer::enc::series_flicker [expr {50e-9 ** 2}] 6e-12 $tau $factors]]
    }
    set values
} -result {113.8 113.8}

# device terms
test enc-device-terms-table {a device's white term is the tables' 10 MHz noise over its gm, per finger} -body {
    need_tables
    set request {-device pfet_01v8_lvt -length 1 -corner tt -vds 0.6 -gmid 15.6}
    set sid [::readoutsizer::lookup::value {*}$request sid_10meg]
    set id_w [::readoutsizer::lookup::value {*}$request id_w]
    set fingers [expr {20e-6 / $id_w / 4.0}]
    set gm [expr {15.6 * 20e-6}]
    set factors [::readoutsizer::enc::shaping -tau 0.88e-6 -rise 0.2e-6]
    set hand [expr {6e-12 * sqrt($fingers * $sid ** 2 / $gm ** 2 * [dict get $factors series] / 0.88e-6) / $charge}]
    set terms [::readoutsizer::enc::device_terms -device pfet_01v8_lvt -length 1 -corner tt \
        -gmid 15.6 -id 20e-6 -ctotal 6e-12 -tau 0.88e-6 -rise 0.2e-6]
    list [close_to $terms [dict create white $hand gm $gm w [expr {20e-6 / $id_w}]] 1e-9] \
        [expr {[dict get $terms flicker] > 0}] [dict get $terms slope]
} -result {{} 1 0.88}

test enc-device-terms-missing-option {device_terms without a current fails} -body {
    ::readoutsizer::enc::device_terms -device pfet_01v8_lvt -length 1 -corner tt -gmid 15 \
        -ctotal 6e-12 -tau 1e-6
} -returnCodes error -result {device_terms: option -id is missing}

# pick
test enc-pick-lower-second {the lower total wins when it comes second} -body {
    dict get [::readoutsizer::enc::pick {{gmid 14 total 310.5} {gmid 16 total 298.2}}] gmid
} -result 16

test enc-pick-lower-first {the lower total wins when it comes first} -body {
    dict get [::readoutsizer::enc::pick {{gmid 16 total 298.2} {gmid 14 total 310.5}}] gmid
} -result 16

test enc-pick-middle {a minimum between two higher rows is picked} -body {
    dict get [::readoutsizer::enc::pick {{gmid 12 total 320} {gmid 14 total 301} {gmid 16 total 305}}] gmid
} -result 14

test enc-pick-empty {no rows fail} -body {
    ::readoutsizer::enc::pick {}
} -returnCodes error -result {no rows to pick from}

# spec section
test enc-spec-reads {the csa spec with its enc section reads} -body {
    dict get [::readoutsizer::spec::read specs/csa.tcl] enc input_pair
} -result {pair_a pair_b}

test enc-spec-missing-key {an enc section without the OTA noise fails naming the key} -body {
    ::readoutsizer::spec::read [spec_case enc_missing_key unset enc ota_noise]
} -returnCodes error -result {build/tests/enc/cases/enc_missing_key.tcl: enc.ota_noise: missing}

test enc-spec-unknown-device {an enc section naming an unknown sink fails} -body {
    ::readoutsizer::spec::read [spec_case enc_unknown_device set enc sinks {sink_out sink_left}]
} -returnCodes error -result {build/tests/enc/cases/enc_unknown_device.tcl: enc.sinks: no device sink_left in devices}

test enc-spec-no-section {the budget of a spec without an enc section fails} -body {
    ::readoutsizer::enc::budget [spec_case enc_no_section unset enc]
} -returnCodes error -result {build/tests/enc/cases/enc_no_section.tcl: enc: missing (the noise budget needs the enc section)}

# budget
test enc-budget-terms {the budget holds every line of the plan's noise table and adds them in quadrature} -body {
    need_tables
    set budget [::readoutsizer::enc::budget specs/csa.tcl]
    set terms [dict get $budget terms]
    set sum 0.0
    foreach term [dict values $terms] {
        set sum [expr {$sum + [dict get $term enc] ** 2}]
    }
    list [dict keys $terms] [format %.6g [expr {sqrt($sum) / [dict get $budget total]}]] \
        [dict get $terms leakage enc] [dict get $budget fingers]
} -result {{pair_white pair_flicker sinks reset shaper vcsa leakage} 1 0.0 48}

test enc-budget-strip-node {the strip node adds the detector, pair_a cgg, Cf, the open 4C and wiring} -body {
    need_tables
    set capacitance [dict get [::readoutsizer::enc::budget specs/csa.tcl] capacitance]
    set parts [expr {5e-12 + [dict get $capacitance input] + 200e-15 + 200e-15 + 50e-15}]
    list [format %.4g [expr {[dict get $capacitance total] / $parts}]] \
        [expr {[dict get $capacitance input] > 0.4e-12 && [dict get $capacitance input] < 0.6e-12}]
} -result {1 1}

# Rf = 500 Mohm at 27 C with the budget's own F_i gives 4kT/Rf in electrons.
test enc-budget-reset {the reset term is 4kT/Rf of the closed units} -body {
    need_tables
    set budget [::readoutsizer::enc::budget specs/csa.tcl]
    set factors [dict get $budget factors pfet_01v8_lvt]
    set hand [expr {sqrt(4 * $boltzmann * 300.15 / 500e6 * 0.88e-6 * [dict get $factors parallel]) / $charge}]
    format %.4f [expr {[dict get $budget terms reset enc] / $hand}]
} -result 1.0000

test enc-budget-leakage-comparison {100 pA of leakage is printed beside a budget at zero leakage} -body {
    need_tables
    set budget [::readoutsizer::enc::budget specs/csa.tcl]
    set factors [dict get $budget factors pfet_01v8_lvt]
    set hand [expr {sqrt(2 * $charge * 100e-12 * 0.88e-6 * [dict get $factors parallel]) / $charge}]
    format %.4f [expr {[dict get $budget comparison enc] / $hand}]
} -result 1.0000

# command
test enc-command-prints {enc prints the budget, the estimates, the sweep and the pick} -setup {
    set project [make_project tt]
} -body {
    lassign [run_tool $project enc $project/specs/csa.tcl] code output errors
    list $code $errors \
        [regexp -line {^csa_amp ENC budget at tt \(27 C\)} $output] \
        [regexp -line {^NMOS sinks +[0-9.]+ } $output] \
        [regexp -line {^R1, stage 2 and shaper OTAs +[0-9.]+ +estimate until the shaper exists} $output] \
        [regexp -line {^vcsa after its filter +[0-9.]+ +estimate until the bias cell exists} $output] \
        [regexp -line {^total +[0-9.]+$} $output] \
        [regexp -line {^ +0\.35 +[0-9.]+ } $output] [regexp -line {^ +18\.5 +[0-9.]+ } $output] \
        [regexp -line {^Pick \(refined to a tenth of the step\): gm/ID [0-9.]+, L = [0-9.]+ um, W = ([0-9]+) um \(([0-9]+) fingers of 4 um} $output -> width fingers] \
        [expr {$fingers % 8 == 0 && $width == 4 * $fingers}] \
        [regexp -line {^That is [0-9.]+ percent below the present design's [0-9.]+ e- at tt\.$} $output]
} -result {0 {} 1 1 1 1 1 1 1 1 1 1}

test enc-command-missing-table {a corner without tables fails naming the missing table} -setup {
    set project [make_project tt]
} -body {
    lassign [run_tool $project enc $project/specs/csa.tcl --corner tt_hot] code output errors
    list $code [regexp {^readoutsizer: no [np]fet_01v8_lvt table at corner tt_hot in build/tables/tt_hot} $errors]
} -result {1 1}

test enc-command-missing-noise-column {a table without the 1 kHz noise column fails naming it} -setup {
    set project [make_project {}]
    file mkdir $project/build/tables/tt
    foreach path [glob build/tables/tt/*.tbl] {
        file link -symbolic $project/build/tables/tt/[file tail $path] [file normalize $path]
    }
    set table pfet_01v8_lvt_L1.tbl
    file delete $project/build/tables/tt/$table
    set lines {}
    set noise 0
    foreach line [split [read_text build/tables/tt/$table] \n] {
        if {[string match "noise_columns *" $line]} {
            set noise 1
            set line "noise_columns vgs vds vsb sid_10meg"
        } elseif {$noise && [llength $line] == 5} {
            set line [join [lreplace $line 3 3] " "]
        }
        lappend lines $line
    }
    write_text $project/build/tables/tt/$table [join $lines \n]
} -body {
    lassign [run_tool $project enc $project/specs/csa.tcl] code output errors
    list $code [regexp "pfet_01v8_lvt_L1.tbl line \[0-9\]+: missing noise column 'sid_1k'" $errors]
} -result {1 1}

test enc-command-unknown-corner {a corner outside the specification fails} -setup {
    set project [make_project tt]
} -body {
    lassign [run_tool $project enc $project/specs/csa.tcl --corner warm] code output errors
    list $code $errors
} -result {1 {readoutsizer: specs/csa.tcl: corner warm is not a corner of the specification (expected tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot)}}

test enc-command-bad-option {an unknown option fails} -setup {
    set project [make_project tt]
} -body {
    run_tool $project enc $project/specs/csa.tcl --corners tt
} -result {1 {} {readoutsizer: enc: unknown option '--corners' (expected --corner)}}

cleanupTests
