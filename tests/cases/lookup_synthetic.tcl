# Synthetic gm/ID tables in the table file format, with curves chosen for the lookup tests

namespace eval ::lookup_synthetic {
    variable vgs_steps 120
    variable vgs_step 0.01
    variable vds_steps 48
    variable vds_step 0.025
    variable vsb_values {0.1 0.2 0.4}
    variable vsb_vds 0.6
}

# gm/ID against VGS. falling: 30 at VGS = 0 down to 6 at 1.2 V. leaky:
# rises from 10 at VGS = 0 to its peak of 28 at 0.1 V, as leakage bends a
# real curve, then falls to 6 at 1.2 V.
proc ::lookup_synthetic::gm_id {shape vgs} {
    switch -- $shape {
        falling {
            return [expr {30.0 - 20.0 * $vgs}]
        }
        leaky {
            if {$vgs < 0.1} {
                return [expr {10.0 + 180.0 * $vgs}]
            }
            return [expr {28.0 - 20.0 * ($vgs - 0.1)}]
        }
    }
    error "unknown shape '$shape'"
}

# id is a product of linear terms in VGS, VDS and VSB, so bilinear
# interpolation reproduces it exactly.
proc ::lookup_synthetic::id {vgs vds vsb} {
    expr {1e-6 * (1.0 + 10.0 * $vgs) * (1.0 + 0.05 * $vds) * (1.0 + 0.1 * $vsb)}
}

proc ::lookup_synthetic::Row {shape vgs vds vsb} {
    set id [id $vgs $vds $vsb]
    set gm [expr {[gm_id $shape $vgs] * $id}]
    set cgg [expr {1e-14 * (1.0 + $vgs)}]
    set values [list $vgs $vds $vsb $id $gm [expr {0.05 * $id}] [expr {0.2 * $gm}] $cgg \
        [expr {-0.6 * $cgg}] [expr {-0.1 * $cgg}] [expr {0.45 + 0.05 * $vsb}] [expr {0.05 + 0.4 * $vgs}]]
    join [lmap value $values {format %.10g $value}] " "
}

# Writes one table. The corner, device and length go into the header as
# given; broken moves one VDS off its grid line.
proc ::lookup_synthetic::write {path corner device length shape model {broken 0}} {
    variable vgs_steps
    variable vgs_step
    variable vds_steps
    variable vds_step
    variable vsb_values
    variable vsb_vds

    set rows {}
    for {set step 0} {$step <= $vgs_steps} {incr step} {
        set vgs [expr {$step * $vgs_step}]
        for {set point 1} {$point <= $vds_steps} {incr point} {
            lappend rows [Row $shape $vgs [expr {$point * $vds_step}] 0]
        }
    }
    if {$broken} {
        lset rows 100 [Row $shape 0.02 0.11 0]
    }
    foreach vsb $vsb_values {
        for {set step 0} {$step <= $vgs_steps} {incr step} {
            lappend rows [Row $shape [expr {$step * $vgs_step}] $vsb_vds $vsb]
        }
    }
    set noise {}
    for {set step 0} {$step <= $vgs_steps} {incr step} {
        set vgs [expr {$step * $vgs_step}]
        lappend noise [format "%.10g %.10g 0 %.10g %.10g" $vgs $vsb_vds \
            [expr {1e-11 * (1.0 + $vgs)}] [expr {1e-12 * (1.0 + $vgs)}]]
    }

    set polarity [string index $device 0]
    set lines [list "# gm/ID table written by bin/readoutsizer tables" \
        "kit sky130" "corner $corner" "process [lindex [split $corner _] 0]" \
        "temperature [dict get {tt 27 tt_cold -40 tt_hot 85 ss_cold -40 ss_hot 85 ff_cold -40 ff_hot 85} $corner]" \
        "device $device" "length $length" "finger_width 4.0" "model $model" "polarity $polarity" \
        "noise_unit A/rtHz" "columns vgs vds vsb id gm gds gmb cgg cgs cgd vth vdsat" \
        "rows [llength $rows]" {*}$rows \
        "noise_columns vgs vds vsb sid_1k sid_10meg" "noise_rows [llength $noise]" {*}$noise end]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
