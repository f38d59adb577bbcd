# Lookup in the gm/ID tables, on the tt tables and on synthetic ones

package require tcltest 2.5
namespace import ::tcltest::*
cd [file dirname [file dirname [file normalize [info script]]]]
source sizer/lookup.tcl
source tests/cases/lookup_synthetic.tcl

set scratch build/tests/lookup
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
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# real tables
# The tt tables are built before the tests, so a missing one is a failure.
proc real_table {device length} {
    set path [::readoutsizer::tables::path build/tables tt $device $length]
    if {![file exists $path]} {
        error "$path is missing, build the tt tables with make tables-tt"
    }
    return $path
}

proc real {device length args} {
    real_table $device $length
    ::readoutsizer::lookup::value -device $device -length $length -corner tt {*}$args
}

# The row of a real table at one grid point, as a dict of its columns
proc real_row {device length vgs vds} {
    set table [::readoutsizer::tables::read [real_table $device $length]]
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
    error "no row at VGS $vgs V and VDS $vds V in [real_table $device $length]"
}

proc relative {value reference} {
    expr {abs($value - $reference) / abs($reference)}
}

# synthetic tables
set synthetic $scratch/tables
set model [::readoutsizer::tables::model_file]
::lookup_synthetic::write $synthetic/tt/nfet_01v8_lvt_L0.5.tbl tt nfet_01v8_lvt 0.5 falling $model
::lookup_synthetic::write $synthetic/tt/nfet_01v8_lvt_L0.75.tbl tt nfet_01v8_lvt 0.75 leaky $model
::lookup_synthetic::write $synthetic/tt/nfet_01v8_lvt_L2.tbl tt nfet_01v8_lvt 2 leaky $model
::lookup_synthetic::write $scratch/broken/tt/nfet_01v8_lvt_L0.5.tbl tt nfet_01v8_lvt 0.5 falling $model 1

proc synthetic {length args} {
    ::readoutsizer::lookup::value -root $::synthetic -device nfet_01v8_lvt -length $length -corner tt {*}$args
}

# second operating point
# One deck holds both devices, so the model file is loaded once for both checks.
set operating_points {
    nfet {device nfet_01v8_lvt vgs 0.655 vds 0.4375}
    pfet {device pfet_01v8_lvt vgs 0.705 vds 0.3125}
}

proc ngspice_point {name} {
    global operating_points scratch model
    if {![info exists ::ngspice_result]} {
        set folder [file normalize $scratch/ngspice]
        file mkdir $folder
        write_text $folder/.spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
        set nfet [dict get $operating_points nfet]
        set pfet [dict get $operating_points pfet]
        write_text $folder/point.sp [string map [list @model@ $model \
            @nvgs@ [dict get $nfet vgs] @nvds@ [dict get $nfet vds] \
            @pvgs@ [dict get $pfet vgs] @pvds@ [dict get $pfet vds]] {* lookup check, one operating point per device
.lib @model@ tt
.temp 27
vgn gn 0 @nvgs@
vdn dn 0 @nvds@
Xn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.5 nf=1
vgp gp 0 -@pvgs@
vdp dp 0 -@pvds@
Xp dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.5 nf=1
.control
op
print @m.xn.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xp.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp.msky130_fd_pr__pfet_01v8_lvt[id]
.endc
.end
}]
        set here [pwd]
        cd $folder
        set status [catch {exec ngspice -b point.sp > point.log 2>@1} message]
        cd $here
        set log [read_text $folder/point.log]
        if {$status || [regexp -line {^.*[Ee]rror.*$} $log line]} {
            error "ngspice failed in $folder: [expr {$status ? $message : $line}]"
        }
        set ::ngspice_result [dict create]
        foreach {device short} {nfet n pfet p} {
            foreach column {gm id} {
                if {![regexp "@m\\.x$short\\.msky130_fd_pr__${device}_01v8_lvt\\\[$column\\\] = (\\S+)" $log -> value]} {
                    error "no $device $column in $folder/point.log"
                }
                dict set ::ngspice_result $device $column [expr {abs($value)}]
            }
        }
    }
    dict get $::ngspice_result $name
}

