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

# resistor tables
proc read_resistor_case {name {expected {}}} {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) /opt/pdk
    try {
        ::readoutsizer::tables::read_resistor tests/cases/tables_resistor_$name.tbl $expected
    } finally {
        unset ::env(PDK_ROOT)
        array set ::env $saved
    }
}

# A table root at test time that holds one case as the tt table of res_high_po 0.35
proc resistor_root {name} {
    set root $::scratch/resistor_$name
    file mkdir $root/tt
    file copy -force tests/cases/tables_resistor_$name.tbl $root/tt/res_high_po_0p35.tbl
    return $root
}

proc with_case_pdk {script} {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) /opt/pdk
    try {
        uplevel 1 $script
    } finally {
        unset ::env(PDK_ROOT)
        array set ::env $saved
    }
}

proc real_resistor_table {} {
    set path [::readoutsizer::tables::resistor_path build/tables tt res_high_po 0.35]
    if {![file exists $path]} {
        error "$path: missing, build the tt tables with 'make tables-tt'"
    }
    return $path
}

# Runs the resistor runs of tt with a fake ngspice and returns the result
# or the error message.
proc fake_resistor_run {script} {
    set ::env(READOUTSIZER_NGSPICE) [list sh [file normalize tests/cases/$script.sh]]
    try {
        catch {::readoutsizer::tables::resistor_run tt 1 $::scratch/$script} message
    } finally {
        unset ::env(READOUTSIZER_NGSPICE)
    }
    return $message
}

test tables-resistor-path {a resistor table is named after its model} -body {
    list [::readoutsizer::tables::resistor_path build/tables tt res_high_po 0.35] \
        [::readoutsizer::tables::resistor_path build/tables ss_hot res_high_po 5.730]
} -result {build/tables/tt/res_high_po_0p35.tbl build/tables/ss_hot/res_high_po_5p73.tbl}

test tables-resistor-path-width {a width that the kit does not draw fails} -body {
    ::readoutsizer::tables::resistor_path build/tables tt res_high_po 0.5
} -returnCodes error -result {'0.5' is not a width of res_high_po (expected one of 0.35, 0.69, 1.41, 2.85, 5.73 um)}

test tables-resistor-read-good {the small case reads with its rows} -body {
    set table [read_resistor_case good {corner tt device res_high_po width 0.350 kit sky130}]
    list [dict get $table header width] [llength [dict get $table rows]] [lindex [dict get $table rows] 3]
} -result {0.35 8 {10 1.1000000000e+04}}

test tables-resistor-read-garbled {a garbled number fails naming the line} -body {
    read_resistor_case garbled
} -returnCodes error -result {tests/cases/tables_resistor_garbled.tbl line 14: '1.1000000000e+O4' is not a number}

test tables-resistor-read-missing-column {a missing column fails} -body {
    read_resistor_case missing_column
} -returnCodes error -result {tests/cases/tables_resistor_missing_column.tbl line 9: missing column 'r'}

test tables-resistor-read-unknown-column {an unknown column fails} -body {
    read_resistor_case unknown_column
} -returnCodes error -result {tests/cases/tables_resistor_unknown_column.tbl line 9: unknown column 'ohm' (expected l r)}

test tables-resistor-read-short-row {a row without its resistance fails} -body {
    read_resistor_case short_row
} -returnCodes error -result {tests/cases/tables_resistor_short_row.tbl line 13: row of 1 numbers where 2 columns are declared}

test tables-resistor-read-other-model {another model file fails} -body {
    read_resistor_case other_model
} -returnCodes error -result {tests/cases/tables_resistor_other_model.tbl line 8: model file /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice where /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice was expected}

test tables-resistor-read-missing-header {a table without its width fails} -body {
    read_resistor_case missing_header
} -returnCodes error -result {tests/cases/tables_resistor_missing_header.tbl line 8: missing header line 'width' before the columns}

test tables-resistor-read-unknown-corner {a corner outside the specification fails} -body {
    read_resistor_case unknown_corner
} -returnCodes error -match glob -result {tests/cases/tables_resistor_unknown_corner.tbl line 3: unknown corner 'tt_warm'*}

test tables-resistor-read-wrong-corner {a tt table read as ss_hot fails} -body {
    read_resistor_case good {corner ss_hot}
} -returnCodes error -result {tests/cases/tables_resistor_good.tbl line 3: corner tt where ss_hot was expected}

test tables-resistor-read-row-count {rows that fall short of the count fail} -body {
    read_resistor_case row_count
} -returnCodes error -result {tests/cases/tables_resistor_row_count.tbl line 19: 8 rows where 'rows' gives 9}

