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

proc read_text_case {name} {
    set channel [open tests/cases/$name.tcl r]
    set text [read $channel]
    close $channel
    return $text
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
} -result [lsort {tail pair_a pair_b sink_out sink_mir casc_out casc_mir load_out load_mir}]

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

# resistors
# Each failing case is the good case with one entry changed, written to the scratch folder.
proc resistor_case {name from to} {
    set channel [open tests/cases/sizes_resistors.tcl r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "'$from' is not in tests/cases/sizes_resistors.tcl"
    }
    set path $::scratch/$name.tcl
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    ::readoutsizer::sizes::read $path
}

test sizes-resistors-read {a resistors section reads} -body {
    dict get [read_case sizes_resistors] resistors deg_mir
} -result {type res_high_po w 0.69 l 0.50 units 3 r 1.249e+03}

test sizes-resistors-fields {every resistor field is given, with the kit model} -body {
    set fields [case_fields sizes_resistors]
    list [lmap key {type model w l units r} {dict get $fields deg_out.$key}] \
        [dict get $fields deg_mir.model] [dict get $fields sink_out.model]
} -result {{res_high_po sky130_fd_pr__res_high_po_0p35 0.35 6.75 1 6.561e+03} sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__nfet_01v8_lvt}

test sizes-resistor-length-at-limit {0.50 um passes} -body {
    dict get [resistor_case resistor_at_limit {l 6.75} {l 0.50}] resistors deg_out l
} -result 0.50

test sizes-resistor-short {0.49 um fails} -body {
    resistor_case resistor_short {l 6.75} {l 0.49}
} -returnCodes error -result "$scratch/resistor_short.tcl: resistors.deg_out.l: 0.49 um is under the 0.50 um minimum length of res_high_po"

test sizes-resistor-missing-units {a resistor without units fails} -body {
    resistor_case resistor_missing_units {units 1 } {}
} -returnCodes error -result "$scratch/resistor_missing_units.tcl: resistors.deg_out.units: missing"

test sizes-resistor-unknown-key {an unknown resistor key fails} -body {
    resistor_case resistor_unknown_key {units 1} {units 1 nf 2}
} -returnCodes error -result "$scratch/resistor_unknown_key.tcl: resistors.deg_out.nf: unknown key (expected type, w, l, units, r)"

test sizes-resistor-type {a resistor type we do not draw fails} -body {
    resistor_case resistor_type {type res_high_po w 0.35} {type res_xhigh_po w 0.35}
} -returnCodes error -result "$scratch/resistor_type.tcl: resistors.deg_out.type: unknown resistor type 'res_xhigh_po' (expected res_high_po)"

test sizes-resistor-width {a width between the kit widths fails} -body {
    resistor_case resistor_width {w 0.35} {w 0.36}
} -returnCodes error -result "$scratch/resistor_width.tcl: resistors.deg_out.w: '0.36' is not a width of res_high_po (expected one of 0.35, 0.69, 1.41, 2.85, 5.73 um)"

test sizes-resistor-units {zero units fail} -body {
    resistor_case resistor_units {units 3} {units 0}
} -returnCodes error -result "$scratch/resistor_units.tcl: resistors.deg_mir.units: '0' is not a positive integer"

test sizes-resistor-fractional-units {1.5 units fail} -body {
    resistor_case resistor_fractional_units {units 3} {units 1.5}
} -returnCodes error -result "$scratch/resistor_fractional_units.tcl: resistors.deg_mir.units: '1.5' is not a positive integer"

test sizes-resistor-bad-number {a resistance with a unit fails} -body {
    resistor_case resistor_bad_number {r 6.561e+03} {r 6.561k}
} -returnCodes error -result "$scratch/resistor_bad_number.tcl: resistors.deg_out.r: '6.561k' is not a positive number"

test sizes-resistor-device-name {a resistor named like a device fails} -body {
    resistor_case resistor_device_name "deg_out \{" "sink_out \{"
} -returnCodes error -result "$scratch/resistor_device_name.tcl: resistors.sink_out: sink_out is also the name of a device"

test sizes-resistor-garbled {a garbled resistor entry fails} -body {
    resistor_case resistor_garbled {units 1 r 6.561e+03} {units 1 r}
} -returnCodes error -result "$scratch/resistor_garbled.tcl: resistors.deg_out: not a Tcl dict (odd number of words)"

test sizes-resistor-empty {an empty resistors section fails} -body {
    resistor_case resistor_empty "\n    deg_out {type res_high_po w 0.35 l 6.75 units 1 r 6.561e+03}\n    deg_mir {type res_high_po w 0.69 l 0.50 units 3 r 1.249e+03}\n" {}
} -returnCodes error -result "$scratch/resistor_empty.tcl: resistors: no resistors"

