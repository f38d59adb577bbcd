# Hand ENC equations, the noise budget by device role and the input pair sweep

package require tcltest 2.5
namespace import ::tcltest::*
cd [file dirname [file dirname [file normalize [info script]]]]
source sizer/enc.tcl

set scratch build/tests/enc
file delete -force -- $scratch
file mkdir $scratch

set charge 1.602176634e-19
set boltzmann 1.380649e-23
set folded tests/cases/enc_folded.tcl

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
    file copy $::folded $project/specs/enc_folded.tcl
    return $project
}

# The folded case after dict edits, each an operation and its words,
# written to the scratch folder
proc folded_case {name args} {
    set lines [split [read_text $::folded] \n]
    set spec [join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n]
    foreach edit $args {
        set words [lassign $edit operation]
        set keys [expr {$operation eq "set" ? [lrange $words 0 end-1] : $words}]
        if {$operation ne "set" && ![dict exists $spec {*}$keys]} {
            error "$::folded: no [join $keys .], so the $name case cannot be built"
        }
        dict $operation spec {*}$words
    }
    set path $::scratch/cases/$name.tcl
    write_text $path "# $::folded after dict [join $args {, }]\n$spec\n"
    return $path
}

# One budget of the folded case at tt serves the tests that only read it.
proc folded_budget {} {
    if {![info exists ::folded_result]} {
        need_tables
        set ::folded_result [::readoutsizer::enc::budget $::folded]
    }
    return $::folded_result
}