test tables-resistor-read-unsorted {lengths out of order fail} -body {
    read_resistor_case unsorted
} -returnCodes error -result {tests/cases/tables_resistor_unsorted.tbl line 15: length 10 um does not follow 20 um upwards}

test tables-resistor-read-missing-file {a missing resistor table is named} -body {
    ::readoutsizer::tables::read_resistor $scratch/no_such.tbl
} -returnCodes error -result "$scratch/no_such.tbl: resistor table not found"

test tables-resistor-missing-table {a lookup without the table names it and the command that writes it} -body {
    ::readoutsizer::tables::resistance $scratch/no_tables tt res_high_po 0.35 10
} -returnCodes error -result "$scratch/no_tables/tt/res_high_po_0p35.tbl: resistor table not found (bin/readoutsizer tables --corners tt writes it)"

# straight line
test tables-resistor-line {the case's line gives 1000 + 1000 L between its points} -body {
    set root [resistor_root good]
    with_case_pdk {
        lmap length {1 7.5 200} {::readoutsizer::tables::resistance $root tt res_high_po 0.35 $length}
    }
} -result {2000.0 8500.0 201000.0}

test tables-resistor-bent {a point 0.507 percent off the line fails} -body {
    set root [resistor_root bent]
    with_case_pdk {::readoutsizer::tables::resistance $root tt res_high_po 0.35 10}
} -returnCodes error -match glob -result "$scratch/resistor_bent/tt/res_high_po_0p35.tbl line 11: the straight line * misses 2012.6 ohm at L = 1 um by 0.507 percent (0.5 percent allowed)"

test tables-resistor-bent-inside {a point 0.499 percent off the line passes} -body {
    set root [resistor_root bent_inside]
    with_case_pdk {expr {abs([::readoutsizer::tables::resistance $root tt res_high_po 0.35 10] / 11000.0 - 1) < 0.005}}
} -result 1

# runner checks with a fake ngspice
test tables-resistor-run-values {the runner writes R = V/I of every length} -body {
    set count [fake_resistor_run tables_resistor_ngspice_values]
    set table [::readoutsizer::tables::read_resistor $scratch/tables_resistor_ngspice_values/tt/res_high_po_0p35.tbl]
    list $count [lmap row [dict get $table rows] {
        lassign $row length resistance
        expr {abs($resistance / (1000.0 + 1000.0 * $length) - 1) < 1e-9}
    }] [lmap row [dict get $table rows] {lindex $row 0}]
} -result {1 {1 1 1 1 1 1 1 1} {1 2 5 10 20 50 100 200}}

test tables-resistor-run-deck {the deck loads the model file at the corner's process and temperature} -body {
    fake_resistor_run tables_resistor_ngspice_values
    set dir $scratch/tables_resistor_ngspice_values/runs/tt_res_high_po_0p35
    set channel [open $dir/deck.sp r]
    set deck [read $channel]
    close $channel
    set channel [open $dir/.spiceinit r]
    set init [read $channel]
    close $channel
    list [regexp -line "^\\.lib [::readoutsizer::tables::model_file] tt\$" $deck] [regexp -line {^\.temp 27$} $deck] \
        [regexp -line {^vsub sub 0 dc 0$} $deck] [regexp -line {^x4 r4 0 sub sky130_fd_pr__res_high_po_0p35 l=10$} $deck] \
        [regexp -line {^set num_threads=1$} $init]
} -result {1 1 1 1 1}

