# Hand ENC equations, the noise budget of the CSA and the sweep of its input pair

foreach {command file} {::readoutsizer::size::devices size.tcl} {
    if {[info commands $command] eq ""} {
        source -encoding utf-8 [file join [file dirname [file normalize [info script]]] $file]
    }
}

namespace eval ::readoutsizer::enc {
    variable charge 1.602176634e-19
    variable boltzmann 1.380649e-23

    # The flicker exponent ef of the lvt model cards, so that the 1/f term
    # follows the slope that ngspice uses between 1 kHz and the shaper band.
    variable flicker_slopes {pfet_01v8_lvt 0.88 nfet_01v8_lvt 1.2}
    variable reference_frequency 1e3

    # integration grid, in steps per tau and per decade of frequency
    variable time_steps 500
    variable frequency_steps 400

    variable shaping_cache [dict create]

    # The sweep ends where a pair side would be wider than this (um), far
    # past the ENC minimum. Near VGS = 0 the noise columns hold only the
    # simulator's rounding.
    variable widest 2048
}

proc ::readoutsizer::enc::Fail {message} {
    return -code error -errorcode {READOUTSIZER ENC} $message
}

proc ::readoutsizer::enc::Options {caller known required words} {
    set settings [dict create]
    if {[llength $words] % 2} {
        Fail "$caller: options come in pairs ([join $words { }])"
    }
    foreach {flag value} $words {
        if {![dict exists $known $flag]} {
            Fail "$caller: unknown option '$flag' (expected [join [dict keys $known] {, }])"
        }
        set name [dict get $known $flag]
        if {[dict exists $settings $name]} {
            Fail "$caller: option $flag is given twice"
        }
        dict set settings $name $value
    }
    foreach name $required {
        if {![dict exists $settings $name]} {
            set flag [lindex [dict keys $known] [lsearch -exact [dict values $known] $name]]
            Fail "$caller: option $flag is missing"
        }
    }
    return $settings
}

proc ::readoutsizer::enc::Number {caller what value {lowest positive}} {
    if {![::readoutsizer::sizes::IsNumber $value]} {
        Fail "$caller: $what '$value' is not a number"
    }
    set number [::readoutsizer::sizes::Value $value]
    if {$lowest eq "positive" ? !($number > 0) : !($number >= 0)} {
        Fail "$caller: $what '$value' is not [expr {$lowest eq "positive" ? "positive" : "zero or positive"}]"
    }
    return $number
}

# shaping factors
#
# A charge Q that arrives at t = 0 gives Q w(t) at the shaper output, where
# w is the step response of the CSA rise pole and the shaper, scaled to a
# peak of one. With one-sided densities e_w (V^2/Hz), e_r at f_r = 1 kHz
# for the 1/f part of slope a, and i_n (A^2/Hz), all at the strip node of
# total capacitance C,
#
#   (q ENC)^2 = C^2 e_w F_v / tau
#             + C^2 e_r f_r (2 pi f_r tau)^(a - 1) F_f
#             + i_n tau F_i
#
#   F_v = (tau / 2) integral of w'(t)^2 dt
#   F_i = 1 / (2 tau) integral of w(t)^2 dt
#   F_f = integral over x = omega tau of x^(2 - a) |W(x)|^2 dx
#
# with W(x) the Fourier transform of w divided by tau. For a = 1, e_r f_r is
# the usual 1/f coefficient A_f and the middle term is C^2 A_f F_f. For
# CR-RC with equal time constants and no rise, F_v = F_i = e^2/8,
# F_f = e^2/2, and the peak is 1/e of the step at t = tau. The rise is the
# time constant of a single pole in front of the shaper (a 10 to 90 percent
# rise of 2.2 times that). With -times the CR and each RC stage take their
# own time constants, the CR's first, in place of tau and -order, and tau
# only scales the factors.
proc ::readoutsizer::enc::shaping {args} {
    variable shaping_cache
    set settings [Options shaping {-order order -rise rise -tau tau -slope slope -times times} {tau} $args]
    set settings [dict merge {rise 0 slope 1} $settings]
    set tau [Number shaping tau [dict get $settings tau]]
    set rise [Number shaping rise [dict get $settings rise] zero]
    set slope [Number shaping slope [dict get $settings slope] zero]
    if {$slope >= 2} {
        Fail "shaping: slope $slope gives no finite 1/f factor (it must be under 2)"
    }
    if {[dict exists $settings times]} {
        if {[dict exists $settings order]} {
            Fail "shaping: -order and -times both give the number of stages, so only one may be given"
        }
        set times [dict get $settings times]
        if {[catch {llength $times} count] || $count < 2 || $count > 9} {
            Fail "shaping: times '$times' is not a list of 2 to 9 time constants (the CR's, then one per RC stage)"
        }
        set ratios [lmap time $times {expr {[Number shaping "time constant" $time] / $tau}}]
    } else {
        set order [expr {[dict exists $settings order] ? [dict get $settings order] : 2}]
        if {![regexp {^[1-9][0-9]*$} $order] || $order > 8} {
            Fail "shaping: order '$order' is not a whole number from 1 to 8"
        }
        set ratios [lrepeat [expr {$order + 1}] 1.0]
    }

    set ratio [expr {$rise / $tau}]
    set key [list $ratios $ratio $slope]
    if {![dict exists $shaping_cache $key]} {
        dict set shaping_cache $key [Factors $ratios $ratio $slope]
    }
    set factors [dict get $shaping_cache $key]
    dict set factors peak_time [expr {[dict get $factors peak_time] * $tau}]
    return $factors
}

# Factors in time normalised to tau, for the CR and RC time constants over
# tau (ratios) and a rise pole of ratio times tau
proc ::readoutsizer::enc::Factors {ratios ratio slope} {
    variable time_steps
    variable frequency_steps
    set order [expr {[llength $ratios] - 1}]

    # The step response is stepped with the exact transition matrix of the
    # chain, so a fast rise pole needs no finer step.
    lassign [Chain $ratios $ratio] matrix input
    set step [expr {min(1.0, [::tcl::mathfunc::min {*}$ratios]) / $time_steps}]
    lassign [Discrete $matrix $input $step] transition forcing
    set count [llength $input]
    set state [lrepeat $count 0.0]
    if {$ratio == 0} {
        lset state 0 1.0
    }
    set end [expr {int(ceil(60 * ([::tcl::mathfunc::max {*}$ratios] + $ratio) / $step))}]
    set outputs {}
    set slopes {}
    for {set index 0} {$index <= $end} {incr index} {
        lassign [Output $state $ratios] value derivative
        lappend outputs $value
        lappend slopes $derivative
        set state [lmap row $transition offset $forcing {
            set sum $offset
            foreach element $row value $state {
                set sum [expr {$sum + $element * $value}]
            }
            set sum
        }]
    }

    # peak, where the exact derivative changes sign
    set peak_index -1
    for {set index 1} {$index < [llength $slopes]} {incr index} {
        if {[lindex $slopes $index] <= 0 && [lindex $slopes $index-1] > 0} {
            set peak_index [expr {$index - 1}]
            break
        }
    }
    if {$peak_index < 0} {
        Fail "shaping: no peak in the step response of order $order"
    }
    set before [lindex $slopes $peak_index]
    set after [lindex $slopes $peak_index+1]
    set part [expr {$before / ($before - $after)}]
    set peak_time [expr {($peak_index + $part) * $step}]
    set peak [expr {[lindex $outputs $peak_index] + 0.5 * $before * $part * $step}]

    # time integrals, trapezoidal
    set squares [expr {-([lindex $outputs 0] ** 2 + [lindex $outputs end] ** 2) / 2.0}]
    set slope_squares [expr {-([lindex $slopes 0] ** 2 + [lindex $slopes end] ** 2) / 2.0}]
    foreach value $outputs derivative $slopes {
        set squares [expr {$squares + $value * $value}]
        set slope_squares [expr {$slope_squares + $derivative * $derivative}]
    }
    set squares [expr {$squares * $step / ($peak * $peak)}]
    set slope_squares [expr {$slope_squares * $step / ($peak * $peak)}]

    # 1/f factor over ln x, from 1e-9 to 1e9
    set cr_ratio [lindex $ratios 0]
    set span [expr {18 * log(10)}]
    set points [expr {18 * $frequency_steps}]
    set sum 0.0
    for {set index 0} {$index <= $points} {incr index} {
        set x [expr {1e-9 * exp($span * $index / $points)}]
        set x2 [expr {$x * $x}]
        set spectrum [expr {$cr_ratio ** 2 / (1 + $x2 * $ratio * $ratio)}]
        foreach stage $ratios {
            set spectrum [expr {$spectrum / (1 + $x2 * $stage * $stage)}]
        }
        set term [expr {pow($x, 3 - $slope) * $spectrum}]
        if {$index == 0 || $index == $points} {
            set term [expr {$term / 2}]
        }
        set sum [expr {$sum + $term}]
    }
    set flicker [expr {$sum * $span / $points / ($peak * $peak)}]

    dict create series [expr {$slope_squares / 2}] flicker $flicker \
        parallel [expr {$squares / 2}] peak_time $peak_time peak_factor $peak slope $slope
}

