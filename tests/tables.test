# gm/ID tables: corners, table reader, runner checks and the tt tables

package require tcltest 2.5
namespace import ::tcltest::*
cd [file dirname [file dirname [file normalize [info script]]]]
source sizer/tables.tcl

set scratch build/tests/tables
file delete -force -- $scratch
file mkdir $scratch

# The cases name the model file under /opt/pdk, so they are read with that
# PDK_ROOT whatever the environment holds.
proc read_case {name {expected {}}} {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) /opt/pdk
    try {
        ::readoutsizer::tables::read tests/cases/tables_$name.tbl $expected
    } finally {
        unset ::env(PDK_ROOT)
        array set ::env $saved
    }
}

proc real_table {device length} {
    set path [::readoutsizer::tables::path build/tables tt $device $length]
    if {![file exists $path]} {
        error "$path: missing, build the tt tables with 'make tables-tt'"
    }
    return $path
}

proc column {table name row} {
    lindex $row [lsearch -exact [dict get $table columns] $name]
}

# Runs the tables command for tt at 0.5 um with a fake ngspice and returns
# its error message.
proc fake_run {script args} {
    set ::env(READOUTSIZER_NGSPICE) [list sh [file normalize tests/cases/$script.sh]]
    array set ::env $args
    try {
        catch {::readoutsizer::tables::command --corners tt --lengths 0.5 --jobs 1 \
            --out $::scratch/$script} message
    } finally {
        unset ::env(READOUTSIZER_NGSPICE)
        foreach {name value} $args {
            unset ::env($name)
        }
    }
    return $message
}

# corners
test tables-corners-locked {the locked limits give the seven corners and their temperatures} -body {
    set temperatures {}
    dict for {name corner} [::readoutsizer::corners::read] {
        lappend temperatures $name [dict get $corner temp]
    }
    set temperatures
} -result {tt 27 tt_cold -40 tt_hot 85 ss_cold -40 ss_hot 85 ff_cold -40 ff_hot 85}

test tables-corners-process {every corner runs at 1.2 V on its process} -body {
    lmap {name corner} [::readoutsizer::corners::read] {
        list $name [dict get $corner process] [dict get $corner vdd]
    }
} -result {{tt tt 1.2} {tt_cold tt 1.2} {tt_hot tt 1.2} {ss_cold ss 1.2} {ss_hot ss 1.2} {ff_cold ff 1.2} {ff_hot ff 1.2}}

test tables-corners-garbled {a garbled limits file fails naming it} -body {
    ::readoutsizer::corners::read tests/cases/tables_limits_garbled.toml
} -returnCodes error -result {tests/cases/tables_limits_garbled.toml line 28: cannot read the value '-40 C'}

test tables-corners-missing {a missing limits file is named} -body {
    ::readoutsizer::corners::read $scratch/no_such.limits.toml
} -returnCodes error -result "$scratch/no_such.limits.toml: limits file not found"

# reader
test tables-read-good {the small case reads with its rows} -body {
    set table [read_case good {corner tt device nfet_01v8_lvt length 0.50 kit sky130}]
    list [dict get $table header corner] [llength [dict get $table rows]] [llength [dict get $table noise_rows]]
} -result {tt 3 2}

test tables-read-missing-column {a missing column fails} -body {
    read_case missing_column
} -returnCodes error -result {tests/cases/tables_missing_column.tbl line 12: missing column 'gmb'}

test tables-read-unknown-column {an unknown column fails} -body {
    read_case unknown_column
} -returnCodes error -match glob -result {tests/cases/tables_unknown_column.tbl line 12: unknown column 'gmbs'*}

test tables-read-short-row {a short row fails} -body {
    read_case short_row
} -returnCodes error -result {tests/cases/tables_short_row.tbl line 15: row of 11 numbers where 12 columns are declared}

test tables-read-bad-number {an unparsable number fails} -body {
    read_case bad_number
} -returnCodes error -result {tests/cases/tables_bad_number.tbl line 15: '3.1023733832e-O4' is not a number}

