# gm/ID tables: ngspice sweeps per corner, device and length, the table files and their reader

if {[info commands ::readoutsizer::corners::read] eq ""} {
    source -encoding utf-8 [file join [file dirname [file normalize [info script]]] corners.tcl]
}

namespace eval ::readoutsizer::tables {
    variable kit sky130
    variable devices {nfet_01v8_lvt pfet_01v8_lvt}
    variable polarities {nfet_01v8_lvt n pfet_01v8_lvt p}
    variable finger_width 4.0
    variable minimum_length 0.35
    variable default_lengths {0.35 0.5 0.75 1 1.5 2 4}
    variable default_root build/tables
    variable header_keys {kit corner process temperature device length finger_width model polarity noise_unit}
    variable columns {vgs vds vsb id gm gds gmb cgg cgs cgd vth vdsat}
    variable noise_columns {vgs vds vsb sid_1k sid_10meg}
    variable noise_unit A/rtHz
    variable number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# paths
proc ::readoutsizer::tables::model_file {} {
    global env
    set root /opt/pdk
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set root $env(PDK_ROOT)
    }
    return [file join $root sky130A libs.tech combined sky130.lib.spice]
}

proc ::readoutsizer::tables::Length {length} {
    variable number_pattern
    if {![regexp "^$number_pattern\$" $length] || !($length > 0)} {
        return -code error -errorcode {READOUTSIZER TABLES length} "'$length' is not a length in um"
    }
    return [format %g $length]
}

proc ::readoutsizer::tables::path {root corner device length} {
    return [file join $root $corner ${device}_L[Length $length].tbl]
}

proc ::readoutsizer::tables::lengths {root corner device} {
    variable number_pattern
    set found {}
    foreach file [glob -nocomplain -types f -directory [file join $root $corner] -- ${device}_L*.tbl] {
        set tail [file tail $file]
        if {![regexp "^[string map {. \\.} $device]_L($number_pattern)\\.tbl\$" $tail -> length]} {
            return -code error -errorcode {READOUTSIZER TABLES name} "$file: table file name without a length"
        }
        lappend found $length
    }
    return [lsort -real $found]
}

# reader
proc ::readoutsizer::tables::Fail {path line message} {
    set where [expr {$line eq "" ? $path : "$path line $line"}]
    return -code error -errorcode {READOUTSIZER TABLES} "$where: $message"
}

proc ::readoutsizer::tables::Columns {path line words expected what} {
    foreach column $words {
        if {$column ni $expected} {
            Fail $path $line "unknown $what '$column' (expected [join $expected { }])"
        }
        if {[llength [lsearch -all -exact $words $column]] > 1} {
            Fail $path $line "$what '$column' is given twice"
        }
    }
    foreach column $expected {
        if {$column ni $words} {
            Fail $path $line "missing $what '$column'"
        }
    }
    if {$words ne $expected} {
        Fail $path $line "${what}s out of order (expected [join $expected { }])"
    }
    return $words
}

# One "key value" line of a table header, added to the header dict
proc ::readoutsizer::tables::HeaderLine {path number words keys header} {
    set key [lindex $words 0]
    if {$key ni $keys} {
        Fail $path $number "unknown header line '$key'"
    }
    if {[dict exists $header $key]} {
        Fail $path $number "header line '$key' is given twice"
    }
    if {[llength $words] != 2} {
        Fail $path $number "header line '$key' needs exactly one value"
    }
    dict set header $key [lindex $words 1]
    return $header
}

proc ::readoutsizer::tables::Count {path line words} {
    if {[llength $words] != 2 || ![regexp {^[0-9]+$} [lindex $words 1]] || [lindex $words 1] == 0} {
        Fail $path $line "'[join $words { }]' does not give a positive row count"
    }
    return [scan [lindex $words 1] %d]
}

# What is wrong with a row that should hold COUNT numbers, or nothing. The
# character filter goes first because it is cheap and keeps out nan, inf
# and hex forms, which Tcl would take for numbers. Integers with a leading
# zero are octal to expr and are caught once per file (OctalProblem).
proc ::readoutsizer::tables::RowProblem {text count} {
    variable number_pattern
    if {[string trim $text "0123456789.eE+- \t"] eq "" && [llength $text] == $count
            && ![catch {::tcl::mathop::+ {*}$text} sum] && $sum == $sum && abs($sum) < 1e300} {
        return ""
    }
    set words [regexp -all -inline {\S+} $text]
    foreach word $words {
        if {![regexp "^$number_pattern\$" $word]} {
            return "'$word' is not a number"
        }
    }
    if {[llength $words] != $count} {
        return "row of [llength $words] numbers where $count columns are declared"
    }
    return "a number in '$text' is out of range"
}

# The same for a block of rows, checked at once in the usual case where
# all is well, and row by row to find the fault otherwise. Returns nothing
# or the index of the bad row and what is wrong with it.
proc ::readoutsizer::tables::BlockProblem {rows count} {
    set body [join $rows \n]
    if {![regexp {[^-+.0-9eE \t\n]} $body] && [llength $body] == [llength $rows] * $count
            && ![catch {::tcl::mathop::+ {*}$body} sum] && $sum == $sum && abs($sum) < 1e300} {
        set index 0
        foreach row $rows {
            if {[llength $row] != $count} {
                break
            }
            incr index
        }
        if {$index == [llength $rows]} {
            return ""
        }
    }
    set index 0
    foreach row $rows {
        set problem [RowProblem $row $count]
        if {$problem ne ""} {
            return [list $index $problem]
        }
        incr index
    }
    return [list 0 "the numbers add up out of range"]
}

