# Lookup in the gm/ID tables: interpolation, inversion along gm/ID and derived columns

if {[info commands ::readoutsizer::tables::read] eq ""} {
    source -encoding utf-8 [file join [file dirname [file normalize [info script]]] tables.tcl]
}
if {[info commands ::readoutsizer::corners::read] eq ""} {
    source -encoding utf-8 [file join [file dirname [file normalize [info script]]] corners.tcl]
}

namespace eval ::readoutsizer::lookup {
    variable kit sky130
    variable devices {nfet_01v8_lvt pfet_01v8_lvt}
    variable default_root build/tables
    variable table_columns {vgs vds vsb id gm gds gmb cgg cgs cgd vth vdsat}
    variable noise_columns {sid_1k sid_10meg}
    variable derived_columns {gm_id id_w gm_gds ft}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # A bias within this many volts of a grid line is taken as on it, so
    # that a grid point returns the table value exactly.
    variable grid_tolerance 1e-9
    variable length_tolerance 1e-6

    variable options {-device device -length length -corner corner -vds vds -vgs vgs
        -gmid gmid -vsb vsb -kit kit -root root}
    variable cli_options {--device device --length length --corner corner --vds vds --vgs vgs
        --gm-id gmid --vsb vsb --kit kit --root root}
    variable cache [dict create]
    variable corners {}
}

proc ::readoutsizer::lookup::Fail {message} {
    return -code error -errorcode {READOUTSIZER LOOKUP} $message
}

# entry points
# value -device D -length L -corner C -vds V (-vgs V | -gmid G) ?-vsb V?
# ?-kit K? ?-root DIR? COLUMN gives one column, or gm_id, id_w (A per um of
# width), gm_gds or ft. For the pfet every bias is a magnitude referred to
# the source, as in the tables. A VSB other than 0 is served from the VSB
# rows, at their own VDS only.
proc ::readoutsizer::lookup::value {args} {
    variable options
    Evaluate [Parse $options $args]
}

proc ::readoutsizer::lookup::command {args} {
    variable cli_options
    format %.10g [Evaluate [Parse $cli_options $args]]
}

proc ::readoutsizer::lookup::columns {} {
    variable table_columns
    variable noise_columns
    variable derived_columns
    concat $table_columns $noise_columns $derived_columns
}

proc ::readoutsizer::lookup::Parse {known words} {
    set settings [dict create]
    set column ""
    set flags [lmap {flag name} $known {set flag}]
    for {set index 0} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {[dict exists $known $word]} {
            set name [dict get $known $word]
            if {$index + 1 >= [llength $words]} {
                Fail "option $word needs a value"
            }
            if {[dict exists $settings $name]} {
                Fail "option $word is given twice"
            }
            dict set settings $name [lindex $words [incr index]]
        } elseif {[string index $word 0] eq "-"} {
            Fail "unknown option '$word' (expected [join $flags {, }])"
        } elseif {$column ne ""} {
            Fail "more than one column given ('$column' and '$word')"
        } else {
            set column $word
        }
    }
    dict set settings column $column
    return $settings
}

proc ::readoutsizer::lookup::Number {what text} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        Fail "$what '$text' is not a number"
    }
    # scan reads 08 as eight, where expr would take it for a bad octal number
    scan $text %g number
    return $number
}

proc ::readoutsizer::lookup::Evaluate {settings} {
    variable kit
    variable devices
    variable default_root
    variable noise_columns

    # request
    set given [dict merge [dict create kit $kit root $default_root] $settings]
    if {[dict get $given kit] ne $kit} {
        Fail "kit [dict get $given kit] has no tables (the tables are for $kit only)"
    }
    set column [dict get $given column]
    if {$column eq ""} {
        Fail "no column given (expected one of [join [columns] {, }])"
    }
    if {$column ni [columns]} {
        Fail "unknown column '$column' (expected one of [join [columns] {, }])"
    }
    foreach {name what} {device device corner corner length length vds VDS} {
        if {![dict exists $given $name] || [dict get $given $name] eq ""} {
            Fail "no $what given"
        }
    }
    set device [dict get $given device]
    if {$device ni $devices} {
        Fail "unknown device '$device' (expected [join $devices { or }])"
    }
    set length [Number length [dict get $given length]]
    if {!($length > 0)} {
        Fail "length '[dict get $given length]' is not a positive number"
    }
    set vds [Number VDS [dict get $given vds]]
    set vsb 0.0
    if {[dict exists $given vsb]} {
        set vsb [Number VSB [dict get $given vsb]]
    }
    if {[dict exists $given vgs] == [dict exists $given gmid]} {
        Fail "give exactly one of VGS and gm/ID"
    }
    if {[dict exists $given vgs]} {
        set vgs [Number VGS [dict get $given vgs]]
    } else {
        set gmid [Number gm/ID [dict get $given gmid]]
    }

    # table
    set table [Table [dict get $given root] [dict get $given corner] $device $length [dict get $given length]]
    set slice [Slice $table $vds $vsb]
    if {[info exists gmid]} {
        set vgs [Invert $table $slice $gmid]
    }

    # value
    if {$column in $noise_columns} {
        return [NoiseValue $table $column $vgs $vds $vsb]
    }
    return [Derive $table $column [Point $table $slice $vgs]]
}