proc ngspice_error {name column} {
    set point [dict get $::operating_points $name]
    set looked [real [dict get $point device] 0.5 -vgs [dict get $point vgs] -vds [dict get $point vds] $column]
    relative $looked [dict get [ngspice_point $name] $column]
}

# Runs the command line tool and gives its exit status, stdout and stderr.
proc run_tool {args} {
    set output $::scratch/tool.stdout
    set errors $::scratch/tool.stderr
    set status [catch {exec tclsh bin/readoutsizer {*}$args > $output 2> $errors} message options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [string trim [read_text $output]] [string trim [read_text $errors]]
}

# grid points
test lookup-grid-nfet {at a grid point the nfet lookup returns the table row} -body {
    set row [real_row nfet_01v8_lvt 0.5 0.65 0.45]
    lmap column {id gm gds cgg vth vdsat} {
        expr {[real nfet_01v8_lvt 0.5 -vgs 0.65 -vds 0.45 $column] == [dict get $row $column]}
    }
} -result {1 1 1 1 1 1}

test lookup-grid-pfet {at a grid point the pfet lookup returns the table row} -body {
    set row [real_row pfet_01v8_lvt 0.5 0.8 0.3]
    lmap column {id gm gmb cgs cgd vdsat} {
        expr {[real pfet_01v8_lvt 0.5 -vgs 0.8 -vds 0.3 $column] == [dict get $row $column]}
    }
} -result {1 1 1 1 1 1}

test lookup-bilinear {off the grid a bilinear id comes back exactly} -body {
    expr {[relative [synthetic 0.5 -vgs 0.655 -vds 0.4375 id] [::lookup_synthetic::id 0.655 0.4375 0]] < 1e-12}
} -result 1

# second operating point
test lookup-ngspice-nfet-gm {nfet gm off the grid agrees with ngspice within 1 percent} -body {
    expr {[ngspice_error nfet gm] < 0.01}
} -result 1

test lookup-ngspice-nfet-id {nfet id off the grid agrees with ngspice within 1 percent} -body {
    expr {[ngspice_error nfet id] < 0.01}
} -result 1

test lookup-ngspice-pfet-gm {pfet gm off the grid agrees with ngspice within 1 percent} -body {
    expr {[ngspice_error pfet gm] < 0.01}
} -result 1

test lookup-ngspice-pfet-id {pfet id off the grid agrees with ngspice within 1 percent} -body {
    expr {[ngspice_error pfet id] < 0.01}
} -result 1

# inversion
test lookup-gmid-round-trip-nfet {nfet gm/ID to VGS and back} -body {
    set vgs [real nfet_01v8_lvt 0.5 -gmid 15 -vds 0.6 vgs]
    expr {[relative [real nfet_01v8_lvt 0.5 -vgs $vgs -vds 0.6 gm_id] 15] < 1e-6}
} -result 1

test lookup-gmid-round-trip-pfet {pfet gm/ID to VGS and back off the VDS grid} -body {
    set vgs [real pfet_01v8_lvt 0.5 -gmid 12 -vds 0.4375 vgs]
    expr {[relative [real pfet_01v8_lvt 0.5 -vgs $vgs -vds 0.4375 gm_id] 12] < 1e-6}
} -result 1

test lookup-gmid-falling-branch {a gm/ID on both sides of the peak is found on the falling side} -body {
    synthetic 0.75 -gmid 20 -vds 0.6 vgs
} -result 0.5

# derived columns
test lookup-derived {gm_id, id_w, gm_gds and ft are the formulas of the row} -body {
    set row [real_row nfet_01v8_lvt 0.5 0.65 0.45]
    set expected [list \
        gm_id [expr {[dict get $row gm] / [dict get $row id]}] \
        id_w [expr {[dict get $row id] / 4.0}] \
        gm_gds [expr {[dict get $row gm] / [dict get $row gds]}] \
        ft [expr {[dict get $row gm] / (2 * 3.14159265358979 * [dict get $row cgg])}]]
    lmap {column value} $expected {
        expr {[relative [real nfet_01v8_lvt 0.5 -vgs 0.65 -vds 0.45 $column] $value] < 1e-12}
    }
} -result {1 1 1 1}

# gm/ID range
test lookup-range-top-inside {just under the top of a falling curve passes} -body {
    expr {[synthetic 0.5 -gmid [expr {30 * (1 - 1e-6)}] -vds 0.6 vgs] < 0.01}
} -result 1

test lookup-range-top-outside {just over the top of a falling curve fails} -body {
    synthetic 0.5 -gmid [expr {30 * (1 + 1e-6)}] -vds 0.6 vgs
} -returnCodes error -match glob -result {gm/ID 30.00003 is outside the range 6 to 30 of nfet_01v8_lvt L = 0.5 um at tt, VDS 0.6 V*}

test lookup-range-bottom-inside {just over the bottom of a falling curve passes} -body {
    expr {[synthetic 0.5 -gmid [expr {6 * (1 + 1e-6)}] -vds 0.6 vgs] > 1.19}
} -result 1

test lookup-range-bottom-outside {just under the bottom of a falling curve fails} -body {
    synthetic 0.5 -gmid [expr {6 * (1 - 1e-6)}] -vds 0.6 vgs
} -returnCodes error -match glob -result {gm/ID 5.999994 is outside the range 6 to 30 *}

test lookup-range-peak-inside {just under a peak inside the sweep passes} -body {
    format %.4f [synthetic 0.75 -gmid [expr {28 * (1 - 1e-6)}] -vds 0.6 vgs]
} -result 0.1000

test lookup-range-peak-outside {just over a peak inside the sweep fails} -body {
    synthetic 0.75 -gmid [expr {28 * (1 + 1e-6)}] -vds 0.6 vgs
} -returnCodes error -match glob -result {gm/ID 28.000028 is outside the range 6 to 28 * VGS 0.1 to 1.2 V)}