test tables-resistor-run-exit {a non-zero exit names the run, shows the log and leaves no table} -setup {
    file mkdir $scratch/tables_resistor_ngspice_exit/tt
    close [open $scratch/tables_resistor_ngspice_exit/tt/res_high_po_0p35.tbl w]
} -body {
    list [fake_resistor_run tables_resistor_ngspice_exit] [glob -nocomplain $scratch/tables_resistor_ngspice_exit/tt/*]
} -match glob -result {{1 of 1 ngspice resistor runs failed
ngspice run for corner tt, resistor sky130_fd_pr__res_high_po_0p35: ngspice failed: exit status 1
*fake ngspice: giving up with exit status 1} {}}

test tables-resistor-run-error-line {an error line in the log fails} -body {
    fake_resistor_run tables_resistor_ngspice_error
} -match glob -result {*sky130_fd_pr__res_high_po_0p35: ngspice reported an error in line 2 of the log: Error: unknown subckt:*}

test tables-resistor-run-missing {a run without its op file fails} -body {
    list [fake_resistor_run tables_resistor_ngspice_missing] [glob -nocomplain $scratch/tables_resistor_ngspice_missing/tt/*]
} -match glob -result {{*sky130_fd_pr__res_high_po_0p35: sky130_fd_pr__res_high_po_0p35.txt is missing*} {}}

test tables-resistor-run-garbled {a garbled current fails} -body {
    fake_resistor_run tables_resistor_ngspice_garbled
} -match glob -result {*sky130_fd_pr__res_high_po_0p35: sky130_fd_pr__res_high_po_0p35.txt line 2: '-3.3333333333333e-O5' is not a number*}

test tables-resistor-run-column {an op file without a current fails} -body {
    fake_resistor_run tables_resistor_ngspice_column
} -match glob -result {*sky130_fd_pr__res_high_po_0p35: sky130_fd_pr__res_high_po_0p35.txt has no column i(v8)*}

# tt resistor table from make tables-tt
test tables-resistor-tt-read {the tt table holds the eight lengths at tt and 27 C} -body {
    set table [::readoutsizer::tables::read_resistor [real_resistor_table] \
        [list corner tt device res_high_po width 0.35 model [::readoutsizer::tables::model_file] kit sky130]]
    list [lmap row [dict get $table rows] {lindex $row 0}] [dict get $table header temperature]
} -result {{1 2 5 10 20 50 100 200} 27}

# The hand figure is the sheet and end resistance of the kit's Magic
# device defaults (319.8 ohm/sq, 194.82 ohm per end). The ngspice model
# gives about 15 percent more at 10 um, so the window is 0.8 to 1.25,
# which still catches a factor of 2 either way.
proc hand_ratio {} {
    real_resistor_table
    set hand [expr {319.8 * 10 / 0.35 + 2 * 194.82}]
    expr {[::readoutsizer::tables::resistance build/tables tt res_high_po 0.35 10] / $hand}
}

test tables-resistor-tt-hand {10 um at tt is 0.8 to 1.25 times the hand figure} -body {
    set ratio [hand_ratio]
    expr {$ratio > 0.8 && $ratio < 1.25 ? "in range" : "ratio $ratio"}
} -result {in range}

test tables-resistor-tt-row {the line at 10 um is within 0.5 percent of the table's own point} -body {
    set path [real_resistor_table]
    set rows [dict get [::readoutsizer::tables::read_resistor $path] rows]
    set point [lindex [lsearch -inline -index 0 -real $rows 10] 1]
    expr {abs([::readoutsizer::tables::resistance build/tables tt res_high_po 0.35 10] / $point - 1) < 0.005}
} -result 1

test tables-resistor-tt-ends {1 and 200 um, the ends of the table, pass} -body {
    real_resistor_table
    lmap length {1 200} {expr {[::readoutsizer::tables::resistance build/tables tt res_high_po 0.35 $length] > 0}}
} -result {1 1}

test tables-resistor-tt-below {0.999 um, just below the table, fails} -setup real_resistor_table -body {
    ::readoutsizer::tables::resistance build/tables tt res_high_po 0.35 0.999
} -returnCodes error -result {build/tables/tt/res_high_po_0p35.tbl: L = 0.999 um is outside the table's range of 1 to 200 um}

test tables-resistor-tt-above {200.001 um, just above the table, fails} -setup real_resistor_table -body {
    ::readoutsizer::tables::resistance build/tables tt res_high_po 0.35 200.001
} -returnCodes error -result {build/tables/tt/res_high_po_0p35.tbl: L = 200.001 um is outside the table's range of 1 to 200 um}

test tables-resistor-tt-inverse {resistor_length inverts resistance} -body {
    real_resistor_table
    lmap length {1 6.75 37.2 200} {
        set ohms [::readoutsizer::tables::resistance build/tables tt res_high_po 0.35 $length]
        expr {abs([::readoutsizer::tables::resistor_length build/tables tt res_high_po 0.35 $ohms] - $length) < 1e-9}
    }
} -result {1 1 1 1}

test tables-resistor-tt-inverse-below {a resistance below that of 1 um fails} -body {
    real_resistor_table
    set ohms [expr {[::readoutsizer::tables::resistance build/tables tt res_high_po 0.35 1] * 0.999}]
    ::readoutsizer::tables::resistor_length build/tables tt res_high_po 0.35 $ohms
} -returnCodes error -match glob -result {build/tables/tt/res_high_po_0p35.tbl: R = * ohm needs L = 0.99* um, outside the table's range of 1 to 200 um*}

test tables-resistor-tt-inverse-bad {a resistance with a unit fails} -setup real_resistor_table -body {
    ::readoutsizer::tables::resistor_length build/tables tt res_high_po 0.35 6.5k
} -returnCodes error -result {'6.5k' is not a resistance in ohm}

cleanupTests