# State equations of the rise pole, the CR and the RC stages, in time over
# tau, with the CR's and each RC's time constant over tau in ratios. States:
# rise output, the CR's low-pass part, then one per RC stage. With no rise
# pole the first state is held at the step.
proc ::readoutsizer::enc::Chain {ratios ratio} {
    set count [expr {[llength $ratios] + 1}]
    set matrix {}
    for {set row 0} {$row < $count} {incr row} {
        lappend matrix [lrepeat $count 0.0]
    }
    set input [lrepeat $count 0.0]
    if {$ratio > 0} {
        lset matrix 0 0 [expr {-1.0 / $ratio}]
        lset input 0 [expr {1.0 / $ratio}]
    }
    # CR: its low-pass part follows the rise output
    set rate [expr {1.0 / [lindex $ratios 0]}]
    lset matrix 1 0 $rate
    lset matrix 1 1 [expr {-$rate}]
    # first RC takes the CR output, rise output minus low-pass part
    set rate [expr {1.0 / [lindex $ratios 1]}]
    lset matrix 2 0 $rate
    lset matrix 2 1 [expr {-$rate}]
    lset matrix 2 2 [expr {-$rate}]
    for {set row 3} {$row < $count} {incr row} {
        set rate [expr {1.0 / [lindex $ratios $row-1]}]
        lset matrix $row [expr {$row - 1}] $rate
        lset matrix $row $row [expr {-$rate}]
    }
    list $matrix $input
}

proc ::readoutsizer::enc::Output {state ratios} {
    set last [llength $ratios]
    set value [lindex $state $last]
    if {$last == 2} {
        set feeding [expr {[lindex $state 0] - [lindex $state 1]}]
    } else {
        set feeding [lindex $state $last-1]
    }
    list $value [expr {($feeding - $value) / [lindex $ratios end]}]
}

proc ::readoutsizer::enc::Multiply {left right} {
    set columns [llength [lindex $right 0]]
    lmap row $left {
        set result {}
        for {set column 0} {$column < $columns} {incr column} {
            set sum 0.0
            foreach element $row other $right {
                set sum [expr {$sum + $element * [lindex $other $column]}]
            }
            lappend result $sum
        }
        set result
    }
}

# Exact one-step map of x' = A x + b u for a constant u = 1, from the
# exponential of the augmented matrix [A b; 0 0] by scaling and squaring
proc ::readoutsizer::enc::Discrete {matrix input step} {
    set count [llength $input]
    set augmented {}
    foreach row $matrix value $input {
        lappend augmented [lmap element [concat $row [list $value]] {expr {$element * $step}}]
    }
    lappend augmented [lrepeat [expr {$count + 1}] 0.0]

    set norm 0.0
    foreach row $augmented {
        set sum 0.0
        foreach element $row {
            set sum [expr {$sum + abs($element)}]
        }
        set norm [expr {max($norm, $sum)}]
    }
    set squarings [expr {$norm > 0.5 ? int(ceil(log($norm / 0.5) / log(2))) : 0}]
    set scale [expr {pow(2, -$squarings)}]
    set scaled [lmap row $augmented {lmap element $row {expr {$element * $scale}}}]

    set size [expr {$count + 1}]
    set identity {}
    for {set row 0} {$row < $size} {incr row} {
        set line [lrepeat $size 0.0]
        lset line $row 1.0
        lappend identity $line
    }
    set result $identity
    set term $identity
    for {set power 1} {$power <= 20} {incr power} {
        set term [lmap row [Multiply $term $scaled] {lmap element $row {expr {$element / $power}}}]
        set result [lmap row $result other $term {lmap a $row b $other {expr {$a + $b}}}]
    }
    for {set index 0} {$index < $squarings} {incr index} {
        set result [Multiply $result $result]
    }

    set transition [lmap row [lrange $result 0 end-1] {lrange $row 0 end-1}]
    set forcing [lmap row [lrange $result 0 end-1] {lindex $row end}]
    list $transition $forcing
}

# ENC of the three kinds of noise, in electrons rms
proc ::readoutsizer::enc::series_white {density ctotal tau factors} {
    variable charge
    expr {$ctotal * sqrt($density * [dict get $factors series] / $tau) / $charge}
}

proc ::readoutsizer::enc::series_flicker {reference_density ctotal tau factors} {
    variable charge
    variable reference_frequency
    set slope [dict get $factors slope]
    set scale [expr {$reference_frequency * pow(2 * acos(-1) * $reference_frequency * $tau, $slope - 1)}]
    expr {$ctotal * sqrt($reference_density * $scale * [dict get $factors flicker]) / $charge}
}

proc ::readoutsizer::enc::parallel {density tau factors} {
    variable charge
    expr {sqrt($density * $tau * [dict get $factors parallel]) / $charge}
}

proc ::readoutsizer::enc::Quadrature {args} {
    set sum 0.0
    foreach value $args {
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum)}
}

# device noise from the tables
#
# Every quantity is read at the VDS of the tables' noise rows (0.6 V), the
# only VDS with noise. The white drain noise is the 10 MHz column, and the
# 1/f part at 1 kHz is the 1 kHz power less that white power.
proc ::readoutsizer::enc::Point {device length corner gmid current {root ""}} {
    set caller "$device L = $length um at $corner"
    if {$root eq ""} {
        set root $::readoutsizer::lookup::default_root
    }
    set table [::readoutsizer::lookup::Table $root $corner $device \
        [::readoutsizer::sizes::Value $length] $length]
    if {[dict get $table noise] eq ""} {
        Fail "the table of [dict get $table name] has no noise rows"
    }
    set vds [dict get $table noise vds]
    set request [list -device $device -length $length -corner $corner -vds $vds -gmid $gmid -root $root]
    foreach column {id_w gm_id cgg sid_1k sid_10meg} {
        set value($column) [::readoutsizer::lookup::value {*}$request $column]
    }
    set fingers [expr {$current / $value(id_w) / [dict get $table header finger_width]}]
    set white [expr {$fingers * $value(sid_10meg) ** 2}]
    set flicker [expr {$fingers * ($value(sid_1k) ** 2 - $value(sid_10meg) ** 2)}]

    # Deep in weak inversion the 1/f part vanishes and the two columns differ
    # only by the simulator's rounding, so a deficit of up to 1 percent of
    # the white power is taken as no 1/f noise.
    if {$flicker < -0.01 * $white} {
        Fail "$caller: the 1 kHz noise is below the 10 MHz noise at gm/ID $gmid"
    }
    set flicker [expr {max($flicker, 0.0)}]
    dict create gm [expr {$value(gm_id) * $current}] cgg [expr {$fingers * $value(cgg)}] \
        w [expr {$current / $value(id_w)}] fingers $fingers vds $vds \
        vgs [::readoutsizer::lookup::value {*}$request vgs] \
        white_current $white flicker_current $flicker
}

proc ::readoutsizer::enc::Slope {device} {
    variable flicker_slopes
    if {![dict exists $flicker_slopes $device]} {
        Fail "no 1/f slope for device $device"
    }
    dict get $flicker_slopes $device
}

# One device at one bias, its noise referred to its own gate by its gm.
# No doubling for a pair. The result also holds the input-referred
# densities (white in V^2/Hz, 1/f in V^2/Hz at 1 kHz) and the 1/f slope.
proc ::readoutsizer::enc::device_terms {args} {
    set known {-device device -length length -corner corner -gmid gmid -id id -ctotal ctotal
        -tau tau -rise rise -order order -root root}
    set settings [Options device_terms $known {device length corner gmid id ctotal tau} $args]
    set settings [dict merge {rise 0 order 2 root ""} $settings]
    dict with settings {}
    foreach name {gmid id ctotal} {
        Number device_terms $name [set $name]
    }
    set slope [Slope $device]
    set factors [shaping -order $order -rise $rise -tau $tau -slope $slope]
    set point [Point $device $length $corner $gmid $id $root]
    set gm [dict get $point gm]
    set white_density [expr {[dict get $point white_current] / ($gm * $gm)}]
    set flicker_density [expr {[dict get $point flicker_current] / ($gm * $gm)}]
    dict create \
        white [series_white $white_density $ctotal $tau $factors] \
        flicker [series_flicker $flicker_density $ctotal $tau $factors] \
        gm $gm cgg [dict get $point cgg] w [dict get $point w] \
        vgs [dict get $point vgs] vds [dict get $point vds] \
        white_density $white_density flicker_density $flicker_density slope $slope
}

# noise budget of a spec file
namespace eval ::readoutsizer::enc {
    # the group of every device role
    variable roles {input input sink sinks cascode cascodes load loads tail tail bias bias}
    variable groups {input sinks degeneration cascodes loads tail bias}
    variable resistor_roles {degeneration}


    variable term_labels {
        amplifier  {amplifier alone}
        reset      {reset transconductor}
        switches   {switches in series with the feedback capacitors}
        pole_zero  {pole-zero replica}
        shaper     {shaper (R1, stage 2 and both OTAs)}
        bias_lines {vcsa, bias lines and vref_out after their filters}
        leakage    {detector leakage}
    }
    variable density_lines [dict create]
}

proc ::readoutsizer::enc::Read {path} {
    set spec [::readoutsizer::spec::read $path]
    if {![dict exists $spec enc]} {
        Fail "$path: enc: missing (the noise budget needs the enc section)"
    }
    return $spec
}