# table files
proc ::readoutsizer::lookup::Table {root corner device length length_text} {
    variable kit
    variable cache
    variable corners
    variable length_tolerance

    if {$corners eq ""} {
        set corners [::readoutsizer::corners::read]
    }
    if {![dict exists $corners $corner]} {
        Fail "corner $corner is not a corner of the specification (expected [join [dict keys $corners] {, }])"
    }
    set lengths [::readoutsizer::tables::lengths $root $corner $device]
    if {[llength $lengths] == 0} {
        Fail "no $device table at corner $corner in [file join $root $corner]\
            (bin/readoutsizer tables --corners $corner writes them)"
    }

    set found ""
    set below ""
    set above ""
    foreach tabled $lengths {
        if {abs($tabled - $length) <= $length_tolerance} {
            set found $tabled
        } elseif {$tabled < $length} {
            set below $tabled
        } elseif {$above eq ""} {
            set above $tabled
        }
    }
    if {$found eq ""} {
        set missing "no $device table for L = $length_text um at $corner"
        if {$below ne "" && $above ne ""} {
            Fail "$missing, tables exist for L = [format %g $below] and [format %g $above] um"
        } elseif {$below ne ""} {
            Fail "$missing, the longest table is L = [format %g $below] um"
        }
        Fail "$missing, the shortest table is L = [format %g $above] um"
    }

    set path [::readoutsizer::tables::path $root $corner $device $found]
    set key [file normalize $path]
    if {![dict exists $cache $key]} {
        set expected [dict create kit $kit corner $corner device $device length $found]
        set data [::readoutsizer::tables::read $path $expected]
        dict set cache $key [Prepare $path $data "$device L = [format %g $found] um at $corner"]
    }
    return [dict get $cache $key]
}

proc ::readoutsizer::lookup::Cell {row column} {
    upvar 1 position position
    lindex $row $position($column)
}