# lengths
test lookup-length-nearer-lower {a length nearer the lower table names both neighbours} -body {
    synthetic 0.55 -vgs 0.3 -vds 0.6 id
} -returnCodes error -result {no nfet_01v8_lvt table for L = 0.55 um at tt, tables exist for L = 0.5 and 0.75 um}

test lookup-length-nearer-upper {a length nearer the upper table names both neighbours} -body {
    synthetic 1.9 -vgs 0.3 -vds 0.6 id
} -returnCodes error -result {no nfet_01v8_lvt table for L = 1.9 um at tt, tables exist for L = 0.75 and 2 um}

test lookup-length-between {L = 0.6 names 0.5 and 0.75} -body {
    synthetic 0.6 -vgs 0.3 -vds 0.6 id
} -returnCodes error -result {no nfet_01v8_lvt table for L = 0.6 um at tt, tables exist for L = 0.5 and 0.75 um}

test lookup-length-below {a length under every table names the shortest} -body {
    synthetic 0.45 -vgs 0.3 -vds 0.6 id
} -returnCodes error -result {no nfet_01v8_lvt table for L = 0.45 um at tt, the shortest table is L = 0.5 um}

test lookup-length-above {a length over every table names the longest} -body {
    synthetic 2.5 -vgs 0.3 -vds 0.6 id
} -returnCodes error -result {no nfet_01v8_lvt table for L = 2.5 um at tt, the longest table is L = 2 um}

test lookup-length-trailing-zero {0.750 is the 0.75 um table} -body {
    synthetic 0.750 -vgs 0.3 -vds 0.6 vth
} -result 0.45

# bias range
test lookup-vds-top {VDS at the top of the grid passes} -body {
    synthetic 0.5 -vgs 0.3 -vds 1.2 vds
} -result 1.2

test lookup-vds-above {VDS just above the grid fails} -body {
    synthetic 0.5 -vgs 0.3 -vds 1.2001 id
} -returnCodes error -result {VDS 1.2001 V is outside the grid of nfet_01v8_lvt L = 0.5 um at tt (0.025 to 1.2 V)}

