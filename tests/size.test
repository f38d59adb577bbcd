# Spec reader and sizing on the tt tables

package require tcltest 2.5
namespace import ::tcltest::*
cd [file dirname [file dirname [file normalize [info script]]]]
source sizer/size.tcl

set scratch build/tests/size
file delete -force -- $scratch
file mkdir $scratch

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

# tt tables
# The tt tables are built before the tests, so a missing one is a failure.
set table_lengths {
    nfet_01v8_lvt {0.5 0.75 2 4}
    pfet_01v8_lvt {0.5 1 2 4}
}

proc need_tables {} {
    set missing {}
    dict for {device lengths} $::table_lengths {
        foreach length $lengths {
            set path [::readoutsizer::tables::path build/tables tt $device $length]
            if {![file exists $path]} {
                lappend missing $path
            }
        }
    }
    if {[llength $missing]} {
        error "missing tt tables ([join $missing {, }]), build them with make tables-tt"
    }
}

# The row of a tt table at one grid point, as a dict of its columns
proc table_row {device length vgs vds} {
    need_tables
    set table [::readoutsizer::tables::read [::readoutsizer::tables::path build/tables tt $device $length]]
    foreach row [dict get $table rows] {
        lassign $row row_vgs row_vds row_vsb
        if {abs($row_vgs - $vgs) < 1e-9 && abs($row_vds - $vds) < 1e-9 && $row_vsb == 0} {
            set values [dict create]
            foreach column [dict get $table columns] value $row {
                dict set values $column $value
            }
            return $values
        }
    }
    error "no row at VGS $vgs V and VDS $vds V in the tt table of $device L = $length um"
}

proc relative {value reference} {
    expr {abs($value - $reference) / abs($reference)}
}

# specs
proc read_case {name} {
    ::readoutsizer::spec::read tests/cases/$name.tcl
}

proc size_case {name} {
    need_tables
    set path tests/cases/$name.tcl
    ::readoutsizer::size::devices [::readoutsizer::spec::read $path] $path
}

# A spec of one or more devices in the scratch folder, sized
proc spec_file {name devices} {
    set path $::scratch/$name.tcl
    write_text $path "cell size_case\ncorner tt\ntargets {gain_bandwidth 5e6 load_capacitance 1.2e-12 output_swing 0.35}\ndevices {\n$devices\n}\n"
    return $path
}

proc size_spec {name devices} {
    need_tables
    set path [spec_file $name $devices]
    ::readoutsizer::size::devices [::readoutsizer::spec::read $path] $path
}

proc csa_text {} {
    need_tables
    set spec [::readoutsizer::spec::read specs/csa.tcl]
    set sized [::readoutsizer::size::devices $spec specs/csa.tcl]
    set resistors [::readoutsizer::size::resistors $spec specs/csa.tcl]
    ::readoutsizer::size::sizes_text $spec $sized "bin/readoutsizer size specs/csa.tcl" $resistors
}

# The highest gm/ID of the falling branch at one grid VDS, from the table rows
proc highest_gm_id {device length vds} {
    need_tables
    set table [::readoutsizer::tables::read [::readoutsizer::tables::path build/tables tt $device $length]]
    set ratios {}
    foreach row [dict get $table rows] {
        lassign $row vgs row_vds vsb id gm
        if {abs($row_vds - $vds) < 1e-9 && $vsb == 0} {
            lappend ratios [expr {$id > 0 ? $gm / $id : 0}]
        }
    }
    set index [expr {[llength $ratios] - 1}]
    while {$index > 0 && [lindex $ratios $index-1] > [lindex $ratios $index]} {
        incr index -1
    }
    lindex $ratios $index
}

