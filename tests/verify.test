# verify: acceptance of the csa_amp predictions at tt, ft from an AC run, and the runner's checks

package require tcltest 2.5
namespace import ::tcltest::*
cd [file dirname [file dirname [file normalize [info script]]]]
source sizer/verify.tcl
source sizer/lookup.tcl

set root [pwd]
set scratch [file join $root build tests verify]
file delete -force -- $scratch
file mkdir $scratch

set pdk [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
set acceptance_limit 10.0

proc read_text {path} {
    set channel [open $path r]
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

# acceptance
# One verify run at tt serves every device's case of a cell.
proc acceptance_rows {{cell csa_amp}} {
    if {![info exists ::acceptance($cell)]} {
        set code [catch {::readoutsizer::verify::verify $cell tt [file join $::scratch accept_$cell]} result]
        set ::acceptance($cell) [list $code $result]
    }
    lassign $::acceptance($cell) code result
    if {$code} {
        error $result
    }
    return [dict get $result tt]
}

proc acceptance_misses {row} {
    set misses {}
    foreach {key label unit scale} {gm gm uS 1e6 id ID uA 1e6} {
        set error [dict get $row ${key}_error]
        if {abs($error) > $::acceptance_limit} {
            lappend misses [format "%s %+.1f %% (predicted %.4g %s, simulated %.4g %s)" $label $error \
                [expr {$scale * [dict get $row ${key}_predicted]}] $unit \
                [expr {$scale * [dict get $row ${key}_simulated]}] $unit]
        }
    }
    join $misses ", "
}

foreach device [dict keys [dict get [::readoutsizer::sizes::read sizes/csa_amp.tcl] devices]] {
    test verify-accept-$device "gm and ID of $device within 10 percent of the prediction at tt" -body {
        acceptance_misses [dict get [acceptance_rows] $device]
    } -result {}
}

foreach device [dict keys [dict get [::readoutsizer::sizes::read sizes/shaper_ota.tcl] devices]] {
    test verify-accept-shaper_ota-$device "gm and ID of shaper_ota's $device within 10 percent of the prediction at tt" -body {
        acceptance_misses [dict get [acceptance_rows shaper_ota] $device]
    } -result {}
}

test verify-accept-limit {an error of exactly 10 percent passes and 10.1 percent misses} -body {
    list \
        [acceptance_misses {gm_error 10.0 gm_predicted 1e-4 gm_simulated 1.1e-4 id_error -10.0 id_predicted 1e-5 id_simulated 0.9e-5}] \
        [acceptance_misses {gm_error 1.0 gm_predicted 1e-4 gm_simulated 1.01e-4 id_error -10.1 id_predicted 1e-5 id_simulated 0.899e-5}]
} -result {{} {ID -10.1 % (predicted 10 uA, simulated 8.99 uA)}}

# ft from the current gain
# One pair finger at its tt bias (VSG 0.45 V and VSD 0.75 V, both on the
# table grid), the gate fed by an AC current through a large bias resistor
# and the drain held by a voltage source. The current gain |id/ig| crosses 1
# at ft.
proc ac_ft {length vsg vsd} {
    set folder [file join $::scratch ft]
    file mkdir $folder
    write_text [file join $folder .spiceinit] \
        [join [lmap line [split [string trim $::readoutsizer::tables::spiceinit] \n] {string trim $line}] \n]\n
    write_text [file join $folder deck.sp] [join [list \
        "* ft of one pfet_01v8_lvt finger from its current gain" \
        ".lib $::pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 27" \
        "Vs s 0 1.2" \
        "Vg gate_bias 0 [expr {1.2 - $vsg}]" \
        "Rg gate_bias g 1e9" \
        "Ig 0 g dc 0 ac 1" \
        "Vd d 0 [expr {1.2 - $vsd}]" \
        "Xp d g s s sky130_fd_pr__pfet_01v8_lvt W=4.0 L=$length nf=1" \
        .control \
        "ac dec 200 1e5 1e11" \
        "let current_gain = mag(i(vd))" \
        "meas ac crossing_hz when current_gain=1 fall=1" \
        .endc .end] \n]\n
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b deck.sp >& run.log} message]
    cd $here
    set log [read_text [file join $folder run.log]]
    if {$code || [regexp -line {Error|error:|[Ff]atal|aborted|singular} $log]} {
        error "ft deck failed ($message), see [file join $folder run.log]"
    }
    if {![regexp -line {^\s*crossing_hz\s*=\s*(\S+)} $log -> crossing]} {
        error "no crossing_hz in [file join $folder run.log]"
    }
    return $crossing
}