proc ::readoutsizer::enc::Corner {path spec settings} {
    set corner [expr {[dict exists $settings corner] ? [dict get $settings corner] : [dict get $spec corner]}]
    set corners [::readoutsizer::corners::read]
    if {![dict exists $corners $corner]} {
        Fail "$path: corner $corner is not a corner of the specification (expected [join [dict keys $corners] {, }])"
    }
    list $corner [dict get $corners $corner temp]
}

proc ::readoutsizer::enc::OfRole {by_role role} {
    expr {[dict exists $by_role $role] ? [dict get $by_role $role] : {}}
}

# Roles of the devices and resistors, and the devices of each side of the
# fold. The k-th device of enc.input_pair, the k-th sink and the k-th
# cascode in the spec's order share one folding node, the strip side first.
proc ::readoutsizer::enc::Sides {path spec} {
    variable roles
    variable resistor_roles
    set devices [dict get $spec devices]
    set by_role [dict create]
    dict for {name device} $devices {
        set role [dict get $device role]
        if {![dict exists $roles $role]} {
            Fail "$path: devices.$name: role '$role' is not one that the ENC referral knows\
                (expected [join [dict keys $roles] {, }])"
        }
        dict lappend by_role $role $name
    }

    set inputs [dict get $spec enc input_pair]
    set listed [OfRole $by_role input]
    if {[lsort $listed] ne [lsort $inputs]} {
        set found [expr {[llength $listed] ? "the devices of role input are [join $listed { and }]" : "no device has role input"}]
        Fail "$path: enc.input_pair: names [join $inputs { and }], where $found"
    }
    set sinks [OfRole $by_role sink]
    set cascodes [OfRole $by_role cascode]
    foreach role {sink cascode} names [list $sinks $cascodes] {
        foreach name [lrange $names [llength $inputs] end] {
            Fail "$path: devices.$name: $role number [expr {[lsearch -exact $names $name] + 1}] has no\
                input device at its side (enc.input_pair names [llength $inputs])"
        }
    }
    foreach name [lrange $cascodes [llength $sinks] end] {
        set found [expr {[llength $sinks] ? "the sinks are [join $sinks { and }]" : "no device has role sink"}]
        Fail "$path: devices.$name: cascode number [expr {[lsearch -exact $cascodes $name] + 1}] has no\
            sink at its side ($found)"
    }

    # the device that each resistor degenerates
    set degenerated [dict create]
    if {[dict exists $spec resistors]} {
        dict for {name resistor} [dict get $spec resistors] {
            set key resistors.$name
            set role [dict get $resistor role]
            if {$role ni $resistor_roles} {
                Fail "$path: $key: role '$role' is not one that the ENC referral knows for a resistor\
                    (expected [join $resistor_roles {, }])"
            }
            set device [dict get $resistor of]
            if {![dict exists $devices $device]} {
                Fail "$path: $key.of: no device $device in devices"
            }
            set device_role [dict get $devices $device role]
            if {$device_role ni {sink bias}} {
                Fail "$path: $key: degenerates $device, a device of role $device_role, and the ENC\
                    referral knows degeneration of sinks and bias devices only"
            }
            if {[dict exists $degenerated $device]} {
                Fail "$path: $key: $device is degenerated by [dict get $degenerated $device] already"
            }
            dict set degenerated $device $name
        }
    }
    dict create inputs $inputs sinks $sinks cascodes $cascodes tails [OfRole $by_role tail] \
        loads [OfRole $by_role load] degenerated $degenerated
}

# id per um along the VGS grid of one table at one VDS, and where its
# rising part at the top of the sweep starts
proc ::readoutsizer::enc::DensityLine {table type length corner vds} {
    variable density_lines
    set key [list [file normalize [dict get $table path]] $vds]
    if {![dict exists $density_lines $key]} {
        set xs [dict get $table grid xs]
        set line [lmap x $xs {
            ::readoutsizer::lookup::value -device $type -length $length -corner $corner -vds $vds -vgs $x id_w
        }]
        set start [expr {[llength $xs] - 1}]
        while {$start > 0 && [lindex $line $start-1] < [lindex $line $start]} {
            incr start -1
        }
        dict set density_lines $key [list $xs $line $start]
    }
    dict get $density_lines $key
}

# VGS at a current density on the rising part of id. Between grid points
# id is linear in VGS, so the crossing is exact.
proc ::readoutsizer::enc::Gate {table type length corner vds density} {
    lassign [DensityLine $table $type $length $corner $vds] xs line start
    set top [expr {[llength $xs] - 1}]
    set lowest [lindex $line $start]
    set highest [lindex $line $top]
    if {$density < $lowest || $density > $highest} {
        error "current density [format %.6g $density] A/um is outside the range [format %.6g $lowest]\
            to [format %.6g $highest] A/um of [dict get $table name] at VDS [format %.6g $vds] V"
    }
    for {set index $start} {$index < $top - 1} {incr index} {
        if {$density <= [lindex $line $index+1]} {
            break
        }
    }
    set lower [lindex $line $index]
    set part [expr {($density - $lower) / ([lindex $line $index+1] - $lower)}]
    set vgs [lindex $xs $index]
    expr {$vgs + $part * ([lindex $xs $index+1] - $vgs)}
}

# One device at a current in a total width. Its gm, gds and capacitances
# come from its own VDS and its noise from the VDS and VSB of the noise
# rows, both at the current density of that width.
proc ::readoutsizer::enc::Device {path name device corner current width} {
    set root $::readoutsizer::lookup::default_root
    set type [dict get $device type]
    set length [dict get $device l]
    set vds [::readoutsizer::sizes::Value [dict get $device vds]]
    set density [expr {$current / $width}]
    if {[catch {
        set table [::readoutsizer::lookup::Table $root $corner $type [::readoutsizer::sizes::Value $length] $length]
        set noise [dict get $table noise]
        if {$noise eq ""} {
            error "the table of [dict get $table name] has no noise rows"
        }
        set request [list -device $type -length $length -corner $corner]
        set vgs [Gate $table $type $length $corner $vds $density]
        foreach column {gm_id gds gmb cgs cgg} {
            set value($column) [::readoutsizer::lookup::value {*}$request -vds $vds -vgs $vgs $column]
        }
        set noise_vds [dict get $noise vds]
        set noise_vgs [Gate $table $type $length $corner $noise_vds $density]
        foreach column {sid_1k sid_10meg} {
            set value($column) [::readoutsizer::lookup::value {*}$request -vds $noise_vds -vgs $noise_vgs $column]
        }
    } message]} {
        Fail "$path: devices.$name: $message"
    }
    set fingers [expr {$width / [dict get $table header finger_width]}]
    set white [expr {$fingers * $value(sid_10meg) ** 2}]
    set flicker [expr {$fingers * ($value(sid_1k) ** 2 - $value(sid_10meg) ** 2)}]

    # as in Point, a deficit of up to 1 percent is rounding
    if {$flicker < -0.01 * $white} {
        Fail "$path: devices.$name: the 1 kHz noise is below the 10 MHz noise at [format %.4g $current] A in\
            [format %g $width] um"
    }
    dict create type $type length $length vds $vds current $current width $width fingers $fingers \
        density $density vgs $vgs gmid $value(gm_id) gm [expr {$value(gm_id) * $current}] \
        gds [expr {$fingers * $value(gds)}] gmb [expr {$fingers * $value(gmb)}] \
        cgs [expr {$fingers * abs($value(cgs))}] \
        cgg [expr {$fingers * $value(cgg)}] noise_vds $noise_vds noise_vsb [dict get $noise vsb] \
        white_current $white flicker_current [expr {max($flicker, 0.0)}]
}

# Ohms of every resistor string at the budget's corner, and where they
# come from. Each unit is drawn at the length that gives the spec's r at
# the spec's corner, and the resistor tables give that unit at the
# budget's corner.
proc ::readoutsizer::enc::Resistances {path spec corner temperature} {
    if {![dict exists $spec resistors]} {
        return {}
    }
    set root $::readoutsizer::lookup::default_root
    set resistances [dict create]
    dict for {name drawn} [::readoutsizer::size::resistors $spec $path] {
        if {[catch {::readoutsizer::tables::resistance $root $corner [dict get $drawn type] \
                [dict get $drawn w] [dict get $drawn l]} unit]} {
            Fail "$path: resistors.$name: $unit"
        }
        dict set resistances $name [dict create ohms [expr {[dict get $drawn units] * $unit}] \
            source "table, [dict get $drawn units] x [dict get $drawn l] um"]
    }
    return $resistances
}

