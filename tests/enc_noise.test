# Hand ENC groups of csa_amp against the amplifier noise bench on the schematic at tt

package require tcltest 2.5
namespace import ::tcltest::*
cd [file dirname [file dirname [file normalize [info script]]]]
source sizer/enc.tcl

namespace eval ::enc_noise {
    variable scratch [file normalize build/tests/enc_noise]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable groups {input sinks degeneration cascodes loads tail}
    variable tolerance 0.15
    variable result {}
}

proc ::enc_noise::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::enc_noise::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The bench as signoff runs it: its body behind the corner header, the cell
# as cells.spice in the run folder, then the share script on that folder.
proc ::enc_noise::bench {} {
    variable scratch
    variable pdk
    variable result
    if {[dict size $result]} {
        return $result
    }
    set folder [file join $scratch tt]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    file copy cells/csa_amp.spice [file join $folder cells.spice]

    set kept {}
    foreach line [lrange [split [read_text benches/csa_noise.sp] \n] 1 end] {
        if {[regexp -nocase {^\s*\.(lib|include|inc|end)\M} $line] && ![regexp -nocase {^\s*\.endc\M} $line]} {
            continue
        }
        lappend kept $line
    }
    set deck [join [list "* csa_noise at tt" ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 27" ".option seed=1 rshunt=1e15" ".include cells.spice" {*}$kept ".end"] \n]
    write_text [file join $folder run.sp] $deck\n

    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b run.sp >& run.log} message]
    cd $here
    if {$code} {
        error "ngspice failed on the noise bench ($message), see $folder/run.log"
    }
    set shares [exec env SIGNOFF_DIR=$folder tclsh benches/csa_noise_shares.tcl 2>@1]
    set figures [dict create]
    foreach line [split $shares \n] {
        if {[regexp {^enc_(\w+)_e = (\S+)$} $line -> group value]} {
            dict set figures $group $value
        } elseif {[regexp {^enc_e = (\S+)$} $line -> value]} {
            dict set figures amplifier $value
        }
    }
    set result $figures
}

proc ::enc_noise::hand {} {
    set budget [::readoutsizer::enc::budget specs/csa.tcl -corner tt]
    dict set groups amplifier [dict get $budget terms amplifier enc]
    dict merge [dict get $budget groups] $groups
}

proc ::enc_noise::compare {name} {
    variable tolerance
    set bench [bench]
    set hand [hand]
    foreach source {bench hand} {
        if {![dict exists [set $source] $name]} {
            error "no $name group in the $source figures"
        }
    }
    set ratio [expr {[dict get $hand $name] / [dict get $bench $name]}]
    if {abs($ratio - 1) > $tolerance} {
        return [format "hand %.1f e- against the bench's %.1f e- (ratio %.2f)" \
            [dict get $hand $name] [dict get $bench $name] $ratio]
    }
    return ""
}

# The tt tables are built before the tests, so a missing one is a failure.
foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
    if {[llength [::readoutsizer::tables::lengths build/tables tt $device]] == 0} {
        error "no $device tables in build/tables/tt, build them with make tables-tt"
    }
}

foreach group [concat amplifier $::enc_noise::groups] {
    test enc-noise-$group "the hand $group share at tt is within 15 percent of the bench's" -body {
        ::enc_noise::compare $group
    } -result {}
}

cleanupTests