test verify-ft-current-gain {the current-gain crossing agrees with gm/(2 pi cgg) from the tables within 25 percent} -body {
    set length [dict get [::readoutsizer::sizes::read sizes/csa_amp.tcl] devices pair_a l]
    set crossing [ac_ft $length 0.45 0.75]
    set table [::readoutsizer::lookup::value -device pfet_01v8_lvt -length $length -corner tt \
        -vgs 0.45 -vds 0.75 ft]
    set ratio [expr {$crossing / $table}]
    puts [format "ft of the pair finger: %.4g Hz from the AC run, %.4g Hz from the tables, ratio %.4f" \
        $crossing $table $ratio]
    expr {abs($ratio - 1) <= 0.25 ? "" : [format "ratio %.3f (AC %.4g Hz, tables %.4g Hz)" $ratio $crossing $table]}
} -result {}

# worst and smallest
test verify-worst-first {the larger error by magnitude wins when it comes first} -body {
    ::readoutsizer::verify::worst {a {gm_error -7.0} b {gm_error 5.0}} gm_error
} -result {a -7.0}

test verify-worst-second {the larger error by magnitude wins when it comes second} -body {
    ::readoutsizer::verify::worst {a {id_error 5.0} b {id_error -7.0}} id_error
} -result {b -7.0}

test verify-smallest-first {the smaller headroom wins when it comes first} -body {
    ::readoutsizer::verify::smallest {a {headroom 0.051} b {headroom 0.064}} headroom
} -result {a 0.051}

test verify-smallest-second {the smaller headroom wins when it comes second} -body {
    ::readoutsizer::verify::smallest {a {headroom 0.064} b {headroom 0.051}} headroom
} -result {b 0.051}

test verify-smallest-signed {a negative headroom is smaller than any positive one} -body {
    ::readoutsizer::verify::smallest {a {headroom 0.005} b {headroom -0.010}} headroom
} -result {b -0.010}

test verify-worst-missing-key {a row without the key fails} -body {
    ::readoutsizer::verify::worst {a {gm_error 1.0} b {id_error 2.0}} gm_error
} -returnCodes error -result {device b: no gm_error in its row}

# rows
test verify-rows-errors {errors in percent, ft and headroom from simulated values} -body {
    set rows [::readoutsizer::verify::rows \
        {m1 {id 2.2e-5 gm 3.0e-4 cgg 1.0e-12 vds 0.3 vdsat 0.1}} \
        {m1 {id 2.0e-5 gm 3.3e-4 ft 5.0e7}}]
    set row [dict get $rows m1]
    lmap key {id_error gm_error ft_error ft_simulated headroom} {format %.4g [dict get $row $key]}
} -result {10 -9.091 -4.507 4.775e+07 0.2}

test verify-rows-no-prediction {without predictions a row holds the simulated values only} -body {
    lsort [dict keys [dict get [::readoutsizer::verify::rows {m1 {id 1e-6 gm 1e-5 cgg 1e-14 vds 0.3 vdsat 0.1}}] m1]]
} -result {ft_simulated gm_simulated headroom id_simulated}

test verify-rows-zero-cgg {a cgg of zero fails naming the device} -body {
    ::readoutsizer::verify::rows {m1 {id 1e-6 gm 1e-5 cgg 0.0 vds 0.3 vdsat 0.1}}
} -returnCodes error -result {device m1: cgg is 0.0, so ft is undefined}

# options
test verify-option-default {the default corner is tt} -body {
    ::readoutsizer::verify::options csa_amp
} -result {name csa_amp corners tt}