# Everything of the budget that the spec file fixes, with every device
# and resistor at the budget's corner
proc ::readoutsizer::enc::Context {path spec corner temperature} {
    variable boltzmann
    set enc [dict get $spec enc]
    foreach name [dict keys $enc] {
        if {$name ne "input_pair"} {
            dict set enc $name [::readoutsizer::sizes::Value [dict get $enc $name]]
        }
    }
    set sides [Sides $path $spec]
    set order 2
    set tau [dict get $enc tau]
    set rise [dict get $enc rise]
    set devices [dict get $spec devices]
    set pair [lindex [dict get $sides inputs] 0]
    set pair_type [dict get $devices $pair type]

    set factors [dict create]
    foreach type [lsort -unique [lmap {name device} $devices {dict get $device type}]] {
        dict set factors $type [shaping -order $order -tau $tau -rise $rise -slope [Slope $type]]
    }

    # every device at its drawn width
    set sized [::readoutsizer::size::devices $spec $path]
    set points [dict create]
    dict for {name device} $devices {
        set width [expr {[::readoutsizer::sizes::Value [dict get $sized $name w]] * [dict get $sized $name nf]}]
        dict set points $name [Device $path $name $device $corner \
            [::readoutsizer::sizes::Value [dict get $device id]] $width]
    }

    set kt [expr {$boltzmann * ($temperature + 273.15)}]
    dict create path $path spec $spec enc $enc sized $sized corner $corner temperature $temperature \
        kt $kt order $order factors $factors pair $pair pair_type $pair_type sides $sides points $points \
        resistances [Resistances $path $spec $corner $temperature] shaper [Shaper $enc $corner $kt]
}

proc ::readoutsizer::enc::Need {role values names} {
    foreach name $names {
        if {![dict exists $values $name]} {
            Fail "refer: role $role needs $name"
        }
        uplevel 1 [list set $name [dict get $values $name]]
    }
}

# Series voltage densities at the strip of one noise source, referred
# through the amplifier by its role: white in V^2/Hz and 1/f in V^2/Hz at
# 1 kHz. A device's source is its drain noise current (white_current and
# flicker_current in A^2/Hz), and gm1 is the strip-side input device's gm.
# Share is the part of the source that reaches the output, over the part of
# the input device's current that does.
#
# The signal current of an input device splits at its folding node between
# the cascode (gm + gmb) and the node's conductance g_fold (the input
# device's gds and the degenerated sink's), so only alpha = gm_c'/(gm_c' +
# g_fold) of it reaches the output. A source that enters at the output, such
# as a load, is therefore referred by alpha gm1, and one that enters at the
# folding node, such as a sink, by gm1 alone.
proc ::readoutsizer::enc::refer {role values} {
    set drain {white_current flicker_current gm1}
    switch -- $role {
        input {
            Need $role $values $drain
            set share 1.0
            set note ""
        }
        load {
            Need $role $values [list {*}$drain cascode_gm fold]
            set share [expr {($cascode_gm + $fold) / $cascode_gm}]
            set note [format "1/alpha = %.3f" $share]
        }
        sink {
            Need $role $values [list {*}$drain gm gmb resistance]
            set share [expr {1.0 / (1 + ($gm + $gmb) * $resistance)}]
            set note [expr {$resistance > 0 ? [format "1/(1 + (gm + gmb) R) = %.3f" $share] : "undegenerated"}]
        }
        cascode {
            # The folding node's capacitance is left out. Above the corner
            # g_fold/C_fold it raises the share, so this line reads low.
            Need $role $values [list {*}$drain gm gmb fold]
            set share [expr {$fold / ($gm + $gmb)}]
            set note [format "g_fold/(gm + gmb) = %.4f" $share]
        }
        tail {
            # Common mode, with two ways to the strip. The source node moves by
            # i_tail/(gm_a + gm_b) and reaches the strip through cgs_a, and the
            # mirror load passes each side's half with an error of about
            # omega C_mir/gm_load, taken at omega = 1/tau, the shaper's band.
            Need $role $values {white_current flicker_current gm_a gm_b cgs_a ctotal
                mirror_capacitance mirror_gm tau cascode_gm fold}
            set coupling [expr {$cgs_a / (($gm_a + $gm_b) * $ctotal)}]
            set error [expr {$mirror_capacitance / ($tau * $mirror_gm)}]
            set leak [expr {$error / 2 * ($cascode_gm + $fold) / ($cascode_gm * $gm_a)}]
            set share [expr {hypot($coupling, $leak)}]
            return [dict create white [expr {$share ** 2 * $white_current}] \
                flicker [expr {$share ** 2 * $flicker_current}] share $share \
                note [format "common mode: cgs_a path %.3g V/A, mirror error %.3f" $coupling $error]]
        }
        degeneration {
            Need $role $values {kt resistance sink_gm sink_gmb gm1}
            set loop [expr {($sink_gm + $sink_gmb) * $resistance}]
            set share [expr {$loop / (1 + $loop)}]
            return [dict create white [expr {4 * $kt / $resistance * $share ** 2 / $gm1 ** 2}] flicker 0.0 \
                share $share note [format "(gm + gmb) R/(1 + (gm + gmb) R) = %.3f" $share]]
        }
        bias {
            return [dict create white 0.0 flicker 0.0 share 0.0 note "common mode, no first-order share"]
        }
        default {
            Fail "refer: no referral for role '$role'"
        }
    }
    dict create white [expr {$share ** 2 * $white_current / $gm1 ** 2}] \
        flicker [expr {$share ** 2 * $flicker_current / $gm1 ** 2}] share $share note $note
}

# Conductance at the folding node of side index: the input device's gds
# and the degenerated sink's
proc ::readoutsizer::enc::Fold {sides points degenerated resistances index} {
    set sink [lindex [dict get $sides sinks] $index]
    set input [lindex [dict get $sides inputs] $index]
    set loop [expr {([dict get $points $sink gm] + [dict get $points $sink gmb]) \
        * [Degeneration $degenerated $resistances $sink]}]
    expr {[dict get $points $input gds] + [dict get $points $sink gds] / (1 + $loop)}
}

proc ::readoutsizer::enc::Ohms {value} {
    foreach {scale prefix} {1e9 G 1e6 M 1e3 k} {
        if {$value >= $scale} {
            return "[format %.3g [expr {$value / $scale}]] ${prefix}ohm"
        }
    }
    return "[format %.3g $value] ohm"
}

# Every device and resistor line of the amplifier at one set of device
# points and resistances, in electrons rms
proc ::readoutsizer::enc::Lines {context points resistances} {
    variable roles
    set enc [dict get $context enc]
    set tau [dict get $enc tau]
    set spec [dict get $context spec]
    set devices [dict get $spec devices]
    set sides [dict get $context sides]
    set degenerated [dict get $sides degenerated]
    lassign [dict get $sides inputs] strip other
    set gm1 [dict get $points $strip gm]

    # strip node
    set capacitance [dict create detector [dict get $enc detector_capacitance] \
        input [dict get $points $strip cgg] feedback [dict get $enc feedback_capacitance] \
        open [dict get $enc open_capacitance] wiring [dict get $enc wiring_capacitance]]
    set ctotal [::tcl::mathop::+ {*}[dict values $capacitance]]
    dict set capacitance total $ctotal

    set lines [dict create]
    dict for {name device} $devices {
        set point [dict get $points $name]
        set role [dict get $device role]
        set values [dict create white_current [dict get $point white_current] \
            flicker_current [dict get $point flicker_current] gm1 $gm1 gm [dict get $point gm]]
        switch -- $role {
            sink {
                dict set values gmb [dict get $point gmb]
                dict set values resistance [Degeneration $degenerated $resistances $name]
            }
            cascode {
                set index [lsearch -exact [dict get $sides cascodes] $name]
                dict set values gmb [dict get $point gmb]
                dict set values fold [Fold $sides $points $degenerated $resistances $index]
            }
            load {
                # referred through the output side's cascode
                set cascode [lindex [dict get $sides cascodes] 0]
                dict set values cascode_gm [expr {[dict get $points $cascode gm] + [dict get $points $cascode gmb]}]
                dict set values fold [Fold $sides $points $degenerated $resistances 0]
            }
            tail {
                dict set values gm_a $gm1
                dict set values gm_b [dict get $points $other gm]
                dict set values cgs_a [dict get $points $strip cgs]
                dict set values ctotal $ctotal
                set loads [dict get $sides loads]
                dict set values mirror_capacitance [::tcl::mathop::+ {*}[lmap load $loads {dict get $points $load cgg}]]
                dict set values mirror_gm [dict get $points [lindex $loads end] gm]
                dict set values tau $tau
                set cascode [lindex [dict get $sides cascodes] 0]
                dict set values cascode_gm [expr {[dict get $points $cascode gm] + [dict get $points $cascode gmb]}]
                dict set values fold [Fold $sides $points $degenerated $resistances 0]
            }
        }
        set referred [refer $role $values]
        set factors [dict get $context factors [dict get $point type]]
        set white [series_white [dict get $referred white] $ctotal $tau $factors]
        set flicker [series_flicker [dict get $referred flicker] $ctotal $tau $factors]
        dict set lines $name [dict create role $role group [dict get $roles $role] \
            white $white flicker $flicker enc [Quadrature $white $flicker] \
            share [dict get $referred share] note [dict get $referred note] \
            read_at [format "gm/ID %.1f, noise at VDS %g V against its %g V" [dict get $point gmid] \
                [dict get $point noise_vds] [dict get $point vds]]]
    }

    # resistors
    if {[dict exists $spec resistors]} {
        set factors [dict get $context factors [dict get $context pair_type]]
        dict for {name resistor} [dict get $spec resistors] {
            set device [dict get $resistor of]
            set resistance [dict get $resistances $name ohms]
            if {[dict get $devices $device role] eq "sink"} {
                set group degeneration
                set referred [refer degeneration [dict create kt [dict get $context kt] \
                    resistance $resistance sink_gm [dict get $points $device gm] \
                    sink_gmb [dict get $points $device gmb] gm1 $gm1]]
            } else {
                set group bias
                set referred [refer bias {}]
            }
            set white [series_white [dict get $referred white] $ctotal $tau $factors]
            dict set lines $name [dict create role [dict get $resistor role] group $group \
                white $white flicker 0.0 enc $white share [dict get $referred share] \
                note "of $device, [dict get $referred note]" \
                read_at "[Ohms $resistance] at [dict get $context temperature] C\
                    ([dict get $resistances $name source])"]
        }
    }
    dict create lines $lines capacitance $capacitance ctotal $ctotal gm1 $gm1
}

