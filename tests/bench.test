# Checks of the CSA open-loop bench against hand figures and the cell's own devices

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [info script]] spice_bench.tcl]

namespace eval ::bench {
    namespace import ::spice_bench::*
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches csa_open_loop.sp]
    variable cases [file join $root tests cases]
    variable scratch [file join $root build tests bench]
    variable headroom {tail pair_a pair_b sink_out sink_mir casc_out casc_mir load_out load_mir}
}

proc ::bench::body {} {
    variable deck
    ::spice_bench::body $deck
}

proc ::bench::netlist_only {} {
    ::spice_bench::netlist_only [body]
}

# One ngspice run in its own folder, with the corner header that signoff puts in front.
proc ::bench::run {name cell body {corner tt} {temperature 27}} {
    variable scratch
    ::spice_bench::run [file join $scratch $name] [list $cell] $body $corner $temperature
}

# Hand model of the ideal amplifier in tests/cases/open_loop_ideal_amp.spice with the bench's load.
namespace eval ::bench::ideal {
    variable gfirst 1e-3
    variable rfirst 1e3
    variable cfirst 10.61e-12
    variable gout 0.35e-3
    variable rout 10e6
    variable cout 50e-15
    variable cin 0.5e-12
    variable cstrip 5e-12
    variable cf 200e-15
    variable rf 500e6
}

proc ::bench::ideal::admittances {frequency} {
    variable rfirst
    variable cfirst
    variable gfirst
    variable gout
    variable rout
    variable cout
    variable cin
    variable cstrip
    variable cf
    variable rf
    set w [expr {2*acos(-1)*$frequency}]
    set first [::bench::cdiv [list [expr {$gfirst*$rfirst}] 0] [list 1 [expr {$w*$rfirst*$cfirst}]]]
    dict create \
        gain [::bench::cmul [list $gout 0] $first] \
        out [list [expr {1/$rout}] [expr {$w*$cout}]] \
        feedback [list [expr {1/$rf}] [expr {$w*$cf}]] \
        strip [list 0 [expr {$w*$cstrip}]] \
        input [list 0 [expr {$w*$cin}]]
}

# Return ratio of the loop with the amplifier's control voltage broken.
proc ::bench::ideal::loop_gain {frequency} {
    set y [admittances $frequency]
    set yf [dict get $y feedback]
    set ystrip [::bench::cadd [dict get $y strip] [dict get $y input]]
    set denominator [::bench::cadd [::bench::cmul [dict get $y out] [::bench::cadd $yf $ystrip]] [::bench::cmul $yf $ystrip]]
    ::bench::cdiv [::bench::cmul [dict get $y gain] $yf] $denominator
}

# v(out)/v(in) with 1 V injected between the strip and the amplifier input.
proc ::bench::ideal::open_loop {frequency} {
    set y [admittances $frequency]
    set g [dict get $y gain]
    set yo [dict get $y out]
    set yf [dict get $y feedback]
    set ys [dict get $y strip]
    set yi [dict get $y input]
    # out:   (yo+yf) vout - yf vs = -g (vs+1)
    # strip: -yf vout + (yf+ys+yi) vs = -yi
    set a11 [::bench::cadd $yo $yf]
    set a12 [::bench::cadd [::bench::csub {0 0} $yf] $g]
    set b1 [::bench::csub {0 0} $g]
    set a21 [::bench::csub {0 0} $yf]
    set a22 [::bench::cadd [::bench::cadd $yf $ys] $yi]
    set b2 [::bench::csub {0 0} $yi]
    set det [::bench::csub [::bench::cmul $a11 $a22] [::bench::cmul $a12 $a21]]
    set vout [::bench::cdiv [::bench::csub [::bench::cmul $b1 $a22] [::bench::cmul $a12 $b2]] $det]
    set vstrip [::bench::cdiv [::bench::csub [::bench::cmul $a11 $b2] [::bench::cmul $a21 $b1]] $det]
    ::bench::cdiv $vout [::bench::cadd $vstrip {1 0}]
}