test verify-option-corner {a corner of the specification is accepted} -body {
    dict get [::readoutsizer::verify::options csa_amp --corner tt_cold] corners
} -result tt_cold

test verify-option-unknown-corner {one letter short of a corner fails} -body {
    ::readoutsizer::verify::options csa_amp --corner tt_col
} -returnCodes error -result {unknown corner 'tt_col' (expected all or one of tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot)}

test verify-option-all {all gives the seven corners} -body {
    dict get [::readoutsizer::verify::options --corner all csa_amp] corners
} -result {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}

test verify-option-no-cell {a corner without a cell fails} -body {
    ::readoutsizer::verify::options --corner tt
} -returnCodes error -result {no cell given}

test verify-option-twice {--corner given twice fails} -body {
    ::readoutsizer::verify::options csa_amp --corner tt --corner ss_cold
} -returnCodes error -result {--corner is given twice}

# runs in a copy of the project
# Each case gets its own project folder with the given sizes, the real
# templates and limits, and optionally a fake ngspice.
proc project {name sizes} {
    set folder [file join $::scratch projects $name]
    file delete -force -- $folder
    file mkdir [file join $folder sizes] [file join $folder templates] [file join $folder signoff]
    file copy [file join $::root $sizes] [file join $folder sizes csa_amp.tcl]
    foreach file {templates/csa_amp.spice templates/verify_csa_amp.sp templates/fragments signoff/channel.limits.toml} {
        file copy [file join $::root $file] [file join $folder $file]
    }
    return $folder
}

# The committed sizes with one dict edit, written as a case to the scratch folder
proc sizes_case {name operation args} {
    set lines [split [read_text [file join $::root sizes csa_amp.tcl]] \n]
    set sizes [join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n]
    set keys [expr {$operation eq "set" ? [lrange $args 0 end-1] : $args}]
    if {![dict exists $sizes {*}$keys]} {
        error "sizes/csa_amp.tcl: no [join $keys .], so the $name case cannot be built"
    }
    dict $operation sizes {*}$args
    set path [file join $::scratch cases $name.tcl]
    write_text $path "# sizes/csa_amp.tcl after dict $operation $args\n$sizes\n"
    return $path
}

proc in_project {folder script {fake ""}} {
    if {$fake ne ""} {
        set ::env(READOUTSIZER_NGSPICE) [list sh [file join $::root tests cases $fake.sh]]
    }
    cd $folder
    try {
        uplevel 1 $script
    } finally {
        cd $::root
        unset -nocomplain ::env(READOUTSIZER_NGSPICE)
    }
}

test verify-no-predicted {sizes without predictions fail and point to the size command} -body {
    in_project [project no_predicted [sizes_case no_predicted unset predicted]] {
        ::readoutsizer::verify::verify csa_amp
    }
} -returnCodes error -result {sizes/csa_amp.tcl: predicted: missing, so there is nothing to verify (bin/readoutsizer size SPEC writes the sizes with their predictions)}

test verify-predicted-missing-device {predictions without one device fail naming it} -body {
    in_project [project missing_device [sizes_case predicted_missing_device unset predicted load_mir]] {
        ::readoutsizer::verify::verify csa_amp
    }
} -returnCodes error -result {sizes/csa_amp.tcl: predicted.load_mir: missing}

test verify-predicted-zero {a predicted gm of zero fails naming the key} -body {
    in_project [project zero [sizes_case predicted_zero set predicted pair_a gm 0.0]] {
        ::readoutsizer::verify::verify csa_amp
    }
} -returnCodes error -result {sizes/csa_amp.tcl: predicted.pair_a.gm: 0.0 is not positive}

test verify-template-field {a bench field with no value fails naming the template, field and sizes} -body {
    set folder [project template sizes/csa_amp.tcl]
    set template [file join $folder templates verify_csa_amp.sp]
    write_text $template "[read_text $template]Cextra out 0 \${nosuch.c}\n"
    in_project $folder {
        ::readoutsizer::verify::verify csa_amp
    } verify_ngspice_values
} -returnCodes error -result {templates/verify_csa_amp.sp: no value for field ${nosuch.c} in sizes/csa_amp.tcl}