proc ::readoutsizer::enc::Degeneration {degenerated resistances device} {
    if {![dict exists $degenerated $device]} {
        return 0.0
    }
    dict get $resistances [dict get $degenerated $device] ohms
}

# shaper lines
#
# Every noise source of the shaper is taken to the shaper output through
# its own path and divided by the output's peak per electron, q G1 G2 P/Cf.
# G1 = Cz/C1, G2 = Rc/Ra, and P is the peak of the CSA step through the rise
# pole, the CR of t1 = R1 C1 and the RCs of t2 = Rc C2 and t3 = Rp Cp. The
# paths to the output are
#
#   R1 and the replica, a current at sum1   R1 G2 / ((1 + s t1)(1 + s t2)(1 + s t3))
#   OTA1, a voltage at its input            G2 (1 + s k1 t1) / ((1 + s t1)(1 + s t2)(1 + s t3))
#   Ra and Rc, a current at sum2            Rc / ((1 + s t2)(1 + s t3))
#   OTA2, a voltage at its input            (1 + G2 + s (t2 + Rc Cin)) / ((1 + s t2)(1 + s t3))
#   Rp, a voltage in series                 1 / (1 + s t3)
#
# with k1 = 1 + (Cz + Cin)/C1 the noise gain of stage 1 at high frequency
# and Cin the cgg of the OTA's input device. The OTA's input noise is the
# drain noise of its pair and its mirror over the pair's gm. Its tail
# cancels to first order and its output stage is left out.
namespace eval ::readoutsizer::enc {
    # sizes files of the shaper and of the OTA of both its stages, from the project root
    variable shaper_sizes sizes/shaper.tcl
    variable ota_sizes sizes/shaper_ota.tcl
    variable ota_inputs {input_n input_p}
    variable ota_loads {mirror_a mirror_b}

    # The OTAs reach the shaper output at DC, so their 1/f noise grows
    # without bound toward low frequencies. The shaper lines are integrated
    # over the chain bench's band (10 Hz to 100 MHz) so that they stand for
    # the same figure as the bench's.
    variable band {10 100e6}
    variable band_steps 100
}

# Noise power (V^2) at the shaper output of one source over the band. The
# source has a white density and 1/f parts, each a density at 1 kHz and its
# slope, and reaches the output through gain (1 + s zero) over one pole for
# each time constant of poles.
proc ::readoutsizer::enc::band_power {args} {
    variable band
    variable band_steps
    variable reference_frequency
    set known {-white white -flicker flicker -gain gain -zero zero -poles poles}
    set settings [dict merge {white 0 flicker {} zero 0} [Options band_power $known {gain poles} $args]]
    set white [Number band_power "white density" [dict get $settings white] zero]
    set gain [Number band_power gain [dict get $settings gain]]
    set zero [Number band_power zero [dict get $settings zero] zero]
    set poles [dict get $settings poles]
    if {[catch {llength $poles} count] || $count == 0} {
        Fail "band_power: poles '$poles' is not a list of time constants"
    }
    set poles [lmap pole $poles {Number band_power pole $pole}]
    set flicker [dict get $settings flicker]
    if {[catch {llength $flicker} count] || $count % 2} {
        Fail "band_power: the 1/f parts '$flicker' are not pairs of a density and a slope"
    }
    foreach {density slope} $flicker {
        Number band_power "1/f density" $density zero
        Number band_power "1/f slope" $slope zero
    }

    lassign $band lowest highest
    set span [expr {log($highest / $lowest)}]
    set points [expr {int(round($band_steps * log10($highest / $lowest)))}]
    set sum 0.0
    for {set index 0} {$index <= $points} {incr index} {
        set frequency [expr {$lowest * exp($span * $index / $points)}]
        set omega2 [expr {(2 * acos(-1) * $frequency) ** 2}]
        set density $white
        foreach {part slope} $flicker {
            set density [expr {$density + $part * pow($reference_frequency / $frequency, $slope)}]
        }
        set response [expr {1 + $omega2 * $zero * $zero}]
        foreach pole $poles {
            set response [expr {$response / (1 + $omega2 * $pole * $pole)}]
        }
        set term [expr {$density * $response * $frequency}]
        if {$index == 0 || $index == $points} {
            set term [expr {$term / 2}]
        }
        set sum [expr {$sum + $term}]
    }
    expr {$gain ** 2 * $sum * $span / $points}
}

proc ::readoutsizer::enc::SizesFile {path} {
    if {[catch {::readoutsizer::sizes::read $path} sizes]} {
        Fail $sizes
    }
    return $sizes
}

# Ohms of one resistor string of the shaper at the budget's corner
proc ::readoutsizer::enc::StringOhms {path sizes name corner} {
    if {![dict exists $sizes resistors $name]} {
        Fail "$path: resistors.$name: missing (the shaper lines need it)"
    }
    set resistor [dict get $sizes resistors $name]
    if {[catch {::readoutsizer::tables::resistance $::readoutsizer::lookup::default_root $corner \
            [dict get $resistor type] [dict get $resistor w] [dict get $resistor l]} unit]} {
        Fail "$path: resistors.$name: $unit"
    }
    expr {[dict get $resistor units] * $unit}
}

proc ::readoutsizer::enc::ArrayFarads {path sizes name} {
    if {![dict exists $sizes capacitors $name]} {
        Fail "$path: capacitors.$name: missing (the shaper lines need it)"
    }
    set capacitor [dict get $sizes capacitors $name]
    set units [expr {[dict exists $capacitor units] ? [dict get $capacitor units] : 1}]
    expr {$units * [::readoutsizer::sizes::Value [dict get $capacitor c]]}
}

# Input noise of the shaper's OTA from the tables at the predicted operating
# points of its sizes file: white in V^2/Hz, 1/f parts at 1 kHz with their
# slopes, and the input device's cgg
proc ::readoutsizer::enc::OtaNoise {path corner} {
    variable ota_inputs
    variable ota_loads
    set sizes [SizesFile $path]
    if {![dict exists $sizes predicted]} {
        Fail "$path: predicted: missing (the OTA's noise is read at its predicted operating points)"
    }
    set points [dict create]
    foreach name [concat $ota_inputs $ota_loads] {
        foreach section {devices predicted} {
            if {![dict exists $sizes $section $name]} {
                Fail "$path: $section.$name: missing (the OTA's input noise needs it)"
            }
        }
        set drawn [dict get $sizes devices $name]
        set point [dict get $sizes predicted $name]
        set device [dict create type [dict get $drawn type] l [dict get $drawn l] vds [dict get $point vds]]
        set width [expr {[::readoutsizer::sizes::Value [dict get $drawn w]] * [dict get $drawn nf]}]
        dict set points $name [Device $path $name $device $corner \
            [::readoutsizer::sizes::Value [dict get $point id]] $width]
    }
    set input [dict get $points [lindex $ota_inputs 0]]
    set gm [dict get $input gm]
    set white 0.0
    set flicker {}
    dict for {name point} $points {
        set white [expr {$white + [dict get $point white_current] / $gm ** 2}]
        lappend flicker [expr {[dict get $point flicker_current] / $gm ** 2}] [Slope [dict get $point type]]
    }
    dict create white $white flicker $flicker cin [dict get $input cgg] points $points
}