# predicted section with devices drawn as given
proc fixed_case {name args} {
    set text [read_text_case sizes_predicted_fixed]
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "'$from' is not in tests/cases/sizes_predicted_fixed.tcl"
        }
        set text [string map [list $from $to] $text]
    }
    set path $::scratch/$name.tcl
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    ::readoutsizer::sizes::read $path
}

test sizes-predicted-fixed {a device listed as fixed needs no point} -body {
    set predicted [dict get [read_case sizes_predicted_fixed] predicted]
    list [dict get $predicted fixed] [dict exists $predicted switch] [dict get $predicted sink gm]
} -result {switch 0 3.063e-04}

test sizes-predicted-fixed-empty {an empty fixed list fails} -body {
    fixed_case fixed_empty "fixed  {switch}" "fixed  {}"
} -returnCodes error -result "$scratch/fixed_empty.tcl: predicted.fixed: '' is not a list of device names"

test sizes-predicted-fixed-missing {a device left out of the fixed list fails} -body {
    fixed_case fixed_missing "    fixed  {switch}\n" ""
} -returnCodes error -result "$scratch/fixed_missing.tcl: predicted.switch: missing"

test sizes-predicted-fixed-unknown {a fixed device that is not in devices fails} -body {
    fixed_case fixed_unknown "fixed  {switch}" "fixed  {switch reset}"
} -returnCodes error -result "$scratch/fixed_unknown.tcl: predicted.fixed: no device reset in devices"

test sizes-predicted-fixed-twice {a fixed device named twice fails} -body {
    fixed_case fixed_twice "fixed  {switch}" "fixed  {switch switch}"
} -returnCodes error -result "$scratch/fixed_twice.tcl: predicted.fixed: a device is named twice"

test sizes-predicted-fixed-with-point {a fixed device with a point fails} -body {
    fixed_case fixed_with_point "fixed  {switch}" "fixed  {switch sink}"
} -returnCodes error -result "$scratch/fixed_with_point.tcl: predicted.sink: sink is listed as fixed and has a point"

test sizes-predicted-fixed-garbled {a garbled fixed list fails} -body {
    fixed_case fixed_garbled "fixed  {switch}" "fixed  {{switch}x}"
} -returnCodes error -result "$scratch/fixed_garbled.tcl: predicted.fixed: '{switch}x' is not a list of device names"

test sizes-predicted-all-fixed {a predicted section with every device fixed fails} -body {
    fixed_case all_fixed "fixed  {switch}" "fixed  {switch sink}" "\n    sink   \{id" "\n    # \{id"
} -returnCodes error -result "$scratch/all_fixed.tcl: predicted: every device is listed as fixed, so the section has nothing to predict"

test sizes-predicted-device-named-fixed {a device named fixed fails beside a predicted section} -body {
    fixed_case device_fixed "\n    switch \{type" "\n    fixed \{type"
} -returnCodes error -result "$scratch/device_fixed.tcl: devices.fixed: fixed is a key of predicted and cannot name a device"

# capacitors
proc capacitor_case {name from to} {
    set channel [open tests/cases/sizes_capacitors.tcl r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "'$from' is not in tests/cases/sizes_capacitors.tcl"
    }
    set path $::scratch/$name.tcl
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    ::readoutsizer::sizes::read $path
}

# The kit's typical model: 2.0 fF/um^2 and 0.19 fF/um over a plate 0.025 um
# narrower than drawn on each axis
proc hand_capacitance {side} {
    set plate [expr {$side - 0.025}]
    expr {2.0e-15 * $plate * $plate + 0.19e-15 * 4 * $plate}
}

test sizes-capacitors-read {a capacitors section reads} -body {
    dict get [read_case sizes_capacitors] capacitors unit
} -result {type cap_mim_m3_1 c 5.0e-14 w 4.84 l 4.84}

test sizes-capacitors-fields {every capacitor field is given, with the kit model} -body {
    set fields [case_fields sizes_capacitors]
    lmap key {type model c w l} {dict get $fields unit.$key}
} -result {cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_1 5.0e-14 4.84 4.84}

test sizes-capacitor-side-50f {a 50 fF unit is the smallest 0.01 um square of the hand model that reaches 50 fF} -body {
    set side [::readoutsizer::sizes::capacitor_side cap_mim_m3_1 50e-15]
    list $side [expr {[hand_capacitance $side] >= 50e-15}] [expr {[hand_capacitance [expr {$side - 0.01}]] < 50e-15}] \
        [expr {abs([::readoutsizer::sizes::capacitance cap_mim_m3_1 $side $side] - [hand_capacitance $side]) < 1e-21}]
} -result {4.84 1 1 1}

test sizes-capacitor-side-100f {a 100 fF unit is 6.91 um square} -body {
    set side [::readoutsizer::sizes::capacitor_side cap_mim_m3_1 100e-15]
    list $side [expr {[hand_capacitance $side] >= 100e-15}] [expr {[hand_capacitance [expr {$side - 0.01}]] < 100e-15}]
} -result {6.91 1 1}