test verify-run-values {every value printed gives a row for every device} -body {
    set folder [project values sizes/csa_amp.tcl]
    in_project $folder {
        set result [::readoutsizer::verify::verify csa_amp]
    } verify_ngspice_values
    list [dict keys $result] [dict size [dict get $result tt]] \
        [format %.4g [dict get $result tt tail gm_simulated]] [dict get $result tt tail headroom]
} -result {tt 9 1e-05 0.0}

test verify-run-folder {the run folder holds the deck, the cell and the settings of signoff's runs} -body {
    set folder [project folder sizes/csa_amp.tcl]
    in_project $folder {
        ::readoutsizer::verify::verify csa_amp ss_cold
    } verify_ngspice_values
    set run [file join $folder build verify csa_amp ss_cold]
    set deck [read_text [file join $run deck.sp]]
    list \
        [lsort [glob -tails -directory $run -- * .spiceinit]] \
        [read_text [file join $run .spiceinit]] \
        [regexp -line {^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice ss$} $deck] \
        [regexp -line {^\.temp -40$} $deck] \
        [regexp -line {^\.include csa_amp\.spice$} $deck] \
        [llength [regexp -all -line -inline {^print } $deck]] \
        [regexp -line {^let casc_out_vdsat = @m\.xdut\.xcasc_out\.msky130_fd_pr__nfet_01v8_lvt\[vdsat\]$} $deck]
} -result {{.spiceinit csa_amp.spice deck.sp ngspice.log} {set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
} 1 1 1 9 1}

test verify-run-all {--corner all runs the seven corners, each in its own folder} -body {
    set folder [project all sizes/csa_amp.tcl]
    in_project $folder {
        set result [::readoutsizer::verify::verify csa_amp [::readoutsizer::verify::corners all]]
        set report [::readoutsizer::verify::report csa_amp $result]
    } verify_ngspice_values
    list [dict keys $result] \
        [llength [glob -directory [file join $folder build verify csa_amp] -type d *]] \
        [llength [regexp -all -line -inline {^  \S+ +tail +0 mV$} $report]] \
        [dict exists $result tt tail gm_predicted] [dict exists $result ss_cold tail gm_predicted]
} -result {{tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot} 7 7 1 0}

test verify-run-exit {a non-zero exit names the corner and shows the log} -body {
    in_project [project exit sizes/csa_amp.tcl] {
        ::readoutsizer::verify::verify csa_amp
    } verify_ngspice_exit
} -returnCodes error -match glob -result {ngspice run for corner tt, every device: ngspice failed: exit status 1
last lines of build/verify/csa_amp/tt/ngspice.log:
*fake ngspice: giving up with exit status 1}

test verify-run-error-line {an error line names the corner and the device it mentions} -body {
    in_project [project error sizes/csa_amp.tcl] {
        ::readoutsizer::verify::verify csa_amp
    } verify_ngspice_error
} -returnCodes error -match glob -result {ngspice run for corner tt, device casc_out: ngspice reported an error in line 46 of the log: Error: no such parameter nosuch of @m.xdut.xcasc_out.msky130_fd_pr__nfet_01v8_lvt
last lines of build/verify/csa_amp/tt/ngspice.log:
*fake ngspice: done}

test verify-run-missing-value {a value missing from the output names the corner and the device} -body {
    in_project [project missing sizes/csa_amp.tcl] {
        ::readoutsizer::verify::verify csa_amp
    } verify_ngspice_missing
} -returnCodes error -match glob -result {ngspice run for corner tt, device casc_mir: no gm (casc_mir_gm) in the ngspice output
last lines of build/verify/csa_amp/tt/ngspice.log:
*fake ngspice: done}

test verify-run-garbled-value {a value that is not a number names the corner and the device} -body {
    in_project [project garbled sizes/csa_amp.tcl] {
        ::readoutsizer::verify::verify csa_amp
    } verify_ngspice_garbled
} -returnCodes error -match glob -result {ngspice run for corner tt, device load_out: id (load_out_id) is 'nan', not a number
*}

cleanupTests