# The shaper's time constants, gains and noise lines (e- rms) at one corner
proc ::readoutsizer::enc::Shaper {enc corner kt} {
    variable shaper_sizes
    variable ota_sizes
    variable charge
    set sizes [SizesFile $shaper_sizes]
    foreach name {r1 ra rc rp} {
        set ohms($name) [StringOhms $shaper_sizes $sizes $name $corner]
    }
    foreach name {cz c1 c2 cp} {
        set farads($name) [ArrayFarads $shaper_sizes $sizes $name]
    }
    set ota [OtaNoise $ota_sizes $corner]
    set white [dict get $ota white]
    set flicker [dict get $ota flicker]
    set cin [dict get $ota cin]

    set t1 [expr {$ohms(r1) * $farads(c1)}]
    set t2 [expr {$ohms(rc) * $farads(c2)}]
    set t3 [expr {$ohms(rp) * $farads(cp)}]
    set g1 [expr {$farads(cz) / $farads(c1)}]
    set g2 [expr {$ohms(rc) / $ohms(ra)}]
    set cf [dict get $enc feedback_capacitance]
    set factors [shaping -tau $t1 -times [list $t1 $t2 $t3] -rise [dict get $enc rise]]
    set volts [expr {$charge * $g1 * $g2 * [dict get $factors peak_factor] / $cf}]

    # The replica's tail I_t is Cz/Cf reset units, and each side returns half
    # of it to sum1. Below the return mirrors' poles the mirror units give
    # their half's full shot noise (2q I_t/2), the pair and the tail one more
    # such share between them, and each of the return mirrors' four devices
    # one, so sum1 sees 6q I_t.
    set tail [expr {$farads(cz) / $cf * [dict get $enc reset_tail]}]

    set first [list $t1 $t2 $t3]
    set second [list $t2 $t3]
    set powers [dict create \
        r1 [band_power -white [expr {4 * $kt / $ohms(r1)}] -gain [expr {$ohms(r1) * $g2}] -poles $first] \
        ota1 [band_power -white $white -flicker $flicker -gain $g2 \
            -zero [expr {$t1 * (1 + ($farads(cz) + $cin) / $farads(c1))}] -poles $first] \
        ra [band_power -white [expr {4 * $kt / $ohms(ra)}] -gain $ohms(rc) -poles $second] \
        rc [band_power -white [expr {4 * $kt / $ohms(rc)}] -gain $ohms(rc) -poles $second] \
        rp [band_power -white [expr {4 * $kt * $ohms(rp)}] -gain 1 -poles [list $t3]] \
        ota2 [band_power -white $white -flicker $flicker -gain [expr {1 + $g2}] \
            -zero [expr {($t2 + $ohms(rc) * $cin) / (1 + $g2)}] -poles $second] \
        replica [band_power -white [expr {6 * $charge * $tail}] -gain [expr {$ohms(r1) * $g2}] -poles $first]]
    dict create lines [dict map {name power} $powers {expr {sqrt($power) / $volts}}] \
        t1 $t1 t2 $t2 t3 $t3 g1 $g1 g2 $g2 factors $factors volts $volts tail $tail \
        ohms [array get ohms] farads [array get farads] ota $ota sizes $shaper_sizes ota_sizes $ota_sizes
}

# The lines beyond the amplifier for a strip node of ctotal, in electrons rms
proc ::readoutsizer::enc::Beyond {context ctotal} {
    variable charge
    set enc [dict get $context enc]
    set kt [dict get $context kt]
    set tau [dict get $enc tau]
    set factors [dict get $context factors [dict get $context pair_type]]
    set terms [dict create]

    # The reset's signal branch and its leakage mirror each put half of its
    # tail into the strip with full shot noise.
    set tail [dict get $enc reset_tail]
    dict set terms reset [dict create enc [parallel [expr {2 * $charge * $tail}] $tau $factors] parts {} \
        note "2q I_k with I_k = [format %g [expr {$tail * 1e12}]] pA"]

    dict set terms switches [dict create enc [dict get $enc switch_enc] parts {} \
        note "the budget's line, which csa_feedback_noise holds as a stretch row"]

    set shaper [dict get $context shaper]
    set lines [dict get $shaper lines]
    dict set terms pole_zero [dict create enc [dict get $lines replica] parts {} \
        note [format "6q I_t into stage 1 with I_t = Cz/Cf x I_k = %.3g nA" [expr {[dict get $shaper tail] * 1e9}]]]

    set stage2 [Quadrature [dict get $lines ra] [dict get $lines rc] [dict get $lines rp]]
    set parts [dict create r1 [dict get $lines r1] stage2 $stage2 ota1 [dict get $lines ota1] \
        ota2 [dict get $lines ota2]]
    dict set terms shaper [dict create enc [Quadrature {*}[dict values $parts]] parts $parts \
        note [format "R1 %.1f, stage 2 %.1f (Ra %.1f, Rc %.1f, Rp %.1f), OTA1 %.1f, OTA2 %.1f" \
            [dict get $parts r1] $stage2 [dict get $lines ra] [dict get $lines rc] [dict get $lines rp] \
            [dict get $parts ota1] [dict get $parts ota2]]]

    # The filter turns its resistor's current noise into a 1/f^2 voltage at
    # vcsa, which the pair amplifies like its own noise.
    set resistance [dict get $enc vcsa_resistance]
    set current [expr {4 * $kt / $resistance + ([dict get $enc vcsa_noise] / $resistance) ** 2}]
    dict set terms bias_lines [dict create \
        enc [expr {$ctotal / [dict get $enc vcsa_capacitance] * [parallel $current $tau $factors]}] parts {} \
        note "estimate until the bias cell exists: vcsa's filter and generator only"]

    set leakage [dict get $enc leakage]
    dict set terms leakage [dict create enc [parallel [expr {2 * $charge * $leakage}] $tau $factors] parts {} \
        note "2q I with I = [format %g [expr {$leakage * 1e12}]] pA"]
    return $terms
}

# Groups, the amplifier alone, every term and the total of one set of lines
proc ::readoutsizer::enc::Assemble {context amplifier} {
    variable groups
    set lines [dict get $amplifier lines]
    set totals [dict create]
    foreach group $groups {
        dict set totals $group [Quadrature {*}[lmap {name line} $lines {
            if {[dict get $line group] ne $group} continue
            dict get $line enc
        }]]
    }
    set alone [Quadrature {*}[lmap {name line} $lines {dict get $line enc}]]
    set cell [dict get $context spec cell]
    set terms [dict create amplifier [dict create enc $alone parts $totals \
        note "every device and resistor of $cell"]]
    set terms [dict merge $terms [Beyond $context [dict get $amplifier ctotal]]]
    set total [Quadrature {*}[lmap {name term} $terms {dict get $term enc}]]
    dict merge $amplifier [dict create groups $totals terms $terms total $total]
}

# Names of the COUNT largest values of a dict, largest first. Of equal
# values the one given first comes first, because lsort is stable.
proc ::readoutsizer::enc::largest {values {count 3}} {
    if {![regexp {^[1-9][0-9]*$} $count]} {
        Fail "largest: count '$count' is not a positive whole number"
    }
    if {[catch {dict size $values}] || [dict size $values] == 0} {
        Fail "largest: no values to pick from"
    }
    set pairs [lmap {name value} $values {
        if {![string is double -strict $value]} {
            Fail "largest: the value of $name '$value' is not a number"
        }
        list $name $value
    }]
    lmap pair [lrange [lsort -real -decreasing -index 1 $pairs] 0 $count-1] {lindex $pair 0}
}

# Every line of the amplifier and every term beyond it, by its printed name
proc ::readoutsizer::enc::Candidates {result} {
    variable term_labels
    set values [dict create]
    dict for {name line} [dict get $result lines] {
        dict set values $name [dict get $line enc]
    }
    dict for {name term} [dict get $result terms] {
        if {$name ne "amplifier"} {
            dict set values [dict get $term_labels $name] [dict get $term enc]
        }
    }
    return $values
}

proc ::readoutsizer::enc::budget {path args} {
    variable charge
    set settings [Options budget {-corner corner} {} $args]
    set spec [Read $path]
    lassign [Corner $path $spec $settings] corner temperature
    set context [Context $path $spec $corner $temperature]
    set result [Assemble $context [Lines $context [dict get $context points] [dict get $context resistances]]]
    set candidates [Candidates $result]
    dict set result largest [lmap name [largest $candidates 3] {list $name [dict get $candidates $name]}]

    # detector leakage for comparison only
    set enc [dict get $context enc]
    set leakage [dict get $enc leakage_comparison]
    set tau [dict get $enc tau]
    set factors [dict get $context factors [dict get $context pair_type]]
    set shot [parallel [expr {2 * $charge * $leakage}] $tau $factors]
    dict set result comparison [dict create leakage $leakage enc $shot \
        total [Quadrature [dict get $result total] $shot]]

    set pair [dict get $context pair]
    dict merge $result [dict create corner $corner temperature $temperature \
        design_corner [dict get $spec corner] cell [dict get $spec cell] pair $pair \
        type [dict get $context pair_type] point [dict get $context points $pair] \
        fingers [dict get $context sized $pair nf] tau $tau rise [dict get $enc rise] \
        order [dict get $context order] factors [dict get $context factors] \
        points [dict get $context points] resistances [dict get $context resistances] \
        shaper [dict get $context shaper]]
}

# input pair sweep
# The gm/ID span of the falling branch at the pair's own VDS whose current
# densities the noise rows also reach, as the lowest and highest gm/ID
proc ::readoutsizer::enc::Range {table type length corner vds noise_vds} {
    set request [list -device $type -length $length -corner $corner -vds $vds]
    lassign [DensityLine $table $type $length $corner $vds] xs line
    lassign [DensityLine $table $type $length $corner $noise_vds] - noise_line noise_start
    set ratios {}
    foreach vgs $xs density $line {
        lappend ratios [expr {$density > 0 ? [::readoutsizer::lookup::value {*}$request -vgs $vgs gm_id] : "none"}]
    }

    # falling branch, as the lookup inverts it
    set top [expr {[llength $ratios] - 1}]
    set start $top
    while {$start > 0 && [lindex $ratios $start-1] ne "none"
            && [lindex $ratios $start-1] > [lindex $ratios $start]} {
        incr start -1
    }
    if {$start == $top} {
        Fail "gm/ID of [dict get $table name] does not fall with VGS at the top of the sweep"
    }

    # where the noise rows reach the same density
    set lowest [lindex $noise_line $noise_start]
    set highest [lindex $noise_line end]
    while {$top > $start && [lindex $line $top] > $highest} {
        incr top -1
    }
    while {$start < $top && [lindex $line $start] < $lowest} {
        incr start
    }
    if {$start == $top} {
        Fail "the noise rows of [dict get $table name] reach no density of its falling gm/ID branch\
            at VDS [format %g $vds] V"
    }
    list [lindex $ratios $top] [lindex $ratios $start]
}

