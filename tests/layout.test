# Layout generators of csa_amp, csa_feedback and shaper, run in Magic as the Makefile runs them

package require tcltest 2.5
namespace import ::tcltest::*
cd [file dirname [file dirname [file normalize [info script]]]]

set scratch build/tests/layout
file delete -force -- $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The committed sizes with one regsub edit on a line, written as a case to the
# scratch folder
proc sizes_case {name pattern replacement} {
    set text [read_text sizes/csa_amp.tcl]
    if {![regsub -line $pattern $text $replacement text]} {
        error "sizes/csa_amp.tcl: no line matches $pattern, so the $name case cannot be built"
    }
    set path $::scratch/cases/$name.tcl
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The committed sizes without one top-level section
proc sizes_without {name section} {
    set kept {}
    set skipping 0
    foreach line [split [read_text sizes/csa_amp.tcl] \n] {
        if {[regexp "^$section \\\{" $line]} {
            set skipping 1
        }
        if {!$skipping} {
            lappend kept $line
        }
        if {$skipping && $line eq "\}"} {
            set skipping 0
        }
    }
    if {[llength $kept] == [llength [split [read_text sizes/csa_amp.tcl] \n]]} {
        error "sizes/csa_amp.tcl: no $section section, so the $name case cannot be built"
    }
    set path $::scratch/cases/$name.tcl
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join $kept \n]
    close $channel
    return $path
}

# pair_b without its closing brace
proc garbled_sizes {} {
    sizes_case garbled {^(\s*pair_b\s+\{.*)\}$} {\1}
}

# Runs a generator (csa_amp unless named) and gives its exit status and
# stderr. A template, if given, replaces the generator's own.
proc run_layout {sizes gds {generator csa_amp} {template ""}} {
    set base $::scratch/[file rootname [file tail $gds]]
    set rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
    set status [catch {
        exec env SIZES=$sizes GDS=$gds TEMPLATE=$template magic -dnull -noconsole -rcfile $rcfile \
            layout/$generator.tcl < /dev/null > $base.stdout 2> $base.stderr
    } message options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} {
            set code "error: $message"
        }
    }
    list $code [read_text $base.stderr]
}

# Gives the outcome of a run that must fail, in words.
proc layout_failure {sizes gds {generator csa_amp} {template ""}} {
    lassign [run_layout $sizes $gds $generator $template] code errors
    set message [lsearch -inline -regexp [split $errors \n] "^$generator layout: "]
    if {$message eq ""} {
        set message "no $generator layout: line on stderr: [string trim $errors]"
    }
    list [expr {$code == 0 ? "exit 0" : "exit nonzero"}] \
        [expr {[file exists $gds] ? "GDS written" : "no GDS"}] $message
}

proc gds_header {path} {
    if {![file exists $path]} {
        return "no GDS"
    }
    set channel [open $path rb]
    set bytes [read $channel 4]
    close $channel
    binary scan $bytes H* hex
    return $hex
}

test layout-real-sizes {the committed sizes give a GDS and exit 0} -body {
    set gds $scratch/csa_amp.gds
    lassign [run_layout sizes/csa_amp.tcl $gds] code errors
    list $code [gds_header $gds]
} -result {0 00060002}

test layout-garbled-sizes {a garbled sizes dict fails with no GDS} -body {
    layout_failure [garbled_sizes] $scratch/garbled.gds
} -match glob -result {{exit nonzero} {no GDS} {csa_amp layout: *}}

test layout-missing-sizes {a missing sizes file fails naming it} -body {
    layout_failure $scratch/no_such_sizes.tcl $scratch/missing.gds
} -match glob -result "{exit nonzero} {no GDS} {csa_amp layout: *$scratch/no_such_sizes.tcl*}"

