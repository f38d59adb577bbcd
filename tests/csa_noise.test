# Checks of the CSA noise shares against hand ENC figures, broken inputs and the group rules

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::csa_noise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root benches csa_noise_shares.tcl]
    variable cases [file join $root tests cases]
    variable bench [file join $root tests cases csa_noise_ideal_bench.sp]
    variable scratch [file join $root build tests csa_noise]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable groups {input tail sinks degeneration cascodes loads other}
    variable feedback_groups {reset switches fast_switch logic}
    variable amplifier_line "Xdut in vcsa out vbp vbn vbnc vdd 0 csa_amp"
    variable feedback_line "Xfeedback in out vref_out fast g1 g0 vbk pz1 pz2 pz4 vdd 0 csa_feedback"
    variable boltzmann 1.380649e-23
    variable electron 1.602176634e-19
    variable kelvin 300.15
    variable tau 0.88e-6
    variable high sky130_fd_pr__res_high_po_0p35
    variable xhigh sky130_fd_pr__res_xhigh_po_0p35
}

proc ::csa_noise::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::csa_noise::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::csa_noise::fresh {name} {
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    return $folder
}

proc ::csa_noise::ngspice {folder deck} {
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $deck >& run.log} message]
    cd $here
    if {$code} {
        error "ngspice failed in $folder: [lindex [split $message \n] 0]"
    }
}

