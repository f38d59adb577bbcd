# Sizes file reader

package require tcltest 2.5
namespace import ::tcltest::*
cd [file dirname [file dirname [file normalize [info script]]]]
source sizer/sizes.tcl

set scratch build/tests/sizes
file delete -force -- $scratch
file mkdir $scratch/folder.tcl

proc read_case {name} {
    ::readoutsizer::sizes::read tests/cases/$name.tcl
}

proc case_fields {name} {
    ::readoutsizer::sizes::fields [read_case $name]
}

# real sizes
test sizes-real-reads {the committed csa_amp sizes read} -body {
    dict get [::readoutsizer::sizes::read sizes/csa_amp.tcl] cell
} -result csa_amp

test sizes-real-devices {the committed sizes hold exactly the csa_amp devices} -body {
    lsort [dict keys [dict get [::readoutsizer::sizes::read sizes/csa_amp.tcl] devices]]
} -result [lsort {tail pair_a pair_b sink_out sink_mir casc_out casc_mir load_out load_mir
    diode_p diode_n vbnc_src vbnc_diode}]

test sizes-real-finger-width {every committed finger is 4.0 um wide} -body {
    set widths {}
    dict for {name device} [dict get [::readoutsizer::sizes::read sizes/csa_amp.tcl] devices] {
        if {[dict get $device w] != 4.0} {
            lappend widths $name [dict get $device w]
        }
    }
    set widths
} -result {}

test sizes-real-pair-fingers {the committed pair has a multiple of 8 fingers per side} -body {
    set devices [dict get [::readoutsizer::sizes::read sizes/csa_amp.tcl] devices]
    list [expr {[dict get $devices pair_a nf] % 8}] [expr {[dict get $devices pair_b nf] % 8}]
} -result {0 0}

# file errors
test sizes-missing-file {a missing file is named} -body {
    ::readoutsizer::sizes::read $scratch/no_such_sizes.tcl
} -returnCodes error -result "$scratch/no_such_sizes.tcl: sizes file not found"

test sizes-unreadable {a path that cannot be read as a file is named} -body {
    ::readoutsizer::sizes::read $scratch/folder.tcl
} -returnCodes error -result "$scratch/folder.tcl: sizes file is not readable"

test sizes-garbled {unbalanced braces fail naming the file} -body {
    read_case sizes_garbled
} -returnCodes error -match glob -result {tests/cases/sizes_garbled.tcl: not a Tcl dict*}

test sizes-missing-cell {a file without cell fails} -body {
    read_case sizes_missing_cell
} -returnCodes error -result {tests/cases/sizes_missing_cell.tcl: cell: missing}

test sizes-missing-devices {a file without devices fails} -body {
    read_case sizes_missing_devices
} -returnCodes error -result {tests/cases/sizes_missing_devices.tcl: devices: missing}

test sizes-unknown-section {an unknown top-level key fails} -body {
    read_case sizes_unknown_section
} -returnCodes error -match glob -result {tests/cases/sizes_unknown_section.tcl: bais: unknown key*}

test sizes-duplicate-device {a device given twice fails} -body {
    read_case sizes_duplicate_device
} -returnCodes error -result {tests/cases/sizes_duplicate_device.tcl: devices: key sink is given twice}

# device keys
test sizes-missing-nf {a device without nf fails} -body {
    read_case sizes_missing_nf
} -returnCodes error -result {tests/cases/sizes_missing_nf.tcl: devices.sink.nf: missing}

test sizes-unknown-device-key {an unknown device key fails} -body {
    read_case sizes_unknown_device_key
} -returnCodes error -match glob -result {tests/cases/sizes_unknown_device_key.tcl: devices.sink.m: unknown key*}

test sizes-unknown-type {a device type we do not use fails} -body {
    read_case sizes_unknown_type
} -returnCodes error -match glob -result {tests/cases/sizes_unknown_type.tcl: devices.sink.type: unknown device type 'nfet_01v8'*}

test sizes-nokit-type {a device of another kit fails} -body {
    read_case sizes_nokit_type
} -returnCodes error -match glob -result {tests/cases/sizes_nokit_type.tcl: devices.sink.type: unknown device type 'nokit_nfet'*}

# limits
test sizes-length-at-limit {0.35 um passes} -body {
    dict get [read_case sizes_length_at_limit] devices pair_a l
} -result 0.35

test sizes-short-length {0.349 um fails} -body {
    read_case sizes_short_length
} -returnCodes error -result {tests/cases/sizes_short_length.tcl: devices.pair_a.l: 0.349 um is under the 0.35 um minimum length}

test sizes-length-with-unit {a length with a unit fails} -body {
    read_case sizes_length_with_unit
} -returnCodes error -result {tests/cases/sizes_length_with_unit.tcl: devices.sink.l: '0.5u' is not a positive number}