test layout-missing-nf {a device without nf fails naming nf} -body {
    layout_failure [sizes_case missing_nf {^(\s*pair_a\s+\{.*) nf [0-9]+} {\1}] $scratch/missing_nf.gds
} -match glob -result {{exit nonzero} {no GDS} {csa_amp layout: *nf*}}

test layout-stale-gds {a failed run leaves no earlier GDS at the path} -setup {
    set channel [open $scratch/stale.gds w]
    puts $channel "earlier run"
    close $channel
} -body {
    layout_failure [garbled_sizes] $scratch/stale.gds
} -match glob -result {{exit nonzero} {no GDS} {csa_amp layout: *}}

test layout-resistor-garbled {a resistor entry with an odd number of words fails naming it, with no GDS} -body {
    layout_failure [sizes_case resistor_garbled {^(\s*deg_out\s+\{.*) r [^ ]+(\})$} {\1 r\2}] \
        $scratch/resistor_garbled.gds
} -match glob -result {{exit nonzero} {no GDS} {csa_amp layout: *resistors.deg_out*}}

test layout-resistor-missing-units {a resistor without units fails naming units, with no GDS} -body {
    layout_failure [sizes_case resistor_missing_units {^(\s*deg_out\s+\{.*) units [0-9]+} {\1}] \
        $scratch/resistor_missing_units.gds
} -match glob -result {{exit nonzero} {no GDS} {csa_amp layout: *resistors.deg_out.units*}}

test layout-resistors-missing {sizes without a resistors section fail, with no GDS} -body {
    layout_failure [sizes_without resistors_missing resistors] $scratch/resistors_missing.gds
} -match glob -result {{exit nonzero} {no GDS} {csa_amp layout: *resistors section is missing*}}

test layout-resistor-renamed {a sizes file that lacks deg_mir fails naming it, with no GDS} -body {
    layout_failure [sizes_case resistor_renamed {^(\s*)deg_mir(\s)} {\1deg_spare\2}] \
        $scratch/resistor_renamed.gds
} -match glob -result {{exit nonzero} {no GDS} {csa_amp layout: *resistor deg_mir is missing*}}

test layout-resistor-three-units {a resistor of three series units draws and exits 0} -body {
    set gds $scratch/three_units.gds
    set sizes [sizes_case three_units {^(\s*deg_out\s+\{.*) units 1 } {\1 units 3 }]
    lassign [run_layout $sizes $gds] code errors
    list $code [gds_header $gds]
} -result {0 00060002}

# csa_feedback, drawn from its template

test layout-feedback-real-sizes {the committed sizes and template give a GDS and exit 0} -body {
    set gds $scratch/csa_feedback.gds
    lassign [run_layout sizes/csa_feedback.tcl $gds csa_feedback] code errors
    list $code [gds_header $gds]
} -result {0 00060002}

test layout-feedback-garbled {a sizes file with an open brace fails naming it, and the earlier GDS is gone} -setup {
    set channel [open $scratch/feedback_garbled.gds w]
    puts $channel "earlier run"
    close $channel
} -body {
    layout_failure tests/cases/layout_feedback_garbled.tcl $scratch/feedback_garbled.gds csa_feedback
} -match glob -result {{exit nonzero} {no GDS} {csa_feedback layout: tests/cases/layout_feedback_garbled.tcl: not a Tcl dict*}}

test layout-feedback-odd-entry {a device entry with an odd number of words fails naming the file and the entry} -body {
    layout_failure tests/cases/layout_feedback_odd_entry.tcl $scratch/feedback_odd_entry.gds csa_feedback
} -match glob -result {{exit nonzero} {no GDS} {csa_feedback layout: tests/cases/layout_feedback_odd_entry.tcl: devices.filter: not a Tcl dict*}}

test layout-feedback-unit-small {a unit whose w and l give another c fails naming capacitors.unit} -body {
    layout_failure tests/cases/layout_feedback_unit_small.tcl $scratch/feedback_unit_small.gds csa_feedback
} -match glob -result {{exit nonzero} {no GDS} {csa_feedback layout: tests/cases/layout_feedback_unit_small.tcl: capacitors.unit: 4.0 x 4.0 um gives * fF, not the 50 fF of c}}

test layout-feedback-spare-kind {a template instance of a kind that the sizes lack fails naming both files and the kind} -body {
    layout_failure sizes/csa_feedback.tcl $scratch/feedback_spare_kind.gds csa_feedback \
        tests/cases/layout_feedback_spare_kind.spice
} -match glob -result {{exit nonzero} {no GDS} {csa_feedback layout: tests/cases/layout_feedback_spare_kind.spice:4: Xspare is a spare_n, and sizes/csa_feedback.tcl has no devices.spare_n or capacitors.spare_n}}

test layout-feedback-resistor-line {a template line that is not an instance of a sized kind fails naming its line} -body {
    layout_failure sizes/csa_feedback.tcl $scratch/feedback_resistor_line.gds csa_feedback \
        tests/cases/layout_feedback_resistor_line.spice
} -match glob -result {{exit nonzero} {no GDS} {csa_feedback layout: tests/cases/layout_feedback_resistor_line.spice:4: cannot read 'Rleak in vss 1G' as *}}

test layout-feedback-unused-kind {a sizes entry that no template instance uses fails naming it} -body {
    layout_failure sizes/csa_feedback.tcl $scratch/feedback_unused_kind.gds csa_feedback \
        tests/cases/layout_feedback_one_device.spice
} -match glob -result {{exit nonzero} {no GDS} {csa_feedback layout: sizes/csa_feedback.tcl: devices.* is not used by tests/cases/layout_feedback_one_device.spice}}

test layout-feedback-nmos-body {an NMOS with its body off vss fails naming the instance} -body {
    layout_failure sizes/csa_feedback.tcl $scratch/feedback_nmos_body.gds csa_feedback \
        tests/cases/layout_feedback_nmos_on_vdd.spice
} -match glob -result {{exit nonzero} {no GDS} {csa_feedback layout: tests/cases/layout_feedback_nmos_on_vdd.spice:3: Xinv_fast_n has its body on vdd, but every nfet_01v8_lvt of csa_feedback sits on vss}}

# shaper, drawn from its template and both sizes files

# The committed shaper and OTA sizes in a folder of their own, with one
# regsub edit on one of them (file shaper or shaper_ota, or "" for none)
proc shaper_sizes_case {name file pattern replacement} {
    set folder $::scratch/cases/$name
    file mkdir $folder
    foreach source {shaper shaper_ota} {
        set text [read_text sizes/$source.tcl]
        if {$source eq $file && ![regsub -all -line $pattern $text $replacement text]} {
            error "sizes/$source.tcl: no line matches $pattern, so the $name case cannot be built"
        }
        set channel [open $folder/$source.tcl w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder/shaper.tcl
}

# The committed shaper template with one regsub edit, applied to every match
proc shaper_template_case {name pattern replacement} {
    set text [read_text templates/shaper.spice]
    if {![regsub -all -line $pattern $text $replacement text]} {
        error "templates/shaper.spice: no line matches $pattern, so the $name case cannot be built"
    }
    set path $::scratch/cases/$name.spice
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Two resistor units of r1 put before .ends
proc shaper_with_units {name lines} {
    set units [join [lmap line $lines {string cat $line " \${r1.model} L=\${r1.l}"}] \n]
    shaper_template_case $name {^\.ends shaper$} "$units\n.ends shaper"
}

test layout-shaper-real-sizes {the committed sizes and template give a GDS and exit 0} -body {
    set gds $scratch/shaper.gds
    lassign [run_layout sizes/shaper.tcl $gds shaper] code errors
    list $code [gds_header $gds]
} -result {0 00060002}

test layout-shaper-garbled {a sizes file with an open brace fails naming it, and the earlier GDS is gone} -setup {
    set channel [open $scratch/shaper_garbled.gds w]
    puts $channel "earlier run"
    close $channel
} -body {
    layout_failure tests/cases/layout_shaper_garbled.tcl $scratch/shaper_garbled.gds shaper
} -match glob -result {{exit nonzero} {no GDS} {shaper layout: tests/cases/layout_shaper_garbled.tcl: not a Tcl dict*}}

test layout-shaper-ota-missing {a sizes folder without the OTA's sizes fails naming the missing file} -body {
    set sizes [shaper_sizes_case ota_missing "" "" ""]
    file delete [file dirname $sizes]/shaper_ota.tcl
    layout_failure $sizes $scratch/shaper_ota_missing.gds shaper
} -match glob -result "{exit nonzero} {no GDS} {shaper layout: $scratch/cases/ota_missing/shaper_ota.tcl: sizes file not found}"

test layout-shaper-ota-clash {an OTA device named like a shaper device fails naming both files} -body {
    set sizes [shaper_sizes_case ota_clash shaper_ota {\minput_p\M} inv_n]
    layout_failure $sizes $scratch/shaper_ota_clash.gds shaper
} -match glob -result "{exit nonzero} {no GDS} {shaper layout: $scratch/cases/ota_clash/shaper_ota.tcl: devices.inv_n is also devices.inv_n of $scratch/cases/ota_clash/shaper.tcl}"

test layout-shaper-wrong-cell {a sizes file of another cell fails naming it} -body {
    set sizes [shaper_sizes_case wrong_cell shaper {^cell shaper$} {cell csa_amp}]
    layout_failure $sizes $scratch/shaper_wrong_cell.gds shaper
} -match glob -result "{exit nonzero} {no GDS} {shaper layout: $scratch/cases/wrong_cell/shaper.tcl: cell is 'csa_amp', not shaper}"

test layout-shaper-ota-wrong-cell {an OTA sizes file of another cell fails naming it} -body {
    set sizes [shaper_sizes_case ota_wrong_cell shaper_ota {^cell shaper_ota$} {cell csa_amp}]
    layout_failure $sizes $scratch/shaper_ota_wrong_cell.gds shaper
} -match glob -result "{exit nonzero} {no GDS} {shaper layout: $scratch/cases/ota_wrong_cell/shaper_ota.tcl: cell is 'csa_amp', not shaper_ota}"

test layout-shaper-ota-resistors {an OTA sizes file with resistors fails, since only its devices are drawn} -body {
    set sizes [shaper_sizes_case ota_resistors shaper_ota {^bias \{$} \
        "resistors {\n    spare {type res_high_po w 0.35 l 5.0 units 1 r 5.0e3}\n}\nbias \{"]
    layout_failure $sizes $scratch/shaper_ota_resistors.gds shaper
} -match glob -result "{exit nonzero} {no GDS} {shaper layout: $scratch/cases/ota_resistors/shaper_ota.tcl: resistors: only the devices of shaper_ota are drawn}"

test layout-shaper-two-unit-sizes {capacitors of two unit sizes fail, since one array takes one size} -body {
    source sizer/sizes.tcl
    set c [format %.4e [::readoutsizer::sizes::capacitance cap_mim_m3_1 7.0 7.0]]
    set sizes [shaper_sizes_case two_unit_sizes shaper {^(\s*c1\s+\{type cap_mim_m3_1) c \S+ w \S+ l \S+} \
        "\\1 c $c w 7.0 l 7.0"]
    layout_failure $sizes $scratch/shaper_two_unit_sizes.gds shaper
} -match glob -result {{exit nonzero} {no GDS} {shaper layout: */shaper.tcl: capacitors.c1.w is 7.0 and capacitors.cz.w is 9.84, but one array takes units of one size}}

test layout-shaper-spare-kind {a template instance of a kind in neither sizes file fails naming both files and the kind} -body {
    layout_failure sizes/shaper.tcl $scratch/shaper_spare_kind.gds shaper tests/cases/layout_shaper_spare_kind.spice
} -match glob -result {{exit nonzero} {no GDS} {shaper layout: tests/cases/layout_shaper_spare_kind.spice:4: Xspare is a spare_n, and sizes/shaper.tcl with sizes/shaper_ota.tcl has no devices.spare_n, resistors.spare_n or capacitors.spare_n}}

test layout-shaper-resistor-body {a resistor unit with its body off vss fails naming the instance} -body {
    layout_failure sizes/shaper.tcl $scratch/shaper_resistor_body.gds shaper tests/cases/layout_shaper_resistor_body.spice
} -match glob -result {{exit nonzero} {no GDS} {shaper layout: tests/cases/layout_shaper_resistor_body.spice:4: Xr1_1 has its body on vdd, but every res_high_po of shaper sits on vss}}

test layout-shaper-ota-unused {an OTA device that the template leaves out fails naming the OTA's sizes file} -body {
    set template [shaper_template_case ota_unused {^Xota[12]_sink [^\n]*\n(\+[^\n]*\n)*} ""]
    layout_failure sizes/shaper.tcl $scratch/shaper_ota_unused.gds shaper $template
} -match glob -result "{exit nonzero} {no GDS} {shaper layout: sizes/shaper_ota.tcl: devices.sink is not used by $scratch/cases/ota_unused.spice}"

test layout-shaper-unit-missing {a template with one cz unit fewer than the sizes give fails naming the kind} -body {
    set template [shaper_template_case unit_missing {^Xcz_20 [^\n]*\n} ""]
    layout_failure sizes/shaper.tcl $scratch/shaper_unit_missing.gds shaper $template
} -match glob -result "{exit nonzero} {no GDS} {shaper layout: $scratch/cases/unit_missing.spice: 19 units of cz, but capacitors.cz.units of sizes/shaper.tcl is 20}"

test layout-shaper-resistor-shorted {a resistor unit with both ends on one net fails naming it} -body {
    set template [shaper_with_units resistor_shorted {{Xr1_shorted stage1 stage1 vss}}]
    layout_failure sizes/shaper.tcl $scratch/shaper_resistor_shorted.gds shaper $template
} -match glob -result "{exit nonzero} {no GDS} {shaper layout: $scratch/cases/resistor_shorted.spice:*: Xr1_shorted has both ends on stage1}"

test layout-shaper-resistor-loop {resistor units in a loop that touches no other net fail naming one of them} -body {
    set template [shaper_with_units resistor_loop {{Xr1_loop_a loop_x loop_y vss} {Xr1_loop_b loop_y loop_x vss}}]
    layout_failure sizes/shaper.tcl $scratch/shaper_resistor_loop.gds shaper $template
} -match glob -result "{exit nonzero} {no GDS} {shaper layout: $scratch/cases/resistor_loop.spice:*: Xr1_loop_a is in a loop of resistor units with no end on another net}"

test layout-shaper-long-string {a resistor string wider than a row is cut into pieces, drawn with exit 0} -body {
    set lines {}
    for {set k 1} {$k <= 300} {incr k} {
        lappend lines "Xr1_long_$k long_[expr {$k - 1}] long_$k vss"
    }
    set gds $scratch/shaper_long_string.gds
    lassign [run_layout sizes/shaper.tcl $gds shaper [shaper_with_units long_string $lines]] code errors
    list $code [gds_header $gds]
} -result {0 00060002}

cleanupTests