# The ideal bench on a stand-in cell, laid out as signoff lays out a run folder, with the
# elements of an optional case file added to the bench.
proc ::csa_noise::simulate {name cell {added ""}} {
    variable bench
    variable pdk
    variable cases
    set folder [fresh $name]
    file copy [file join $cases $cell] [file join $folder cells.spice]
    set body [join [lrange [split [read_text $bench] \n] 1 end] \n]
    set lines [list \
        "* $name" \
        ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 27" \
        ".option seed=1 rshunt=1e15" \
        ".param vdd=1.2" \
        ".include cells.spice"]
    if {$added ne ""} {
        lappend lines [string trimright [read_text [file join $cases $added]] \n]
    }
    lappend lines $body .end
    write_text [file join $folder run.sp] [join $lines \n]\n
    ngspice $folder run.sp
    return $folder
}

# The strip resistor run, made once and copied by the tests that break it. The resistor is a
# bench element on the noiseless stand-in cell.
proc ::csa_noise::base {} {
    variable base_folder
    if {![info exists base_folder]} {
        set base_folder [simulate strip_resistor csa_noise_ideal_cell.spice csa_noise_strip_resistor.sp]
    }
    return $base_folder
}

proc ::csa_noise::copy {name} {
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file copy [base] $folder
    return $folder
}

# Runs the post script as signoff does, from the project root, with the cells named in args,
# and returns its exit code, its figures and what it wrote on stderr.
proc ::csa_noise::shares {folder args} {
    variable root
    variable script
    variable scratch
    set errors [file join $scratch shares.err]
    file mkdir $scratch
    set here [pwd]
    cd $root
    if {$folder eq ""} {
        set command [list env -u SIGNOFF_DIR [info nameofexecutable] $script {*}$args]
    } else {
        set command [list env SIGNOFF_DIR=$folder [info nameofexecutable] $script {*}$args]
    }
    set code [catch {exec {*}$command 2> $errors} output]
    cd $here
    set message [string trim [read_text $errors]]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    dict create code $code figures $figures errors $message output $output
}

proc ::csa_noise::figure {result name} {
    if {[dict get $result code]} {
        error "the shares failed: [dict get $result errors]"
    }
    if {![dict exists [dict get $result figures] $name]} {
        error "no $name in the shares output:\n[dict get $result output]"
    }
    dict get [dict get $result figures] $name
}

# A failed run leaves non-zero status, a message and no enc_e.
proc ::csa_noise::failed {result pattern} {
    set problems {}
    if {![dict get $result code]} {
        lappend problems "exit status 0"
    }
    if {[dict exists [dict get $result figures] enc_e]} {
        lappend problems "enc_e printed"
    }
    if {![regexp -nocase -- $pattern [dict get $result errors]]} {
        lappend problems "stderr '[dict get $result errors]' does not match '$pattern'"
    }
    join $problems {; }
}

# DC resistance of series chains, each given as model and unit lengths
proc ::csa_noise::resistances {chains} {
    variable pdk
    set folder [fresh resistance]
    set lines [list "* resistance" ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" ".temp 27"]
    set printed {}
    dict for {name chain} $chains {
        lassign $chain model lengths
        lappend lines "I$name 0 ${name}_0 1u"
        set index 0
        foreach length $lengths {
            set next [expr {$index == [llength $lengths] - 1 ? 0 : "${name}_[expr {$index + 1}]"}]
            lappend lines "X${name}_$index ${name}_$index $next 0 $model l=$length"
            incr index
        }
        lappend printed "let r_$name = v(${name}_0)/1u" "print r_$name"
    }
    lappend lines .control op {*}$printed .endc .end
    write_text [file join $folder deck.sp] [join $lines \n]\n
    ngspice $folder deck.sp
    set values [dict create]
    foreach line [split [read_text [file join $folder run.log]] \n] {
        if {[regexp {^r_(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    dict for {name chain} $chains {
        if {![dict exists $values $name]} {
            error "no resistance of $name in [file join $folder run.log]"
        }
    }
    return $values
}

# ENC of the thermal noise 4kT/R on the strip. The parallel factor of CR-RC^2 with equal
# time constants and no rise pole is 3 e^4 / 128, for a response scaled to a peak of one.
proc ::csa_noise::hand {resistance} {
    variable boltzmann
    variable electron
    variable kelvin
    variable tau
    set density [expr {4 * $boltzmann * $kelvin / $resistance}]
    expr {sqrt($density * $tau * 3 * exp(4) / 128) / $electron}
}

proc ::csa_noise::within {name value reference tolerance} {
    if {abs($value / $reference - 1) > $tolerance} {
        return [format "%s %.5g against %.5g by hand" $name $value $reference]
    }
    return ""
}

proc ::csa_noise::edit {path pattern replacement} {
    set text [read_text $path]
    if {[regsub -all -line -- $pattern $text $replacement text] == 0} {
        error "$path: nothing matches $pattern"
    }
    write_text $path $text
}

# resistances of the stand-in cells, measured once
proc ::csa_noise::resistance {name} {
    variable high
    variable xhigh
    variable measured
    if {![info exists measured]} {
        set measured [resistances [list \
            strip [list $high 1000] \
            xhigh [list $xhigh 100] \
            single [list $high 500] \
            chain [list $high {700 700 700}]]]
    }
    dict get $measured $name
}

# hand figures

test csa_noise_strip_resistor {one high-po resistor on the strip gives the hand ENC of 4kT/R} -body {
    set result [::csa_noise::shares [::csa_noise::base]]
    set hand [::csa_noise::hand [::csa_noise::resistance strip]]
    set misses [list \
        [::csa_noise::within enc_e [::csa_noise::figure $result enc_e] $hand 0.05] \
        [::csa_noise::within enc_other_e [::csa_noise::figure $result enc_other_e] $hand 0.05]]
    foreach group [lrange $::csa_noise::groups 0 end-1] {
        if {[::csa_noise::figure $result enc_${group}_e] != 0} {
            lappend misses "enc_${group}_e is not zero"
        }
    }
    join [lsearch -all -inline -not -exact $misses ""] \n
} -result {}

test csa_noise_printed_figures {the shares print enc_e and one figure for each group, and nothing else} -body {
    set result [::csa_noise::shares [::csa_noise::base]]
    ::csa_noise::figure $result enc_e
    set printed [lsort [dict keys [dict get $result figures]]]
    set named [lsort [concat enc_e [lmap group $::csa_noise::groups {string cat enc_ $group _e}]]]
    expr {$printed eq $named ? "" : "the shares print $printed, not $named"}
} -result {}

test csa_noise_xhigh_body_kit_fact {the kit's xhigh-po body carries no thermal noise in ngspice} -body {
    set folder [::csa_noise::simulate strip_xhigh csa_noise_strip_xhigh.spice]
    set result [::csa_noise::shares $folder]
    set enc [::csa_noise::figure $result enc_e]
    set hand [::csa_noise::hand [::csa_noise::resistance xhigh]]
    set misses {}
    if {$enc >= 0.1 * $hand} {
        lappend misses [format "enc_e %.4g is not far below %.4g of 4kT/R" $enc $hand]
    }
    if {![string match "*res_xhigh_po in xstrip*" [dict get $result errors]]} {
        lappend misses "no note of the xhigh-po body on stderr"
    }
    join $misses \n
} -result {}

# The single resistor and the chain of three trade places between the cell's degeneration and
# the bench's spare.
foreach {name cell degeneration spare} {
    csa_noise_two_groups csa_noise_two_groups.spice single chain
    csa_noise_two_groups_swapped csa_noise_two_groups_swapped.spice chain single
} {
    test $name "a degeneration resistor and a spare on the bench land in degeneration and other ($cell)" -body {
        set added [file rootname $cell].sp
        set result [::csa_noise::shares [::csa_noise::simulate $name $cell $added]]
        set first [::csa_noise::hand [::csa_noise::resistance $degeneration]]
        set second [::csa_noise::hand [::csa_noise::resistance $spare]]
        set misses [list \
            [::csa_noise::within enc_degeneration_e [::csa_noise::figure $result enc_degeneration_e] $first 0.05] \
            [::csa_noise::within enc_other_e [::csa_noise::figure $result enc_other_e] $second 0.05] \
            [::csa_noise::within enc_e [::csa_noise::figure $result enc_e] [expr {hypot($first, $second)}] 0.05]]
        if {[dict get $result errors] ne ""} {
            lappend misses "stderr '[dict get $result errors]' where nothing was expected"
        }
        foreach group {input tail sinks cascodes loads} {
            if {[::csa_noise::figure $result enc_${group}_e] != 0} {
                lappend misses "enc_${group}_e is not zero"
            }
        }
        join [lsearch -all -inline -not -exact $misses ""] \n
    } -result {}
}

# broken inputs

test csa_noise_missing_charge_gain {a log without charge_gain fails} -body {
    set folder [::csa_noise::copy no_charge_gain]
    ::csa_noise::edit [file join $folder run.log] {^charge_gain = .*$} {}
    ::csa_noise::failed [::csa_noise::shares $folder] {prints no charge_gain}
} -result {}

test csa_noise_bad_charge_gain {a charge_gain that is no positive number fails} -body {
    set misses {}
    foreach value {nan 0 -2.1e-07 2.1e-07x} {
        set folder [::csa_noise::copy bad_charge_gain]
        ::csa_noise::edit [file join $folder run.log] {^charge_gain = .*$} "charge_gain = $value"
        set problem [::csa_noise::failed [::csa_noise::shares $folder] {charge_gain is}]
        if {$problem ne ""} {
            lappend misses "$value: $problem"
        }
    }
    join $misses \n
} -result {}

test csa_noise_garbled_value {a contribution that is no number fails} -body {
    set misses {}
    foreach value {1.85x-04 nan -nan -1.851791e-04 {}} {
        set folder [::csa_noise::copy garbled_value]
        ::csa_noise::edit [file join $folder noise_contributions.txt] \
            {^(onoise_total_r\.xstrip\.x0\.rbody) = .*$} "\\1 = $value"
        set pattern [expr {$value eq "" ? {expected one name = value} : {not an rms noise voltage}}]
        set problem [::csa_noise::failed [::csa_noise::shares $folder] $pattern]
        if {$problem ne ""} {
            lappend misses "'$value': $problem"
        }
    }
    join $misses \n
} -result {}

test csa_noise_charge_gain_twice {a log with two charge_gain lines fails} -body {
    set folder [::csa_noise::copy charge_gain_twice]
    set path [file join $folder run.log]
    ::csa_noise::write_text $path "[::csa_noise::read_text $path]charge_gain = 2.0e-07\n"
    ::csa_noise::failed [::csa_noise::shares $folder] {prints charge_gain 2 times}
} -result {}

test csa_noise_repeated_or_missing_total {a repeated vector or a missing onoise_total fails} -body {
    set folder [::csa_noise::copy repeated_vector]
    set path [file join $folder noise_contributions.txt]
    set text [::csa_noise::read_text $path]
    regexp -line {^onoise_total_r\.xstrip\.x0\.rhead = .*$} $text line
    ::csa_noise::write_text $path "$text$line\n"
    set misses [list [::csa_noise::failed [::csa_noise::shares $folder] {appears twice}]]
    set folder [::csa_noise::copy missing_total]
    ::csa_noise::edit [file join $folder noise_contributions.txt] {^onoise_total = .*$} {}
    lappend misses [::csa_noise::failed [::csa_noise::shares $folder] {holds no onoise_total}]
    join [lsearch -all -inline -not -exact $misses ""] \n
} -result {}

test csa_noise_wrong_plot {contributions printed from the constants plot fail} -body {
    set folder [::csa_noise::copy wrong_plot]
    ::csa_noise::write_text [file join $folder noise_contributions.txt] \
        "false = 0.000000e+00\ntrue = 1.000000e+00\nboltz = 1.380649e-23\n"
    ::csa_noise::failed [::csa_noise::shares $folder] {no vector of the integrated noise plot}
} -result {}

test csa_noise_missing_files {a missing or unreadable file of the run folder fails} -body {
    set misses {}
    foreach file {noise_contributions.txt cells.spice run.sp run.log} {
        foreach how {missing unreadable} {
            set folder [::csa_noise::copy missing_file]
            file delete [file join $folder $file]
            if {$how eq "unreadable"} {
                file mkdir [file join $folder $file]
            }
            set problem [::csa_noise::failed [::csa_noise::shares $folder] "cannot read .*$file"]
            if {$problem ne ""} {
                lappend misses "$how $file: $problem"
            }
        }
    }
    set problem [::csa_noise::failed [::csa_noise::shares ""] {SIGNOFF_DIR is not set}]
    if {$problem ne ""} {
        lappend misses "no SIGNOFF_DIR: $problem"
    }
    join $misses \n
} -result {}

test csa_noise_no_subckt {cells without a csa_amp subckt fail} -body {
    set folder [::csa_noise::copy no_subckt]
    ::csa_noise::edit [file join $folder cells.spice] {csa_amp} csa_other
    ::csa_noise::failed [::csa_noise::shares $folder] {no \.subckt csa_amp}
} -result {}

test csa_noise_no_instance {a deck that does not instantiate csa_amp exactly once fails} -body {
    set folder [::csa_noise::copy no_instance]
    ::csa_noise::edit [file join $folder run.sp] {^Xdut .*$} {}
    ::csa_noise::failed [::csa_noise::shares $folder] {instantiates csa_amp 0 times}
} -result {}

# mapping

test csa_noise_unmapped_contribution {a contribution of no device of the cell or the deck fails} -body {
    set misses {}
    foreach line {
        onoise_total_r.xdut.xghost.x0.rbody
        onoise_total_rghost
        onoise_total.m.xelsewhere.msky130_fd_pr__nfet_01v8_lvt
    } {
        set folder [::csa_noise::copy unmapped]
        set path [file join $folder noise_contributions.txt]
        ::csa_noise::write_text $path "[::csa_noise::read_text $path]$line = 1.0e-12\n"
        set problem [::csa_noise::failed [::csa_noise::shares $folder] {holds no noisy device|maps to no device}]
        if {$problem ne ""} {
            lappend misses "$line: $problem"
        }
    }
    join $misses \n
} -result {}

# The extra device sits on the tail's nets, so that a group rule claims it.
test csa_noise_silent_device {a device of the cell without a contribution fails} -body {
    set folder [::csa_noise::copy silent]
    ::csa_noise::edit [file join $folder cells.spice] {^(Eamplifier .*)$} \
        "\\1\nXextra cs vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1"
    ::csa_noise::failed [::csa_noise::shares $folder] {no noise contribution from xextra}
} -result {}

# The strip run's two sources with the total moved just inside and just past 1 percent in power
test csa_noise_total_limit {a total more than 1 percent off the sum of its contributions fails} -body {
    set values [dict create]
    foreach line [split [::csa_noise::read_text [file join [::csa_noise::base] noise_contributions.txt]] \n] {
        if {[regexp {^onoise_total_r\.xstrip\.x0\.(rbody|rhead) = (\S+)$} $line -> part value]} {
            dict set values $part $value
        }
    }
    set sum [expr {[dict get $values rbody] ** 2 + [dict get $values rhead] ** 2}]
    set outcomes {}
    foreach ratio {0.9898 0.9902 1.0098 1.0102} {
        set folder [::csa_noise::copy total_limit]
        ::csa_noise::edit [file join $folder noise_contributions.txt] {^onoise_total = .*$} \
            [format "onoise_total = %.9e" [expr {sqrt($sum / $ratio)}]]
        set result [::csa_noise::shares $folder]
        lappend outcomes [expr {[dict get $result code] ? "fail" : "pass"}]
    }
    set outcomes
} -result {fail pass pass fail}

# Synthetic contributions for every device of a cell, each its own value, with the parts that
# ngspice adds to each source. Returns the power that each group should hold.
proc ::csa_noise::synthetic {folder cell expected} {
    variable amplifier_line
    synthetic_cells $folder [list $amplifier_line $cell $expected]
}

# The same for several cells, each given by its instance line, its devices' models and their groups
proc ::csa_noise::synthetic_cells {folder cells} {
    variable groups
    variable feedback_groups
    set lines {}
    set power [dict create]
    set instances {}
    foreach {line cell expected} $cells {
        lappend instances $line
        set name [lindex $line end]
        foreach group [dict get [list csa_amp [lrange $groups 0 end-1] csa_feedback $feedback_groups] $name] {
            dict set power $group 0.0
        }
    }
    dict set power other 0.0
    set index 0
    foreach {line cell expected} $cells {
        set instance [string tolower [lindex $line 0]]
        dict for {device group} $expected {
            incr index
            set value [expr {1e-6 * (1 + 0.37 * $index)}]
            set model [dict get $cell $device]
            if {[string match *res* $model]} {
                set body [expr {0.8 * $value}]
                set head [expr {0.6 * $value}]
                foreach {part part_value} [list rbody $body rhead $head] {
                    set name onoise_total_r.$instance.$device.x0.$part
                    lappend lines "$name = $part_value" "${name}_1overf = 0.000000e+00" "${name}_thermal = $part_value"
                }
            } else {
                set name onoise_total.m.$instance.$device.m$model
                lappend lines "$name = $value" "$name.1overf = [expr {0.3 * $value}]" "$name.id = [expr {0.9 * $value}]"
            }
            dict set power $group [expr {[dict get $power $group] + $value * $value}]
        }
    }
    foreach {name value} {onoise_total_rbench 2.0e-6 onoise_total.m.xreplica.msky130_fd_pr__pfet_01v8_lvt 3.0e-6} {
        lappend lines "$name = $value"
        dict set power other [expr {[dict get $power other] + $value * $value}]
    }
    set sum 0.0
    dict for {group value} $power {
        set sum [expr {$sum + $value}]
    }
    lappend lines [format "onoise_total = %.9e" [expr {sqrt($sum)}]]
    write_text [file join $folder noise_contributions.txt] [join [lsort $lines] \n]\n
    write_text [file join $folder run.sp] [join [concat {
        "* synthetic"
        ".include cells.spice"} $instances {
        "Rbench out 0 1meg"
        "Xreplica a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1"
        ".control"
        "print all > noise_contributions.txt"
        ".endc"
        ".end"}] \n]\n
    write_text [file join $folder run.log] "charge_gain = 1.0e-6\n"
    return $power
}

# Group of every device of a schematic cell by its name
proc ::csa_noise::named_groups {path} {
    set cell [dict create]
    set expected [dict create]
    foreach line [split [read_text $path] \n] {
        if {![regexp -nocase {^X(\w+) .* (sky130_fd_pr__\w+)} $line -> name model]} continue
        set name [string tolower $name]
        dict set cell x$name $model
        switch -glob -- $name {
            pair_* { set group input }
            tail { set group tail }
            sink_* { set group sinks }
            deg_out - deg_mir { set group degeneration }
            casc_* { set group cascodes }
            load_* { set group loads }
            dummy_* { set group other }
            default { error "$path: no group for the name of x$name" }
        }
        dict set expected x$name $group
    }
    list $cell $expected
}

proc ::csa_noise::compare {result power} {
    set misses {}
    dict for {group value} $power {
        set printed [figure $result enc_${group}_e]
        set reference [expr {sqrt($value) / 1.0e-6}]
        if {abs($printed - $reference) > 1e-4 * max($reference, 1)} {
            lappend misses [format "enc_%s_e %.6g where %.6g was expected" $group $printed $reference]
        }
    }
    join $misses \n
}

foreach {name path} [list \
    csa_noise_schematic_groups [file join $::csa_noise::cases csa_noise_schematic_cell.spice] \
    csa_noise_cell_groups [file join $::csa_noise::root cells csa_amp.spice]] {
    test $name "every device of [file tail $path] lands in the group of its name" -body {
        lassign [::csa_noise::named_groups $path] cell expected
        set folder [::csa_noise::fresh $name]
        file copy $path [file join $folder cells.spice]
        set power [::csa_noise::synthetic $folder $cell $expected]
        ::csa_noise::compare [::csa_noise::shares $folder] $power
    } -result {}
}

test csa_noise_schematic_dummies {shorted dummies of a schematic cell land in other, with a note} -body {
    set path [file join $::csa_noise::cases csa_noise_schematic_dummies.spice]
    lassign [::csa_noise::named_groups $path] cell expected
    set folder [::csa_noise::fresh schematic_dummies]
    file copy $path [file join $folder cells.spice]
    set power [::csa_noise::synthetic $folder $cell $expected]
    set result [::csa_noise::shares $folder]
    set misses [list [::csa_noise::compare $result $power]]
    foreach device {xdummy_pair_left xdummy_pair_right xdummy_tail xdummy_sink xdummy_deg_0 xdummy_deg_1} {
        if {![regexp "shorted dummies \[^\n\]*\\m$device\\M\[^\n\]* counted in other" [dict get $result errors]]} {
            lappend misses "no note of $device on stderr"
        }
    }
    join [lsearch -all -inline -not -exact $misses ""] \n
} -result {}

# The schematic case with one more device, given by its lines, in the folder of its name.
# Returns what the shares made of it.
proc ::csa_noise::unclaimed {name added} {
    set path [file join $::csa_noise::cases csa_noise_schematic_cell.spice]
    lassign [named_groups $path] cell expected
    foreach line $added {
        lassign [regexp -all -inline {\S+} $line] device
        set device [string tolower $device]
        dict set cell $device [lindex [regexp -all -inline {sky130_fd_pr__\w+} $line] 0]
        dict set expected $device other
    }
    set folder [fresh $name]
    set text [read_text $path]
    if {[regsub -line {^\.ends.*$} $text "[join $added \n]\n&" text] != 1} {
        error "$path: no .ends line"
    }
    write_text [file join $folder cells.spice] $text
    synthetic $folder $cell $expected
    shares $folder
}

# Each device is one terminal or one chain end away from a shorted dummy, or on live nets
# that no rule lists.
test csa_noise_unclaimed_device {a noisy device of the cell on live nets that matches no rule fails} -body {
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set resistor $::csa_noise::high
    set misses {}
    foreach {label added pattern} [list \
        drain [list "Xspare fold_out vdd vdd vdd $pfet W=8 L=0.5"] {xspare \(d=fold_out g=vdd s=vdd b=vdd\)} \
        gate [list "Xspare vdd in vdd vdd $pfet W=8 L=0.5"] {xspare \(d=vdd g=in s=vdd b=vdd\)} \
        source [list "Xspare vdd vdd cs vdd $pfet W=8 L=0.5"] {xspare \(d=vdd g=vdd s=cs b=vdd\)} \
        sink [list "Xspare fold_out vbn vss vss $nfet W=8 L=2"] {xspare \(d=fold_out g=vbn s=vss b=vss\)} \
        chain [list "Xspare_0 vdd spare_1 vss $resistor L=5" "Xspare_1 spare_1 vss vss $resistor L=5"] \
            {xspare_0 \(r0=vdd r1=spare_1 sub=vss, chain ends vdd vss\).*xspare_1 } \
        open [list "Xspare cs spare_open vss $resistor L=5"] {xspare \(r0=cs r1=spare_open sub=vss, chain ends cs\)}] {
        set result [::csa_noise::unclaimed unclaimed_$label $added]
        set problem [::csa_noise::failed $result "no group rule matches $pattern.*match(es)? no group rule"]
        if {$problem ne ""} {
            lappend misses "$label: $problem"
        }
    }
    join $misses \n
} -result {}

# Magic-style names for every inner net of the schematic case
test csa_noise_renamed_nets {a cell whose inner nets were renamed fails rather than filling other} -body {
    set path [file join $::csa_noise::cases csa_noise_schematic_cell.spice]
    lassign [::csa_noise::named_groups $path] cell expected
    set text [::csa_noise::read_text $path]
    set index 0
    foreach net {cs fold_out fold_mir deg_out deg_mir mir} {
        regsub -all "\\m$net\\M" $text "a_[expr {100 * [incr index] + 17}]_n340#" text
    }
    set folder [::csa_noise::fresh renamed_nets]
    ::csa_noise::write_text [file join $folder cells.spice] $text
    ::csa_noise::synthetic $folder $cell $expected
    set result [::csa_noise::shares $folder]
    set misses [list [::csa_noise::failed $result \
        {xtail \(d=a_117_n340# g=vbp s=vdd b=vdd\).*and 1 more.*11 noisy devices of csa_amp match no group rule}]]
    join [lsearch -all -inline -not -exact $misses ""] \n
} -result {}

# The schematic case as Magic extracts it: one device per finger, renumbered in another order,
# drain and source swapped on every other device, resistor ends swapped, the dummies added, and
# coupling capacitance between every two nets. A MIM capacitor stays one device, without noise.
# The csa_amp case, the default, gets the pair rows' four dummies with every terminal on vdd.
proc ::csa_noise::extracted {folder {path ""} {namer named_groups} {dummies ""}} {
    if {$path eq ""} {
        set path [file join $::csa_noise::cases csa_noise_schematic_cell.spice]
        foreach row {1 2} {
            foreach side {left right} {
                lappend dummies [list xdummy_${row}_$side {vdd vdd vdd vdd} sky130_fd_pr__pfet_01v8_lvt]
            }
        }
    }
    lassign [$namer $path] cell expected
    set devices {}
    set nets {}
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt* $line]} {
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
        }
        set at [lsearch -glob $words sky130_fd_pr__*]
        if {![string match X* $line] || $at < 0} continue
        set model [lindex $words $at]
        set fingers [expr {[string match *res* $model] || [string match *cap* $model] ? 1 : 2}]
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend devices [list [string tolower [lindex $words 0]] [lrange $words 1 $at-1] $model]
        }
        lappend nets {*}[lrange $words 1 $at-1]
    }
    foreach dummy $dummies {
        lappend devices $dummy
        if {![string match *cap* [lindex $dummy 2]]} {
            dict set expected [lindex $dummy 0] other
        }
    }

    set lines {}
    set new_cell [dict create]
    set new_expected [dict create]
    set index 0
    foreach device [lsort -decreasing -index 0 $devices] {
        lassign $device device_name device_nets model
        if {[string match *cap* $model]} {
            lappend lines "X$index [join $device_nets] $model w=4.84 l=4.84"
            incr index
            continue
        }
        if {[string match *res* $model]} {
            set device_nets [list [lindex $device_nets 1] [lindex $device_nets 0] [lindex $device_nets 2]]
        } elseif {$index % 2} {
            set device_nets [list [lindex $device_nets 2] [lindex $device_nets 1] [lindex $device_nets 0] [lindex $device_nets 3]]
        }
        lappend lines "X$index [join $device_nets] $model ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1"
        dict set new_cell x$index $model
        dict set new_expected x$index [dict get $expected $device_name]
        incr index
    }

    set nets [lsort -unique $nets]
    set count 0
    foreach first $nets {
        foreach second $nets {
            if {[string compare $first $second] < 0} {
                lappend lines "Cw[incr count] $first $second 1.5e-15"
            }
        }
    }
    write_text [file join $folder cells.spice] [join [concat \
        [list "* $name, extracted style" ".subckt $name [join $ports]"] $lines {.ends}] \n]\n
    list $new_cell $new_expected
}

test csa_noise_extracted_groups {the schematic case in extracted form gives the same groups} -body {
    set folder [::csa_noise::fresh extracted]
    lassign [::csa_noise::extracted $folder] cell expected
    set power [::csa_noise::synthetic $folder $cell $expected]
    ::csa_noise::compare [::csa_noise::shares $folder] $power
} -result {}

# CSA with its feedback cell

# Group of every device of a csa_feedback schematic by its name. Capacitors carry no noise and are left out.
proc ::csa_noise::feedback_groups {path} {
    set cell [dict create]
    set expected [dict create]
    foreach line [split [read_text $path] \n] {
        if {![regexp -nocase {^X(\w+) .* (sky130_fd_pr__\w+)} $line -> name model]} continue
        if {[string match *cap* $model]} continue
        set name [string tolower $name]
        dict set cell x$name $model
        switch -glob -- $name {
            reset_tail - pair_* - diode - mirror - filter* - replica_* - precharge - bypass - lift {
                set group reset
            }
            series* - park* - sense_* { set group switches }
            fast_switch { set group fast_switch }
            nand_* - nor_* - inv_* { set group logic }
            dummy_* - spare* { set group other }
            default { error "$path: no group for the name of x$name" }
        }
        dict set expected x$name $group
    }
    list $cell $expected
}

# Both schematic cases in one run folder, the feedback case given by its text, with synthetic
# contributions for every device. Returns what the shares made of it and the expected power.
proc ::csa_noise::feedback_run {name text {instances ""}} {
    variable cases
    variable amplifier_line
    variable feedback_line
    if {$instances eq ""} {
        set instances [list $amplifier_line $feedback_line]
    }
    set folder [fresh $name]
    set amplifier [file join $cases csa_noise_schematic_cell.spice]
    set feedback [file join $folder feedback.spice]
    write_text $feedback $text
    write_text [file join $folder cells.spice] "[read_text $amplifier]\n$text"
    lassign [named_groups $amplifier] amplifier_cell amplifier_expected
    lassign [feedback_groups $feedback] feedback_cell feedback_expected
    set power [synthetic_cells $folder [list \
        [lindex $instances 0] $amplifier_cell $amplifier_expected \
        [lindex $instances 1] $feedback_cell $feedback_expected]]
    list [shares $folder csa_amp csa_feedback] $power
}

foreach {name path} [list \
    csa_feedback_schematic_groups [file join $::csa_noise::cases csa_feedback_noise_schematic_cell.spice] \
    csa_feedback_cell_groups [file join $::csa_noise::root cells csa_feedback.spice]] {
    test $name "every device of [file tail $path] lands in the group of its name" -body {
        lassign [::csa_noise::feedback_run $name [::csa_noise::read_text $path]] result power
        ::csa_noise::compare $result $power
    } -result {}
}

test csa_feedback_printed_figures {the shares of both cells print enc_e and one figure for each group of either} -body {
    set path [file join $::csa_noise::cases csa_feedback_noise_schematic_cell.spice]
    lassign [::csa_noise::feedback_run feedback_printed [::csa_noise::read_text $path]] result power
    ::csa_noise::figure $result enc_e
    set printed [dict keys [dict get $result figures]]
    set named [concat enc_e [lmap group [concat [lrange $::csa_noise::groups 0 end-1] \
        $::csa_noise::feedback_groups other] {string cat enc_ $group _e}]]
    expr {$printed eq $named ? "" : "the shares print $printed, not $named"}
} -result {}

# Extracted style with the MIM array's shorted dummies and two shorted MOS dummies on vss
test csa_feedback_extracted_groups {the feedback case in extracted form gives the same groups} -body {
    set folder [::csa_noise::fresh feedback_extracted]
    set dummies {}
    foreach index {1 2 3 4} {
        lappend dummies [list xdummy_mim_$index {vss vss} sky130_fd_pr__cap_mim_m3_1]
    }
    foreach side {left right} {
        lappend dummies [list xdummy_switch_$side {vss vss vss vss} sky130_fd_pr__nfet_01v8_lvt]
    }
    lassign [::csa_noise::extracted $folder \
        [file join $::csa_noise::cases csa_feedback_noise_schematic_cell.spice] \
        ::csa_noise::feedback_groups $dummies] cell expected
    set amplifier [file join $::csa_noise::cases csa_noise_schematic_cell.spice]
    lassign [::csa_noise::named_groups $amplifier] amplifier_cell amplifier_expected
    set path [file join $folder cells.spice]
    ::csa_noise::write_text $path "[::csa_noise::read_text $amplifier]\n[::csa_noise::read_text $path]"
    set power [::csa_noise::synthetic_cells $folder [list \
        $::csa_noise::amplifier_line $amplifier_cell $amplifier_expected \
        $::csa_noise::feedback_line $cell $expected]]
    set result [::csa_noise::shares $folder csa_amp csa_feedback]
    set misses [list [::csa_noise::compare $result $power]]
    if {![regexp {shorted dummies [^\n]* counted in other} [dict get $result errors]]} {
        lappend misses "no note of the shorted dummies on stderr"
    }
    join [lsearch -all -inline -not -exact $misses ""] \n
} -result {}

# The feedback case with lines added before its .ends, or with the devices of its names left out
proc ::csa_noise::feedback_text {{added {}} {dropped {}}} {
    set path [file join $::csa_noise::cases csa_feedback_noise_schematic_cell.spice]
    set kept {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^X(\w+) } $line -> name]} {
            set name [string tolower $name]
            if {[lsearch -exact [lmap pattern $dropped {string match $pattern $name}] 1] >= 0} continue
        }
        if {[string match .ends* $line]} {
            lappend kept {*}$added
        }
        lappend kept $line
    }
    join $kept \n
}

# Each device is one terminal away from a device that a rule claims.
test csa_feedback_unclaimed_device {a noisy device of csa_feedback on live nets that matches no rule fails} -body {
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set misses {}
    foreach {label line pattern} [list \
        strip "Xspare in fast vss vss $nfet W=1.2 L=0.35" {xspare \(d=in g=fast s=vss b=vss\)} \
        tail "Xspare sense vbk vdd vdd $pfet W=1.2 L=8" {xspare \(d=sense g=vbk s=vdd b=vdd\)} \
        park "Xspare plate1 release out vss $pfet W=1.2 L=0.35" {xspare \(d=plate1 g=release s=out b=vss\)} \
        mirror "Xspare out mirror_gate vss vss $nfet W=1.2 L=4" {xspare \(d=out g=mirror_gate s=vss b=vss\)} \
        logic "Xspare e2 g1 vss vss $nfet W=1.2 L=0.35" {xspare \(d=e2 g=g1 s=vss b=vss\)}] {
        lassign [::csa_noise::feedback_run unclaimed_feedback_$label [::csa_noise::feedback_text [list $line]]] result
        set problem [::csa_noise::failed $result "no group rule matches $pattern.*a noisy device of csa_feedback matches no group rule"]
        if {$problem ne ""} {
            lappend misses "$label: $problem"
        }
    }
    join $misses \n
} -result {}

test csa_feedback_renamed_nets {a feedback cell whose inner nets were renamed fails rather than filling other} -body {
    set text [::csa_noise::feedback_text]
    set index 0
    foreach net {reset_source diode mirror_gate sense plate1 plate2 plate3 plate4 release drive} {
        regsub -all "\\m$net\\M" $text "a_[expr {100 * [incr index] + 17}]_n340#" text
    }
    lassign [::csa_noise::feedback_run feedback_renamed $text] result power
    ::csa_noise::failed $result {noisy devices of csa_feedback match no group rule}
} -result {}

# Every device of one group left out, so every device left still matches a rule
test csa_feedback_missing_group {a feedback cell with no device in one of its groups fails} -body {
    set misses {}
    foreach {group dropped} {
        reset {reset_tail pair_* diode mirror filter* replica_* precharge bypass lift}
        switches {series* park* sense_*}
        fast_switch {fast_switch}
        logic {nand_* nor_* inv_*}
    } {
        set text [::csa_noise::feedback_text {} $dropped]
        lassign [::csa_noise::feedback_run feedback_missing_$group $text] result power
        set problem [::csa_noise::failed $result "no device of csa_feedback falls in group $group\\M"]
        if {$problem ne ""} {
            lappend misses "$group: $problem"
        }
    }
    join $misses \n
} -result {}

test csa_feedback_instances {a deck without the feedback instance, or with two, fails} -body {
    set text [::csa_noise::feedback_text]
    set misses {}
    foreach {label instances pattern} [list \
        none [list $::csa_noise::amplifier_line "Rstand_in out in 1meg"] {instantiates csa_feedback 0 times} \
        two [list $::csa_noise::amplifier_line "$::csa_noise::feedback_line\nXsecond in out vref_out fast g1 g0 vbk pz1 pz2 pz4 vdd 0 csa_feedback"] \
            {instantiates csa_feedback 2 times}] {
        set folder [::csa_noise::fresh feedback_instances_$label]
        set amplifier [file join $::csa_noise::cases csa_noise_schematic_cell.spice]
        ::csa_noise::write_text [file join $folder feedback.spice] $text
        ::csa_noise::write_text [file join $folder cells.spice] "[::csa_noise::read_text $amplifier]\n$text"
        lassign [::csa_noise::named_groups $amplifier] amplifier_cell amplifier_expected
        ::csa_noise::synthetic_cells $folder [list [lindex $instances 0] $amplifier_cell $amplifier_expected]
        set path [file join $folder run.sp]
        ::csa_noise::edit $path {^Rbench .*$} "[lindex $instances 1]\n&"
        set problem [::csa_noise::failed [::csa_noise::shares $folder csa_amp csa_feedback] $pattern]
        if {$problem ne ""} {
            lappend misses "$label: $problem"
        }
    }
    join $misses \n
} -result {}

test csa_feedback_cell_arguments {an unknown cell or a cell named twice fails} -body {
    set path [file join $::csa_noise::cases csa_feedback_noise_schematic_cell.spice]
    set folder [file join $::csa_noise::scratch feedback_arguments]
    lassign [::csa_noise::feedback_run feedback_arguments [::csa_noise::read_text $path]] result power
    set misses [list \
        [::csa_noise::failed [::csa_noise::shares $folder csa_amp shaper] {no group rules for cell 'shaper'}] \
        [::csa_noise::failed [::csa_noise::shares $folder csa_amp csa_feedback csa_amp] {cell csa_amp is named twice}]]
    join [lsearch -all -inline -not -exact $misses ""] \n
} -result {}

# ENC of full shot noise 2qI on the strip, for a CR-RC^2 scaled to a peak of one
proc ::csa_noise::shot {current} {
    variable electron
    variable tau
    expr {sqrt(2 * $electron * $current * $tau * 3 * exp(4) / 128) / $electron}
}

# The committed bench on the ideal amplifier and the shot-noise stand-in of csa_feedback, laid out
# as signoff lays out a run folder: the bench's own model and cell lines give way to the run's.
proc ::csa_noise::simulate_feedback {name reset_current fast_current} {
    variable root
    variable cases
    variable pdk
    set folder [fresh $name]
    write_text [file join $folder cells.spice] [join [list \
        [read_text [file join $cases csa_noise_ideal_cell.spice]] \
        [read_text [file join $cases csa_feedback_noise_ideal_cell.spice]]] \n]
    set bench [split [read_text [file join $root benches csa_feedback_noise.sp]] \n]
    set body [lsearch -all -inline -not -regexp [lrange $bench 1 end] {(?i)^\.(lib|include)\M}]
    set lines [list \
        "* $name" \
        ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 27" \
        ".option seed=1 rshunt=1e15" \
        ".param vdd=1.2" \
        ".param reset_current=$reset_current fast_current=$fast_current" \
        ".include cells.spice" \
        {*}$body]
    write_text [file join $folder run.sp] [join $lines \n]
    ngspice $folder run.sp
    return $folder
}

# The reset and fast-start stand-ins carry unequal currents, in both orders, so a factor of 2 in
# either share or a swap between them shows.
test csa_feedback_shot_noise {2qI on the strip in the reset and fast-start groups gives the hand ENC} -body {
    set misses {}
    foreach {reset fast} {200e-12 50e-12 50e-12 200e-12} {
        set result [::csa_noise::shares [::csa_noise::simulate_feedback shot_$reset $reset $fast] \
            csa_amp csa_feedback]
        set label "reset $reset A, fast start $fast A"
        lappend misses \
            [::csa_noise::within "$label: enc_reset_e" [::csa_noise::figure $result enc_reset_e] [::csa_noise::shot $reset] 0.05] \
            [::csa_noise::within "$label: enc_fast_switch_e" [::csa_noise::figure $result enc_fast_switch_e] [::csa_noise::shot $fast] 0.05] \
            [::csa_noise::within "$label: enc_e" [::csa_noise::figure $result enc_e] [::csa_noise::shot [expr {$reset + $fast}]] 0.05]
        foreach group [concat [lrange $::csa_noise::groups 0 end] switches logic] {
            if {[::csa_noise::figure $result enc_${group}_e] > 0.01} {
                lappend misses "$label: enc_${group}_e is [::csa_noise::figure $result enc_${group}_e], not near zero"
            }
        }
    }
    join [lsearch -all -inline -not -exact $misses ""] \n
} -result {}

cleanupTests