# The rows are split into the VGS by VDS grid at VSB = 0, found from the
# first run of equal VGS, and the VSB rows after it, one run of VGS per VSB.
proc ::readoutsizer::lookup::Prepare {path data name} {
    variable table_columns
    variable grid_tolerance

    set columns [dict get $data columns]
    set rows [dict get $data rows]
    foreach column $table_columns {
        if {[set position($column) [lsearch -exact $columns $column]] < 0} {
            Fail "$path: no column $column"
        }
    }
    set count [llength $rows]
    set at 0

    # VDS of the grid
    set first [lindex $rows 0]
    set vds_list {}
    while {$at < $count && [Cell [lindex $rows $at] vgs] == [Cell $first vgs]
            && [Cell [lindex $rows $at] vsb] == 0} {
        set vds [Cell [lindex $rows $at] vds]
        if {[llength $vds_list] && $vds <= [lindex $vds_list end]} {
            Fail "$path row [expr {$at + 1}]: VDS does not ascend within a VGS step"
        }
        lappend vds_list $vds
        incr at
    }

    # VGS of the grid
    set vgs_list [list [Cell $first vgs]]
    while {$at < $count} {
        set row [lindex $rows $at]
        if {[Cell $row vsb] != 0 || [Cell $row vgs] <= [lindex $vgs_list end]} {
            break
        }
        set vgs [Cell $row vgs]
        foreach vds $vds_list {
            set row [lindex $rows $at]
            if {$at >= $count || [Cell $row vgs] != $vgs || [Cell $row vsb] != 0
                    || abs([Cell $row vds] - $vds) > $grid_tolerance} {
                Fail "$path row [expr {$at + 1}]: the rows at VSB = 0 are not a full VGS by VDS grid"
            }
            incr at
        }
        lappend vgs_list $vgs
    }
    if {[llength $vgs_list] < 2 || [llength $vds_list] < 2} {
        Fail "$path: the grid at VSB = 0 needs at least two VGS and two VDS values"
    }
    set grid_rows [lrange $rows 0 $at-1]

    # VSB rows
    set runs [dict create]
    set vsb_vds ""
    while {$at < $count} {
        set vsb [Cell [lindex $rows $at] vsb]
        if {[dict exists $runs $vsb]} {
            Fail "$path row [expr {$at + 1}]: VSB = $vsb is given twice"
        }
        set run {}
        foreach vgs $vgs_list {
            set row [lindex $rows $at]
            if {$at >= $count || [Cell $row vsb] != $vsb || abs([Cell $row vgs] - $vgs) > $grid_tolerance} {
                Fail "$path row [expr {$at + 1}]: the rows at VSB = $vsb do not follow the VGS steps of the grid"
            }
            if {$vsb_vds eq ""} {
                set vsb_vds [Cell $row vds]
            } elseif {[Cell $row vds] != $vsb_vds} {
                Fail "$path row [expr {$at + 1}]: the VSB rows are not all at one VDS"
            }
            lappend run $row
            incr at
        }
        dict set runs $vsb $run
    }

    # The VSB grid takes its VSB = 0 line from the main grid when the VSB
    # rows leave it out.
    set vsb_rows {}
    if {$vsb_vds ne ""} {
        set column [lsearch -exact -real $vds_list $vsb_vds]
        set zero 0
        foreach vsb [dict keys $runs] {
            if {$vsb == 0} {
                set zero 1
            }
        }
        if {!$zero && $column >= 0} {
            set run {}
            for {set index 0} {$index < [llength $vgs_list]} {incr index} {
                lappend run [lindex $grid_rows [expr {$index * [llength $vds_list] + $column}]]
            }
            dict set runs 0.0 $run
        }
        set vsb_list [lsort -real [dict keys $runs]]
        foreach vsb $vsb_list {
            lappend sorted [dict get $runs $vsb]
        }
        # stored VGS outer and VSB inner, like the main grid
        for {set index 0} {$index < [llength $vgs_list]} {incr index} {
            foreach run $sorted {
                lappend vsb_rows [lindex $run $index]
            }
        }
    }

    set table [dict create path $path name $name header [dict get $data header] \
        grid [Grid $grid_rows [array get position] $vgs_list $vds_list vds]]
    if {$vsb_vds ne "" && [llength $vsb_list] >= 2} {
        dict set table vsb_vds $vsb_vds
        dict set table vsb_grid [Grid $vsb_rows [array get position] $vgs_list $vsb_list vsb]
    }
    dict set table noise [Noise $path $data]
    return $table
}

# One two-dimensional grid: VGS along x, VDS or VSB along y, and for
# every column a flat list with VGS outer.
proc ::readoutsizer::lookup::Grid {rows positions xs ys axis} {
    set values [dict create]
    dict for {column position} $positions {
        dict set values $column [lmap row $rows {lindex $row $position}]
    }
    dict create xs $xs ys $ys axis $axis values $values
}

proc ::readoutsizer::lookup::Noise {path data} {
    variable noise_columns
    if {![dict exists $data noise_columns] || [llength [dict get $data noise_rows]] == 0} {
        return {}
    }
    set columns [dict get $data noise_columns]
    set rows [dict get $data noise_rows]
    foreach column [concat {vgs vds vsb} $noise_columns] {
        if {[set position($column) [lsearch -exact $columns $column]] < 0} {
            Fail "$path: no noise column $column"
        }
    }
    set first [lindex $rows 0]
    set vgs_list {}
    set number 0
    foreach row $rows {
        incr number
        if {[lindex $row $position(vds)] != [lindex $first $position(vds)]
                || [lindex $row $position(vsb)] != [lindex $first $position(vsb)]} {
            Fail "$path noise row $number: the noise rows are not all at one VDS and VSB"
        }
        set vgs [lindex $row $position(vgs)]
        if {[llength $vgs_list] && $vgs <= [lindex $vgs_list end]} {
            Fail "$path noise row $number: VGS does not ascend"
        }
        lappend vgs_list $vgs
    }
    set values [dict create]
    foreach column $noise_columns {
        dict set values $column [lmap row $rows {lindex $row $position($column)}]
    }
    dict create vds [lindex $first $position(vds)] vsb [lindex $first $position(vsb)] \
        xs $vgs_list values $values
}

