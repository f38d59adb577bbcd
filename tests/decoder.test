# Gain decoder and switch states of csa_feedback, simulated on the schematic

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::decoder {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable netlist [file join $root cells csa_feedback.spice]
    variable scratch [file join $root build tests decoder]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

    # setting -> g1 g0 and the capacitors that the architecture closes
    variable settings {
        9p2  {0 0 {1 2 3 4}}
        18p4 {0 1 {1 2 3}}
        36p8 {1 0 {1 2}}
        73p6 {1 1 {1}}
    }

    # levels on the ports while the states are read: out and vref_out apart, so a plate shows where it is
    variable levels {out 0.80 vref_out 0.65 in 0.45}
    variable tolerance 1e-3
}

proc ::decoder::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Node that the bench probes for a net of the cell; the bench names its port nets as the cell does
proc ::decoder::probe {path net} {
    if {![regexp -line {^\.subckt\s+csa_feedback\s+(.*)$} [read_text $path] -> ports]} {
        error "$path: no .subckt csa_feedback line"
    }
    expr {$net in $ports ? $net : "xdut.$net"}
}

# Gate nets of the netlist's instances: name -> {drain gate source}
proc ::decoder::instances {path} {
    set text [string map {"\n+" " "} [read_text $path]]
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__[np]fet} $line -> name drain gate source]} {
            dict set found [string tolower $name] [list $drain $gate $source]
        }
    }
    if {[dict size $found] == 0} {
        error "$path: no MOS instances"
    }
    return $found
}

# One operating point of the cell at g1 g0 fast; returns net -> voltage for the nets asked
proc ::decoder::operating_point {name g1 g0 fast nets} {
    variable netlist
    variable scratch
    variable pdk
    variable levels
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ngbehavior=hsa"
    close $init

    set lines [list "* decoder $name" \
        ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include $netlist" \
        "Vdd vdd 0 1.2" \
        "Vout out 0 [dict get $levels out]" \
        "Vref vref_out 0 [dict get $levels vref_out]" \
        "Vin in 0 [dict get $levels in]" \
        "Vbk vbk 0 1.2" \
        "Vg1 g1 0 [expr {$g1 ? 1.2 : 0}]" \
        "Vg0 g0 0 [expr {$g0 ? 1.2 : 0}]" \
        "Vfast fast 0 [expr {$fast ? 1.2 : 0}]" \
        "Xdut in out vref_out fast g1 g0 vbk pz1 pz2 pz4 mirror_gate vdd 0 csa_feedback" \
        ".control" "op"]
    foreach net $nets {
        lappend lines "print v($net)"
    }
    lappend lines ".endc" ".end"
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel

    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b deck.sp >& run.log} message]
    cd $here
    set log [read_text [file join $folder run.log]]
    if {$code || [regexp -nocase {(?n)^\s*error} $log]} {
        error "$name: ngspice failed, see [file join $folder run.log]"
    }
    set values [dict create]
    foreach net $nets {
        if {![regexp "(?n)^v\\([string map {. \\.} $net]\\) = (\\S+)" $log -> value]} {
            error "$name: no value for $net in [file join $folder run.log]"
        }
        dict set values $net $value
    }
    return $values
}

# Each of the capacitors' switches, closed or open: an NMOS gate at vdd and its PMOS gate at vss, or the reverse
proc ::decoder::switch_state {values gates name} {
    variable tolerance
    lassign [dict get $gates $name] ngate pgate
    set n [dict get $values $ngate]
    set p [dict get $values $pgate]
    if {abs($n - 1.2) < $tolerance && abs($p) < $tolerance} {
        return closed
    }
    if {abs($n) < $tolerance && abs($p - 1.2) < $tolerance} {
        return open
    }
    return "half ($ngate $n V, $pgate $p V)"
}

