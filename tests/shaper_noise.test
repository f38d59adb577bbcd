# Hand ENC lines of the shaper against the chain bench's noise groups on the schematic at tt

package require tcltest 2.5
namespace import ::tcltest::*
cd [file dirname [file dirname [file normalize [info script]]]]
source sizer/enc.tcl

namespace eval ::shaper_noise {
    variable scratch [file normalize build/tests/shaper_noise]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable cells {csa_amp csa_feedback shaper}
    variable tolerance 0.25
    variable result {}
}

proc ::shaper_noise::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::shaper_noise::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The bench as signoff runs it: its body behind the corner header, the three
# cells in cells.spice of the run folder, then the share script on that folder.
proc ::shaper_noise::bench {} {
    variable scratch
    variable pdk
    variable cells
    variable result
    if {[dict size $result]} {
        return $result
    }
    set folder [file join $scratch tt]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    write_text [file join $folder cells.spice] [join [lmap cell $cells {read_text cells/$cell.spice}] \n]

    set kept {}
    foreach line [lrange [split [read_text benches/chain.sp] \n] 1 end] {
        if {[regexp -nocase {^\s*\.(lib|include|inc|end)\M} $line] && ![regexp -nocase {^\s*\.endc\M} $line]} {
            continue
        }
        lappend kept $line
    }
    set deck [join [list "* chain at tt" ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 27" ".option seed=1 rshunt=1e15 itl1=500" ".include cells.spice" {*}$kept ".end"] \n]
    write_text [file join $folder run.sp] $deck\n

    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b run.sp >& run.log} message]
    cd $here
    if {$code} {
        error "ngspice failed on the chain bench ($message), see $folder/run.log"
    }
    if {[catch {exec env SIGNOFF_DIR=$folder tclsh benches/csa_noise_shares.tcl {*}$cells 2>@1} shares]} {
        error "the share script failed on $folder: $shares"
    }
    set figures [dict create]
    foreach line [split $shares \n] {
        if {[regexp {^enc_(\w+)_e = (\S+)$} $line -> group value]} {
            dict set figures $group $value
        }
    }
    set result $figures
}

# The budget's shaper term, its parts and the pole-zero term, by the names of the bench's figures
proc ::shaper_noise::hand {} {
    set budget [::readoutsizer::enc::budget specs/csa.tcl -corner tt]
    set terms [dict get $budget terms]
    dict merge [dict get $terms shaper parts] [dict create shaper [dict get $terms shaper enc] \
        pole_zero [dict get $terms pole_zero enc]]
}

proc ::shaper_noise::compare {name} {
    variable tolerance
    set bench [bench]
    set hand [hand]
    foreach source {bench hand} {
        if {![dict exists [set $source] $name]} {
            error "no $name figure in the $source figures"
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

foreach name {shaper r1 stage2 ota1 ota2 pole_zero} {
    test shaper-noise-$name "the hand $name line at tt is within 25 percent of the chain bench's" -body {
        ::shaper_noise::compare $name
    } -result {}
}

cleanupTests