# grid search
# Gives the lower index and the fraction towards the next value, or an
# error naming the range. Near a grid value the fraction is exactly 0.
proc ::readoutsizer::lookup::Locate {values x what name} {
    variable grid_tolerance
    set last [expr {[llength $values] - 1}]
    set low [lindex $values 0]
    set high [lindex $values end]
    if {$x < $low - $grid_tolerance || $x > $high + $grid_tolerance} {
        Fail "$what [format %.10g $x] V is outside the grid of $name\
            ([format %.6g $low] to [format %.6g $high] V)"
    }
    for {set index 0} {$index < $last} {incr index} {
        if {$x < [lindex $values $index+1] - $grid_tolerance} {
            break
        }
    }
    if {abs($x - [lindex $values $index]) <= $grid_tolerance} {
        return [list $index 0.0]
    }
    set lower [lindex $values $index]
    list $index [expr {($x - $lower) / ([lindex $values $index+1] - $lower)}]
}

# The VSB rows exist only at their own VDS, so any other VSB is served from
# them at that VDS alone.
proc ::readoutsizer::lookup::Slice {table vds vsb} {
    variable grid_tolerance
    set name [dict get $table name]
    if {abs($vsb) <= $grid_tolerance} {
        set grid [dict get $table grid]
        set y $vds
    } else {
        if {![dict exists $table vsb_grid]} {
            Fail "VSB [format %.6g $vsb] V: the table of $name has no VSB rows"
        }
        set vsb_vds [dict get $table vsb_vds]
        if {abs($vds - $vsb_vds) > $grid_tolerance} {
            Fail "VSB [format %.6g $vsb] V: the table of $name holds VSB rows only at\
                VDS = [format %.6g $vsb_vds] V, not at [format %.6g $vds] V"
        }
        set grid [dict get $table vsb_grid]
        set y $vsb
    }
    set ys [dict get $grid ys]
    lassign [Locate $ys $y [string toupper [dict get $grid axis]] $name] row fraction
    dict create grid $grid row $row fraction $fraction vds $vds vsb $vsb
}

# Value at position start + index of a flat list, moved by fraction
# towards the next one
proc ::readoutsizer::lookup::Along {values start index fraction} {
    set lower [lindex $values [expr {$start + $index}]]
    if {$fraction == 0} {
        return $lower
    }
    expr {$lower + $fraction * ([lindex $values [expr {$start + $index + 1}]] - $lower)}
}

# The value of every column of the grid at one VGS of a slice
proc ::readoutsizer::lookup::Point {table slice vgs} {
    set grid [dict get $slice grid]
    set count [llength [dict get $grid ys]]
    set row [dict get $slice row]
    set across [dict get $slice fraction]
    lassign [Locate [dict get $grid xs] $vgs VGS [dict get $table name]] index fraction
    set point [dict create]
    dict for {column values} [dict get $grid values] {
        set lower [Along $values [expr {$index * $count}] $row $across]
        if {$fraction == 0} {
            dict set point $column $lower
        } else {
            set upper [Along $values [expr {($index + 1) * $count}] $row $across]
            dict set point $column [expr {$lower + $fraction * ($upper - $lower)}]
        }
    }
    return $point
}

proc ::readoutsizer::lookup::Derive {table column point} {
    variable derived_columns
    if {$column ni $derived_columns} {
        return [dict get $point $column]
    }
    set gm [dict get $point gm]
    set id [dict get $point id]
    set gds [dict get $point gds]
    set cgg [dict get $point cgg]
    set where "of [dict get $table name] at VGS [format %.6g [dict get $point vgs]] V"
    switch -- $column {
        gm_id {
            if {$id == 0} {
                Fail "gm_id $where is undefined because id is 0"
            }
            return [expr {$gm / $id}]
        }
        id_w {
            return [expr {$id / double([dict get $table header finger_width])}]
        }
        gm_gds {
            if {$gds == 0} {
                Fail "gm_gds $where is undefined because gds is 0"
            }
            return [expr {$gm / $gds}]
        }
        ft {
            if {$cgg == 0} {
                Fail "ft $where is undefined because cgg is 0"
            }
            return [expr {$gm / (2 * acos(-1) * $cgg)}]
        }
    }
}

