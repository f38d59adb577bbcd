# Helpers that run a committed bench on stand-in cells as signoff runs it, and read its figures

namespace eval ::spice_bench {
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    namespace export figures figure cadd csub cmul cdiv cabs carg
}

proc ::spice_bench::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The deck without its title, model library, cell includes and .end, as signoff runs it.
proc ::spice_bench::body {deck} {
    set lines [lrange [split [read_text $deck] \n] 1 end]
    set kept {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.(lib|include|inc|end)\M} $line]
                && ![regexp -nocase {^\s*\.endc\M} $line]} {
            continue
        }
        lappend kept $line
    }
    if {![regexp -nocase {(?n)^\.control\M} [join $kept \n]]} {
        error "$deck: no .control block"
    }
    return [join $kept \n]
}

proc ::spice_bench::netlist_only {body} {
    set kept {}
    set inside 0
    foreach line [split $body \n] {
        if {[regexp -nocase {^\s*\.control\M} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\s*\.endc\M} $line]} {
            set inside 0
        } elseif {!$inside} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# Starts one ngspice run in a fresh folder, with the corner header that signoff puts in front and
# one .include for each cell file. Several runs can go at once, one folder each.
proc ::spice_bench::start {folder cells body {corner tt} {temperature 27}} {
    variable pdk
    file delete -force $folder
    file mkdir $folder
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $init

    set lines [list \
        "* [file tail $folder]" \
        ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
        ".temp $temperature" \
        ".option seed=1 rshunt=1e15" \
        ".param vdd=1.2"]
    foreach cell $cells {
        lappend lines ".include $cell"
    }
    lappend lines $body .end
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel

    set here [pwd]
    cd $folder
    set code [catch {open |[list ngspice -b deck.sp >& run.log] w} pipe]
    cd $here
    if {$code} {
        error "[file tail $folder]: ngspice did not start ($pipe)"
    }
    dict create folder $folder pipe $pipe
}

# Waits for a run and reads its log.
proc ::spice_bench::finish {run} {
    set code [catch {close [dict get $run pipe]} message]
    set log [file join [dict get $run folder] run.log]
    if {![file exists $log]} {
        error "[file tail [dict get $run folder]]: ngspice left no log ($message)"
    }
    parse [read_text $log] $code $message $log
}

proc ::spice_bench::run {folder cells body {corner tt} {temperature 27}} {
    finish [start $folder $cells $body $corner $temperature]
}

# Figures, failed measures, error lines and unreadable figure lines of a log. A log without
# ngspice's closing note was cut short. A max or min measure prints its time after the value.
proc ::spice_bench::parse {text code message log} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set reading [string map [list N $number] {^(N)(?:\s+(?:at|from|to)\s*=\s*N)*$}]
    set figures [dict create]
    set failed {}
    set errors {}
    set garbled {}
    if {$code} {
        lappend errors "ngspice exited with an error: [lindex [split $message \n] 0]"
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> figure value]} {
            if {[regexp $reading $value -> value]} {
                dict lappend figures [string tolower $figure] $value
            } else {
                lappend garbled [string trim $line]
            }
        } elseif {[regexp -nocase {^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed} $line -> figure]} {
            lappend failed [string tolower $figure]
        } elseif {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small} $line]} {
            lappend errors [string trim $line]
        }
    }
    if {![regexp {(?n)^Note: Simulation executed from \.control section\s*$} $text]} {
        lappend errors "the log ends before the .control section finished"
    }
    dict create figures $figures failed $failed errors $errors garbled $garbled log $log
}

# Every value printed under a name, in order. With a count, exactly that many must be there (a
# bench prints one per end of the vcsa window).
proc ::spice_bench::figures {result name {count ""}} {
    set problems [concat [dict get $result failed] [dict get $result errors] [dict get $result garbled]]
    if {[llength $problems]} {
        error "the run failed ([join $problems {; }]), see [dict get $result log]"
    }
    set figures [dict get $result figures]
    if {![dict exists $figures $name]} {
        error "no figure $name in [dict get $result log]"
    }
    set values [dict get $figures $name]
    if {$count ne "" && [llength $values] != $count} {
        error "$name printed [llength $values] times in [dict get $result log], not $count"
    }
    return $values
}

proc ::spice_bench::figure {result name} {
    lindex [figures $result $name] 0
}

# complex numbers as {re im}
proc ::spice_bench::cadd {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc ::spice_bench::csub {a b} {list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]}
proc ::spice_bench::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc ::spice_bench::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc ::spice_bench::cabs {a} {expr {hypot([lindex $a 0], [lindex $a 1])}}
proc ::spice_bench::carg {a} {expr {atan2([lindex $a 1], [lindex $a 0])*180/acos(-1)}}