proc white_enc {density ctotal} {
    set factors [::readoutsizer::enc::shaping -tau 0.88e-6 -rise 0.2e-6]
    expr {$ctotal * sqrt($density * [dict get $factors series] / 0.88e-6) / $::charge}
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


# referral by role
# Made-up sources with gm1 = 400 uS, so gm1^2 = 1.6e-7 S^2. Input: 4e-24
# and 1e-22 A^2/Hz give 2.5e-17 and 6.25e-16 V^2/Hz.
test enc-refer-input {an input device's drain noise is referred by gm1 alone} -body {
    set referred [::readoutsizer::enc::refer input {white_current 4e-24 flicker_current 1e-22 gm1 4e-4 gm 3e-4}]
    close_to $referred {white 2.5e-17 flicker 6.25e-16 share 1} 1e-9
} -result {}

# Load at gm1 = 300 uS behind a cascode of gm + gmb = 50 uS on a folding node
# of 25 uS: alpha = 50/75, share 1.5, so 9e-25 * 2.25 / 9e-8 = 2.25e-17 and
# 3.6e-23 * 2.25 / 9e-8 = 9e-16.
test enc-refer-load {a load device's drain noise is referred by alpha gm1} -body {
    set referred [::readoutsizer::enc::refer load {white_current 9e-25 flicker_current 3.6e-23 gm1 3e-4 gm 1e-5
        cascode_gm 5e-5 fold 2.5e-5}]
    close_to $referred {white 2.25e-17 flicker 9e-16 share 1.5} 1e-9
} -result {}

# Sink of gm 200 uS and gmb 50 uS on 10 kohm: (gm + gmb) R = 2.5, share
# 1/3.5, so 4e-24 / 12.25 / 1.6e-7 = 2.04082e-18 and 1.8e-22 / 12.25 / 1.6e-7
# = 9.18367e-17.
test enc-refer-sink {a degenerated sink's drain noise reaches the fold by 1/(1 + (gm + gmb) R)} -body {
    set referred [::readoutsizer::enc::refer sink {white_current 4e-24 flicker_current 1.8e-22 gm1 4e-4
        gm 2e-4 gmb 5e-5 resistance 1e4}]
    list [close_to $referred {white 2.04082e-18 flicker 9.18367e-17 share 0.285714} 1e-5] [dict get $referred note]
} -result {{} {1/(1 + (gm + gmb) R) = 0.286}}

test enc-refer-sink-undegenerated {a sink without a resistor has a share of one} -body {
    set referred [::readoutsizer::enc::refer sink {white_current 4e-24 flicker_current 0 gm1 4e-4
        gm 2e-4 gmb 5e-5 resistance 0}]
    list [close_to $referred {white 2.5e-17 share 1} 1e-9] [dict get $referred note]
} -result {{} undegenerated}

# 4kT/R with kT = 4e-21 J on 10 kohm is 1.6e-24 A^2/Hz, times (2.5/3.5)^2
# for (gm + gmb) R = 2.5 is 8.16327e-25, over 1.6e-7 is 5.10204e-18 V^2/Hz.
test enc-refer-degeneration {a degeneration resistor gives 4kT/R ((gm + gmb) R/(1 + (gm + gmb) R))^2 over gm1^2} -body {
    set referred [::readoutsizer::enc::refer degeneration {kt 4e-21 resistance 1e4 sink_gm 2e-4 sink_gmb 5e-5
        gm1 4e-4}]
    close_to $referred {white 5.10204e-18 share 0.714286} 1e-5
} -result {}

# g_fold = 2.1 uS against gm + gmb = 60 uS: share 0.035, so 1e-24 * 0.035^2
# / 1.6e-7 = 7.65625e-21.
test enc-refer-cascode {a cascode's drain noise is referred by g_fold/(gm + gmb) over gm1} -body {
    set referred [::readoutsizer::enc::refer cascode {white_current 1e-24 flicker_current 0 gm1 4e-4
        gm 5e-5 gmb 1e-5 fold 2.1e-6}]
    close_to $referred {white 7.65625e-21 share 0.035} 1e-6
} -result {}

# g_fold = 2 uS + 0.3 uS / (1 + (200 + 40) uS * 10 kohm) = 2.08824 uS
test enc-fold {the folding node holds the input device's gds and the degenerated sink's} -body {
    set points {pair_a {gds 2e-6} sink_out {gm 2e-4 gmb 4e-5 gds 3e-7}}
    set sides {sinks sink_out inputs pair_a}
    format %.6g [::readoutsizer::enc::Fold $sides $points {sink_out deg_out} {deg_out {ohms 1e4}} 0]
} -result 2.08824e-06

# cgs_a / ((gm_a + gm_b) C_strip) = 0.5 pF / (800 uS * 6 pF) = 104.167 V/A.
# Mirror error 2 pF / (1 us * 40 uS) = 0.05, half of it per side through
# 1/(alpha gm_a) = 1.5 / 400 uS: 93.75 V/A. Together 140.142 V/A, so
# 1e-22 * 19639.8 = 1.96398e-18 and 4e-21 * 19639.8 = 7.85590e-17.
test enc-refer-tail {the tail reaches the strip through cgs_a and through the mirror's error} -body {
    set referred [::readoutsizer::enc::refer tail {white_current 1e-22 flicker_current 4e-21
        gm_a 4e-4 gm_b 4e-4 cgs_a 5e-13 ctotal 6e-12 mirror_capacitance 2e-12 mirror_gm 4e-5 tau 1e-6
        cascode_gm 5e-5 fold 2.5e-5}]
    list [close_to $referred {white 1.96398e-18 flicker 7.85590e-17 share 140.142} 1e-5] [dict get $referred note]
} -result {{} {common mode: cgs_a path 104 V/A, mirror error 0.050}}

test enc-refer-bias {a bias device gives a zero line} -body {
    set referred [::readoutsizer::enc::refer bias {white_current 1e-22 flicker_current 1e-21 gm1 4e-4}]
    list [dict get $referred white] [dict get $referred flicker] [dict get $referred note]
} -result {0.0 0.0 {common mode, no first-order share}}

test enc-refer-unknown-role {a role without a referral fails} -body {
    ::readoutsizer::enc::refer mirror {white_current 1e-22 flicker_current 0 gm1 4e-4}
} -returnCodes error -result {refer: no referral for role 'mirror'}

test enc-refer-missing-value {a sink without its resistance fails} -body {
    ::readoutsizer::enc::refer sink {white_current 1e-22 flicker_current 0 gm1 4e-4 gm 2e-4 gmb 4e-5}
} -returnCodes error -result {refer: role sink needs resistance}

# largest terms
test enc-largest-ascending {the three largest come largest first from values given in rising order} -body {
    ::readoutsizer::enc::largest {tail 4.3 loads 37.1 sink_out 61.9 shaper 80.5 pair_a 141.8}
} -result {pair_a shaper sink_out}

test enc-largest-descending {the three largest come largest first from values given in falling order} -body {
    ::readoutsizer::enc::largest {pair_a 141.8 shaper 80.5 sink_out 61.9 loads 37.1 tail 4.3}
} -result {pair_a shaper sink_out}

test enc-largest-equal {of equal values the one given first comes first} -body {
    list [::readoutsizer::enc::largest {pair_a 141.8 pair_b 141.8 tail 4.3} 2] \
        [::readoutsizer::enc::largest {pair_b 141.8 pair_a 141.8 tail 4.3} 2]
} -result {{pair_a pair_b} {pair_b pair_a}}

test enc-largest-garbled {a value that is not a number fails} -body {
    ::readoutsizer::enc::largest {pair_a 141.8 shaper high}
} -returnCodes error -result {largest: the value of shaper 'high' is not a number}

test enc-largest-empty {no values fail} -body {
    ::readoutsizer::enc::largest {}
} -returnCodes error -result {largest: no values to pick from}

# spec section
test enc-spec-reads {the folded case with its enc and resistors sections reads} -body {
    set spec [::readoutsizer::spec::read $folded]
    list [dict get $spec enc input_pair] [dict keys [dict get $spec resistors]]
} -result {{pair_a pair_b} {deg_out deg_mir deg_bias}}

test enc-spec-missing-key {an enc section without the reset tail fails naming the key} -body {
    ::readoutsizer::spec::read [folded_case enc_missing_key {unset enc reset_tail}]
} -returnCodes error -result {build/tests/enc/cases/enc_missing_key.tcl: enc.reset_tail: missing}

test enc-spec-removed-reset-resistance {the 4kT/Rf reset key is no longer read} -body {
    ::readoutsizer::spec::read [folded_case enc_reset_resistance {set enc reset_resistance 500e6}]
} -returnCodes error -match glob -result {build/tests/enc/cases/enc_reset_resistance.tcl: enc.reset_resistance: unknown key (expected one of *)}

test enc-spec-removed-sinks {the sinks list is no longer read, the roles give the sinks} -body {
    ::readoutsizer::spec::read [folded_case enc_sinks {set enc sinks {sink_out sink_mir}}]
} -returnCodes error -match glob -result {build/tests/enc/cases/enc_sinks.tcl: enc.sinks: unknown key (expected one of *)}

test enc-spec-negative-switches {a negative switch estimate fails} -body {
    ::readoutsizer::spec::read [folded_case enc_negative_switches {set enc switch_enc -1}]
} -returnCodes error -result {build/tests/enc/cases/enc_negative_switches.tcl: enc.switch_enc: '-1' is not a number of zero or more}

test enc-spec-unknown-device {an input pair naming an unknown device fails} -body {
    ::readoutsizer::spec::read [folded_case enc_unknown_device {set enc input_pair {pair_a pair_c}}]
} -returnCodes error -result {build/tests/enc/cases/enc_unknown_device.tcl: enc.input_pair: no device pair_c in devices}

test enc-spec-no-section {the budget of a spec without an enc section fails} -body {
    ::readoutsizer::enc::budget [folded_case enc_no_section {unset enc}]
} -returnCodes error -result {build/tests/enc/cases/enc_no_section.tcl: enc: missing (the noise budget needs the enc section)}

# roles
test enc-role-unknown {a device role that the referral does not know fails naming the device} -body {
    ::readoutsizer::enc::budget [folded_case enc_role_unknown {set devices bias_n role mirror}]
} -returnCodes error -result {build/tests/enc/cases/enc_role_unknown.tcl: devices.bias_n: role 'mirror' is not one that the ENC referral knows (expected input, sink, cascode, load, tail, bias)}

test enc-role-resistor-unknown {a resistor role that the referral does not know fails naming the resistor} -body {
    ::readoutsizer::enc::budget [folded_case enc_role_resistor {set resistors deg_bias role feedback}]
} -returnCodes error -result {build/tests/enc/cases/enc_role_resistor.tcl: resistors.deg_bias: role 'feedback' is not one that the ENC referral knows for a resistor (expected degeneration)}

test enc-role-resistor-of-nothing {a resistor of a device that does not exist fails naming the resistor} -body {
    ::readoutsizer::enc::budget [folded_case enc_of_nothing {set resistors deg_bias of bias_p}]
} -returnCodes error -result {build/tests/enc/cases/enc_of_nothing.tcl: resistors.deg_bias.of: no device bias_p in devices}

test enc-role-resistor-of-cascode {a resistor under a cascode fails, the referral has no such case} -body {
    ::readoutsizer::enc::budget [folded_case enc_of_cascode {set resistors deg_bias of casc_out}]
} -returnCodes error -result {build/tests/enc/cases/enc_of_cascode.tcl: resistors.deg_bias: degenerates casc_out, a device of role cascode, and the ENC referral knows degeneration of sinks and bias devices only}

test enc-role-resistor-twice {a second resistor under one sink fails} -body {
    ::readoutsizer::enc::budget [folded_case enc_twice {set resistors deg_bias of sink_out}]
} -returnCodes error -result {build/tests/enc/cases/enc_twice.tcl: resistors.deg_bias: sink_out is degenerated by deg_out already}

test enc-role-input-pair {an input pair that is not the devices of role input fails} -body {
    ::readoutsizer::enc::budget [folded_case enc_pair_role {set enc input_pair {pair_a load_out}}]
} -returnCodes error -result {build/tests/enc/cases/enc_pair_role.tcl: enc.input_pair: names pair_a and load_out, where the devices of role input are pair_a and pair_b}

test enc-role-cascode-without-sink {a cascode with no sink at its side fails} -body {
    ::readoutsizer::enc::budget [folded_case enc_one_sink {unset devices sink_mir} {unset resistors deg_mir}]
} -returnCodes error -result {build/tests/enc/cases/enc_one_sink.tcl: devices.casc_mir: cascode number 2 has no sink at its side (the sinks are sink_out)}

test enc-missing-device-table {a device at a length without a table fails naming it} -body {
    ::readoutsizer::enc::budget [folded_case enc_no_table {set devices bias_n l 3.0}]
} -returnCodes error -match glob -result {build/tests/enc/cases/enc_no_table.tcl: devices.bias_n.l: no nfet_01v8_lvt table for L = 3.0 um at tt, *}

# budget of the folded case
test enc-budget-lines {the budget has one line per device and resistor, in the spec's order} -body {
    set budget [folded_budget]
    list [dict keys [dict get $budget lines]] \
        [lmap {name line} [dict get $budget lines] {dict get $line group}]
} -result {{tail pair_a pair_b sink_out sink_mir casc_out casc_mir load_out load_mir bias_n deg_out deg_mir deg_bias} {tail input input sinks sinks cascodes cascodes loads loads bias degeneration degeneration bias}}

test enc-budget-terms {the budget holds every line of the noise budget table, amplifier first, and adds them in quadrature} -body {
    set budget [folded_budget]
    set terms [dict get $budget terms]
    set sum 0.0
    foreach term [dict values $terms] {
        set sum [expr {$sum + [dict get $term enc] ** 2}]
    }
    set lines 0.0
    foreach line [dict values [dict get $budget lines]] {
        set lines [expr {$lines + [dict get $line enc] ** 2}]
    }
    list [dict keys $terms] [format %.6g [expr {sqrt($sum) / [dict get $budget total]}]] \
        [format %.6g [expr {sqrt($lines) / [dict get $terms amplifier enc]}]] \
        [dict get $terms switches enc] [dict get $terms leakage enc] [dict get $budget fingers]
} -result {{amplifier reset switches pole_zero shaper bias_lines leakage} 1 1 24.0 0.0 64}

test enc-budget-groups {each group is the root sum of squares of its own lines} -body {
    set budget [folded_budget]
    set lines [dict get $budget lines]
    set sinks [expr {hypot([dict get $lines sink_out enc], [dict get $lines sink_mir enc])}]
    set degeneration [expr {hypot([dict get $lines deg_out enc], [dict get $lines deg_mir enc])}]
    set input [expr {hypot([dict get $lines pair_a enc], [dict get $lines pair_b enc])}]
    list [close_to [dict get $budget groups] [dict create sinks $sinks degeneration $degeneration input $input \
        tail [dict get $lines tail enc]] 1e-9] [dict get $budget groups bias]
} -result {{} 0.0}

test enc-budget-pair-lines {each input device has its own line, its drain noise over gm1, not doubled} -body {
    set budget [folded_budget]
    set ctotal [dict get $budget capacitance total]
    set gm1 [dict get $budget points pair_a gm]
    set misses {}
    foreach name {pair_a pair_b} {
        set hand [white_enc [expr {[dict get $budget points $name white_current] / $gm1 ** 2}] $ctotal]
        lappend misses [close_to [dict get $budget lines $name] [dict create white $hand] 1e-9]
    }
    list {*}$misses [expr {[dict get $budget lines pair_a flicker] > 0}]
} -result {{} {} 1}

test enc-budget-sink-wiring {each sink is referred through its own resistor and its own gm} -body {
    set budget [folded_budget]
    set ctotal [dict get $budget capacitance total]
    set gm1 [dict get $budget points pair_a gm]
    set misses {}
    foreach sink {sink_out sink_mir} resistor {deg_out deg_mir} {
        set gm [expr {[dict get $budget points $sink gm] + [dict get $budget points $sink gmb]}]
        set ohms [dict get $budget resistances $resistor ohms]
        set share [expr {1 / (1 + $gm * $ohms)}]
        set hand [white_enc [expr {$share ** 2 * [dict get $budget points $sink white_current] / $gm1 ** 2}] $ctotal]
        lappend misses [close_to [dict get $budget lines $sink] [dict create white $hand share $share] 1e-9]
        set kt [expr {$boltzmann * 300.15}]
        set resistor_share [expr {$gm * $ohms / (1 + $gm * $ohms)}]
        set hand [white_enc [expr {4 * $kt / $ohms * $resistor_share ** 2 / $gm1 ** 2}] $ctotal]
        lappend misses [close_to [dict get $budget lines $resistor] [dict create white $hand enc $hand] 1e-9]
    }
    set misses
} -result {{} {} {} {}}

test enc-budget-cascode-wiring {a cascode sees the gds of its side's input device and degenerated sink} -body {
    set budget [folded_budget]
    set points [dict get $budget points]
    set gm [expr {[dict get $points sink_out gm] + [dict get $points sink_out gmb]}]
    set ohms [dict get $budget resistances deg_out ohms]
    set fold [expr {[dict get $points pair_a gds] + [dict get $points sink_out gds] / (1 + $gm * $ohms)}]
    set share [expr {$fold / ([dict get $points casc_out gm] + [dict get $points casc_out gmb])}]
    set hand [white_enc [expr {$share ** 2 * [dict get $points casc_out white_current] \
        / [dict get $points pair_a gm] ** 2}] [dict get $budget capacitance total]]
    close_to [dict get $budget lines casc_out] [dict create white $hand share $share] 1e-9
} -result {}

test enc-budget-tail {the tail line is its noise through cgs_a and through the mirror load's error} -body {
    set budget [folded_budget]
    set points [dict get $budget points]
    set ctotal [dict get $budget capacitance total]
    set coupling [expr {[dict get $points pair_a cgs] / ($ctotal \
        * ([dict get $points pair_a gm] + [dict get $points pair_b gm]))}]
    set ohms [dict get $budget resistances deg_out ohms]
    set sink [expr {[dict get $points sink_out gm] + [dict get $points sink_out gmb]}]
    set fold [expr {[dict get $points pair_a gds] + [dict get $points sink_out gds] / (1 + $sink * $ohms)}]
    set cascode [expr {[dict get $points casc_out gm] + [dict get $points casc_out gmb]}]
    set error [expr {([dict get $points load_out cgg] + [dict get $points load_mir cgg]) \
        / (0.88e-6 * [dict get $points load_mir gm])}]
    set leak [expr {$error / 2 * ($cascode + $fold) / ($cascode * [dict get $points pair_a gm])}]
    set hand [white_enc [expr {[dict get $points tail white_current] * ($coupling ** 2 + $leak ** 2)}] $ctotal]
    list [close_to [dict get $budget lines tail] [dict create white $hand] 1e-9] \
        [expr {[dict get $points pair_a cgs] > 0.3 * [dict get $points pair_a cgg]}]
} -result {{} 1}

test enc-budget-bias-zero {a bias device and its resistor give zero lines with their note} -body {
    set lines [dict get [folded_budget] lines]
    list [dict get $lines bias_n enc] [dict get $lines bias_n note] [dict get $lines deg_bias enc] \
        [dict get $lines deg_bias note]
} -result {0.0 {common mode, no first-order share} 0.0 {of bias_n, common mode, no first-order share}}

test enc-budget-read-at {every device line gives the VDS its noise was read at against its own} -body {
    set lines [dict get [folded_budget] lines]
    lmap name {pair_a sink_out casc_out load_out tail bias_n} {
        regexp -inline {noise at VDS [0-9.]+ V against its [0-9.]+ V} [dict get $lines $name read_at]
    }
} -result {{{noise at VDS 0.6 V against its 0.5 V}} {{noise at VDS 0.6 V against its 0.2 V}} {{noise at VDS 0.6 V against its 0.3 V}} {{noise at VDS 0.6 V against its 0.5 V}} {{noise at VDS 0.6 V against its 0.25 V}} {{noise at VDS 0.6 V against its 0.6 V}}}

test enc-budget-own-bias {a device's gm comes from its drawn density at its own VDS} -body {
    set budget [folded_budget]
    set point [dict get $budget points sink_out]
    set request [list -device nfet_01v8_lvt -length 4.0 -corner tt -vds 0.2 -vgs [dict get $point vgs]]
    set density [::readoutsizer::lookup::value {*}$request id_w]
    list [format %.6f [expr {$density * [dict get $point width] / 30.5e-6}]] \
        [format %.6f [expr {[::readoutsizer::lookup::value {*}$request gm_id] * 30.5e-6 / [dict get $point gm]}]]
} -result {1.000000 1.000000}

# 2q times 200 pA of reset tail with the budget's F_i, and the replica at
# Cf/Cz = 0.2 pF / 4 pF of that
test enc-budget-reset {the reset line is 2q I_k of one reset unit} -body {
    set factors [::readoutsizer::enc::shaping -tau 0.88e-6 -rise 0.2e-6 -slope 0.88]
    set hand [expr {sqrt(2 * $charge * 200e-12 * 0.88e-6 * [dict get $factors parallel]) / $charge}]
    list [format %.4f [expr {[dict get [folded_budget] terms reset enc] / $hand}]] [format %.0f $hand]
} -result {1.0000 53}

test enc-budget-pole-zero {the pole-zero line is 2q I_k Cf/Cz} -body {
    set factors [::readoutsizer::enc::shaping -tau 0.88e-6 -rise 0.2e-6 -slope 0.88]
    set hand [expr {sqrt(2 * $charge * 200e-12 * 0.2e-12 / 4e-12 * 0.88e-6 * [dict get $factors parallel]) / $charge}]
    list [format %.4f [expr {[dict get [folded_budget] terms pole_zero enc] / $hand}]] [format %.0f $hand]
} -result {1.0000 12}

test enc-budget-leakage-comparison {100 pA of leakage is printed beside a budget at zero leakage} -body {
    set budget [folded_budget]
    set factors [dict get $budget factors pfet_01v8_lvt]
    set hand [expr {sqrt(2 * $charge * 100e-12 * 0.88e-6 * [dict get $factors parallel]) / $charge}]
    format %.4f [expr {[dict get $budget comparison enc] / $hand}]
} -result 1.0000

test enc-budget-largest {the budget names its three largest lines and terms, largest first} -body {
    set budget [folded_budget]
    set values [::readoutsizer::enc::Candidates $budget]
    set sorted [lsort -real -decreasing [dict values $values]]
    list [lmap item [dict get $budget largest] {lindex $item 0}] \
        [expr {[lmap item [dict get $budget largest] {lindex $item 1}] eq [lrange $sorted 0 2]}]
} -result {{pair_a pair_b deg_out} 1}

test enc-budget-strip-node {the strip node adds the detector, pair_a cgg, Cf, the open 4C and wiring} -body {
    set capacitance [dict get [folded_budget] capacitance]
    set parts [expr {5e-12 + [dict get $capacitance input] + 200e-15 + 200e-15 + 50e-15}]
    list [format %.4g [expr {[dict get $capacitance total] / $parts}]] \
        [expr {[dict get $capacitance input] > 0.5e-12 && [dict get $capacitance input] < 0.9e-12}]
} -result {1 1}

test enc-resistance-table {with the resistor tables every unit is read at its drawn length} -body {
    set budget [folded_budget]
    set drawn [::readoutsizer::size::resistors [::readoutsizer::spec::read $folded] $folded]
    set unit [::readoutsizer::tables::resistance build/tables tt res_high_po 0.35 [dict get $drawn deg_bias l]]
    list [format %.6f [expr {[dict get $budget resistances deg_bias ohms] / (2 * $unit)}]] \
        [regexp {^table, 2 x [0-9.]+ um$} [dict get $budget resistances deg_bias source]]
} -result {1.000000 1}

test enc-resistance-missing-table {a corner without the resistor table fails naming the resistor} -setup {
    set kept $::readoutsizer::lookup::default_root
    set root $scratch/resistor_tables
    file mkdir $root/tt
    file link -symbolic $root/tt/res_high_po_0p35.tbl [file normalize build/tables/tt/res_high_po_0p35.tbl]
    set ::readoutsizer::lookup::default_root $root
} -body {
    ::readoutsizer::enc::Resistances $folded [::readoutsizer::spec::read $folded] tt_hot 85
} -cleanup {
    set ::readoutsizer::lookup::default_root $kept
} -returnCodes error -result {tests/cases/enc_folded.tcl: resistors.deg_out: build/tests/enc/resistor_tables/tt_hot/res_high_po_0p35.tbl: resistor table not found (bin/readoutsizer tables --corners tt_hot writes it)}

# sweep
test enc-sweep-scaled {at a new pair current each sink keeps its own branch current and drop, the tail carries both sides} -body {
    need_tables
    set spec [::readoutsizer::enc::Read $folded]
    set context [::readoutsizer::enc::Context $folded $spec tt 27]
    lassign [::readoutsizer::enc::Scaled $context 24e-6] points resistances
    set drop [expr {30.5e-6 * [dict get $context resistances deg_out ohms]}]
    list [close_to [dict create sink [dict get $points sink_out current] other [dict get $points sink_mir current] \
            tail [dict get $points tail current] \
            drop [expr {[dict get $points sink_out current] * [dict get $resistances deg_out ohms]}] \
            width [dict get $points sink_out width]] \
            [dict create sink 26.5e-6 other 26.7e-6 tail 48e-6 drop $drop width [dict get $context points sink_out width]] 1e-12] \
        [expr {[dict get $points casc_out] eq [dict get $context points casc_out]}] \
        [expr {[dict get $resistances deg_bias] eq [dict get $context resistances deg_bias]}]
} -result {{} 1 1}

test enc-sweep-currents {the sweep runs every current and picks the best row at the spec's current} -body {
    need_tables
    set sweep [::readoutsizer::enc::sweep $folded -currents 20e-6,32e-6]
    set sweeps [dict get $sweep sweeps]
    set totals [lmap current [dict keys $sweeps] {dict get $sweeps $current drawn total}]
    list [dict keys $sweeps] [expr {[dict get $sweep pick] eq [dict get $sweeps 2.8e-5 pick]}] \
        [expr {[lindex $totals 0] > [lindex $totals 1] && [lindex $totals 1] > [lindex $totals 2]}] \
        [lsort -unique [lmap row [dict get $sweeps 2e-5 rows] {dict get $row current}]]
} -result {{2e-5 2.8e-5 3.2e-5} 1 1 2e-5}

test enc-sweep-current-garbled {a current that is not a number fails} -body {
    ::readoutsizer::enc::Currents 20e-6,24u 28e-6
} -returnCodes error -result {sweep: current '24u' is not a positive number of amperes}

test enc-sweep-current-zero {a current of zero fails} -body {
    ::readoutsizer::enc::Currents 0,24e-6 28e-6
} -returnCodes error -result {sweep: current '0' is not a positive number of amperes}

# command
test enc-command-prints {enc prints the device lines, the groups, the budget, the largest terms, the sweep and the pick} -setup {
    set project [make_project tt]
} -body {
    lassign [run_tool $project enc $project/specs/enc_folded.tcl --currents 24e-6] code output errors
    set devices [lmap name {tail pair_a pair_b sink_out sink_mir casc_out casc_mir load_out load_mir bias_n} {
        regexp -line "^$name +\[a-z\]+ +\[a-z\]+ +gm/ID \[0-9.\]+, noise at VDS 0.6 V against its \[0-9.\]+ V +\[0-9.\]+ +\[0-9.\]+ +\[0-9.\]+" $output
    }]
    set resistors [lmap name {deg_out deg_mir deg_bias} {
        regexp -line "^$name +degeneration +\[a-z\]+ +\[0-9.\]+ kohm at 27 C \\(table, \[0-9\]+ x \[0-9.\]+ um\\) +\[0-9.\]+ +0.0 +\[0-9.\]+ +of " $output
    }]
    set groups [lmap label {input sinks degeneration cascodes loads tail bias {amplifier alone}} {
        regexp -line "^$label +\[0-9.\]+$" $output
    }]
    list $code $errors $devices $resistors $groups \
        [regexp -line {^enc_folded ENC budget at tt \(27 C\)} $output] \
        [regexp -line {^amplifier alone +[0-9.]+ +every device and resistor of enc_folded$} $output] \
        [regexp -line {^reset transconductor +53\.[0-9] +2q I_k with I_k = 200 pA$} $output] \
        [regexp -line {^switches in series with the feedback capacitors +24\.0 +estimate until the feedback cell exists$} $output] \
        [regexp -line {^pole-zero replica +11\.[0-9] +2q I_k Cf/Cz with Cz = 4 pF$} $output] \
        [regexp -line {^shaper \(R1, stage 2 and both OTAs\) +[0-9.]+ +estimate until the shaper exists} $output] \
        [regexp -line {^vcsa, bias lines and vref_out after their filters +[0-9.]+ +estimate until the bias cell exists} $output] \
        [regexp -line {^total +[0-9.]+$} $output] \
        [regexp -line {^Largest terms: pair_a [0-9.]+, pair_b [0-9.]+, deg_out [0-9.]+ e- rms\.$} $output] \
        [regexp -line {^ +24 +0\.35 +[0-9.]+ } $output] [regexp -line {^ +28 +4 +[0-9.]+ } $output] \
        [regexp -line {^Pick at the spec's 28 uA per side: gm/ID [0-9.]+, L = [0-9.]+ um, W = ([0-9]+) um \(([0-9]+) fingers of 4 um} $output -> width fingers] \
        [expr {$fingers % 4 == 0 && $width == 4 * $fingers}] \
        [regexp -line {^That is [0-9.]+ percent (below|above) the present design's [0-9.]+ e- at tt\.$} $output] \
        [regexp -line {^The pair current is a power choice, and the lowest ENC here comes at the largest current} $output]
} -result {0 {} {1 1 1 1 1 1 1 1 1 1} {1 1 1} {1 1 1 1 1 1 1 1} 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test enc-command-missing-table {a corner without device tables fails naming the device and the table} -setup {
    set project [make_project tt]
} -body {
    lassign [run_tool $project enc $project/specs/enc_folded.tcl --corner tt_hot] code output errors
    list $code [regexp {^readoutsizer: specs/enc_folded.tcl: devices.[a-z_]+: no [np]fet_01v8_lvt table at corner tt_hot in build/tables/tt_hot} $errors]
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
    lassign [run_tool $project enc $project/specs/enc_folded.tcl] code output errors
    list $code [regexp "pfet_01v8_lvt_L1.tbl line \[0-9\]+: missing noise column 'sid_1k'" $errors]
} -result {1 1}

test enc-command-unknown-corner {a corner outside the specification fails} -setup {
    set project [make_project tt]
} -body {
    lassign [run_tool $project enc $project/specs/enc_folded.tcl --corner warm] code output errors
    list $code $errors
} -result {1 {readoutsizer: specs/enc_folded.tcl: corner warm is not a corner of the specification (expected tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot)}}

test enc-command-bad-option {an unknown option fails} -setup {
    set project [make_project tt]
} -body {
    run_tool $project enc $project/specs/enc_folded.tcl --corners tt
} -result {1 {} {readoutsizer: enc: unknown option '--corners' (expected --corner or --currents)}}

test enc-command-bad-current {a garbled current list fails} -setup {
    set project [make_project tt]
} -body {
    run_tool $project enc $project/specs/enc_folded.tcl --currents 20e-6,,24e-6
} -result {1 {} {readoutsizer: sweep: current '' is not a positive number of amperes}}

cleanupTests