test lookup-vds-below {VDS just below the grid fails} -body {
    synthetic 0.5 -vgs 0.3 -vds 0.0249 id
} -returnCodes error -result {VDS 0.0249 V is outside the grid of nfet_01v8_lvt L = 0.5 um at tt (0.025 to 1.2 V)}

test lookup-vgs-below {VGS just below zero fails} -body {
    synthetic 0.5 -vgs -0.0001 -vds 0.6 id
} -returnCodes error -result {VGS -0.0001 V is outside the grid of nfet_01v8_lvt L = 0.5 um at tt (0 to 1.2 V)}

test lookup-vsb-row {a VSB row at VDS = 0.6 V interpolates in VSB} -body {
    expr {[relative [synthetic 0.5 -vgs 0.3 -vds 0.6 -vsb 0.15 id] [::lookup_synthetic::id 0.3 0.6 0.15]] < 1e-12}
} -result 1

test lookup-vsb-other-vds {VSB at another VDS fails} -body {
    synthetic 0.5 -vgs 0.3 -vds 0.625 -vsb 0.2 id
} -returnCodes error -result {VSB 0.2 V: the table of nfet_01v8_lvt L = 0.5 um at tt holds VSB rows only at VDS = 0.6 V, not at 0.625 V}

test lookup-vsb-above {VSB just above the VSB rows fails} -body {
    synthetic 0.5 -vgs 0.3 -vds 0.6 -vsb 0.4001 id
} -returnCodes error -result {VSB 0.4001 V is outside the grid of nfet_01v8_lvt L = 0.5 um at tt (0 to 0.4 V)}

test lookup-noise-column {a noise column is given at VDS = 0.6 V} -body {
    synthetic 0.5 -vgs 0.5 -vds 0.6 sid_1k
} -result 1.5e-11

test lookup-noise-other-vds {a noise column at another VDS fails} -body {
    synthetic 0.5 -vgs 0.5 -vds 0.625 sid_1k
} -returnCodes error -result {sid_1k: the table of nfet_01v8_lvt L = 0.5 um at tt holds noise only at VDS = 0.6 V and VSB = 0 V}

# kit, corner and column
test lookup-kit-nokit {kit nokit fails} -body {
    synthetic 0.5 -vgs 0.3 -vds 0.6 -kit nokit id
} -returnCodes error -result {kit nokit has no tables (the tables are for sky130 only)}

test lookup-kit-sky130 {kit sky130 passes} -body {
    synthetic 0.5 -vgs 0.5 -vds 0.6 -kit sky130 vdsat
} -result 0.25

test lookup-corner-unknown {a corner outside the specification fails} -body {
    ::readoutsizer::lookup::value -root $synthetic -device nfet_01v8_lvt -length 0.5 -corner nokit_typical \
        -vgs 0.3 -vds 0.6 id
} -returnCodes error -result {corner nokit_typical is not a corner of the specification (expected tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot)}

test lookup-corner-no-table {a corner of the specification without tables fails} -body {
    ::readoutsizer::lookup::value -root $synthetic -device nfet_01v8_lvt -length 0.5 -corner ss_hot \
        -vgs 0.3 -vds 0.6 id
} -returnCodes error -result "no nfet_01v8_lvt table at corner ss_hot in $synthetic/ss_hot (bin/readoutsizer tables --corners ss_hot writes them)"

test lookup-device-no-table {a device without tables fails} -body {
    ::readoutsizer::lookup::value -root $synthetic -device pfet_01v8_lvt -length 0.5 -corner tt \
        -vgs 0.3 -vds 0.6 id
} -returnCodes error -match glob -result {no pfet_01v8_lvt table at corner tt in *}

test lookup-unknown-column {an unknown column fails} -body {
    synthetic 0.5 -vgs 0.3 -vds 0.6 gmid
} -returnCodes error -result {unknown column 'gmid' (expected one of vgs, vds, vsb, id, gm, gds, gmb, cgg, cgs, cgd, vth, vdsat, sid_1k, sid_10meg, gm_id, id_w, gm_gds, ft)}