# project copy for the command
proc make_project {} {
    set project [file normalize $::scratch/project[incr ::projects]]
    file mkdir $project/specs $project/sizes $project/build $project/signoff
    file link -symbolic $project/build/tables [file normalize build/tables]
    file copy signoff/channel.limits.toml $project/signoff/
    file copy tests/cases/spec_small.tcl $project/specs/small.tcl
    file copy tests/cases/size_vds_above_grid.tcl $project/specs/bad.tcl
    return $project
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

test size-tables-present {the tt tables that these tests size from are built} -body {
    need_tables
} -result {}

# csa_amp
test size-csa-committed {the csa spec sizes to exactly the committed sizes file} -body {
    set fresh [split [csa_text] \n]
    set committed [split [read_text sizes/csa_amp.tcl] \n]
    set differences {}
    foreach line $fresh old $committed {
        if {$line ne $old} {
            lappend differences "sized: $line" "committed: $old"
        }
    }
    join $differences \n
} -result {}

# Signoff's headroom rows pass on these sizes with a few mV to spare, so the
# spec must keep them.
test size-csa-signoff-sizes {the csa spec keeps the fingers and lengths that signoff passes} -body {
    set sized [::readoutsizer::size::devices [::readoutsizer::spec::read specs/csa.tcl] specs/csa.tcl]
    dict map {name device} $sized {
        list [dict get $device w] [dict get $device nf] [dict get $device l]
    }
} -setup need_tables -result [list tail {4.0 400 4.0} pair_a {4.0 176 0.5} pair_b {4.0 176 0.5} \
    sink_out {4.0 16 2.0} sink_mir {4.0 16 2.0} casc_out {4.0 4 2.0} casc_mir {4.0 4 2.0} \
    load_out {4.0 32 4.0} load_mir {4.0 32 4.0}]

test size-csa-margin {every csa device is at least 0.15 fingers from a rounding boundary} -body {
    set spec [::readoutsizer::spec::read specs/csa.tcl]
    set sized [::readoutsizer::size::devices $spec specs/csa.tcl]
    set close {}
    dict for {name device} $sized {
        set multiple 1
        if {[dict exists $spec devices $name nf_multiple]} {
            set multiple [dict get $spec devices $name nf_multiple]
        }
        set steps [expr {[dict get $device exact] / $multiple}]
        set margin [expr {(0.5 - abs($steps - round($steps))) * $multiple}]
        if {$margin < 0.15} {
            lappend close $name [format %.3f [dict get $device exact]]
        }
    }
    set close
} -setup need_tables -result {}

test size-csa-bias {the bias block is copied from the spec} -body {
    list {*}[dict get [::readoutsizer::sizes::read sizes/csa_amp.tcl] bias]
} -result {vcsa_low 0.40 vcsa_high 0.50 vref_out 0.65 itail 68e-6 isink 37.3e-6 ibranch 3.0e-6 fold_ratio 1.75}

# hand calculations
test size-hand-gm-id {W is the current over the table's ID/W at the spec's gm/ID} -body {
    set row [table_row nfet_01v8_lvt 0.5 0.5 0.6]
    set gm_id [expr {[dict get $row gm] / [dict get $row id]}]
    set density [expr {[dict get $row id] / 4.0}]
    set width [expr {10e-6 / $density}]
    set sized [size_spec hand_gm_id [format {m1 {role sink type nfet_01v8_lvt l 0.5 gm_id %.17g id 10e-6 vds 0.6}} $gm_id]]
    set device [dict get $sized m1]
    list [expr {[relative [dict get $device exact] [expr {$width / 4.0}]] < 1e-9}] \
        [expr {[dict get $device nf] == round($width / 4.0)}]
} -result {1 1}

test size-hand-density {at a table row's density the prediction is the row times the fingers} -body {
    set row [table_row nfet_01v8_lvt 0.5 0.5 0.6]
    set density [expr {[dict get $row id] / 4.0}]
    set current [expr {7 * [dict get $row id]}]
    set sized [size_spec hand_density [format {m1 {role sink type nfet_01v8_lvt l 0.5 id_w %.17g id %.17g vds 0.6}} $density $current]]
    set device [dict get $sized m1]
    set point [dict get $device point]
    set errors [list nf [dict get $device nf] vgs [format %.9f [dict get $point vgs]]]
    foreach {key expected} [list gm [expr {7 * [dict get $row gm]}] gds [expr {7 * [dict get $row gds]}] \
            cgg [expr {7 * [dict get $row cgg]}] vdsat [dict get $row vdsat]] {
        lappend errors $key [expr {[relative [dict get $point $key] $expected] < 1e-9}]
    }
    set errors
} -result {nf 7 vgs 0.500000000 gm 1 gds 1 cgg 1 vdsat 1}

test size-hand-ft {ft is gm over 2 pi cgg} -body {
    set point [dict get [size_case spec_small] input point]
    expr {[relative [dict get $point ft] [expr {[dict get $point gm] / (2 * acos(-1) * [dict get $point cgg])}]] < 1e-9}
} -result 1

# finger rounding
test size-fingers-multiple-up {45.2 fingers in steps of 8 give 48} -body {
    ::readoutsizer::size::fingers 45.2 8
} -result 48

test size-fingers-multiple-down {43.9 fingers in steps of 8 give 40} -body {
    ::readoutsizer::size::fingers 43.9 8
} -result 40

test size-fingers-at-least-one {0.3 fingers give one} -body {
    list [::readoutsizer::size::fingers 0.3] [::readoutsizer::size::fingers 2.9 8]
} -result {1 8}

test size-fingers-spec-multiple {a spec pair rounds to its multiple both ways} -body {
    set row [table_row pfet_01v8_lvt 1 0.5 0.7]
    set density [expr {[dict get $row id] / 4.0}]
    set devices {}
    foreach {name exact} {up 45.2 down 43.9} {
        append devices [format "%s {role input type pfet_01v8_lvt l 1 id_w %.17g id %.17g vds 0.7 nf_multiple 8}\n" \
            $name $density [expr {$exact * 4.0 * $density}]]
    }
    set sized [size_spec multiple $devices]
    list [dict get $sized up nf] [dict get $sized down nf]
} -result {48 40}

test size-match-mismatch {matched devices with different fingers fail} -body {
    size_case size_match_mismatch
} -returnCodes error -result {tests/cases/size_match_mismatch.tcl: devices.pair_b.match: pair_b comes out with 16 fingers (18.07 exact) and pair_a with 40 (36.15 exact)}

test size-match-agrees {matched devices with equal fingers pass} -body {
    set sized [size_spec matched "a {role input type pfet_01v8_lvt l 1 gm_id 15 id 20e-6 vds 0.7 nf_multiple 8}
        b {role input type pfet_01v8_lvt l 1 gm_id 15 id 20.1e-6 vds 0.7 nf_multiple 8 match a}"]
    expr {[dict get $sized a nf] == [dict get $sized b nf]}
} -result 1

# table limits
test size-gm-id-above-range {gm/ID just above the table's range fails naming the key} -body {
    set highest [highest_gm_id nfet_01v8_lvt 0.5 0.6]
    size_spec gm_id_above [format {m1 {role sink type nfet_01v8_lvt l 0.5 gm_id %.12g id 10e-6 vds 0.6}} [expr {$highest * 1.0001}]]
} -returnCodes error -match glob -result "$scratch/gm_id_above.tcl: devices.m1.gm_id: gm/ID * is outside the range *"

test size-gm-id-in-range {gm/ID just inside the table's range passes} -body {
    set highest [highest_gm_id nfet_01v8_lvt 0.5 0.6]
    set sized [size_spec gm_id_inside [format {m1 {role sink type nfet_01v8_lvt l 0.5 gm_id %.12g id 10e-6 vds 0.6}} [expr {$highest * 0.9999}]]]
    expr {[dict get $sized m1 nf] >= 1}
} -result 1

test size-density-above-range {a current density just above the top of the sweep fails naming the key} -body {
    set row [table_row nfet_01v8_lvt 0.5 1.2 0.6]
    size_spec density_above [format {m1 {role sink type nfet_01v8_lvt l 0.5 id_w %.12g id 10e-6 vds 0.6}} \
        [expr {[dict get $row id] / 4.0 * 1.0001}]]
} -returnCodes error -match glob -result "$scratch/density_above.tcl: devices.m1.id_w: current density * is outside the range *"

test size-length-without-table {L = 0.6 um between the 0.5 and 0.75 um tables fails} -body {
    size_case size_length_without_table
} -returnCodes error -result {tests/cases/size_length_without_table.tcl: devices.sink.l: no nfet_01v8_lvt table for L = 0.6 um at tt, tables exist for L = 0.5 and 0.75 um}

test size-vds-above-grid {VDS just above 1.2 V fails} -body {
    size_case size_vds_above_grid
} -returnCodes error -result {tests/cases/size_vds_above_grid.tcl: devices.sink.vds: 1.201 V is outside the VDS grid of nfet_01v8_lvt L = 0.5 um at tt (0.025 to 1.2 V)}

test size-vds-at-grid {VDS at 1.2 V passes} -body {
    dict get [size_case size_vds_at_grid] sink point vds
} -result 1.2

test size-unknown-corner {a corner outside the specification fails} -body {
    size_case size_unknown_corner
} -returnCodes error -match glob -result {tests/cases/size_unknown_corner.tcl: corner: tt_warm is not a corner of the specification*}

# spec reader
test spec-reads {a good spec reads} -body {
    set spec [read_case spec_small]
    list [dict get $spec cell] [dict get $spec devices sink id_w] [dict get $spec targets output_swing]
} -result {size_case 2e-6 0.35}

test spec-missing-file {a missing spec is named} -body {
    ::readoutsizer::spec::read $scratch/no_such_spec.tcl
} -returnCodes error -result "$scratch/no_such_spec.tcl: spec file not found"

test spec-garbled {unbalanced braces fail naming the file} -body {
    read_case spec_garbled
} -returnCodes error -match glob -result {tests/cases/spec_garbled.tcl: not a Tcl dict*}

test spec-unknown-key {a misspelt top-level key fails} -body {
    read_case spec_unknown_key
} -returnCodes error -match glob -result {tests/cases/spec_unknown_key.tcl: bais: unknown key*}

test spec-unknown-device-key {an unknown device key fails} -body {
    read_case spec_unknown_device_key
} -returnCodes error -match glob -result {tests/cases/spec_unknown_device_key.tcl: devices.input.gmid: unknown key*}

test spec-missing-vds {a device without VDS fails} -body {
    read_case spec_missing_vds
} -returnCodes error -result {tests/cases/spec_missing_vds.tcl: devices.input.vds: missing}

test spec-missing-corner {a spec without a corner fails} -body {
    read_case spec_missing_corner
} -returnCodes error -result {tests/cases/spec_missing_corner.tcl: corner: missing}

test spec-missing-target {targets without the output swing fail} -body {
    read_case spec_missing_target
} -returnCodes error -result {tests/cases/spec_missing_target.tcl: targets.output_swing: missing}

test spec-both-densities {gm/ID and current density together fail} -body {
    read_case spec_both_densities
} -returnCodes error -result {tests/cases/spec_both_densities.tcl: devices.input: give exactly one of gm_id and id_w, not both}

test spec-no-density {a device with neither gm/ID nor current density fails} -body {
    read_case spec_no_density
} -returnCodes error -result {tests/cases/spec_no_density.tcl: devices.input: give exactly one of gm_id and id_w}

test spec-nokit-type {a device type of another kit fails} -body {
    read_case spec_nokit_type
} -returnCodes error -match glob -result {tests/cases/spec_nokit_type.tcl: devices.input.type: unknown device type 'nokit_pfet'*}

test spec-bad-number {a current with a unit fails} -body {
    read_case spec_bad_number
} -returnCodes error -result {tests/cases/spec_bad_number.tcl: devices.input.id: '20u' is not a positive number}

test spec-repeated-key {a device key given twice fails} -body {
    read_case spec_repeated_key
} -returnCodes error -result {tests/cases/spec_repeated_key.tcl: devices.input: key l is given twice}

test spec-repeated-device {a device given twice fails} -body {
    read_case spec_repeated_device
} -returnCodes error -result {tests/cases/spec_repeated_device.tcl: devices: key input is given twice}

test spec-short-length {0.349 um fails} -body {
    read_case spec_short_length
} -returnCodes error -result {tests/cases/spec_short_length.tcl: devices.input.l: 0.349 um is under the 0.35 um minimum length}

test spec-bad-multiple {a fractional finger multiple fails} -body {
    read_case spec_bad_multiple
} -returnCodes error -result {tests/cases/spec_bad_multiple.tcl: devices.input.nf_multiple: '2.5' is not a positive integer}

test spec-unknown-match {a match to an unknown device fails} -body {
    read_case spec_unknown_match
} -returnCodes error -result {tests/cases/spec_unknown_match.tcl: devices.pair_b.match: no device pair_c in devices}

test spec-match-length {a match between two lengths fails} -body {
    read_case spec_match_length
} -returnCodes error -result {tests/cases/spec_match_length.tcl: devices.pair_b.match: pair_b has L = 2.0 um and pair_a L = 1.0 um}

# printed table
test size-report-rows {the table has a heading and one row per device in spec order} -body {
    set spec [::readoutsizer::spec::read specs/csa.tcl]
    set report [::readoutsizer::size::report $spec [::readoutsizer::size::devices $spec specs/csa.tcl]]
    set rows [lmap line [split $report \n] {
        if {![regexp {^(\w+)\s} $line -> name] || $name ni [dict keys [dict get $spec devices]]} continue
        set name
    }]
    list [expr {$rows eq [dict keys [dict get $spec devices]]}] \
        [regexp -line {^device +role +type +L \(um\) +W \(um\) +nf +VGS \(V\) +VDSAT \(V\) +gm \(S\) +gds \(S\) +gm/gds +cgg \(F\) +ft \(Hz\)$} $report]
} -setup need_tables -result {1 1}

test size-report-aligned {every column of the table ends at the same place} -body {
    set spec [::readoutsizer::spec::read specs/csa.tcl]
    set report [::readoutsizer::size::report $spec [::readoutsizer::size::devices $spec specs/csa.tcl]]
    set lines [lrange [split $report \n] 2 [expr {2 + [dict size [dict get $spec devices]]}]]
    lsort -unique [lmap line $lines {string length $line}]
} -setup need_tables -match regexp -result {^\d+$}

test size-report-units {engineering units with three digits} -body {
    lmap value {3.977e-04 2.04e-05 9.681e-08 1.121e-12 5.646e+07 0.35 999.7e-9} {
        ::readoutsizer::size::engineering $value
    }
} -result {398u 20.4u 96.8n 1.12p 56.5M 350m 1.00u}

# command
test size-command-writes {size writes the sizes file and prints the table and the unused targets} -setup {
    set project [make_project]
} -body {
    lassign [run_tool $project size $project/specs/small.tcl] code output errors
    set sizes [::readoutsizer::sizes::read $project/sizes/size_case.tcl]
    list $code $errors [lindex [split [read_text $project/sizes/size_case.tcl] \n] 0] \
        [regexp -line {^Targets, printed only and not used for sizing yet: gain_bandwidth 5.00MHz, load_capacitance 1.20pF, output_swing 350mV$} $output] \
        [regexp -line {^input +input +pfet_01v8_lvt } $output] [regexp -line {^sink +sink +nfet_01v8_lvt } $output] \
        [list {*}[dict get $sizes bias]] [dict get $sizes predicted corner] [glob -nocomplain -directory $project/sizes -types hidden *.tmp]
} -result {0 {} {# Generated by bin/readoutsizer size specs/small.tcl; edit the spec, not this file.} 1 1 1 {ibp 2.5e-6} tt {}}

test size-command-failure {a failed size exits 1 naming the file and key and writes no sizes file} -setup {
    set project [make_project]
} -body {
    lassign [run_tool $project size $project/specs/bad.tcl] code output errors
    list $code $errors [glob -nocomplain -directory $project/sizes -types hidden *.tmp] [glob -nocomplain -directory $project/sizes *]
} -result {1 {readoutsizer: specs/bad.tcl: devices.sink.vds: 1.201 V is outside the VDS grid of nfet_01v8_lvt L = 0.5 um at tt (0.025 to 1.2 V)} {} {}}

test size-command-keeps-old {a failed size leaves an existing sizes file as it was} -setup {
    set project [make_project]
    write_text $project/sizes/size_case.tcl "# an older sizes file\n"
} -body {
    run_tool $project size $project/specs/bad.tcl
    list [read_text $project/sizes/size_case.tcl] [glob -nocomplain -directory $project/sizes -types hidden *.tmp]
} -result [list "# an older sizes file\n" {}]

test size-command-missing-spec {a missing spec fails naming it} -setup {
    set project [make_project]
} -body {
    run_tool $project size $project/specs/none.tcl
} -result {1 {} {readoutsizer: specs/none.tcl: spec file not found}}

test size-command-arguments {size without a spec exits 1} -setup {
    set project [make_project]
} -body {
    lindex [run_tool $project size] 0
} -result 1

# resistors
# Each failing spec is tests/cases/spec_resistors.tcl with one entry changed, written to the scratch folder.
proc resistor_spec {name from to} {
    set text [read_text tests/cases/spec_resistors.tcl]
    if {[string first $from $text] < 0} {
        error "'$from' is not in tests/cases/spec_resistors.tcl"
    }
    set path $::scratch/$name.tcl
    write_text $path [string map [list $from $to] $text]
    return $path
}

proc read_resistor_spec {name from to} {
    ::readoutsizer::spec::read [resistor_spec $name $from $to]
}

proc need_resistor_table {} {
    need_tables
    set path [::readoutsizer::tables::resistor_path build/tables tt res_high_po 0.35]
    if {![file exists $path]} {
        error "missing tt resistor table $path, build it with make tables-tt"
    }
}

proc size_resistors {path} {
    need_resistor_table
    set spec [::readoutsizer::spec::read $path]
    ::readoutsizer::size::resistors $spec $path
}

test spec-resistors-read {a spec with two matched resistors reads} -body {
    set spec [read_case spec_resistors]
    list [dict get $spec resistors deg_mir match] [dict get $spec resistors deg_out of] [dict get $spec resistors deg_out r]
} -result {deg_out sink 6.56e3}

test spec-resistor-unknown-key {an unknown resistor key fails} -body {
    read_resistor_spec resistor_unknown_key {units 2 of sink} {units 2 of sink l 5}
} -returnCodes error -result "$scratch/resistor_unknown_key.tcl: resistors.deg_out.l: unknown key (expected one of role, type, w, r, units, of, match)"

test spec-resistor-missing-key {a resistor without its units fails} -body {
    read_resistor_spec resistor_missing_key {units 2 of sink} {of sink}
} -returnCodes error -result "$scratch/resistor_missing_key.tcl: resistors.deg_out.units: missing"

test spec-resistor-without-device {a resistor that degenerates no device reads, as the shaper's do} -body {
    set spec [read_resistor_spec resistor_without_device {units 2 of sink} {units 2}]
    list [dict get $spec resistors deg_out units] [dict exists $spec resistors deg_out of]
} -result {2 0}

test spec-resistor-bad-number {a resistance with a unit fails} -body {
    read_resistor_spec resistor_bad_number {r 6.56e3 units 2 of sink} {r 6.56k units 2 of sink}
} -returnCodes error -result "$scratch/resistor_bad_number.tcl: resistors.deg_out.r: '6.56k' is not a positive number"

test spec-resistor-zero {a resistance of zero fails} -body {
    read_resistor_spec resistor_zero {r 6.56e3 units 2 of sink} {r 0 units 2 of sink}
} -returnCodes error -result "$scratch/resistor_zero.tcl: resistors.deg_out.r: '0' is not a positive number"

test spec-resistor-units {fractional units fail} -body {
    read_resistor_spec resistor_units {units 2 of sink} {units 2.5 of sink}
} -returnCodes error -result "$scratch/resistor_units.tcl: resistors.deg_out.units: '2.5' is not a positive integer"

test spec-resistor-unknown-device {a resistor of an unknown device fails} -body {
    read_resistor_spec resistor_unknown_device {of sink} {of tail}
} -returnCodes error -result "$scratch/resistor_unknown_device.tcl: resistors.deg_out.of: no device tail in devices"

test spec-resistor-type {a resistor type other than res_high_po fails} -body {
    read_resistor_spec resistor_type {type res_high_po w 0.35 r 6.56e3 units 2 of sink} {type res_xhigh_po w 0.35 r 6.56e3 units 2 of sink}
} -returnCodes error -result "$scratch/resistor_type.tcl: resistors.deg_out.type: unknown resistor type 'res_xhigh_po' (expected res_high_po)"

test spec-resistor-width {a width that the kit does not draw fails} -body {
    read_resistor_spec resistor_width {w 0.35 r 6.56e3 units 2 of sink} {w 0.7 r 6.56e3 units 2 of sink}
} -returnCodes error -result "$scratch/resistor_width.tcl: resistors.deg_out.w: '0.7' is not a width of res_high_po (expected one of 0.35, 0.69, 1.41, 2.85, 5.73 um)"

test spec-resistor-device-name {a resistor named like a device fails} -body {
    read_resistor_spec resistor_device_name "deg_out \{" "input \{"
} -returnCodes error -result "$scratch/resistor_device_name.tcl: resistors.input: input is also the name of a device"

test spec-resistor-match-r {a match to a unit of another resistance fails} -body {
    read_resistor_spec resistor_match_r {r 6.56e3 units 2 of input} {r 6.57e3 units 2 of input}
} -returnCodes error -result "$scratch/resistor_match_r.tcl: resistors.deg_mir.match: deg_mir has R = 6.57e3 ohm per unit and deg_out R = 6.56e3 ohm per unit"

test spec-resistor-match-r-order {the same mismatch fails with the larger unit on the other side} -body {
    read_resistor_spec resistor_match_r_order {r 6.56e3 units 2 of input} {r 6.55e3 units 2 of input}
} -returnCodes error -result "$scratch/resistor_match_r_order.tcl: resistors.deg_mir.match: deg_mir has R = 6.55e3 ohm per unit and deg_out R = 6.56e3 ohm per unit"

test spec-resistor-match-w {a match to a unit of another width fails} -body {
    read_resistor_spec resistor_match_w {w 0.35 r 6.56e3 units 2 of input} {w 0.69 r 6.56e3 units 2 of input}
} -returnCodes error -result "$scratch/resistor_match_w.tcl: resistors.deg_mir.match: deg_mir has W = 0.69 um and deg_out W = 0.35 um"

test spec-resistor-match-units {a match with other units passes, the unit being the same} -body {
    dict get [read_resistor_spec resistor_match_units {units 2 of input} {units 3 of input}] resistors deg_mir units
} -result 3

test spec-resistor-match-unknown {a match to an unknown resistor fails} -body {
    read_resistor_spec resistor_match_unknown {match deg_out} {match deg_in}
} -returnCodes error -result "$scratch/resistor_match_unknown.tcl: resistors.deg_mir.match: no resistor deg_in in resistors"

test spec-resistor-match-self {a resistor matched to itself fails} -body {
    read_resistor_spec resistor_match_self {match deg_out} {match deg_mir}
} -returnCodes error -result "$scratch/resistor_match_self.tcl: resistors.deg_mir.match: a resistor cannot match itself"

# resistor sizing on the tt resistor table
test size-resistors-matched {the matched pair comes out with one unit length, rounded to 0.01 um} -body {
    set sized [size_resistors tests/cases/spec_resistors.tcl]
    set out [dict get $sized deg_out]
    set mir [dict get $sized deg_mir]
    list [expr {[dict get $out l] eq [dict get $mir l]}] [expr {[dict get $out r] == [dict get $mir r]}] \
        [regexp {^[0-9]+\.[0-9]{2}$} [dict get $out l]] \
        [expr {abs([dict get $out l] - [dict get $out exact]) <= 0.005 + 1e-12}] [dict get $out units] [dict get $out w]
} -result {1 1 1 1 2 0.35}

test size-resistors-unit {the unit resistance is the table's at the drawn length and within the rounding of the spec} -body {
    set sized [size_resistors tests/cases/spec_resistors.tcl]
    set length [dict get $sized deg_out l]
    set unit [dict get $sized deg_out r]
    set slope [expr {[::readoutsizer::tables::resistance build/tables tt res_high_po 0.35 2]
        - [::readoutsizer::tables::resistance build/tables tt res_high_po 0.35 1]}]
    list [expr {$unit == [::readoutsizer::tables::resistance build/tables tt res_high_po 0.35 $length]}] \
        [expr {abs($unit - 6.56e3) <= 0.005 * $slope * (1 + 1e-9)}]
} -result {1 1}

test size-resistors-below-table {a unit below the resistance of the 1 um point fails naming the key} -body {
    need_resistor_table
    set ohms [format %.6g [expr {[::readoutsizer::tables::resistance build/tables tt res_high_po 0.35 1] * 0.999}]]
    size_resistors [resistor_spec resistor_below {r 6.56e3} "r $ohms"]
} -returnCodes error -match glob -result "$scratch/resistor_below.tcl: resistors.deg_out.r: build/tables/tt/res_high_po_0p35.tbl: R = * ohm needs L = 0.99* um, outside the table's range of 1 to 200 um*"

test size-resistors-text {the sizes file gets a resistors section after devices that reads back} -body {
    need_resistor_table
    set spec [::readoutsizer::spec::read tests/cases/spec_resistors.tcl]
    set sized [::readoutsizer::size::devices $spec tests/cases/spec_resistors.tcl]
    set strings [::readoutsizer::size::resistors $spec tests/cases/spec_resistors.tcl]
    set text [::readoutsizer::size::sizes_text $spec $sized "bin/readoutsizer size specs/resistors.tcl" $strings]
    write_text $scratch/sizes_resistors.tcl $text
    set sizes [::readoutsizer::sizes::read $scratch/sizes_resistors.tcl]
    set lines [split $text \n]
    set at [lsearch -exact $lines "resistors \{"]
    list [expr {$at > [lsearch -exact $lines "devices \{"]}] \
        [regexp {^    deg_out \{type res_high_po w 0\.35 l [0-9]+\.[0-9]{2} units 2 r [0-9]\.[0-9]{3}e\+03\}$} [lindex $lines $at+1]] \
        [regexp {^    deg_mir \{type res_high_po w 0\.35 l [0-9]+\.[0-9]{2} units 2 r [0-9]\.[0-9]{3}e\+03\}$} [lindex $lines $at+2]] \
        [lindex $lines $at+3] [dict get $sizes resistors deg_out l] \
        [dict get [::readoutsizer::sizes::fields $sizes] deg_mir.model]
} -result [list 1 1 1 "\}" [dict get [size_resistors tests/cases/spec_resistors.tcl] deg_out l] sky130_fd_pr__res_high_po_0p35]

test size-resistors-report {the report gets a resistor table with the string's total resistance} -body {
    need_resistor_table
    set spec [::readoutsizer::spec::read tests/cases/spec_resistors.tcl]
    set sized [::readoutsizer::size::devices $spec tests/cases/spec_resistors.tcl]
    set strings [::readoutsizer::size::resistors $spec tests/cases/spec_resistors.tcl]
    set report [::readoutsizer::size::report $spec $sized $strings]
    set total [::readoutsizer::size::engineering [expr {2 * [dict get $strings deg_out r]}]]
    list [regexp -line {^resistor +role +of +W \(um\) +L/unit \(um\) +units +R total \(ohm\)$} $report] \
        [regexp -line "^deg_out +degeneration +sink +0\\.35 +[dict get $strings deg_out l] +2 +[string map {. \\.} $total]\$" $report] \
        [regexp -line "^deg_mir +degeneration +input +0\\.35 +[dict get $strings deg_mir l] +2 +[string map {. \\.} $total]\$" $report]
} -result {1 1 1}

test size-resistors-command {size writes the resistors of a spec into its sizes file} -setup {
    set project [make_project]
    file copy tests/cases/spec_resistors.tcl $project/specs/resistors.tcl
} -body {
    need_resistor_table
    lassign [run_tool $project size $project/specs/resistors.tcl] code output errors
    set sizes [::readoutsizer::sizes::read $project/sizes/size_case.tcl]
    list $code $errors [lsort [dict keys [dict get $sizes resistors]]] [regexp -line {^deg_out +degeneration +sink } $output]
} -result {0 {} {deg_mir deg_out} 1}

# devices drawn as given and replicas
# Each failing spec is tests/cases/spec_fixed.tcl with entries changed, written to the scratch folder.
proc fixed_spec {name args} {
    set text [read_text tests/cases/spec_fixed.tcl]
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "'$from' is not in tests/cases/spec_fixed.tcl"
        }
        set text [string map [list $from $to] $text]
    }
    set path $::scratch/$name.tcl
    write_text $path $text
    return $path
}

proc read_fixed_spec {name args} {
    ::readoutsizer::spec::read [fixed_spec $name {*}$args]
}

proc fixed_text {path} {
    need_tables
    set spec [::readoutsizer::spec::read $path]
    set sized [::readoutsizer::size::devices $spec $path]
    ::readoutsizer::size::sizes_text $spec $sized "bin/readoutsizer size $path" {} [::readoutsizer::size::capacitors $spec]
}

test spec-fixed-reads {a spec of fixed, replica and sized devices without targets reads} -body {
    set spec [read_case spec_fixed]
    list [dict exists $spec targets] [dict map {name device} [dict get $spec devices] {::readoutsizer::spec::kind $device}]
} -result {0 {switch fixed reset fixed replica replica sink sized}}

test spec-fixed-with-id {a fixed device with a current fails} -body {
    read_fixed_spec fixed_with_id "w 1.2 nf 1 l 0.35\}" "w 1.2 nf 1 l 0.35 id 1e-6\}"
} -returnCodes error -result "$scratch/fixed_with_id.tcl: devices.switch.id: a device drawn at its w, nf and l takes no id"

test spec-fixed-with-match {a fixed device with a match fails} -body {
    read_fixed_spec fixed_with_match "w 1.2 nf 1 l 0.35\}" "w 1.2 nf 1 l 0.35 match reset\}"
} -returnCodes error -result "$scratch/fixed_with_match.tcl: devices.switch.match: a device drawn at its w, nf and l takes no match"

test spec-sized-with-nf {a sized device with fingers fails} -body {
    read_fixed_spec sized_with_nf "vds 0.2\}" "vds 0.2 nf 4\}"
} -returnCodes error -result "$scratch/sized_with_nf.tcl: devices.sink.nf: a sized device takes no nf, its fingers come from id and the density"

test spec-sized-with-w {a sized device with a finger width fails} -body {
    read_fixed_spec sized_with_w "vds 0.2\}" "vds 0.2 w 4.0\}"
} -returnCodes error -result "$scratch/sized_with_w.tcl: devices.sink.w: a sized device takes no w, its finger width is the tables'"

test spec-fixed-missing-nf {a fixed device without fingers fails} -body {
    read_fixed_spec fixed_missing_nf "w 1.2 nf 1 l 0.35" "w 1.2 l 0.35"
} -returnCodes error -result "$scratch/fixed_missing_nf.tcl: devices.switch.nf: missing"

test spec-fixed-zero-fingers {a fixed device with zero fingers fails} -body {
    read_fixed_spec fixed_zero_fingers "w 1.2 nf 1 l 0.35" "w 1.2 nf 0 l 0.35"
} -returnCodes error -result "$scratch/fixed_zero_fingers.tcl: devices.switch.nf: '0' is not a positive integer"

test spec-fixed-fractional-fingers {a fixed device with 1.5 fingers fails} -body {
    read_fixed_spec fixed_fractional_fingers "w 1.2 nf 1 l 0.35" "w 1.2 nf 1.5 l 0.35"
} -returnCodes error -result "$scratch/fixed_fractional_fingers.tcl: devices.switch.nf: '1.5' is not a positive integer"

test spec-fixed-zero-width {a fixed device with a zero width fails} -body {
    read_fixed_spec fixed_zero_width "w 1.2 nf 1 l 0.35" "w 0 nf 1 l 0.35"
} -returnCodes error -result "$scratch/fixed_zero_width.tcl: devices.switch.w: '0' is not a positive number"

test spec-fixed-width-unit {a fixed width with a unit fails} -body {
    read_fixed_spec fixed_width_unit "w 1.2 nf 1 l 0.35" "w 1.2u nf 1 l 0.35"
} -returnCodes error -result "$scratch/fixed_width_unit.tcl: devices.switch.w: '1.2u' is not a positive number"

test spec-fixed-short-length {a fixed device at 0.349 um fails} -body {
    read_fixed_spec fixed_short_length "w 1.2 nf 1 l 0.35" "w 1.2 nf 1 l 0.349"
} -returnCodes error -result "$scratch/fixed_short_length.tcl: devices.switch.l: 0.349 um is under the 0.35 um minimum length"

test spec-fixed-length-at-limit {a fixed device at 0.35 um passes} -body {
    dict get [read_case spec_fixed] devices switch l
} -result 0.35

test spec-fixed-unknown-key {an unknown key on a fixed device fails} -body {
    read_fixed_spec fixed_unknown_key "w 1.2 nf 1 l 0.35" "w 1.2 nf 1 l 0.35 m 2"
} -returnCodes error -result "$scratch/fixed_unknown_key.tcl: devices.switch.m: unknown key (expected one of role, type, w, nf, l)"

test spec-fixed-nokit-type {a fixed device of another kit fails} -body {
    read_fixed_spec fixed_nokit_type "type nfet_01v8_lvt w 1.2" "type nokit_nfet w 1.2"
} -returnCodes error -match glob -result "$scratch/fixed_nokit_type.tcl: devices.switch.type: unknown device type 'nokit_nfet'*"

test spec-match-fixed {a sized device matched to a fixed one fails} -body {
    read_fixed_spec match_fixed "vds 0.2\}" "vds 0.2 match switch\}"
} -returnCodes error -result "$scratch/match_fixed.tcl: devices.sink.match: switch is drawn as given, so there is nothing to match"

test spec-replica-missing {a replica of a missing device fails} -body {
    read_fixed_spec replica_missing "of reset" "of resets"
} -returnCodes error -result "$scratch/replica_missing.tcl: devices.replica.of: no device resets in devices"

test spec-replica-of-sized {a replica of a sized device fails} -body {
    read_fixed_spec replica_of_sized "of reset" "of sink"
} -returnCodes error -result "$scratch/replica_of_sized.tcl: devices.replica.of: sink is sized, and a replica can only copy a device drawn as given"

test spec-replica-of-replica {a replica of a replica fails} -body {
    read_fixed_spec replica_of_replica "of reset scale 4\}" "of reset scale 4\}\n    twice \{role replica type pfet_01v8_lvt of replica scale 2\}"
} -returnCodes error -result "$scratch/replica_of_replica.tcl: devices.twice.of: replica is itself a replica (of reset)"

test spec-replica-other-type {a replica of another type fails} -body {
    read_fixed_spec replica_other_type "type pfet_01v8_lvt of reset" "type nfet_01v8_lvt of reset"
} -returnCodes error -result "$scratch/replica_other_type.tcl: devices.replica.type: nfet_01v8_lvt where reset is a pfet_01v8_lvt"

test spec-replica-scale-zero {a replica at scale 0 fails} -body {
    read_fixed_spec replica_scale_zero "scale 4" "scale 0"
} -returnCodes error -result "$scratch/replica_scale_zero.tcl: devices.replica.scale: '0' is not a positive integer"

test spec-replica-scale-fractional {a replica at scale 2.5 fails} -body {
    read_fixed_spec replica_scale_fractional "scale 4" "scale 2.5"
} -returnCodes error -result "$scratch/replica_scale_fractional.tcl: devices.replica.scale: '2.5' is not a positive integer"

test spec-replica-scale-one {a replica at scale 1 passes} -body {
    dict get [read_fixed_spec replica_scale_one "scale 4" "scale 1"] devices replica scale
} -result 1

test spec-replica-missing-scale {a replica without a scale fails} -body {
    read_fixed_spec replica_missing_scale "of reset scale 4" "of reset"
} -returnCodes error -result "$scratch/replica_missing_scale.tcl: devices.replica.scale: missing"

test spec-replica-extra-key {a replica with its own length fails} -body {
    read_fixed_spec replica_extra_key "of reset scale 4" "of reset scale 4 l 4.0"
} -returnCodes error -result "$scratch/replica_extra_key.tcl: devices.replica.l: unknown key (expected one of role, type, of, scale)"

# capacitors in the spec
test spec-capacitors-read {a capacitors section reads} -body {
    dict get [read_case spec_fixed] capacitors unit
} -result {role feedback type cap_mim_m3_1 c 50e-15}

test spec-capacitor-nokit-type {a capacitor type of another kit fails} -body {
    read_fixed_spec capacitor_nokit_type "type cap_mim_m3_1" "type nokit_mim"
} -returnCodes error -result "$scratch/capacitor_nokit_type.tcl: capacitors.unit.type: unknown capacitor type 'nokit_mim' (expected cap_mim_m3_1)"

test spec-capacitor-bad-number {a capacitance with a unit fails} -body {
    read_fixed_spec capacitor_bad_number "c 50e-15" "c 50f"
} -returnCodes error -result "$scratch/capacitor_bad_number.tcl: capacitors.unit.c: '50f' is not a positive number"

test spec-capacitor-too-small {a unit just too small for the 2 um square fails} -body {
    read_fixed_spec capacitor_too_small "c 50e-15" "c 9.210e-15"
} -returnCodes error -result "$scratch/capacitor_too_small.tcl: capacitors.unit.c: 9.210e-15 F is too small for cap_mim_m3_1, whose smallest unit (2.0 x 2.0 um) is 9.302 fF"

test spec-capacitor-smallest {a unit just large enough for the 2 um square is drawn there and reads back} -body {
    set path [fixed_spec capacitor_smallest "c 50e-15" "c 9.211e-15"]
    ::readoutsizer::size::write $scratch/sizes_smallest.tcl [fixed_text $path]
    dict get [::readoutsizer::sizes::read $scratch/sizes_smallest.tcl] capacitors unit
} -result {type cap_mim_m3_1 c 9.211e-15 w 2.00 l 2.00}

test spec-capacitor-units {a capacitor's unit count reaches the sizes file and reads back} -body {
    set path [fixed_spec capacitor_units "c 50e-15" "c 50e-15 units 20"]
    ::readoutsizer::size::write $scratch/sizes_units.tcl [fixed_text $path]
    dict get [::readoutsizer::sizes::read $scratch/sizes_units.tcl] capacitors unit units
} -result 20

test spec-capacitor-units-fraction {a fractional unit count fails} -body {
    read_fixed_spec capacitor_units_fraction "c 50e-15" "c 50e-15 units 2.5"
} -returnCodes error -result "$scratch/capacitor_units_fraction.tcl: capacitors.unit.units: '2.5' is not a positive integer"

test spec-capacitor-garbled {a garbled capacitors section fails} -body {
    read_fixed_spec capacitor_garbled "\n    unit \{role feedback type cap_mim_m3_1 c 50e-15\}\n" "\n    unit\n"
} -returnCodes error -result "$scratch/capacitor_garbled.tcl: capacitors: not a Tcl dict (odd number of words)"

test spec-capacitor-garbled-entry {a garbled capacitor entry fails} -body {
    read_fixed_spec capacitor_garbled_entry "c 50e-15" "c"
} -returnCodes error -result "$scratch/capacitor_garbled_entry.tcl: capacitors.unit: not a Tcl dict (odd number of words)"

test spec-capacitor-empty {an empty capacitors section fails} -body {
    read_fixed_spec capacitor_empty "\n    unit \{role feedback type cap_mim_m3_1 c 50e-15\}\n" ""
} -returnCodes error -result "$scratch/capacitor_empty.tcl: capacitors: no capacitors"

test spec-capacitor-missing-c {a capacitor without c fails} -body {
    read_fixed_spec capacitor_missing_c " c 50e-15" ""
} -returnCodes error -result "$scratch/capacitor_missing_c.tcl: capacitors.unit.c: missing"

test spec-capacitor-side-given {a capacitor with its own side fails} -body {
    read_fixed_spec capacitor_side_given "c 50e-15" "c 50e-15 w 4.84"
} -returnCodes error -result "$scratch/capacitor_side_given.tcl: capacitors.unit.w: unknown key (expected one of role, type, c, units)"

test spec-capacitor-device-name {a capacitor named like a device fails} -body {
    read_fixed_spec capacitor_device_name "\n    unit \{" "\n    switch \{"
} -returnCodes error -result "$scratch/capacitor_device_name.tcl: capacitors.switch: switch is also the name of one of the devices"

# sizing with devices drawn as given
test size-fixed-geometry {fixed devices keep their geometry and a replica scales its device's fingers} -body {
    set sized [size_case spec_fixed]
    dict map {name device} $sized {
        list [dict get $device kind] [dict get $device w] [dict get $device nf] [dict get $device l]
    }
} -match glob -result {switch {fixed 1.2 1 0.35} reset {fixed 1.2 2 4.0} replica {fixed 1.2 8 4.0} sink {sized 4.0 * 0.5}}

test size-fixed-text {predicted holds the sized devices and lists the fixed ones, and the text reads back} -body {
    set text [fixed_text tests/cases/spec_fixed.tcl]
    ::readoutsizer::size::write $scratch/sizes_fixed.tcl $text
    set sizes [::readoutsizer::sizes::read $scratch/sizes_fixed.tcl]
    set lines [split $text \n]
    list [join [lrange $lines 1 10] \n] [lrange $lines 11 13] \
        [regexp {^    sink    \{id 2\.500e-05 gm_id [0-9.]+ vgs } [lindex $lines 14]] \
        [lrange $lines 15 end] [lsort [dict keys [dict get $sizes predicted]]]
} -result [list {cell fixed_case
devices {
    switch  {type nfet_01v8_lvt w 1.2 nf 1 l 0.35}
    reset   {type pfet_01v8_lvt w 1.2 nf 2 l 4.0}
    replica {type pfet_01v8_lvt w 1.2 nf 8 l 4.0}
    sink    {type nfet_01v8_lvt w 4.0 nf 3 l 0.5}
}
capacitors {
    unit {type cap_mim_m3_1 c 5.0e-14 w 4.84 l 4.84}
}} [list "predicted \{" "    corner  tt" "    fixed   {switch reset replica}"] 1 [list "\}" ""] {corner fixed sink}]

test size-all-fixed-text {a cell with no sized device gets no predicted section} -body {
    set path [fixed_spec all_fixed "\n    sink    \{role sink type nfet_01v8_lvt l 0.5 id_w 2e-6 id 25e-6 vds 0.2\}" ""]
    set text [fixed_text $path]
    ::readoutsizer::size::write $scratch/sizes_all_fixed.tcl $text
    list [dict keys [::readoutsizer::sizes::read $scratch/sizes_all_fixed.tcl]] [string match *predicted* $text]
} -result {{cell devices capacitors} 0}

test size-capacitor-c-form {c is written in the shortest exponent form that gives the spec's value} -body {
    lmap value {50e-15 47.5e-15 100e-15 0.1234567e-12} {
        set path [fixed_spec c_form "c 50e-15" "c $value"]
        dict get [::readoutsizer::size::capacitors [::readoutsizer::spec::read $path]] unit c
    }
} -result {5.0e-14 4.75e-14 1.0e-13 1.234567e-13}

test size-fixed-report {fixed devices print their geometry only, with the replica's device, and no targets note} -body {
    set spec [::readoutsizer::spec::read tests/cases/spec_fixed.tcl]
    set sized [::readoutsizer::size::devices $spec tests/cases/spec_fixed.tcl]
    set report [::readoutsizer::size::report $spec $sized {} [::readoutsizer::size::capacitors $spec]]
    list [regexp -line {^fixed_case sized at tt with 4.0 um fingers, VGS and VDSAT as magnitudes$} $report] \
        [regexp -line {^sink +sink +nfet_01v8_lvt +0.5 } $report] [regexp -line {^Drawn as given$} $report] \
        [regexp -line {^device +role +type +L \(um\) +W \(um\) +nf +finger \(um\) +replica of$} $report] \
        [regexp -line {^switch +switch +nfet_01v8_lvt +0.35 +1.2 +1 +1.2$} $report] \
        [regexp -line {^replica +replica +pfet_01v8_lvt +4 +9.6 +8 +1.2 +reset x 4$} $report] \
        [regexp -line {^unit +feedback +cap_mim_m3_1 +50.0f +4.84 +4.84 +50.03$} $report] \
        [string match *Targets* $report]
} -setup need_tables -result {1 1 1 1 1 1 1 0}

# csa_feedback
test size-csa-feedback-round-trip {the csa_feedback spec sizes in a project copy to exactly the committed sizes file} -setup {
    set project [make_project]
    file copy specs/csa_feedback.tcl $project/specs/csa_feedback.tcl
} -body {
    lassign [run_tool $project size $project/specs/csa_feedback.tcl] code output errors
    list $code $errors [expr {[read_text $project/sizes/csa_feedback.tcl] eq [read_text sizes/csa_feedback.tcl]}] \
        [regexp -line {^csa_feedback has no device to size, every one is drawn as given$} $output] \
        [regexp -line {^replica_tail +replica +pfet_01v8_lvt +8 +19.2 +16 +1.2 +reset_tail x 16$} $output] \
        [string match *Targets* $output] [lindex [split $output \n] end]
} -result {0 {} 1 1 1 0 {wrote sizes/csa_feedback.tcl}}

cleanupTests