proc ::readoutsizer::tables::OctalProblem {text} {
    if {![regexp -indices {(?n)^(?:[^#\n]*[ \t])?([-+]?0[0-9][^ \t\n]*)} $text -> where]} {
        return ""
    }
    set line [expr {[llength [split [string range $text 0 [lindex $where 0]] \n]]}]
    return [list $line "'[string range $text {*}$where]' is not a decimal number"]
}

# Text of a table file, with no octal-looking integer in it
proc ::readoutsizer::tables::Text {path what} {
    set text [::readoutsizer::read_text $path $what {READOUTSIZER TABLES file}]
    set octal [OctalProblem $text]
    if {$octal ne ""} {
        Fail $path {*}$octal
    }
    return $text
}

# Reads one table file. The pfet table holds magnitudes referred to the
# source (vgs = VSG, vds = VSD, vsb = VBS with the body above the source,
# id flowing out of the drain, vth and vdsat positive). gm, gds, gmb and
# cgg are positive for both devices, and cgs and cgd are stored as ngspice
# reports them (negative). Rows hold the numbers as the file writes them,
# checked to be plain decimal numbers. EXPECTED may hold corner, device,
# length, model and kit.
proc ::readoutsizer::tables::read {path {expected {}}} {
    variable kit
    variable devices
    variable polarities
    variable minimum_length
    variable header_keys
    variable columns
    variable noise_columns
    variable noise_unit
    variable number_pattern

    set text [Text $path "table file"]

    # sections
    set header [dict create]
    set table [dict create header {} columns {} rows {} noise_columns {} noise_rows {}]
    set state header
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {$state eq "data"} {
            if {$left > 0} {
                if {[string is alpha [string index $trimmed 0]]} {
                    Fail $path $number "[expr {$declared - $left}] rows where '$count_key' gives $declared"
                }
                lappend data $trimmed
                lappend data_lines $number
                if {[incr left -1] == 0} {
                    set problem [BlockProblem $data $width]
                    if {$problem ne ""} {
                        Fail $path [lindex $data_lines [lindex $problem 0]] [lindex $problem 1]
                    }
                }
                continue
            }
            if {![string is alpha [string index $trimmed 0]]} {
                Fail $path $number "more rows than the $declared given by '$count_key'"
            }
            dict set table $rows_key $data
            set state $next
        }
        set words [regexp -all -inline {\S+} $trimmed]
        set key [lindex $words 0]
        switch -- $state {
            header {
                if {$key eq "columns"} {
                    foreach name $header_keys {
                        if {![dict exists $header $name]} {
                            Fail $path "" "missing header line '$name'"
                        }
                    }
                    dict set table columns [Columns $path $number [lrange $words 1 end] $columns column]
                    set state rows
                    continue
                }
                set header [HeaderLine $path $number $words $header_keys $header]
            }
            rows - noise_rows {
                set count_key $state
                if {$key ne $count_key} {
                    Fail $path $number "'$count_key' expected where '$key' is"
                }
                set declared [Count $path $number $words]
                set left $declared
                set rows_key [expr {$state eq "rows" ? "rows" : "noise_rows"}]
                set width [llength [dict get $table [expr {$state eq "rows" ? "columns" : "noise_columns"}]]]
                set next [expr {$state eq "rows" ? "noise_columns" : "end"}]
                set data {}
                set data_lines {}
                set state data
            }
            noise_columns {
                if {$key ne "noise_columns"} {
                    Fail $path $number "'noise_columns' expected where '$key' is"
                }
                dict set table noise_columns [Columns $path $number [lrange $words 1 end] $noise_columns "noise column"]
                set state noise_rows
            }
            end {
                if {$trimmed ne "end"} {
                    Fail $path $number "'end' expected where '$key' is"
                }
                set state done
            }
            done {
                Fail $path $number "text after 'end'"
            }
        }
    }
    if {$state eq "data" && $left > 0} {
        Fail $path "" "[expr {$declared - $left}] rows where '$count_key' gives $declared"
    }
    if {$state eq "data"} {
        dict set table $rows_key $data
        set state $next
    }
    switch -- $state {
        header { Fail $path "" "missing 'columns' line" }
        rows { Fail $path "" "missing 'rows' line" }
        noise_columns { Fail $path "" "missing 'noise_columns' line" }
        noise_rows { Fail $path "" "missing 'noise_rows' line" }
        end { Fail $path "" "missing 'end' line" }
    }

    # header values
    if {[dict get $header kit] ne $kit} {
        Fail $path "" "kit '[dict get $header kit]' where $kit was expected"
    }
    set corner [dict get $header corner]
    set corners [::readoutsizer::corners::read]
    if {![dict exists $corners $corner]} {
        Fail $path "" "unknown corner '$corner' (expected one of [join [dict keys $corners] {, }])"
    }
    set process [dict get $corners $corner process]
    if {[dict get $header process] ne $process} {
        Fail $path "" "process '[dict get $header process]' where corner $corner has $process"
    }
    foreach key {temperature length finger_width} {
        if {![regexp "^$number_pattern\$" [dict get $header $key]]} {
            Fail $path "" "$key '[dict get $header $key]' is not a number"
        }
    }
    set temperature [dict get $corners $corner temp]
    if {[dict get $header temperature] != $temperature} {
        Fail $path "" "temperature [dict get $header temperature] where corner $corner is at $temperature"
    }
    set device [dict get $header device]
    if {$device ni $devices} {
        Fail $path "" "unknown device '$device' (expected [join $devices { or }])"
    }
    if {[dict get $header polarity] ne [dict get $polarities $device]} {
        Fail $path "" "polarity '[dict get $header polarity]' for $device"
    }
    if {[dict get $header length] < $minimum_length} {
        Fail $path "" "length [dict get $header length] is under the $minimum_length um minimum length"
    }
    if {!([dict get $header finger_width] > 0)} {
        Fail $path "" "finger_width '[dict get $header finger_width]' is not positive"
    }
    if {[dict get $header model] ne [model_file]} {
        Fail $path "" "model file [dict get $header model] where [model_file] was expected"
    }
    if {[dict get $header noise_unit] ne $noise_unit} {
        Fail $path "" "noise_unit '[dict get $header noise_unit]' where $noise_unit was expected"
    }

    # expected header
    dict for {key value} $expected {
        if {$key ni {corner device length model kit}} {
            return -code error -errorcode {READOUTSIZER TABLES expected} "unknown expected header '$key'"
        }
        set found [dict get $header $key]
        if {$key eq "length" ? !([string is double -strict $value] && $found == $value) : $found ne $value} {
            Fail $path "" "$key $found where $value was expected"
        }
    }

    dict set table header $header
    return $table
}

# sweep grid
namespace eval ::readoutsizer::tables {
    variable vgs_step 0.01
    variable vgs_points 121
    variable vds_step 0.025
    variable vds_points 48
    variable body_vds 0.6
    variable body_vsb {0.1 0.2 0.4 0.6}
    variable noise_vds 0.6
    variable noise_frequencies {1e3 10e6}
    variable op_vectors {id gm gds gmbs cgg cgs cgd vth vdsat}
    variable spiceinit {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }
    variable source_file [file normalize [info script]]
    variable allocators {
        /usr/lib/x86_64-linux-gnu/libjemalloc.so.2
        /usr/lib/aarch64-linux-gnu/libjemalloc.so.2
        /usr/lib64/libjemalloc.so.2
    }
    variable error_pattern {Error|error:|[Ff]atal|aborted|singular|[Tt]imestep too small}
}

proc ::readoutsizer::tables::Grid {} {
    variable vgs_step
    variable vgs_points
    variable vds_step
    variable vds_points
    set vgs [lmap index [Indices $vgs_points] {format %.4g [expr {$index * $vgs_step}]}]
    set vds [lmap index [Indices $vds_points] {format %.4g [expr {($index + 1) * $vds_step}]}]
    return [list $vgs $vds]
}

proc ::readoutsizer::tables::Indices {count} {
    set indices {}
    for {set index 0} {$index < $count} {incr index} {
        lappend indices $index
    }
    return $indices
}

# deck
proc ::readoutsizer::tables::Instance {device} {
    return m.x[string index $device 0].msky130_fd_pr__$device
}

proc ::readoutsizer::tables::Deck {corner process temperature length} {
    variable devices
    variable finger_width
    variable vgs_step
    variable vgs_points
    variable vds_step
    variable vds_points
    variable body_vds
    variable body_vsb
    variable noise_vds
    variable noise_frequencies
    variable op_vectors
    lassign [Grid] vgs_values
    set vgs_last [lindex $vgs_values end]
    set vds_last [format %.4g [expr {$vds_points * $vds_step}]]

    set lines [list "* gm/ID sweep, corner $corner, L = $length um" \
        ".lib [model_file] $process" \
        ".temp $temperature" \
        ".option itl1=500 itl2=200" ""]

    # The pfet sources are written from terminal to node, so every source
    # value is a magnitude. The drain current passes a 0 V ammeter into a
    # 1 ohm transresistance, so the noise output in V/rtHz is the drain
    # current noise in A/rtHz. Gate, source and bulk sit on voltage sources,
    # which keeps the source AC grounded.
    foreach device $devices {
        set tag [string index $device 0]
        set instance x$tag
        if {$tag eq "n"} {
            lappend lines "vd$tag d$tag 0 dc $noise_vds" "vg$tag g$tag 0 dc 0 ac 1" "vb$tag 0 b$tag dc 0"
        } else {
            lappend lines "vd$tag 0 d$tag dc $noise_vds" "vg$tag 0 g$tag dc 0 ac 1" "vb$tag b$tag 0 dc 0"
        }
        lappend lines "vs$tag s$tag 0 dc 0" \
            "vm$tag d$tag di$tag dc 0" \
            "$instance di$tag g$tag s$tag b$tag sky130_fd_pr__$device W=$finger_width L=$length nf=1" \
            "h$tag o$tag 0 vm$tag 1" ""
    }

    lappend lines .control "set wr_singlescale" "set wr_vecnames" "set appendwrite"
    foreach device $devices {
        set tag [string index $device 0]
        set vectors [list v(g$tag) v(di$tag) v(b$tag)]
        foreach vector $op_vectors {
            lappend vectors @[Instance $device]\[$vector\]
        }
        set vectors [join $vectors { }]

        # A save list also filters the noise vectors, so it is dropped again
        # before the noise runs.
        lappend lines "" "echo readoutsizer: sweep $device" "save $vectors" \
            "dc vd$tag $vds_step $vds_last $vds_step vg$tag 0 $vgs_last $vgs_step" \
            "wrdata ${device}_grid.txt $vectors" "destroy all"
        lappend lines "alter @vd$tag\[dc\] = $body_vds"
        foreach vsb $body_vsb {
            lappend lines "alter @vb$tag\[dc\] = $vsb" \
                "dc vg$tag 0 $vgs_last $vgs_step" \
                "wrdata ${device}_body.txt $vectors" "destroy all"
        }
        lappend lines "delete all" "alter @vb$tag\[dc\] = 0" "alter @vd$tag\[dc\] = $noise_vds"
        foreach vgs $vgs_values {
            lappend lines "alter @vg$tag\[dc\] = $vgs" \
                "noise v(o$tag) vg$tag lin 2 [join $noise_frequencies { }]" \
                "setplot noise1" "wrdata ${device}_noise.txt onoise_spectrum" "destroy all"
        }
        lappend lines "alter @vg$tag\[dc\] = 0"
    }
    lappend lines "" "echo readoutsizer: done" quit .endc .end
    return [join $lines \n]\n
}

# results
proc ::readoutsizer::tables::Label {corner device length} {
    return "corner $corner, device $device, length $length um"
}

# Rows of one wrdata file. Every appended block repeats the line of vector
# names, which is skipped.
proc ::readoutsizer::tables::Results {file count width} {
    if {![file exists $file]} {
        return -code error "[file tail $file] is missing"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    set octal [OctalProblem $text]
    if {$octal ne ""} {
        return -code error "[file tail $file] line [join $octal {: }]"
    }
    set rows {}
    set numbers {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string is alpha [string index $line 0]]} {
            continue
        }
        lappend rows $line
        lappend numbers $number
    }
    set problem [BlockProblem $rows $width]
    if {$problem ne ""} {
        return -code error "[file tail $file] line [lindex $numbers [lindex $problem 0]]: [lindex $problem 1]"
    }
    if {[llength $rows] != $count} {
        return -code error "[file tail $file] has [llength $rows] points where $count were expected"
    }
    return $rows
}

proc ::readoutsizer::tables::Near {value nominal} {
    return [expr {abs($value - $nominal) < 1e-6}]
}

# BSIM4 reports the pfet operating point in its own polarity, so id, vth
# and vdsat come out positive and every vector goes in unchanged. The pfet
# node voltages are negative (gate, drain) and positive (body).
proc ::readoutsizer::tables::Table {dir corner process temperature device length} {
    variable vgs_points
    variable vds_points
    variable body_vds
    variable body_vsb
    variable noise_vds
    variable noise_frequencies
    variable finger_width
    variable polarities
    variable columns
    variable noise_columns
    variable noise_unit
    variable kit
    lassign [Grid] vgs_values vds_values
    set polarity [dict get $polarities $device]
    set sign [expr {$polarity eq "n" ? 1 : -1}]

    # sweep with VSB = 0
    set rows {}
    set grid [Results [file join $dir ${device}_grid.txt] [expr {$vgs_points * $vds_points}] 13]
    set index 0
    foreach vgs $vgs_values {
        foreach vds $vds_values {
            set values [lassign [lindex $grid $index] sweep gate drain body]
            if {![Near $gate [expr {$sign * $vgs}]] || ![Near $drain [expr {$sign * $vds}]] || ![Near $body 0]} {
                return -code error "${device}_grid.txt: point $index is at VG $gate, VD $drain, VB $body where VGS $vgs, VDS $vds was expected"
            }
            lappend rows [list $vgs $vds 0 {*}$values]
            incr index
        }
    }

    # body rows
    set body_rows [Results [file join $dir ${device}_body.txt] [expr {$vgs_points * [llength $body_vsb]}] 13]
    set index 0
    foreach vsb $body_vsb {
        foreach vgs $vgs_values {
            set values [lassign [lindex $body_rows $index] sweep gate drain body]
            if {![Near $gate [expr {$sign * $vgs}]] || ![Near $drain [expr {$sign * $body_vds}]] || ![Near $body [expr {-$sign * $vsb}]]} {
                return -code error "${device}_body.txt: point $index is at VG $gate, VD $drain, VB $body where VGS $vgs, VSB $vsb was expected"
            }
            lappend rows [list $vgs $body_vds $vsb {*}$values]
            incr index
        }
    }

    # polarity check at the strongest bias
    set strongest [lindex $rows [expr {$vgs_points * $vds_points - 1}]]
    foreach column {id gm cgg vth} {
        if {!([lindex $strongest [lsearch -exact $columns $column]] > 0)} {
            return -code error "${device}_grid.txt: $column is not positive at VGS = VDS = [lindex $vgs_values end] V"
        }
    }

    # noise
    set spectra [Results [file join $dir ${device}_noise.txt] [expr {$vgs_points * [llength $noise_frequencies]}] 2]
    set noise_rows {}
    set index 0
    foreach vgs $vgs_values {
        set densities {}
        foreach frequency $noise_frequencies {
            lassign [lindex $spectra $index] found density
            if {abs($found / $frequency - 1) > 1e-6} {
                return -code error "${device}_noise.txt: point $index is at $found Hz where $frequency Hz was expected"
            }
            lappend densities $density
            incr index
        }
        lappend noise_rows [list $vgs $noise_vds 0 {*}$densities]
    }

    # table file
    set lines [list "# gm/ID table written by bin/readoutsizer tables" \
        "kit $kit" "corner $corner" "process $process" "temperature $temperature" \
        "device $device" "length [format %g $length]" "finger_width $finger_width" \
        "model [model_file]" "polarity $polarity" "noise_unit $noise_unit" \
        "columns [join $columns { }]" "rows [llength $rows]"]
    foreach row $rows {
        lappend lines [join $row { }]
    }
    lappend lines "noise_columns [join $noise_columns { }]" "noise_rows [llength $noise_rows]"
    foreach row $noise_rows {
        lappend lines [join $row { }]
    }
    lappend lines end
    return [join $lines \n]\n
}

# runner
# The ngspice command is a Tcl list, so that tests can put a shell script
# in its place.
proc ::readoutsizer::tables::Ngspice {} {
    global env
    if {[info exists env(READOUTSIZER_NGSPICE)] && $env(READOUTSIZER_NGSPICE) ne ""} {
        return $env(READOUTSIZER_NGSPICE)
    }
    return ngspice
}

# Most of an ngspice run is spent loading the model library, and most of
# that in glibc malloc. With jemalloc preloaded the load takes half the
# time and the results are the same to the last digit, so we use it where
# it is installed. READOUTSIZER_NGSPICE_PRELOAD names another library, or
# none when empty.
proc ::readoutsizer::tables::Preload {} {
    global env
    variable allocators
    if {[info exists env(READOUTSIZER_NGSPICE_PRELOAD)]} {
        set library $env(READOUTSIZER_NGSPICE_PRELOAD)
        if {$library ne "" && ![file isfile $library]} {
            return -code error "READOUTSIZER_NGSPICE_PRELOAD: $library not found"
        }
        return $library
    }
    foreach library $allocators {
        if {[file isfile $library]} {
            return $library
        }
    }
    return ""
}

proc ::readoutsizer::tables::WriteFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::readoutsizer::tables::Tail {path {count 15}} {
    if {![file exists $path]} {
        return "(no log)"
    }
    set channel [open $path r]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

# Both tables of one run, written to their .partial files first so that a
# failure leaves no table behind
proc ::readoutsizer::tables::WriteTables {dir out corner process temperature length} {
    variable devices
    set tables {}
    foreach device $devices {
        if {[catch {Table $dir $corner $process $temperature $device $length} text]} {
            return -code error -errorcode [list READOUTSIZER TABLES result $device] $text
        }
        lappend tables $device $text
    }
    foreach {device text} $tables {
        set target [path $out $corner $device $length]
        file mkdir [file dirname $target]
        WriteFile $target.partial $text
        file rename -force -- $target.partial $target
    }
}

# The tables of a run are written by a tclsh of their own, so that they
# are written in parallel like the ngspice runs. It prints the failed
# device and the message as a list and exits with 1.
proc ::readoutsizer::tables::WriterScript {dir out corner process temperature length} {
    variable source_file
    set call [list ::readoutsizer::tables::WriteTables [file normalize $dir] [file normalize $out] \
        $corner $process $temperature $length]
    return [string map [list @SOURCE@ [list $source_file] @CALL@ $call] {
        source -encoding utf-8 @SOURCE@
        if {[catch {@CALL@} message options]} {
            set code [dict get $options -errorcode]
            set device [expr {[lrange $code 0 2] eq {READOUTSIZER TABLES result} ? [lindex $code 3] : ""}]
            if {$device eq ""} {
                set message [dict get $options -errorinfo]
            }
            puts [list $device $message]
            exit 1
        }
        exit 0
    }]
}

# The device a failed run was working on: the one whose results are bad,
# else the last one the log announces.
proc ::readoutsizer::tables::FailedDevice {run} {
    variable devices
    if {[dict exists $run device]} {
        return [dict get $run device]
    }
    if {[llength [dict get $run announced]]} {
        return [lindex [dict get $run announced] end end]
    }
    return [join $devices " and "]
}

# Event handlers run through Guard, because an error inside one would
# otherwise leave vwait waiting forever. The error stops every run.
proc ::readoutsizer::tables::Guard {args} {
    variable state
    if {![catch {{*}$args} message options]} {
        return
    }
    dict set state internal [list $message [dict get $options -errorinfo]]
    dict for {key run} [dict get $state runs] {
        if {[dict exists $run channel]} {
            catch {exec kill -KILL {*}[pid [dict get $run channel]]}
            catch {close [dict get $run channel]}
        }
    }
    set [namespace current]::done 1
}

proc ::readoutsizer::tables::Start {key} {
    variable state
    variable spiceinit
    set run [dict get $state runs $key]
    set dir [dict get $run dir]
    file delete -force -- $dir
    file mkdir $dir
    foreach device [dict get $state devices] {
        file delete -- [path [dict get $state out] [dict get $run corner] $device [dict get $run length]]
    }
    WriteFile [file join $dir deck.sp] [Deck [dict get $run corner] [dict get $run process] \
        [dict get $run temperature] [dict get $run length]]
    WriteFile [file join $dir .spiceinit] [join [lmap line [split [string trim $spiceinit] \n] {string trim $line}] \n]\n
    dict set state runs $key started [clock milliseconds]
    dict set state runs $key announced {}
    dict incr state running

    set command [list {*}[Ngspice] -b deck.sp]
    if {[dict get $state preload] ne ""} {
        set command [list env LD_PRELOAD=[dict get $state preload] {*}$command]
    }
    Launch $key ngspice $command
}

# Starts one stage of a run (ngspice, then the table writer) in the run
# folder, where ngspice finds its .spiceinit
# Starts ngspice -b deck.sp in DIR with the allocator preload and returns its pipe
proc ::readoutsizer::tables::start_ngspice {dir} {
    set command [list {*}[Ngspice] -b deck.sp]
    set preload [Preload]
    if {$preload ne ""} {
        set command [list env LD_PRELOAD=$preload {*}$command]
    }
    set here [pwd]
    cd $dir
    set code [catch {open |[list {*}$command 2>@1] r} channel]
    cd $here
    if {$code} {
        return -code error "cannot start [lindex $command 0]: $channel"
    }
    return $channel
}

proc ::readoutsizer::tables::Launch {key stage command} {
    variable state
    set dir [dict get $state runs $key dir]
    set here [pwd]
    cd $dir
    set code [catch {open |[list {*}$command 2>@1] r} channel]
    cd $here
    if {$code} {
        dict set state runs $key failure "cannot start [lindex $command 0]: $channel"
        Done $key
        return
    }
    fconfigure $channel -blocking 0
    dict set state runs $key stage $stage
    dict set state runs $key channel $channel
    dict set state runs $key output {}
    if {$stage eq "ngspice"} {
        dict set state runs $key log [open [file join $dir ngspice.log] w]
    }
    fileevent $channel readable [list [namespace current]::Guard [namespace current]::Listen $key]
}

proc ::readoutsizer::tables::Listen {key} {
    variable state
    set run [dict get $state runs $key]
    set channel [dict get $run channel]
    while {[gets $channel line] >= 0} {
        if {[dict get $run stage] eq "writer"} {
            dict set state runs $key output [linsert [dict get $state runs $key output] end $line]
            continue
        }
        puts [dict get $run log] $line
        if {[regexp {^readoutsizer: sweep } $line]} {
            dict set state runs $key announced [linsert [dict get $state runs $key announced] end $line]
        }
    }
    if {[eof $channel]} {
        Closed $key
    }
}

# Closes a stage and goes on to the next one, or to the report
proc ::readoutsizer::tables::Closed {key} {
    variable state
    variable error_pattern
    set channel [dict get $state runs $key channel]
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message options]
    dict set state runs $key [dict remove [dict get $state runs $key] channel]
    set run [dict get $state runs $key]
    set stage [dict get $run stage]
    if {$stage eq "ngspice"} {
        close [dict get $run log]
        dict set state runs $key [dict remove $run log]
    }

    # status
    if {$code && $stage eq "writer"} {
        lassign [lindex [dict get $run output] 0] device problem
        if {$device ne ""} {
            dict set state runs $key device $device
        }
        if {$problem eq ""} {
            set problem [join [dict get $run output] \n]
        }
        dict set state runs $key failure $problem
    } elseif {$code} {
        set status [dict get $options -errorcode]
        switch -- [lindex $status 0] {
            CHILDSTATUS { set reason "exit status [lindex $status 2]" }
            CHILDKILLED { set reason "killed by [lindex $status 2]" }
            default { set reason $message }
        }
        dict set state runs $key failure "$stage failed: $reason"
    }
    if {$stage eq "writer" || [dict exists $state runs $key failure]} {
        Done $key
        return
    }

    # log
    set log [open [file join [dict get $run dir] ngspice.log] r]
    set number 0
    while {[gets $log line] >= 0} {
        incr number
        if {[regexp $error_pattern $line]} {
            dict set state runs $key failure "ngspice reported an error in line $number of the log: [string trim $line]"
            break
        }
    }
    close $log
    if {[dict exists $state runs $key failure]} {
        Done $key
        return
    }

    Launch $key writer [list [info nameofexecutable] << [WriterScript [dict get $run dir] [dict get $state out] \
        [dict get $run corner] [dict get $run process] [dict get $run temperature] [dict get $run length]]]
}

proc ::readoutsizer::tables::Done {key} {
    variable state
    set run [dict get $state runs $key]
    set logfile [file join [dict get $run dir] ngspice.log]
    set seconds [expr {([clock milliseconds] - [dict get $run started]) / 1000.0}]
    set name "[dict get $run corner] L=[dict get $run length]"
    if {[dict exists $run failure]} {
        set label [Label [dict get $run corner] [FailedDevice $run] [dict get $run length]]
        dict lappend state failures "ngspice run for $label: [dict get $run failure]\nlast lines of $logfile:\n[Tail $logfile]"
        puts [format "tables: %-14s failed after %.1f s" $name $seconds]
    } else {
        puts [format "tables: %-14s %.1f s" $name $seconds]
    }
    flush stdout
    dict incr state running -1
    dict incr state finished
    Next
}

# Starts runs up to the job limit; after a failure no new run starts.
proc ::readoutsizer::tables::Next {} {
    variable state
    while {[dict get $state running] < [dict get $state jobs] && [llength [dict get $state waiting]]
            && [llength [dict get $state failures]] == 0} {
        set key [lindex [dict get $state waiting] 0]
        dict set state waiting [lrange [dict get $state waiting] 1 end]
        Start $key
    }
    if {[dict get $state running] == 0} {
        set [namespace current]::done 1
    }
}

# Runs every corner and length, writes the tables and returns the number of
# ngspice processes
proc ::readoutsizer::tables::run {corners lengths jobs out} {
    variable state
    variable devices
    variable done 0
    set limits [::readoutsizer::corners::read]
    set state [dict create runs {} waiting {} running 0 finished 0 failures {} internal {} \
        jobs $jobs out $out devices $devices preload [Preload]]
    foreach corner $corners {
        foreach length $lengths {
            set key ${corner}_L[format %g $length]
            dict set state runs $key [dict create corner $corner length [format %g $length] \
                process [dict get $limits $corner process] temperature [dict get $limits $corner temp] \
                dir [file join $out runs $key]]
            dict lappend state waiting $key
        }
    }

    set note "tables: [dict size [dict get $state runs]] ngspice runs, up to $jobs at once"
    if {[dict get $state preload] ne ""} {
        append note ", with [file tail [dict get $state preload]] preloaded"
    } else {
        append note ", with no allocator preloaded (libjemalloc2 is not installed), so about half as fast"
    }
    puts $note
    Guard Next
    if {!$done} {
        vwait [namespace current]::done
    }
    if {[dict get $state internal] ne ""} {
        lassign [dict get $state internal] message trace
        return -code error -errorcode {READOUTSIZER TABLES internal} -errorinfo $trace $message
    }

    set failures [dict get $state failures]
    if {[llength $failures]} {
        set total [dict size [dict get $state runs]]
        set skipped [llength [dict get $state waiting]]
        set summary "[llength $failures] of $total ngspice runs failed"
        if {$skipped} {
            append summary ", $skipped not started"
        }
        return -code error -errorcode {READOUTSIZER TABLES run} "$summary\n[join $failures \n\n]"
    }
    return [dict get $state finished]
}

# options
proc ::readoutsizer::tables::options {args} {
    variable default_lengths
    variable default_root
    variable minimum_length
    variable number_pattern
    set limits [::readoutsizer::corners::read]
    set options [dict create corners [dict keys $limits] lengths $default_lengths jobs "" out $default_root]
    if {[llength $args] % 2} {
        return -code error -errorcode {READOUTSIZER TABLES usage} "option [lindex $args end] needs a value"
    }
    foreach {option value} $args {
        switch -- $option {
            --corners {
                set corners [split $value ,]
                foreach corner $corners {
                    if {![dict exists $limits $corner]} {
                        return -code error -errorcode {READOUTSIZER TABLES usage} \
                            "unknown corner '$corner' (expected one of [join [dict keys $limits] {, }])"
                    }
                    if {[llength [lsearch -all -exact $corners $corner]] > 1} {
                        return -code error -errorcode {READOUTSIZER TABLES usage} "corner $corner is given twice"
                    }
                }
                dict set options corners $corners
            }
            --lengths {
                set lengths [split $value ,]
                foreach length $lengths {
                    if {![regexp "^$number_pattern\$" $length]} {
                        return -code error -errorcode {READOUTSIZER TABLES usage} "length '$length' is not a number in um"
                    }
                    if {$length < $minimum_length} {
                        return -code error -errorcode {READOUTSIZER TABLES usage} \
                            "length $length um is under the $minimum_length um minimum length"
                    }
                    if {[llength [lsearch -all -exact [lmap item $lengths {format %g $item}] [format %g $length]]] > 1} {
                        return -code error -errorcode {READOUTSIZER TABLES usage} "length $length is given twice"
                    }
                }
                dict set options lengths $lengths
            }
            --jobs {
                if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
                    return -code error -errorcode {READOUTSIZER TABLES usage} "jobs '$value' is not a positive whole number"
                }
                dict set options jobs [scan $value %d]
            }
            --out {
                if {$value eq ""} {
                    return -code error -errorcode {READOUTSIZER TABLES usage} "--out needs a folder"
                }
                dict set options out $value
            }
            default {
                return -code error -errorcode {READOUTSIZER TABLES usage} \
                    "unknown option '$option' (expected --corners, --lengths, --jobs or --out)"
            }
        }
    }
    if {[dict get $options jobs] eq ""} {
        dict set options jobs [exec nproc]
    }
    return $options
}

proc ::readoutsizer::tables::command {args} {
    set options [options {*}$args]
    set start [clock milliseconds]
    set count [run [dict get $options corners] [dict get $options lengths] [dict get $options jobs] [dict get $options out]]
    incr count [resistor_run [dict get $options corners] [dict get $options jobs] [dict get $options out]]
    puts [format "%d ngspice processes, %.1f s wall" $count [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# resistor tables
namespace eval ::readoutsizer::tables {
    variable resistor_tables {res_high_po 0.35}
    variable resistor_lengths {1 2 5 10 20 50 100 200}
    variable resistor_voltage 0.1
    variable resistor_header_keys {kit corner process temperature device width model}
    variable resistor_columns {l r}
    variable fit_tolerance 0.005
    variable range_tolerance 1e-9
}

proc ::readoutsizer::tables::resistor_path {root corner type width} {
    set model [::readoutsizer::sizes::resistor_model $type $width]
    return [file join $root $corner [string range $model [string length sky130_fd_pr__] end].tbl]
}

# One op point with every length on its own source. The body sits on its
# own 0 V source and the far end on ground.
proc ::readoutsizer::tables::ResistorDeck {corner process temperature model} {
    variable resistor_lengths
    variable resistor_voltage
    set lines [list "* resistance of $model, corner $corner" \
        ".lib [model_file] $process" \
        ".temp $temperature" "" "vsub sub 0 dc 0"]
    set vectors {}
    set index 0
    foreach length $resistor_lengths {
        incr index
        lappend lines "v$index r$index 0 dc $resistor_voltage" "x$index r$index 0 sub $model l=$length"
        lappend vectors v(r$index) i(v$index)
    }
    lappend lines "" .control "set wr_singlescale" "set wr_vecnames" op \
        "wrdata $model.txt [join $vectors { }]" "echo readoutsizer: done" quit .endc .end
    return [join $lines \n]\n
}

# R = V/I of every length from the op file. The op plot has no scale of its
# own, so wrdata puts a node voltage first, and the columns are found by
# their names.
proc ::readoutsizer::tables::ResistorResults {dir model} {
    variable resistor_lengths
    variable resistor_voltage
    set name $model.txt
    set file [file join $dir $name]
    if {![file exists $file]} {
        return -code error "$name is missing"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    set octal [OctalProblem $text]
    if {$octal ne ""} {
        return -code error "$name line [join $octal {: }]"
    }
    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        string trim $line
    }]
    if {[llength $lines] != 2} {
        return -code error "$name has [llength $lines] lines where a line of names and one of values were expected"
    }
    lassign $lines names values
    set names [regexp -all -inline {\S+} $names]
    set problem [RowProblem $values [llength $names]]
    if {$problem ne ""} {
        return -code error "$name line 2: $problem"
    }
    foreach vector $names value $values {
        dict set found $vector $value
    }

    set rows {}
    set index 0
    foreach length $resistor_lengths {
        incr index
        foreach vector [list v(r$index) i(v$index)] {
            if {![dict exists $found $vector]} {
                return -code error "$name has no column $vector"
            }
        }
        set voltage [dict get $found v(r$index)]
        set current [expr {-[dict get $found i(v$index)]}]
        if {![Near $voltage $resistor_voltage]} {
            return -code error "$name: L = $length um is at $voltage V where $resistor_voltage V was expected"
        }
        if {!($current > 0)} {
            return -code error "$name: L = $length um draws $current A, not a current into the resistor"
        }
        lappend rows [list $length [format %.10e [expr {$voltage / $current}]]]
    }
    return $rows
}

proc ::readoutsizer::tables::ResistorTable {dir corner process temperature type width} {
    variable kit
    variable resistor_columns
    variable resistor_voltage
    set model [::readoutsizer::sizes::resistor_model $type $width]
    set rows [ResistorResults $dir $model]
    set lines [list "# Resistor table written by bin/readoutsizer tables, R = V/I at $resistor_voltage V" \
        "kit $kit" "corner $corner" "process $process" "temperature $temperature" \
        "device $type" "width [::readoutsizer::sizes::resistor_width $type $width]" "model [model_file]" \
        "columns [join $resistor_columns { }]" "rows [llength $rows]"]
    foreach row $rows {
        lappend lines [join $row { }]
    }
    lappend lines end
    return [join $lines \n]\n
}

# Waits for one run and keeps its output as the log. Returns what went
# wrong, or nothing.
proc ::readoutsizer::tables::ResistorFinish {channel dir} {
    variable error_pattern
    set log [file join $dir ngspice.log]
    set output [::read $channel]
    set code [catch {close $channel} message options]
    WriteFile $log $output
    if {$code} {
        set status [dict get $options -errorcode]
        switch -- [lindex $status 0] {
            CHILDSTATUS { return "ngspice failed: exit status [lindex $status 2]" }
            CHILDKILLED { return "ngspice failed: killed by [lindex $status 2]" }
            default { return "ngspice failed: $message" }
        }
    }
    set number 0
    foreach line [split $output \n] {
        incr number
        if {[regexp $error_pattern $line]} {
            return "ngspice reported an error in line $number of the log: [string trim $line]"
        }
    }
    if {![regexp -line {^readoutsizer: done$} $output]} {
        return "ngspice stopped before the end of the deck"
    }
    return ""
}

# One ngspice run per corner and resistor table, up to JOBS at once. The
# runs are waited for in the order they started, which holds a later run
# back at most until the earlier one ends. Returns the number of runs.
proc ::readoutsizer::tables::resistor_run {corners jobs out} {
    variable resistor_tables
    variable spiceinit
    set limits [::readoutsizer::corners::read]
    set waiting {}
    foreach corner $corners {
        foreach {type width} $resistor_tables {
            lappend waiting [list $corner $type $width]
        }
    }
    set total [llength $waiting]
    set running {}
    set failures {}
    set finished 0
    try {
        while {[llength $waiting] || [llength $running]} {
            while {[llength $running] < $jobs && [llength $waiting] && ![llength $failures]} {
                set waiting [lassign $waiting job]
                lassign $job corner type width
                set target [resistor_path $out $corner $type $width]
                set dir [file join $out runs ${corner}_[file rootname [file tail $target]]]
                file delete -force -- $dir
                file mkdir $dir
                file delete -- $target
                WriteFile [file join $dir deck.sp] [ResistorDeck $corner [dict get $limits $corner process] \
                    [dict get $limits $corner temp] [::readoutsizer::sizes::resistor_model $type $width]]
                WriteFile [file join $dir .spiceinit] [join [lmap line [split [string trim $spiceinit] \n] {string trim $line}] \n]\n
                lappend running [list $job $dir $target [start_ngspice $dir] [clock milliseconds]]
            }
            if {![llength $running]} {
                break
            }
            set running [lassign $running run]
            lassign $run job dir target channel started
            lassign $job corner type width
            set failure [ResistorFinish $channel $dir]
            if {$failure eq "" && [catch {ResistorTable $dir $corner [dict get $limits $corner process] \
                    [dict get $limits $corner temp] $type $width} text]} {
                set failure $text
            }
            set name "$corner [file rootname [file tail $target]]"
            set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
            if {$failure ne ""} {
                set log [file join $dir ngspice.log]
                lappend failures "ngspice run for corner $corner, resistor\
                    [::readoutsizer::sizes::resistor_model $type $width]: $failure\nlast lines of $log:\n[Tail $log]"
                puts [format "tables: %-14s failed after %.1f s" $name $seconds]
            } else {
                file mkdir [file dirname $target]
                WriteFile $target.partial $text
                file rename -force -- $target.partial $target
                puts [format "tables: %-14s %.1f s" $name $seconds]
            }
            flush stdout
            incr finished
        }
    } on error {message options} {
        # runs still going are stopped, so that no ngspice outlives the command
        foreach run $running {
            set channel [lindex $run 3]
            catch {exec kill -KILL {*}[pid $channel]}
            catch {close $channel}
        }
        return -options $options $message
    }
    if {[llength $failures]} {
        set summary "[llength $failures] of $total ngspice resistor runs failed"
        if {$total - $finished} {
            append summary ", [expr {$total - $finished}] not started"
        }
        return -code error -errorcode {READOUTSIZER TABLES run} "$summary\n[join $failures \n\n]"
    }
    return $finished
}

# Reads one resistor table. Every failure names the line, and a missing
# header line is reported at the columns line that ends the header.
# EXPECTED may hold corner, device, width, model and kit.
proc ::readoutsizer::tables::read_resistor {path {expected {}}} {
    variable kit
    variable resistor_header_keys
    variable resistor_columns
    variable number_pattern

    set text [Text $path "resistor table"]

    # sections
    set header [dict create]
    set where [dict create]
    set rows {}
    set row_lines {}
    set state header
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $trimmed]
        set key [lindex $words 0]
        switch -- $state {
            header {
                if {$key eq "columns"} {
                    foreach name $resistor_header_keys {
                        if {![dict exists $header $name]} {
                            Fail $path $number "missing header line '$name' before the columns"
                        }
                    }
                    Columns $path $number [lrange $words 1 end] $resistor_columns column
                    set state count
                    continue
                }
                set header [HeaderLine $path $number $words $resistor_header_keys $header]
                dict set where $key $number
            }
            count {
                if {$key ne "rows"} {
                    Fail $path $number "'rows' expected where '$key' is"
                }
                set declared [Count $path $number $words]
                if {$declared < 2} {
                    Fail $path $number "a straight line needs at least two rows"
                }
                set state rows
            }
            rows {
                if {[llength $rows] == $declared} {
                    if {$trimmed ne "end"} {
                        Fail $path $number "'end' expected after the $declared rows where '$key' is"
                    }
                    set state done
                    continue
                }
                if {$trimmed eq "end"} {
                    Fail $path $number "[llength $rows] rows where 'rows' gives $declared"
                }
                set problem [RowProblem $trimmed [llength $resistor_columns]]
                if {$problem ne ""} {
                    Fail $path $number $problem
                }
                lassign $words length resistance
                if {!($length > 0) || !($resistance > 0)} {
                    Fail $path $number "length and resistance must be positive"
                }
                if {[llength $rows] && $length <= [lindex $rows end 0]} {
                    Fail $path $number "length $length um does not follow [lindex $rows end 0] um upwards"
                }
                lappend rows [list $length $resistance]
                lappend row_lines $number
            }
            done {
                Fail $path $number "text after 'end'"
            }
        }
    }
    switch -- $state {
        header { Fail $path $number "missing 'columns' line" }
        count { Fail $path $number "missing 'rows' line" }
        rows { Fail $path $number "[llength $rows] rows where 'rows' gives $declared and no 'end' line" }
    }

    # header values
    if {[dict get $header kit] ne $kit} {
        Fail $path [dict get $where kit] "kit '[dict get $header kit]' where $kit was expected"
    }
    set corner [dict get $header corner]
    set corners [::readoutsizer::corners::read]
    if {![dict exists $corners $corner]} {
        Fail $path [dict get $where corner] "unknown corner '$corner' (expected one of [join [dict keys $corners] {, }])"
    }
    set process [dict get $corners $corner process]
    if {[dict get $header process] ne $process} {
        Fail $path [dict get $where process] "process '[dict get $header process]' where corner $corner has $process"
    }
    set temperature [dict get $header temperature]
    if {![regexp "^$number_pattern\$" $temperature]} {
        Fail $path [dict get $where temperature] "temperature '$temperature' is not a number"
    }
    if {$temperature != [dict get $corners $corner temp]} {
        Fail $path [dict get $where temperature] "temperature $temperature where corner $corner is at [dict get $corners $corner temp]"
    }
    set device [dict get $header device]
    if {![dict exists $::readoutsizer::sizes::resistor_widths $device]} {
        Fail $path [dict get $where device] "unknown resistor '$device'\
            (expected [join [dict keys $::readoutsizer::sizes::resistor_widths] { or }])"
    }
    if {[catch {::readoutsizer::sizes::resistor_model $device [dict get $header width]} message]} {
        Fail $path [dict get $where width] $message
    }
    if {[dict get $header model] ne [model_file]} {
        Fail $path [dict get $where model] "model file [dict get $header model] where [model_file] was expected"
    }

    # expected header
    dict for {key value} $expected {
        if {$key ni {corner device width model kit}} {
            return -code error -errorcode {READOUTSIZER TABLES expected} "unknown expected header '$key'"
        }
        set found [dict get $header $key]
        if {$key eq "width" ? !([string is double -strict $value] && abs($found - $value) < 1e-9) : $found ne $value} {
            Fail $path [dict get $where $key] "$key $found where $value was expected"
        }
    }

    return [dict create header $header columns $resistor_columns rows $rows lines $row_lines]
}

# The straight line r = a + b l through a table, by least squares, and the
# table's length range. A point off the line by more than the fit tolerance
# fails.
proc ::readoutsizer::tables::ResistorFit {path table} {
    variable fit_tolerance
    set count 0
    set sum_l 0.0
    set sum_r 0.0
    set sum_ll 0.0
    set sum_lr 0.0
    foreach row [dict get $table rows] {
        lassign $row length resistance
        incr count
        set sum_l [expr {$sum_l + $length}]
        set sum_r [expr {$sum_r + $resistance}]
        set sum_ll [expr {$sum_ll + $length * $length}]
        set sum_lr [expr {$sum_lr + $length * $resistance}]
    }
    set slope [expr {($count * $sum_lr - $sum_l * $sum_r) / ($count * $sum_ll - $sum_l * $sum_l)}]
    set offset [expr {($sum_r - $slope * $sum_l) / $count}]
    if {!($slope > 0)} {
        Fail $path "" "resistance does not rise with length (slope [format %.6g $slope] ohm/um)"
    }
    foreach row [dict get $table rows] line [dict get $table lines] {
        lassign $row length resistance
        set miss [expr {abs($offset + $slope * $length - $resistance) / $resistance}]
        if {$miss > $fit_tolerance} {
            Fail $path $line "the straight line [format %.6g $offset] + [format %.6g $slope] ohm/um * L misses\
                [format %.6g $resistance] ohm at L = $length um by [format %.3f [expr {100 * $miss}]] percent\
                ([format %g [expr {100 * $fit_tolerance}]] percent allowed)"
        }
    }
    set rows [dict get $table rows]
    return [dict create offset $offset slope $slope shortest [lindex $rows 0 0] longest [lindex $rows end 0]]
}

proc ::readoutsizer::tables::ResistorLine {root corner type width} {
    if {[catch {resistor_path $root $corner $type $width} path]} {
        return -code error -errorcode {READOUTSIZER TABLES resistor} $path
    }
    if {![file exists $path]} {
        return -code error -errorcode {READOUTSIZER TABLES file} \
            "$path: resistor table not found (bin/readoutsizer tables --corners $corner writes it)"
    }
    variable kit
    set expected [dict create kit $kit corner $corner device $type width $width model [model_file]]
    set line [ResistorFit $path [read_resistor $path $expected]]
    dict set line path $path
    return $line
}

proc ::readoutsizer::tables::InRange {line length} {
    variable range_tolerance
    set shortest [dict get $line shortest]
    set longest [dict get $line longest]
    expr {$length >= $shortest * (1 - $range_tolerance) && $length <= $longest * (1 + $range_tolerance)}
}

# Resistance in ohm of one resistor of LENGTH um
proc ::readoutsizer::tables::resistance {root corner type width length} {
    variable number_pattern
    set line [ResistorLine $root $corner $type $width]
    if {![regexp "^$number_pattern\$" $length]} {
        return -code error -errorcode {READOUTSIZER TABLES length} "'$length' is not a length in um"
    }
    set text $length
    scan $length %g length
    if {![InRange $line $length]} {
        Fail [dict get $line path] "" "L = $text um is outside the table's range of\
            [dict get $line shortest] to [dict get $line longest] um"
    }
    expr {[dict get $line offset] + [dict get $line slope] * $length}
}

# Length in um of one resistor of OHMS
proc ::readoutsizer::tables::resistor_length {root corner type width ohms} {
    variable number_pattern
    set line [ResistorLine $root $corner $type $width]
    if {![regexp "^$number_pattern\$" $ohms] || [scan $ohms %g value] != 1 || !($value > 0)} {
        return -code error -errorcode {READOUTSIZER TABLES resistance} "'$ohms' is not a resistance in ohm"
    }
    set ohms $value
    set length [expr {($ohms - [dict get $line offset]) / [dict get $line slope]}]
    if {![InRange $line $length]} {
        set lowest [expr {[dict get $line offset] + [dict get $line slope] * [dict get $line shortest]}]
        set highest [expr {[dict get $line offset] + [dict get $line slope] * [dict get $line longest]}]
        Fail [dict get $line path] "" "R = [format %.6g $ohms] ohm needs L = [format %.6g $length] um,\
            outside the table's range of [dict get $line shortest] to [dict get $line longest] um\
            ([format %.6g $lowest] to [format %.6g $highest] ohm)"
    }
    return $length
}
