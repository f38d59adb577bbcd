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
# rise of 2.2 times that).
proc ::readoutsizer::enc::shaping {args} {
    variable shaping_cache
    set settings [Options shaping {-order order -rise rise -tau tau -slope slope} {tau} $args]
    set settings [dict merge {order 2 rise 0 slope 1} $settings]
    set order [dict get $settings order]
    if {![regexp {^[1-9][0-9]*$} $order] || $order > 8} {
        Fail "shaping: order '$order' is not a whole number from 1 to 8"
    }
    set tau [Number shaping tau [dict get $settings tau]]
    set rise [Number shaping rise [dict get $settings rise] zero]
    set slope [Number shaping slope [dict get $settings slope] zero]
    if {$slope >= 2} {
        Fail "shaping: slope $slope gives no finite 1/f factor (it must be under 2)"
    }

    set ratio [expr {$rise / $tau}]
    set key [list $order $ratio $slope]
    if {![dict exists $shaping_cache $key]} {
        dict set shaping_cache $key [Factors $order $ratio $slope]
    }
    set factors [dict get $shaping_cache $key]
    dict set factors peak_time [expr {[dict get $factors peak_time] * $tau}]
    return $factors
}

# Factors in time normalised to tau, for a rise pole of ratio times tau
proc ::readoutsizer::enc::Factors {order ratio slope} {
    variable time_steps
    variable frequency_steps

    # The step response is stepped with the exact transition matrix of the
    # chain, so a fast rise pole needs no finer step.
    lassign [Chain $order $ratio] matrix input
    set step [expr {1.0 / $time_steps}]
    lassign [Discrete $matrix $input $step] transition forcing
    set count [llength $input]
    set state [lrepeat $count 0.0]
    if {$ratio == 0} {
        lset state 0 1.0
    }
    set end [expr {int(ceil(60 * (1 + $ratio) * $time_steps))}]
    set outputs {}
    set slopes {}
    for {set index 0} {$index <= $end} {incr index} {
        lassign [Output $state $order $ratio] value derivative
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
    set span [expr {18 * log(10)}]
    set points [expr {18 * $frequency_steps}]
    set sum 0.0
    for {set index 0} {$index <= $points} {incr index} {
        set x [expr {1e-9 * exp($span * $index / $points)}]
        set x2 [expr {$x * $x}]
        set spectrum [expr {1.0 / ((1 + $x2 * $ratio * $ratio) * pow(1 + $x2, $order + 1))}]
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
# tau. States: rise output, the CR's low-pass part, then one per RC stage.
# With no rise pole the first state is held at the step.
proc ::readoutsizer::enc::Chain {order ratio} {
    set count [expr {$order + 2}]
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
    lset matrix 1 0 1.0
    lset matrix 1 1 -1.0
    # first RC takes the CR output, rise output minus low-pass part
    lset matrix 2 0 1.0
    lset matrix 2 1 -1.0
    lset matrix 2 2 -1.0
    for {set row 3} {$row < $count} {incr row} {
        lset matrix $row [expr {$row - 1}] 1.0
        lset matrix $row $row -1.0
    }
    list $matrix $input
}

proc ::readoutsizer::enc::Output {state order ratio} {
    set last [expr {$order + 1}]
    set value [lindex $state $last]
    if {$order == 1} {
        set feeding [expr {[lindex $state 0] - [lindex $state 1]}]
    } else {
        set feeding [lindex $state $last-1]
    }
    list $value [expr {$feeding - $value}]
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
    variable term_labels {
        pair_white   {input pair, white}
        pair_flicker {input pair, 1/f}
        sinks        {NMOS sinks}
        reset        {reset units of the closed branches}
        shaper       {R1, stage 2 and shaper OTAs}
        vcsa         {vcsa after its filter}
        leakage      {detector leakage}
    }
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

# The present device keeps the fingers it is sized with at the spec's own
# corner, and at another corner runs at the same current with a new gm/ID.
proc ::readoutsizer::enc::Drawn {path spec sized name corner} {
    set device [dict get $spec devices $name]
    set fingers [dict get $sized $name nf]
    set width [expr {[::readoutsizer::sizes::Value [dict get $sized $name w]] * $fingers}]
    set density [expr {[::readoutsizer::sizes::Value [dict get $device id]] / $width}]
    GmidAtDensity $path devices.$name $device $corner $density
}

proc ::readoutsizer::enc::GmidAtDensity {path key device corner density} {
    set root $::readoutsizer::lookup::default_root
    set length [dict get $device l]
    set table [::readoutsizer::lookup::Table $root $corner [dict get $device type] \
        [::readoutsizer::sizes::Value $length] $length]
    if {[dict get $table noise] eq ""} {
        Fail "the table of [dict get $table name] has no noise rows"
    }
    set vds [dict get $table noise vds]
    set vgs [::readoutsizer::size::Density $path $key $device $corner $table $vds $density]
    ::readoutsizer::lookup::value -device [dict get $device type] -length $length -corner $corner \
        -vds $vds -vgs $vgs gm_id
}

# Everything of the budget that does not change with the input pair
proc ::readoutsizer::enc::Context {path spec corner temperature} {
    variable boltzmann
    set enc [dict get $spec enc]
    foreach name [dict keys $enc] {
        if {$name ni {input_pair sinks}} {
            dict set enc $name [::readoutsizer::sizes::Value [dict get $enc $name]]
        }
    }
    set order 2
    set tau [dict get $enc tau]
    set rise [dict get $enc rise]
    set devices [dict get $spec devices]
    set pair [lindex [dict get $enc input_pair] 0]
    set pair_type [dict get $devices $pair type]

    set factors [dict create]
    foreach type [list $pair_type {*}[lmap name [dict get $enc sinks] {dict get $devices $name type}]] {
        dict set factors $type [shaping -order $order -tau $tau -rise $rise -slope [Slope $type]]
    }

    # sinks at their drawn width
    set sized [::readoutsizer::size::devices $spec $path]
    set sinks {}
    foreach name [dict get $enc sinks] {
        set device [dict get $devices $name]
        set gmid [Drawn $path $spec $sized $name $corner]
        set point [Point [dict get $device type] [dict get $device l] $corner $gmid \
            [::readoutsizer::sizes::Value [dict get $device id]]]
        dict set point type [dict get $device type]
        dict set point gmid $gmid
        dict set sinks $name $point
    }

    dict create path $path spec $spec enc $enc sized $sized corner $corner temperature $temperature \
        kt [expr {$boltzmann * ($temperature + 273.15)}] order $order factors $factors \
        pair $pair pair_type $pair_type sinks $sinks
}

# Every term for one input pair point (from Point), in electrons rms
proc ::readoutsizer::enc::Terms {context point} {
    variable charge
    set enc [dict get $context enc]
    set kt [dict get $context kt]
    set tau [dict get $enc tau]
    set pair_factors [dict get $context factors [dict get $context pair_type]]
    set gm [dict get $point gm]

    # strip node
    set capacitance [dict create detector [dict get $enc detector_capacitance] \
        input [dict get $point cgg] feedback [dict get $enc feedback_capacitance] \
        open [dict get $enc open_capacitance] wiring [dict get $enc wiring_capacitance]]
    set ctotal [::tcl::mathop::+ {*}[dict values $capacitance]]
    dict set capacitance total $ctotal

    # input pair, the second member taken equal to the first
    set terms [dict create]
    set white [series_white [expr {[dict get $point white_current] / $gm ** 2}] $ctotal $tau $pair_factors]
    set flicker [series_flicker [expr {[dict get $point flicker_current] / $gm ** 2}] $ctotal $tau $pair_factors]
    dict set terms pair_white [dict create enc [expr {sqrt(2) * $white}] parts {}]
    dict set terms pair_flicker [dict create enc [expr {sqrt(2) * $flicker}] parts {}]

    # sink drain noise referred to the input by the pair's gm
    set parts [dict create white 0.0 flicker 0.0]
    dict for {name sink} [dict get $context sinks] {
        set factors [dict get $context factors [dict get $sink type]]
        set white [series_white [expr {[dict get $sink white_current] / $gm ** 2}] $ctotal $tau $factors]
        set flicker [series_flicker [expr {[dict get $sink flicker_current] / $gm ** 2}] $ctotal $tau $factors]
        dict set parts white [Quadrature [dict get $parts white] $white]
        dict set parts flicker [Quadrature [dict get $parts flicker] $flicker]
    }
    dict set terms sinks [dict create enc [Quadrature {*}[dict values $parts]] parts $parts]

    # The reset units carry no current without leakage, so they sit at
    # VDS = 0 where subthreshold shot noise 2q(IF + IR) equals 4kT/R.
    set reset [parallel [expr {4 * $kt / [dict get $enc reset_resistance]}] $tau $pair_factors]
    dict set terms reset [dict create enc $reset parts {}]

    # A current at the stage 1 summing node sees the charge of the strip
    # scaled by Cz/Cf, so R1 and Rz refer to the input by (Cf/Cz)^2. The
    # OTAs' input noise is referred to the CSA output by noise gain over
    # signal gain, then to the strip through Cf.
    set cf [dict get $enc feedback_capacitance]
    set cz [dict get $enc cz]
    set c1 [expr {$tau / [dict get $enc r1]}]
    set referral [expr {($cf / $cz) ** 2}]
    set r1 [parallel [expr {4 * $kt / [dict get $enc r1] * $referral}] $tau $pair_factors]
    set rz [parallel [expr {4 * $kt / [dict get $enc rz] * $referral}] $tau $pair_factors]
    set gain [expr {(1 + $c1 / $cz) ** 2 + ((1 + 1 / [dict get $enc stage2_gain]) * $c1 / $cz) ** 2}]
    set otas [series_white [expr {[dict get $enc ota_noise] ** 2 * $gain}] $cf $tau $pair_factors]
    set parts [dict create r1 $r1 rz $rz otas $otas]
    dict set terms shaper [dict create enc [Quadrature {*}[dict values $parts]] parts $parts]

    # The filter turns its resistor's current noise into a 1/f^2 voltage at
    # vcsa, which the pair amplifies like its own noise.
    set resistance [dict get $enc vcsa_resistance]
    set current [expr {4 * $kt / $resistance + ([dict get $enc vcsa_noise] / $resistance) ** 2}]
    set vcsa [expr {$ctotal / [dict get $enc vcsa_capacitance] * [parallel $current $tau $pair_factors]}]
    dict set terms vcsa [dict create enc $vcsa parts {}]

    set leakage [parallel [expr {2 * $charge * [dict get $enc leakage]}] $tau $pair_factors]
    dict set terms leakage [dict create enc $leakage parts {}]

    set total [Quadrature {*}[lmap {name term} $terms {dict get $term enc}]]
    dict create terms $terms total $total capacitance $capacitance gm $gm \
        cgg [dict get $point cgg] w [dict get $point w]
}

proc ::readoutsizer::enc::budget {path args} {
    variable charge
    set settings [Options budget {-corner corner} {} $args]
    set spec [Read $path]
    lassign [Corner $path $spec $settings] corner temperature
    set context [Context $path $spec $corner $temperature]

    # present pair
    set pair [dict get $context pair]
    set device [dict get $spec devices $pair]
    set gmid [Drawn $path $spec [dict get $context sized] $pair $corner]
    set current [::readoutsizer::sizes::Value [dict get $device id]]
    set point [Point [dict get $device type] [dict get $device l] $corner $gmid $current]
    set result [Terms $context $point]

    # detector leakage for comparison only
    set enc [dict get $context enc]
    set leakage [dict get $enc leakage_comparison]
    set tau [dict get $enc tau]
    set factors [dict get $context factors [dict get $context pair_type]]
    set shot [parallel [expr {2 * $charge * $leakage}] $tau $factors]
    dict set result comparison [dict create leakage $leakage enc $shot \
        total [Quadrature [dict get $result total] $shot]]

    dict merge $result [dict create corner $corner temperature $temperature \
        design_corner [dict get $spec corner] cell [dict get $spec cell] pair $pair \
        type [dict get $device type] length [dict get $device l] id $current gmid $gmid \
        fingers [dict get $context sized $pair nf] tau $tau rise [dict get $enc rise] \
        order [dict get $context order] factors [dict get $context factors] \
        sinks [dict keys [dict get $context sinks]]]
}

# input pair sweep
proc ::readoutsizer::enc::Range {device length corner} {
    set root $::readoutsizer::lookup::default_root
    set table [::readoutsizer::lookup::Table $root $corner $device $length [format %g $length]]
    if {[dict get $table noise] eq ""} {
        Fail "the table of [dict get $table name] has no noise rows"
    }
    set vds [dict get $table noise vds]
    set request [list -device $device -length $length -corner $corner -vds $vds]
    set xs [dict get $table noise xs]
    set ratios {}
    foreach vgs $xs {
        set id [::readoutsizer::lookup::value {*}$request -vgs $vgs id]
        set gm [::readoutsizer::lookup::value {*}$request -vgs $vgs gm]
        lappend ratios [expr {$id > 0 ? $gm / $id : "none"}]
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
    list [lindex $ratios $top] [lindex $ratios $start] $vds
}

# Budget rows along gm/ID at one length, up to the widest pair side
proc ::readoutsizer::enc::Rows {context type length corner current vds first last step} {
    variable widest
    set rows {}
    set count [expr {int(floor(($last - $first) / $step + 1e-9))}]
    for {set index 0} {$index <= $count} {incr index} {
        set gmid [expr {$first + $index * $step}]
        set density [::readoutsizer::lookup::value -device $type -length $length -corner $corner \
            -vds $vds -gmid $gmid id_w]
        if {$current / $density > $widest} {
            break
        }
        set result [Terms $context [Point $type $length $corner $gmid $current]]
        lappend rows [dict merge $result [dict create length $length gmid $gmid]]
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

proc ::readoutsizer::enc::sweep {path args} {
    set settings [Options sweep {-corner corner -step step} {} $args]
    set step [Number sweep step [expr {[dict exists $settings step] ? [dict get $settings step] : 1.0}]]
    set spec [Read $path]
    lassign [Corner $path $spec $settings] corner temperature
    set context [Context $path $spec $corner $temperature]
    set pair [dict get $context pair]
    set device [dict get $spec devices $pair]
    set type [dict get $device type]
    set current [::readoutsizer::sizes::Value [dict get $device id]]
    set root $::readoutsizer::lookup::default_root

    set lengths [::readoutsizer::tables::lengths $root $corner $type]
    if {[llength $lengths] == 0} {
        Fail "no $type table at corner $corner in [file join $root $corner]\
            (bin/readoutsizer tables --corners $corner writes them)"
    }

    set rows {}
    foreach length $lengths {
        lassign [Range $type $length $corner] lowest highest vds
        set range($length) [list $lowest $highest $vds]
        set first [expr {$step * ceil($lowest / $step)}]
        lappend rows {*}[Rows $context $type $length $corner $current $vds $first $highest $step]
    }
    set coarse [pick $rows]

    # a tenth of the step around the coarse pick
    set length [dict get $coarse length]
    lassign $range($length) lowest highest vds
    set middle [dict get $coarse gmid]
    set fine [Rows $context $type $length $corner $current $vds \
        [expr {max($lowest, $middle - $step)}] [expr {min($highest, $middle + $step)}] [expr {$step / 10.0}]]
    set best [pick [list $coarse {*}$fine]]

    # the pick drawn in whole fingers
    set length [dict get $best length]
    set multiple [expr {[dict exists $device nf_multiple] ? [dict get $device nf_multiple] : 1}]
    set finger_width [dict get [::readoutsizer::lookup::Table $root $corner $type $length [format %g $length]] \
        header finger_width]
    set fingers [::readoutsizer::size::fingers [expr {[dict get $best w] / $finger_width}] $multiple]
    set drawn_device [dict merge $device [dict create l $length]]
    set gmid [GmidAtDensity $path devices.$pair $drawn_device $corner \
        [expr {$current / ($fingers * $finger_width)}]]
    set drawn [Terms $context [Point $type $length $corner $gmid $current]]
    dict set drawn length $length
    dict set drawn gmid $gmid
    dict set drawn fingers $fingers

    dict create corner $corner temperature $temperature pair $pair type $type id $current \
        rows $rows pick $best drawn $drawn step $step
}

# printed report
proc ::readoutsizer::enc::command {args} {
    if {[llength $args] == 0} {
        Fail "enc needs a spec file"
    }
    set path [lindex $args 0]
    set options {}
    foreach {flag value} [lrange $args 1 end] {
        if {$flag ne "--corner"} {
            Fail "enc: unknown option '$flag' (expected --corner)"
        }
        if {$value eq ""} {
            Fail "enc: option --corner needs a value"
        }
        lappend options -corner $value
    }
    if {[llength $args] % 2 == 0} {
        Fail "enc: option [lindex $args end] needs a value"
    }
    set budget [budget $path {*}$options]
    set sweep [sweep $path {*}$options]
    puts [budget_report $budget]
    puts ""
    puts [sweep_report $sweep $budget]
}


proc ::readoutsizer::enc::Picofarads {value} {
    format %.3g [expr {$value * 1e12}]
}

proc ::readoutsizer::enc::budget_report {budget} {
    variable term_labels
    set capacitance [dict get $budget capacitance]
    set pair [dict get $budget pair]
    set factors [dict get $budget factors]
    set pair_factors [dict get $factors [dict get $budget type]]
    set width [expr {round([dict get $budget w])}]

    set lines {}
    lappend lines "[dict get $budget cell] ENC budget at [dict get $budget corner] ([dict get $budget temperature] C),\
        CR-RC^[dict get $budget order] with tau [format %g [expr {[dict get $budget tau] * 1e6}]] us\
        after a [format %g [expr {[dict get $budget rise] * 1e6}]] us rise pole"
    lappend lines "Input pair $pair: [dict get $budget type] L = [format %g [dict get $budget length]] um,\
        [dict get $budget fingers] fingers ($width um) sized at [dict get $budget design_corner],\
        [format %g [expr {[dict get $budget id] * 1e6}]] uA, gm/ID [format %.1f [dict get $budget gmid]],\
        gm [format %.0f [expr {[dict get $budget gm] * 1e6}]] uS"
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
    lappend lines "Every device is read from the tables at their noise VDS of 0.6 V, and the\
        second pair member is taken equal to $pair."
    lappend lines ""

    set notes {
        pair_white {}
        pair_flicker {}
        sinks {}
        reset {4kT/Rf of the closed units}
        shaper {}
        vcsa {estimate until the bias cell exists: 4kT/R of the filter and the generator}
        leakage {}
    }
    set terms [dict get $budget terms]
    dict set notes sinks [format "[join [dict get $budget sinks] { and }], white %.1f and 1/f %.1f" \
        [dict get $terms sinks parts white] [dict get $terms sinks parts flicker]]
    dict set notes shaper [format "estimate until the shaper exists: R1 %.1f, Rz %.1f, OTAs %.1f" \
        [dict get $terms shaper parts r1] [dict get $terms shaper parts rz] [dict get $terms shaper parts otas]]
    set rows [list {term {e- rms} {}}]
    dict for {name label} $term_labels {
        lappend rows [list $label [format %.1f [dict get $terms $name enc]] [dict get $notes $name]]
    }
    lappend rows [list total [format %.1f [dict get $budget total]] ""]
    lappend lines [::readoutsizer::text_table $rows lrl]
    lappend lines ""
    set comparison [dict get $budget comparison]
    lappend lines "For comparison, [format %g [expr {[dict get $comparison leakage] * 1e12}]] pA of detector\
        leakage adds [format %.1f [dict get $comparison enc]] e- of shot noise (2qI),\
        for a total of [format %.1f [dict get $comparison total]] e-."
    join $lines \n
}

proc ::readoutsizer::enc::sweep_report {sweep budget} {
    variable term_labels
    set lines {}
    lappend lines "Input pair sweep at [dict get $sweep corner]: [dict get $sweep type] at\
        [format %g [expr {[dict get $sweep id] * 1e6}]] uA per side, every table length,\
        gm/ID in steps of [format %g [dict get $sweep step]], the rest of the budget as above"
    lappend lines ""
    set rows [list {{L (um)} gm/ID {W (um)} {cgg (pF)} {strip (pF)} {pair white} {pair 1/f} sinks reset shaper vcsa leakage total}]
    foreach row [dict get $sweep rows] {
        set cells [list [format %g [dict get $row length]] [format %.1f [dict get $row gmid]] \
            [format %.0f [dict get $row w]] [Picofarads [dict get $row cgg]] \
            [Picofarads [dict get $row capacitance total]]]
        foreach name [dict keys $term_labels] {
            lappend cells [format %.1f [dict get $row terms $name enc]]
        }
        lappend cells [format %.1f [dict get $row total]]
        lappend rows $cells
    }
    lappend lines [::readoutsizer::text_table $rows [string repeat r [llength [lindex $rows 0]]]]
    lappend lines ""

    set pick [dict get $sweep pick]
    set drawn [dict get $sweep drawn]
    set present [dict get $budget total]
    set fingers [dict get $drawn fingers]
    set below [expr {100 * ($present - [dict get $drawn total]) / $present}]
    lappend lines "Pick (refined to a tenth of the step): gm/ID [format %.1f [dict get $pick gmid]], L = [format %g [dict get $pick length]] um,\
        W = [format %.0f [dict get $drawn w]] um ($fingers fingers of\
        [format %g [expr {[dict get $drawn w] / $fingers}]] um, gm/ID [format %.1f [dict get $drawn gmid]] as drawn),\
        ENC [format %.1f [dict get $drawn total]] e- rms\
        ([format %.1f [dict get $pick total]] e- at the swept width)"
    lappend lines "That is [format %.1f $below] percent below the present design's [format %.1f $present] e-\
        at [dict get $sweep corner]."
    join $lines \n
}