test tables-read-row-count {a row count that differs from rows fails} -body {
    read_case row_count
} -returnCodes error -result {tests/cases/tables_row_count.tbl line 17: 3 rows where 'rows' gives 4}

test tables-read-other-model {another model file fails} -body {
    read_case other_model
} -returnCodes error -match glob -result {tests/cases/tables_other_model.tbl: model file /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice where *}

test tables-read-unknown-corner {a corner outside the specification fails} -body {
    read_case unknown_corner
} -returnCodes error -match glob -result {tests/cases/tables_unknown_corner.tbl: unknown corner 'tt_warm'*}

test tables-read-nokit {kit nokit fails} -body {
    read_case nokit
} -returnCodes error -result {tests/cases/tables_nokit.tbl: kit 'nokit' where sky130 was expected}

test tables-read-missing-end {a table without end fails} -body {
    read_case missing_end
} -returnCodes error -result {tests/cases/tables_missing_end.tbl: missing 'end' line}

test tables-read-missing-header {a table without finger_width fails} -body {
    read_case missing_header
} -returnCodes error -result {tests/cases/tables_missing_header.tbl: missing header line 'finger_width'}

test tables-read-expected-length {a header that differs from the expected one fails} -body {
    read_case good {length 1}
} -returnCodes error -result {tests/cases/tables_good.tbl: length 0.5 where 1 was expected}

test tables-read-missing-file {a missing table is named} -body {
    ::readoutsizer::tables::read $scratch/no_such.tbl
} -returnCodes error -result "$scratch/no_such.tbl: table file not found"

# paths
test tables-path {lengths are printed with %g} -body {
    list [::readoutsizer::tables::path build/tables tt nfet_01v8_lvt 1.0] \
        [::readoutsizer::tables::path build/tables ss_hot pfet_01v8_lvt 0.350]
} -result {build/tables/tt/nfet_01v8_lvt_L1.tbl build/tables/ss_hot/pfet_01v8_lvt_L0.35.tbl}

test tables-lengths {lengths come back in numeric order for the device asked} -setup {
    file mkdir $scratch/lengths/tt
    foreach name {nfet_01v8_lvt_L4 nfet_01v8_lvt_L0.35 nfet_01v8_lvt_L1.5 pfet_01v8_lvt_L2} {
        close [open $scratch/lengths/tt/$name.tbl w]
    }
} -body {
    ::readoutsizer::tables::lengths $scratch/lengths tt nfet_01v8_lvt
} -result {0.35 1.5 4}

# options
test tables-option-unknown-corner {an unknown corner fails} -body {
    ::readoutsizer::tables::options --corners tt,nokit_typical
} -returnCodes error -match glob -result {unknown corner 'nokit_typical'*}

test tables-option-short-length {0.34 um fails} -body {
    ::readoutsizer::tables::options --lengths 0.5,0.34
} -returnCodes error -result {length 0.34 um is under the 0.35 um minimum length}

test tables-option-shortest-length {0.35 um is accepted} -body {
    dict get [::readoutsizer::tables::options --lengths 0.35] lengths
} -result 0.35

test tables-option-bad-length {a length with a unit fails} -body {
    ::readoutsizer::tables::options --lengths 0.5u
} -returnCodes error -result {length '0.5u' is not a number in um}

test tables-option-jobs {zero jobs fail} -body {
    ::readoutsizer::tables::options --jobs 0
} -returnCodes error -result {jobs '0' is not a positive whole number}

test tables-option-unknown {an unknown option fails} -body {
    ::readoutsizer::tables::options --corner tt
} -returnCodes error -match glob -result {unknown option '--corner'*}

test tables-option-defaults {the defaults are the seven corners and seven lengths} -body {
    set options [::readoutsizer::tables::options --jobs 3]
    list [llength [dict get $options corners]] [dict get $options lengths] [dict get $options out]
} -result {7 {0.35 0.5 0.75 1 1.5 2 4} build/tables}