# Sinks, their resistors and the tail at a new current per pair side. A
# sink keeps its branch current (its id less that of its side's input
# device) and its resistor the same drop, and the tail carries both sides.
proc ::readoutsizer::enc::Scaled {context current} {
    set path [dict get $context path]
    set corner [dict get $context corner]
    set devices [dict get $context spec devices]
    set sides [dict get $context sides]
    set points [dict get $context points]
    set resistances [dict get $context resistances]
    foreach sink [dict get $sides sinks] input [dict get $sides inputs] {
        if {$sink eq ""} {
            continue
        }
        set old [::readoutsizer::sizes::Value [dict get $devices $sink id]]
        set new [expr {$current + $old - [::readoutsizer::sizes::Value [dict get $devices $input id]]}]
        if {!($new > 0)} {
            Fail "$path: devices.$sink: carries no current at [format %g [expr {$current * 1e6}]] uA per side"
        }
        dict set points $sink [Device $path $sink [dict get $devices $sink] $corner $new \
            [dict get $points $sink width]]
        if {[dict exists $sides degenerated $sink]} {
            set resistor [dict get $sides degenerated $sink]
            dict set resistances $resistor ohms [expr {[dict get $resistances $resistor ohms] * $old / $new}]
        }
    }
    foreach tail [dict get $sides tails] {
        dict set points $tail [Device $path $tail [dict get $devices $tail] $corner [expr {2 * $current}] \
            [dict get $points $tail width]]
    }
    list $points $resistances
}

# The budget with both input devices at one length, width and current
proc ::readoutsizer::enc::Row {context scaled length width current} {
    lassign $scaled points resistances
    set path [dict get $context path]
    set devices [dict get $context spec devices]
    foreach input [dict get $context sides inputs] {
        set device [dict merge [dict get $devices $input] [dict create l $length]]
        dict set points $input [Device $path $input $device [dict get $context corner] $current $width]
    }
    set pair [dict get $context pair]
    set result [Assemble $context [Lines $context $points $resistances]]
    dict merge $result [dict create current $current length $length w $width \
        gmid [dict get $points $pair gmid] cgg [dict get $points $pair cgg]]
}

# Budget rows along gm/ID at one length, up to the widest pair side
proc ::readoutsizer::enc::Rows {context scaled length current first last step} {
    variable widest
    set pair [dict get $context pair]
    set vds [dict get $context spec devices $pair vds]
    set request [list -device [dict get $context pair_type] -length $length -corner [dict get $context corner] \
        -vds $vds]
    set rows {}
    set count [expr {int(floor(($last - $first) / $step + 1e-9))}]
    for {set index 0} {$index <= $count} {incr index} {
        set gmid [expr {$first + $index * $step}]
        set width [expr {$current / [::readoutsizer::lookup::value {*}$request -gmid $gmid id_w]}]
        if {$width > $widest} {
            break
        }
        set row [Row $context $scaled $length $width $current]
        dict set row gmid $gmid
        lappend rows $row
    }
    return $rows
}

# The row of lowest total, the first of equal ones
proc ::readoutsizer::enc::pick {rows} {
    if {[llength $rows] == 0} {
        Fail "no rows to pick from"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row total] < [dict get $best total]} {
            set best $row
        }
    }
    return $best
}

proc ::readoutsizer::enc::Currents {text present} {
    if {$text eq ""} {
        return [list $present]
    }
    set currents [list $present]
    foreach word [split $text ,] {
        if {![::readoutsizer::sizes::IsNumber $word] || !([::readoutsizer::sizes::Value $word] > 0)} {
            Fail "sweep: current '$word' is not a positive number of amperes"
        }
        lappend currents [::readoutsizer::sizes::Value $word]
    }
    lsort -real -unique $currents
}

proc ::readoutsizer::enc::sweep {path args} {
    set settings [Options sweep {-corner corner -step step -currents currents} {} $args]
    set step [Number sweep step [expr {[dict exists $settings step] ? [dict get $settings step] : 1.0}]]
    set spec [Read $path]
    lassign [Corner $path $spec $settings] corner temperature
    set context [Context $path $spec $corner $temperature]
    set pair [dict get $context pair]
    set device [dict get $spec devices $pair]
    set type [dict get $device type]
    set vds [::readoutsizer::sizes::Value [dict get $device vds]]
    set present [::readoutsizer::sizes::Value [dict get $device id]]
    set currents [Currents [expr {[dict exists $settings currents] ? [dict get $settings currents] : ""}] $present]
    set root $::readoutsizer::lookup::default_root

    set lengths [::readoutsizer::tables::lengths $root $corner $type]
    if {[llength $lengths] == 0} {
        Fail "no $type table at corner $corner in [file join $root $corner]\
            (bin/readoutsizer tables --corners $corner writes them)"
    }
    foreach length $lengths {
        set table($length) [::readoutsizer::lookup::Table $root $corner $type $length [format %g $length]]
        if {[dict get $table($length) noise] eq ""} {
            Fail "the table of [dict get $table($length) name] has no noise rows"
        }
        set range($length) [Range $table($length) $type $length $corner $vds [dict get $table($length) noise vds]]
    }
    set multiple [expr {[dict exists $device nf_multiple] ? [dict get $device nf_multiple] : 1}]

    set sweeps [dict create]
    foreach current $currents {
        set scaled [Scaled $context $current]
        set rows {}
        foreach length $lengths {
            lassign $range($length) lowest highest
            set first [expr {$step * ceil($lowest / $step)}]
            lappend rows {*}[Rows $context $scaled $length $current $first $highest $step]
        }
        set coarse [pick $rows]

        # a tenth of the step around the coarse pick
        set length [dict get $coarse length]
        lassign $range($length) lowest highest
        set middle [dict get $coarse gmid]
        set fine [Rows $context $scaled $length $current \
            [expr {max($lowest, $middle - $step)}] [expr {min($highest, $middle + $step)}] [expr {$step / 10.0}]]
        set best [pick [list $coarse {*}$fine]]

        # the pick drawn in whole fingers
        set length [dict get $best length]
        set finger_width [dict get $table($length) header finger_width]
        set fingers [::readoutsizer::size::fingers [expr {[dict get $best w] / $finger_width}] $multiple]
        set drawn [Row $context $scaled $length [expr {$fingers * $finger_width}] $current]
        dict set drawn fingers $fingers
        dict set sweeps $current [dict create rows $rows pick $best drawn $drawn]
    }

    dict create corner $corner temperature $temperature pair $pair type $type id $present \
        vds $vds currents $currents sweeps $sweeps pick [dict get $sweeps $present pick] \
        drawn [dict get $sweeps $present drawn] step $step
}

# printed report
proc ::readoutsizer::enc::command {args} {
    if {[llength $args] == 0} {
        Fail "enc needs a spec file"
    }
    set path [lindex $args 0]
    set options {}
    set sweep_options {}
    if {[llength $args] % 2 == 0} {
        Fail "enc: option [lindex $args end] needs a value"
    }
    foreach {flag value} [lrange $args 1 end] {
        if {$flag ni {--corner --currents}} {
            Fail "enc: unknown option '$flag' (expected --corner or --currents)"
        }
        if {$value eq ""} {
            Fail "enc: option $flag needs a value"
        }
        if {$flag eq "--corner"} {
            lappend options -corner $value
        } else {
            lappend sweep_options -currents $value
        }
    }
    set budget [budget $path {*}$options]
    set sweep [sweep $path {*}$options {*}$sweep_options]
    puts [budget_report $budget]
    puts ""
    puts [sweep_report $sweep $budget]
}

proc ::readoutsizer::enc::Frequency {value} {
    foreach {scale unit} {1e6 MHz 1e3 kHz} {
        if {$value >= $scale} {
            return "[format %g [expr {$value / $scale}]] $unit"
        }
    }
    return "[format %g $value] Hz"
}

proc ::readoutsizer::enc::Picofarads {value} {
    format %.3g [expr {$value * 1e12}]
}

proc ::readoutsizer::enc::Microamperes {value} {
    format %g [expr {$value * 1e6}]
}