proc ::decoder::table {fast} {
    variable netlist
    variable settings
    variable levels
    variable tolerance
    set found [instances $netlist]
    set gates [dict create]
    foreach gate {series1 series2 series3 series4 park1 park2 park3 park4 sense_out sense_ref} {
        foreach side {n p} {
            if {![dict exists $found ${gate}_$side]} {
                error "$netlist: no instance X${gate}_$side"
            }
        }
        dict set gates $gate [list [probe $netlist [lindex [dict get $found ${gate}_n] 1]] \
            [probe $netlist [lindex [dict get $found ${gate}_p] 1]]]
    }
    if {![dict exists $found fast_switch]} {
        error "$netlist: no instance Xfast_switch"
    }
    set fast_gate [probe $netlist [lindex [dict get $found fast_switch] 1]]
    set nets [lsort -unique [concat {*}[dict values $gates] $fast_gate pz1 pz2 pz4 \
        xdut.plate1 xdut.plate2 xdut.plate3 xdut.plate4]]

    set rows {}
    dict for {setting row} $settings {
        lassign $row g1 g0 closed
        set values [operating_point ${setting}_$fast $g1 $g0 $fast $nets]
        set states {}
        foreach k {1 2 3 4} {
            set plate [dict get $values xdut.plate$k]
            set where [expr {abs($plate - [dict get $levels out]) < $tolerance ? "out"
                : abs($plate - [dict get $levels vref_out]) < $tolerance ? "vref_out" : "floating at $plate V"}]
            lappend states [switch_state $values $gates series$k] [switch_state $values $gates park$k] $where
        }
        set replica [expr {1 + [Level [dict get $values pz1]] + 2 * [Level [dict get $values pz2]] \
            + 4 * [Level [dict get $values pz4]]}]
        lappend rows $setting [list $states $replica [Level [dict get $values $fast_gate]] \
            [switch_state $values $gates sense_out] [switch_state $values $gates sense_ref]]
    }
    return $rows
}

# 1 at vdd, 0 at vss, anything else fails
proc ::decoder::Level {value} {
    variable tolerance
    if {abs($value - 1.2) < $tolerance} {return 1}
    if {abs($value) < $tolerance} {return 0}
    return "half ($value V)"
}

proc ::decoder::expected {fast} {
    variable settings
    set rows {}
    dict for {setting row} $settings {
        lassign $row g1 g0 closed
        set states {}
        set units 0
        foreach k {1 2 3 4} {
            set on [expr {!$fast && $k in $closed}]
            lappend states [expr {$on ? "closed" : "open"}] [expr {$on ? "open" : "closed"}] \
                [expr {$on ? "out" : "vref_out"}]
            if {$k in $closed} {
                incr units [lindex {1 1 2 4} $k-1]
            }
        }
        # the pole-zero replica's tail goes as 1/Cf: one unit at 8C
        lappend rows $setting [list $states [expr {8 / $units}] $fast \
            [expr {$fast ? "open" : "closed"}] [expr {$fast ? "closed" : "open"}]]
    }
    return $rows
}

test decoder-settings {every setting closes its capacitors, parks the open ones on vref_out and sets the replica} -body {
    set result {}
    foreach {setting row} [::decoder::table 0] {expected_setting expected_row} [::decoder::expected 0] {
        if {$row ne $expected_row} {
            lappend result "$setting: $row, expected $expected_row"
        }
    }
    join $result \n
} -result {}

test decoder-fast {with fast high every series switch is open, every plate on vref_out and the fast-start switch closed} -body {
    set result {}
    foreach {setting row} [::decoder::table 1] {expected_setting expected_row} [::decoder::expected 1] {
        if {$row ne $expected_row} {
            lappend result "$setting: $row, expected $expected_row"
        }
    }
    join $result \n
} -result {}

test decoder-missing-instance {a netlist without the fast-start switch fails} -setup {
    set path [file join $::decoder::scratch missing.spice]
    file mkdir $::decoder::scratch
    set channel [open $path w]
    puts $channel [regsub -all -line {^Xfast_switch .*$} [::decoder::read_text $::decoder::netlist] {}]
    close $channel
} -body {
    set saved $::decoder::netlist
    set ::decoder::netlist $path
    try {
        ::decoder::table 0
    } finally {
        set ::decoder::netlist $saved
    }
} -returnCodes error -match glob -result {*no instance*fast_switch*}

cleanupTests