# runner checks with a fake ngspice
test tables-run-exit {a non-zero exit names the run and shows the log} -body {
    fake_run tables_ngspice_exit
} -match glob -result {1 of 1 ngspice runs failed
ngspice run for corner tt, device nfet_01v8_lvt and pfet_01v8_lvt, length 0.5 um: ngspice failed: exit status 1
*fake ngspice: giving up with exit status 1}

test tables-run-error-line {an error line names the device in its sweep} -body {
    fake_run tables_ngspice_error
} -match glob -result {*corner tt, device pfet_01v8_lvt, length 0.5 um: ngspice reported an error in line 3 of the log: Error: no such vector onoise_spectrum
*fake ngspice: done}

test tables-run-short {a short result file names the device} -body {
    fake_run tables_ngspice_short
} -match glob -result {*corner tt, device nfet_01v8_lvt, length 0.5 um: nfet_01v8_lvt_grid.txt has 3 points where 5808 were expected
*fake ngspice: wrote three points}

test tables-run-short-no-table {a failed run leaves no table} -body {
    fake_run tables_ngspice_short
    glob -nocomplain $scratch/tables_ngspice_short/tt/*
} -result {}

# tt tables from make tables-tt
test tables-tt-read {every tt table reads with its full grid} -body {
    set found {}
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        foreach length {0.35 0.5 0.75 1 1.5 2 4} {
            set table [::readoutsizer::tables::read [real_table $device $length] \
                [list corner tt device $device length $length model [::readoutsizer::tables::model_file] kit sky130]]
            lappend found [llength [dict get $table rows]] [llength [dict get $table noise_rows]]
        }
    }
    lsort -unique $found
} -result {121 6292}

test tables-tt-header {the tt header names corner, temperature, finger width and model} -body {
    set header [dict get [::readoutsizer::tables::read [real_table pfet_01v8_lvt 0.5]] header]
    list [dict get $header corner] [dict get $header temperature] [dict get $header finger_width] \
        [expr {[dict get $header model] eq [::readoutsizer::tables::model_file]}] [dict get $header polarity]
} -result {tt 27 4.0 1 p}

# White noise against 4kT gamma gm with gamma = 2/3, the long-channel value
# in strong inversion and saturation. The bias is a long pfet well above
# threshold (L = 4 um, VSG = 0.8 V, VSD = 0.6 V), because the nfet model
# adds excess thermal noise (tnoia, tnoib) that puts it near 3 at any length.
proc white_noise_ratio {} {
    set table [::readoutsizer::tables::read [real_table pfet_01v8_lvt 4]]
    foreach row [dict get $table rows] {
        if {[column $table vgs $row] == 0.8 && [column $table vds $row] == 0.6 && [column $table vsb $row] == 0} {
            set gm [column $table gm $row]
        }
    }
    foreach row [dict get $table noise_rows] {
        if {[lindex $row 0] == 0.8} {
            set sid [lindex $row end]
        }
    }
    set kelvin [expr {[dict get $table header temperature] + 273.15}]
    set thermal [expr {4 * 1.380649e-23 * $kelvin * 2.0 / 3.0 * $gm}]
    # sid is in A/rtHz
    return [expr {$sid ** 2 / $thermal}]
}

test tables-noise-white {sid at 10 MHz is 0.7 to 1.4 times 4kT gamma gm} -body {
    set ratio [white_noise_ratio]
    expr {$ratio > 0.7 && $ratio < 1.4 ? "in range" : "ratio $ratio"}
} -result {in range}

test tables-noise-factor-two {the ratio is far enough inside the range to catch a factor of 2} -body {
    set ratio [white_noise_ratio]
    expr {$ratio > 0.8 && $ratio < 1.25 ? "caught both ways" : "ratio $ratio"}
} -result {caught both ways}

cleanupTests