proc ::readoutsizer::lookup::NoiseValue {table column vgs vds vsb} {
    variable grid_tolerance
    set name [dict get $table name]
    set noise [dict get $table noise]
    if {$noise eq ""} {
        Fail "the table of $name has no noise rows"
    }
    if {abs($vds - [dict get $noise vds]) > $grid_tolerance || abs($vsb - [dict get $noise vsb]) > $grid_tolerance} {
        Fail "$column: the table of $name holds noise only at VDS = [format %.6g [dict get $noise vds]] V\
            and VSB = [format %.6g [dict get $noise vsb]] V"
    }
    lassign [Locate [dict get $noise xs] $vgs VGS $name] index fraction
    Along [dict get $noise values $column] 0 $index $fraction
}

# gm/ID inversion
# Near VGS = 0 the curve can be flat or bent down by leakage, so only its
# falling branch is used. That branch is traced from the top of the VGS
# sweep downwards for as long as gm/ID keeps rising, and it ends at the
# first grid point where gm/ID no longer rises (the subthreshold peak).
proc ::readoutsizer::lookup::Invert {table slice target} {
    set grid [dict get $slice grid]
    set xs [dict get $grid xs]
    set count [llength [dict get $grid ys]]
    set row [dict get $slice row]
    set fraction [dict get $slice fraction]
    set name [dict get $table name]

    # gm and id along VGS at this VDS or VSB
    foreach column {gm id} {
        set values [dict get $grid values $column]
        set line($column) {}
        for {set index 0} {$index < [llength $xs]} {incr index} {
            lappend line($column) [Along $values [expr {$index * $count}] $row $fraction]
        }
    }

    # falling branch
    set top [expr {[llength $xs] - 1}]
    set at ", VDS [format %.10g [dict get $slice vds]] V"
    if {[dict get $slice vsb] != 0} {
        append at " and VSB [format %.10g [dict get $slice vsb]] V"
    }
    if {!([lindex $line(id) $top] > 0)} {
        Fail "gm/ID of $name$at: id is not positive at the top of the VGS sweep"
    }
    set ratio [lmap gm $line(gm) id $line(id) {expr {$id > 0 ? $gm / $id : "none"}}]
    set start $top
    while {$start > 0 && [lindex $ratio $start-1] ne "none"
            && [lindex $ratio $start-1] > [lindex $ratio $start]} {
        incr start -1
    }
    if {$start == $top} {
        Fail "gm/ID of $name$at does not fall with VGS at the top of the sweep"
    }
    set highest [lindex $ratio $start]
    set lowest [lindex $ratio $top]
    if {$target > $highest || $target < $lowest} {
        Fail "gm/ID [format %.10g $target] is outside the range [format %.6g $lowest] to\
            [format %.6g $highest] of $name$at (the falling part of the curve,\
            VGS [format %.6g [lindex $xs $start]] to [format %.6g [lindex $xs $top]] V)"
    }

    # Between grid points gm and id are both linear in VGS, so gm/ID is a
    # ratio of two linear functions and the crossing is solved exactly.
    for {set index $start} {$index < $top} {incr index} {
        if {$target >= [lindex $ratio $index+1]} {
            break
        }
    }
    if {$target == [lindex $ratio $index]} {
        return [lindex $xs $index]
    }
    if {$target == [lindex $ratio $index+1]} {
        return [lindex $xs $index+1]
    }
    set gm [lindex $line(gm) $index]
    set id [lindex $line(id) $index]
    set gm_step [expr {[lindex $line(gm) $index+1] - $gm}]
    set id_step [expr {[lindex $line(id) $index+1] - $id}]
    set part [expr {($target * $id - $gm) / ($gm_step - $target * $id_step)}]
    set lower [lindex $xs $index]
    expr {$lower + $part * ([lindex $xs $index+1] - $lower)}
}