test sizes-zero-width {a zero width fails} -body {
    read_case sizes_zero_width
} -returnCodes error -result {tests/cases/sizes_zero_width.tcl: devices.sink.w: '0' is not a positive number}

test sizes-one-finger {one finger passes} -body {
    dict get [read_case sizes_one_finger] devices sink nf
} -result 1

test sizes-no-fingers {zero fingers fail} -body {
    read_case sizes_no_fingers
} -returnCodes error -result {tests/cases/sizes_no_fingers.tcl: devices.sink.nf: '0' is not a positive integer}

test sizes-fractional-fingers {2.5 fingers fail} -body {
    read_case sizes_fractional_fingers
} -returnCodes error -result {tests/cases/sizes_fractional_fingers.tcl: devices.sink.nf: '2.5' is not a positive integer}

test sizes-bias-with-unit {a bias value with a unit fails} -body {
    read_case sizes_bias_with_unit
} -returnCodes error -result {tests/cases/sizes_bias_with_unit.tcl: bias.ibp: '2.5u' is not a number}

# fields
test sizes-fields-wtotal {wtotal is w times nf} -body {
    dict get [case_fields sizes_fields] pair_a.wtotal
} -result 192

test sizes-fields-wtotal-rounding {wtotal carries no binary noise} -body {
    dict get [case_fields sizes_fields] narrow.wtotal
} -result 1.26

test sizes-fields-model {model is the PDK device name} -body {
    dict get [case_fields sizes_fields] pair_a.model
} -result sky130_fd_pr__pfet_01v8_lvt

test sizes-fields-device {every device field is given} -body {
    set fields [case_fields sizes_fields]
    lmap key {type w nf l} {dict get $fields narrow.$key}
} -result {nfet_01v8_lvt 0.42 3 1}

test sizes-fields-bias {bias values are given by name} -body {
    set fields [case_fields sizes_fields]
    list [dict get $fields bias.ibp] [dict get $fields bias.vtail]
} -result {2.5e-6 0.25}

# predicted section
test sizes-predicted-reads {a predicted section with every device reads} -body {
    set predicted [dict get [read_case sizes_predicted] predicted]
    list [dict get $predicted corner] [dict get $predicted sink gm] [dict get $predicted pair_a ft]
} -result {tt 3.063e-04 9.952e+07}

test sizes-predicted-real {the committed sizes predict every device at tt} -body {
    set sizes [::readoutsizer::sizes::read sizes/csa_amp.tcl]
    set predicted [dict get $sizes predicted]
    list [dict get $predicted corner] [expr {[lsort [dict keys [dict get $sizes devices]]]
        eq [lsort [lsearch -all -inline -not -exact [dict keys $predicted] corner]]}]
} -result {tt 1}

test sizes-predicted-fields {fields ignore the predicted section} -body {
    set sizes [read_case sizes_predicted]
    set fields [::readoutsizer::sizes::fields $sizes]
    list [expr {$fields eq [::readoutsizer::sizes::fields [dict remove $sizes predicted]]}] \
        [lsearch -all -inline -glob [dict keys $fields] *predicted*] [dict get $fields sink.nf]
} -result {1 {} 10}

test sizes-predicted-missing-device {a device without a predicted point fails} -body {
    read_case sizes_predicted_missing_device
} -returnCodes error -result {tests/cases/sizes_predicted_missing_device.tcl: predicted.sink: missing}

test sizes-predicted-unknown-device {a predicted point for an unknown device fails} -body {
    read_case sizes_predicted_unknown_device
} -returnCodes error -result {tests/cases/sizes_predicted_unknown_device.tcl: predicted.tail: no such device in devices}

test sizes-predicted-bad-number {a predicted value with a unit fails} -body {
    read_case sizes_predicted_bad_number
} -returnCodes error -result {tests/cases/sizes_predicted_bad_number.tcl: predicted.sink.gm: '306u' is not a number}

test sizes-predicted-missing-key {a predicted point without ft fails} -body {
    read_case sizes_predicted_missing_key
} -returnCodes error -result {tests/cases/sizes_predicted_missing_key.tcl: predicted.sink.ft: missing}

test sizes-predicted-unknown-key {an unknown key in a predicted point fails} -body {
    read_case sizes_predicted_unknown_key
} -returnCodes error -match glob -result {tests/cases/sizes_predicted_unknown_key.tcl: predicted.sink.gmb: unknown key*}

test sizes-predicted-no-corner {predicted points without their corner fail} -body {
    read_case sizes_predicted_no_corner
} -returnCodes error -result {tests/cases/sizes_predicted_no_corner.tcl: predicted.corner: missing}

test sizes-predicted-duplicate {a predicted point given twice fails} -body {
    read_case sizes_predicted_duplicate
} -returnCodes error -result {tests/cases/sizes_predicted_duplicate.tcl: predicted: key sink is given twice}

cleanupTests