test lookup-unknown-device {an unknown device fails} -body {
    ::readoutsizer::lookup::value -root $synthetic -device nfet_01v8 -length 0.5 -corner tt -vgs 0.3 -vds 0.6 id
} -returnCodes error -result {unknown device 'nfet_01v8' (expected nfet_01v8_lvt or pfet_01v8_lvt)}

test lookup-broken-grid {a table whose rows are not a full grid fails naming the file} -body {
    ::readoutsizer::lookup::value -root $scratch/broken -device nfet_01v8_lvt -length 0.5 -corner tt \
        -vgs 0.3 -vds 0.6 id
} -returnCodes error -result "$scratch/broken/tt/nfet_01v8_lvt_L0.5.tbl row 101: the rows at VSB = 0 are not a full VGS by VDS grid"

# options
test lookup-missing-device {a missing device fails} -body {
    ::readoutsizer::lookup::value -root $synthetic -length 0.5 -corner tt -vgs 0.3 -vds 0.6 id
} -returnCodes error -result {no device given}

test lookup-missing-vds {a missing VDS fails} -body {
    synthetic 0.5 -vgs 0.3 id
} -returnCodes error -result {no VDS given}

test lookup-missing-column {a missing column fails} -body {
    synthetic 0.5 -vgs 0.3 -vds 0.6
} -returnCodes error -match glob -result {no column given (expected one of vgs, *)}

test lookup-neither-bias {neither VGS nor gm/ID fails} -body {
    synthetic 0.5 -vds 0.6 id
} -returnCodes error -result {give exactly one of VGS and gm/ID}

test lookup-both-biases {both VGS and gm/ID fail} -body {
    synthetic 0.5 -vgs 0.3 -gmid 15 -vds 0.6 id
} -returnCodes error -result {give exactly one of VGS and gm/ID}

test lookup-garbled-length {a length with a unit fails} -body {
    synthetic 0.5u -vgs 0.3 -vds 0.6 id
} -returnCodes error -result {length '0.5u' is not a number}

test lookup-garbled-vds {a VDS that is not a number fails} -body {
    synthetic 0.5 -vgs 0.3 -vds 0.6V id
} -returnCodes error -result {VDS '0.6V' is not a number}

test lookup-garbled-gmid {a gm/ID that is not a number fails} -body {
    synthetic 0.5 -gmid 1,5 -vds 0.6 id
} -returnCodes error -result {gm/ID '1,5' is not a number}

test lookup-unknown-option {an unknown option fails} -body {
    synthetic 0.5 -vgs 0.3 -vds 0.6 -temp 27 id
} -returnCodes error -match glob -result {unknown option '-temp' (expected -device, *)}

# command line
test lookup-cli-value {the command line prints the value alone on its last line} -body {
    real_table pfet_01v8_lvt 0.5
    lassign [run_tool lookup --device pfet_01v8_lvt --length 0.5 --corner tt --gm-id 15 --vds 0.6 id_w] code output
    list $code [regexp {^[-+]?[0-9.]+(e[-+]?[0-9]+)?$} [lindex [split $output \n] end]]
} -result {0 1}

test lookup-cli-agrees {the command line gives the value of the entry point} -body {
    lassign [run_tool lookup --device pfet_01v8_lvt --length 0.5 --corner tt --gm-id 15 --vds 0.6 id_w] code output
    list $code [expr {[relative [lindex [split $output \n] end] [real pfet_01v8_lvt 0.5 -gmid 15 -vds 0.6 id_w]] < 1e-9}]
} -result {0 1}

test lookup-cli-bad-option {a bad option exits 1 with a message} -body {
    run_tool lookup --device pfet_01v8_lvt --length 0.5 --corner tt --gmid 15 --vds 0.6 id_w
} -result {1 {} {readoutsizer: unknown option '--gmid' (expected --device, --length, --corner, --vds, --vgs, --gm-id, --vsb, --kit, --root)}}

cleanupTests