proc ::readoutsizer::enc::budget_report {budget} {
    variable term_labels
    variable groups
    variable band
    set capacitance [dict get $budget capacitance]
    set pair [dict get $budget pair]
    set point [dict get $budget point]
    set factors [dict get $budget factors]
    set pair_factors [dict get $factors [dict get $budget type]]

    set lines {}
    lappend lines "[dict get $budget cell] ENC budget at [dict get $budget corner] ([dict get $budget temperature] C),\
        CR-RC^[dict get $budget order] with tau [format %g [expr {[dict get $budget tau] * 1e6}]] us\
        after a [format %g [expr {[dict get $budget rise] * 1e6}]] us rise pole"
    lappend lines "Strip-side input device $pair: [dict get $budget type] L = [format %g [dict get $point length]] um,\
        [dict get $budget fingers] fingers ([format %g [dict get $point width]] um) sized at\
        [dict get $budget design_corner], [Microamperes [dict get $point current]] uA, gm/ID\
        [format %.1f [dict get $point gmid]], gm1 [format %.0f [expr {[dict get $budget gm1] * 1e6}]] uS"
    lappend lines "Strip node [Picofarads [dict get $capacitance total]] pF: detector\
        [Picofarads [dict get $capacitance detector]] pF, $pair cgg [Picofarads [dict get $capacitance input]] pF,\
        Cf [Picofarads [dict get $capacitance feedback]] pF, open 4C [Picofarads [dict get $capacitance open]] pF,\
        wiring [Picofarads [dict get $capacitance wiring]] pF"
    set slopes [lmap {type item} $factors {
        format "F_f %.2f at slope %g (%s)" [dict get $item flicker] [dict get $item slope] $type
    }]
    lappend lines "Shaping factors: F_v [format %.3f [dict get $pair_factors series]],\
        F_i [format %.3f [dict get $pair_factors parallel]], [join $slopes {, }];\
        peak [format %.3f [dict get $pair_factors peak_factor]] of the step at\
        [format %.2f [expr {[dict get $pair_factors peak_time] * 1e6}]] us"
    set shaper [dict get $budget shaper]
    set ota [dict get $shaper ota]
    set flicker 0.0
    foreach {density slope} [dict get $ota flicker] {
        set flicker [expr {$flicker + $density}]
    }
    lappend lines "Shaper from [dict get $shaper sizes] and [dict get $shaper ota_sizes]:\
        t1 [format %.3f [expr {[dict get $shaper t1] * 1e6}]] us, t2 [format %.3f [expr {[dict get $shaper t2] * 1e6}]] us,\
        t3 [format %.3f [expr {[dict get $shaper t3] * 1e6}]] us, G1 [format %.3g [dict get $shaper g1]],\
        G2 [format %.3g [dict get $shaper g2]]. The CSA step peaks at [format %.3f [dict get $shaper factors peak_factor]]\
        of G1 G2 after [format %.2f [expr {[dict get $shaper factors peak_time] * 1e6}]] us. Each OTA has\
        [format %.1f [expr {sqrt([dict get $ota white]) * 1e9}]] nV/rtHz white and\
        [format %.1f [expr {sqrt($flicker) * 1e9}]] nV/rtHz of 1/f at 1 kHz at its input. The shaper lines are\
        the noise from [Frequency [lindex $band 0]] to [Frequency [lindex $band 1]] over the output's peak\
        per electron."
    lappend lines "Every device runs at the current density of its drawn fingers. Its gm, gds and cgs\
        are read at its own VDS, and its noise at the VDS and VSB of the tables' noise rows\
        (VDS [format %g [dict get $point noise_vds]] V, VSB [format %g [dict get $point noise_vsb]] V), the only ones\
        that hold noise."
    lappend lines ""

    # device and resistor lines
    set rows [list {line role group {bias read at} white 1/f {e- rms} referral}]
    foreach group $groups {
        dict for {name line} [dict get $budget lines] {
            if {[dict get $line group] ne $group} {
                continue
            }
            lappend rows [list $name [dict get $line role] $group [dict get $line read_at] \
                [format %.1f [dict get $line white]] [format %.1f [dict get $line flicker]] \
                [format %.1f [dict get $line enc]] [dict get $line note]]
        }
    }
    lappend lines [::readoutsizer::text_table $rows llllrrrl]
    lappend lines ""

    set rows [list {group {e- rms}}]
    dict for {group value} [dict get $budget groups] {
        lappend rows [list $group [format %.1f $value]]
    }
    lappend rows [list [dict get $term_labels amplifier] [format %.1f [dict get $budget terms amplifier enc]]]
    lappend lines [::readoutsizer::text_table $rows lr]
    lappend lines ""

    # budget
    set rows [list {term {e- rms} {}}]
    dict for {name term} [dict get $budget terms] {
        lappend rows [list [dict get $term_labels $name] [format %.1f [dict get $term enc]] [dict get $term note]]
    }
    lappend rows [list total [format %.1f [dict get $budget total]] ""]
    lappend lines [::readoutsizer::text_table $rows lrl]
    lappend lines ""
    set largest [lmap item [dict get $budget largest] {format "%s %.1f" {*}$item}]
    lappend lines "Largest terms: [join $largest {, }] e- rms."
    set comparison [dict get $budget comparison]
    lappend lines "For comparison, [format %g [expr {[dict get $comparison leakage] * 1e12}]] pA of detector\
        leakage adds [format %.1f [dict get $comparison enc]] e- of shot noise (2qI),\
        for a total of [format %.1f [dict get $comparison total]] e-."
    join $lines \n
}

proc ::readoutsizer::enc::sweep_report {sweep budget} {
    variable groups
    set currents [dict get $sweep currents]
    set present [dict get $sweep id]
    set lines {}
    lappend lines "Input pair sweep at [dict get $sweep corner]: [dict get $sweep type] at\
        [join [lmap current $currents {Microamperes $current}] {, }] uA per side, every table length,\
        gm/ID at VDS [format %g [dict get $sweep vds]] V in steps of [format %g [dict get $sweep step]].\
        Both input devices carry the swept current, each sink that current and its own branch current\
        with the same drop on its resistor, and the tail twice the current. The rest is as above."
    lappend lines ""

    # the best row of every current and length
    set rows [list [list {I (uA)} {L (um)} gm/ID {W (um)} {strip (pF)} {*}$groups amplifier total]]
    dict for {current item} [dict get $sweep sweeps] {
        set by_length [dict create]
        foreach row [dict get $item rows] {
            dict lappend by_length [dict get $row length] $row
        }
        dict for {length length_rows} $by_length {
            set row [pick $length_rows]
            set cells [list [Microamperes $current] [format %g $length] [format %.1f [dict get $row gmid]] \
                [format %.0f [dict get $row w]] [Picofarads [dict get $row capacitance total]]]
            foreach group $groups {
                lappend cells [format %.1f [dict get $row groups $group]]
            }
            lappend cells [format %.1f [dict get $row terms amplifier enc]] [format %.1f [dict get $row total]]
            lappend rows $cells
        }
    }
    lappend lines "Best gm/ID of every current and length:"
    lappend lines [::readoutsizer::text_table $rows [string repeat r [llength [lindex $rows 0]]]]
    lappend lines ""

    # the pick of every current, drawn in whole fingers
    set rows [list {{I (uA)} {L (um)} gm/ID fingers {W (um)} {amplifier} total {swept width total}}]
    dict for {current item} [dict get $sweep sweeps] {
        set pick [dict get $item pick]
        set drawn [dict get $item drawn]
        lappend rows [list [Microamperes $current] [format %g [dict get $pick length]] \
            [format %.1f [dict get $pick gmid]] [dict get $drawn fingers] [format %.0f [dict get $drawn w]] \
            [format %.1f [dict get $drawn terms amplifier enc]] [format %.1f [dict get $drawn total]] \
            [format %.1f [dict get $pick total]]]
    }
    set lowest [dict get [pick [lmap item [dict values [dict get $sweep sweeps]] {dict get $item drawn}]] current]
    lappend lines "Pick of every current (refined to a tenth of the step, then drawn in whole fingers):"
    lappend lines [::readoutsizer::text_table $rows rrrrrrrr]
    lappend lines ""

    set pick [dict get $sweep pick]
    set drawn [dict get $sweep drawn]
    set fingers [dict get $drawn fingers]
    lappend lines "Pick at the spec's [Microamperes $present] uA per side: gm/ID [format %.1f [dict get $pick gmid]],\
        L = [format %g [dict get $pick length]] um, W = [format %.0f [dict get $drawn w]] um ($fingers fingers of\
        [format %g [expr {[dict get $drawn w] / $fingers}]] um, gm/ID [format %.1f [dict get $drawn gmid]] as drawn),\
        ENC [format %.1f [dict get $drawn total]] e- rms with [format %.1f [dict get $drawn terms amplifier enc]]\
        e- for the amplifier alone ([format %.1f [dict get $pick total]] e- at the swept width)"
    set present_total [dict get $budget total]
    set change [expr {100 * ($present_total - [dict get $drawn total]) / $present_total}]
    lappend lines "That is [format %.1f [expr {abs($change)}]] percent [expr {$change >= 0 ? "below" : "above"}]\
        the present design's [format %.1f $present_total] e- at [dict get $sweep corner]."
    set largest [lindex $currents end]
    set where [expr {$lowest == $largest ? "at the largest current" : "at [Microamperes $lowest] uA, not at the largest current"}]
    lappend lines "The pair current is a power choice, and the lowest ENC here comes $where\
        ([format %.1f [dict get $sweep sweeps $lowest drawn total]] e-). So the pick is the best row at\
        the spec's current, and the other currents are shown for the trade."
    join $lines \n
}