proc ::bench::ideal::crossing {} {
    set low 1e3
    set high 1e9
    if {[::bench::cabs [loop_gain $low]] <= 1 || [::bench::cabs [loop_gain $high]] >= 1} {
        error "the hand loop gain does not cross 0 dB between $low and $high Hz"
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        if {[::bench::cabs [loop_gain $middle]] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low*$high)}]
}

test open_loop_ideal_amp {DC gain and phase margin of an ideal amplifier match the hand figures} -body {
    set result [::bench::run ideal_amp [file join $::bench::cases open_loop_ideal_amp.spice] [::bench::body]]
    set open_loop_db [::bench::figure $result open_loop_db]
    set pm_deg [::bench::figure $result pm_deg]
    set ugf_mhz [::bench::figure $result ugf_mhz]

    set hand_db [expr {20*log10([::bench::cabs [::bench::ideal::open_loop 0.01]])}]
    set ugf [::bench::ideal::crossing]
    set hand_pm [expr {180 + [::bench::carg [::bench::ideal::loop_gain $ugf]]}]
    set misses {}
    if {abs($open_loop_db - $hand_db) > 0.2} {
        lappend misses [format "open_loop_db %.2f against %.2f by hand" $open_loop_db $hand_db]
    }
    if {abs($pm_deg - $hand_pm) > 1.0} {
        lappend misses [format "pm_deg %.2f against %.2f by hand" $pm_deg $hand_pm]
    }
    if {abs($ugf_mhz/($ugf/1e6) - 1) > 0.02} {
        lappend misses [format "ugf_mhz %.3f against %.3f by hand" $ugf_mhz [expr {$ugf/1e6}]]
    }
    join $misses \n
} -result {}

test open_loop_replica_vdsat {replica headroom figures match the cell's own devices at tt, at rest and lifted} -body {
    set cell [file join $::bench::root cells csa_amp.spice]
    set result [::bench::run replica_bench $cell [::bench::body]]

    # same netlist at the low end of the vcsa window, margins read from the cell's own devices
    set lines {.control set\ num_threads=1 op}
    set lifted {}
    foreach device $::bench::headroom {
        set type [expr {$device in {tail pair_a pair_b load_out load_mir} ? "pfet" : "nfet"}]
        set m "@m.xdut.x$device.msky130_fd_pr__${type}_01v8_lvt"
        lappend lines "let ${device}_own = 1e3*(abs($m\[vds\]) - abs($m\[vdsat\]))" "print ${device}_own"
        lappend lifted "let ${device}_top_own = 1e3*(abs($m\[vds\]) - abs($m\[vdsat\]))" "print ${device}_top_own"
    }
    lappend lines {alter vlift dc = 0.35} op {*}$lifted .endc
    set own [::bench::run replica_own $cell "[::bench::netlist_only]\n[join $lines \n]"]

    # the bench prints every figure once per end of the window, the low end first
    set misses {}
    foreach device $::bench::headroom {
        foreach name [list ${device} ${device}_top] {
            set bench [lindex [::bench::figures $result ${name}_mv] 0]
            set direct [::bench::figure $own ${name}_own]
            if {abs($bench - $direct) > 2.0} {
                lappend misses [format "%s_mv %.1f against %.1f from the cell" $name $bench $direct]
            }
        }
    }
    join $misses \n
} -result {}

test open_loop_no_crossing {a loop that never reaches 0 dB voids the run} -body {
    set result [::bench::run no_gain_amp [file join $::bench::cases open_loop_no_gain_amp.spice] [::bench::body]]
    set figures [dict get $result figures]
    list \
        [expr {[llength [dict get $result failed]] + [llength [dict get $result errors]] > 0}] \
        [dict exists $figures ugf_mhz] [dict exists $figures pm_deg] \
        [expr {[dict exists $figures open_loop_db] && [dict get $figures open_loop_db] < 0}]
} -result {1 0 0 1}

cleanupTests