test sizes-capacitor-side-nokit {the side of a capacitor type we do not draw fails} -body {
    ::readoutsizer::sizes::capacitor_side nokit_mim 50e-15
} -returnCodes error -result {unknown capacitor type 'nokit_mim' (expected cap_mim_m3_1)}

test sizes-capacitor-wide {a width 1.017 percent above c fails} -body {
    capacitor_case capacitor_wide {w 4.84} {w 4.888}
} -returnCodes error -result "$scratch/capacitor_wide.tcl: capacitors.unit: 4.888 x 4.84 um gives 50.51 fF, not the 50 fF of c"

test sizes-capacitor-wide-inside {a width 0.997 percent above c passes} -body {
    dict get [capacitor_case capacitor_wide_inside {w 4.84} {w 4.887}] capacitors unit w
} -result 4.887

test sizes-capacitor-narrow {a width 1.005 percent below c fails} -body {
    capacitor_case capacitor_narrow {w 4.84} {w 4.787}
} -returnCodes error -result "$scratch/capacitor_narrow.tcl: capacitors.unit: 4.787 x 4.84 um gives 49.5 fF, not the 50 fF of c"

test sizes-capacitor-narrow-inside {a width 0.985 percent below c passes} -body {
    dict get [capacitor_case capacitor_narrow_inside {w 4.84} {w 4.788}] capacitors unit w
} -result 4.788

test sizes-capacitor-short-side {a side of 1.99 um fails} -body {
    capacitor_case capacitor_short_side {c 5.0e-14 w 4.84 l 4.84} {c 9.259e-15 w 1.99 l 2.00}
} -returnCodes error -result "$scratch/capacitor_short_side.tcl: capacitors.unit.w: 1.99 um is under the 2.0 um minimum side of cap_mim_m3_1"

test sizes-capacitor-side-at-limit {a 2.00 um square passes} -body {
    dict get [capacitor_case capacitor_side_at_limit {c 5.0e-14 w 4.84 l 4.84} {c 9.302e-15 w 2.00 l 2.00}] capacitors unit l
} -result 2.00

test sizes-capacitor-nokit-type {a capacitor type of another kit fails} -body {
    capacitor_case capacitor_nokit_type {type cap_mim_m3_1} {type nokit_mim}
} -returnCodes error -result "$scratch/capacitor_nokit_type.tcl: capacitors.unit.type: unknown capacitor type 'nokit_mim' (expected cap_mim_m3_1)"

test sizes-capacitor-garbled {a garbled capacitors section fails} -body {
    capacitor_case capacitor_garbled "\n    unit {type cap_mim_m3_1 c 5.0e-14 w 4.84 l 4.84}\n" "\n    unit\n"
} -returnCodes error -result "$scratch/capacitor_garbled.tcl: capacitors: not a Tcl dict (odd number of words)"

test sizes-capacitor-garbled-entry {a garbled capacitor entry fails} -body {
    capacitor_case capacitor_garbled_entry {w 4.84 l 4.84} {w 4.84 l}
} -returnCodes error -result "$scratch/capacitor_garbled_entry.tcl: capacitors.unit: not a Tcl dict (odd number of words)"

test sizes-capacitor-empty {an empty capacitors section fails} -body {
    capacitor_case capacitor_empty "\n    unit {type cap_mim_m3_1 c 5.0e-14 w 4.84 l 4.84}\n" {}
} -returnCodes error -result "$scratch/capacitor_empty.tcl: capacitors: no capacitors"

test sizes-capacitor-missing-c {a capacitor without c fails} -body {
    capacitor_case capacitor_missing_c {c 5.0e-14 } {}
} -returnCodes error -result "$scratch/capacitor_missing_c.tcl: capacitors.unit.c: missing"

test sizes-capacitor-unknown-key {an unknown capacitor key fails} -body {
    capacitor_case capacitor_unknown_key {l 4.84} {l 4.84 nf 2}
} -returnCodes error -result "$scratch/capacitor_unknown_key.tcl: capacitors.unit.nf: unknown key (expected type, c, w, l, units)"

test sizes-capacitor-bad-number {a capacitance with a unit fails} -body {
    capacitor_case capacitor_bad_number {c 5.0e-14} {c 50f}
} -returnCodes error -result "$scratch/capacitor_bad_number.tcl: capacitors.unit.c: '50f' is not a positive number"

test sizes-capacitor-device-name {a capacitor named like a device fails} -body {
    capacitor_case capacitor_device_name "unit \{" "switch \{"
} -returnCodes error -result "$scratch/capacitor_device_name.tcl: capacitors.switch: switch is also the name of one of the devices"

cleanupTests
