# ENC by device group from the integrated noise of a CSA noise bench
# The arguments name the cells whose devices are grouped (csa_amp alone when none is given), and every
# other element of the deck counts in other.

# group rules
# A MOS matches its type, its gate net and its drain and source nets in either order, because
# extraction swaps drain and source freely. A resistor matches the two end nets of the series
# chain that it belongs to, so the units of a chain need no names of their own. A chain whose
# other end meets capacitors only, as a compensation resistor's does, matches its one end net.
# A noisy device of a cell that matches no rule fails the run, because renamed inner nets would
# otherwise put every device in other and still pass. Shorted dummies are the exception and count
# in other, as every noise source of the bench does. They are MOS devices with drain, gate and
# source on one net (the pair dummies of the layout, all on vdd) and resistor chains with both
# ends on one net.
# A cell marked filled fails when one of its groups claims no device, so a lost block can't print a
# zero share. csa_amp is not marked, because the share tests run its bench on a noiseless stand-in.
# In csa_feedback the reset takes every device on the reset's and the replica's nets, with the
# precharge, bypass and lift switches, and the sense selector counts in switches. In shaper each
# trim switch counts with the resistor string that it shorts, and the sense selector with the
# pole-zero replica.
# A cell's sums are printed after the groups as the root sum of the groups they name, such as the
# budget's shaper line. Group and sum names are unique over every cell, because each names one
# printed figure.
set cells {
    csa_amp {
        groups {input tail sinks degeneration cascodes loads}
        filled 0
        rules {
            input         pfet  in    {fold_out cs}
            input         pfet  vcsa  {fold_mir cs}
            tail          pfet  vbp   {cs vdd}
            sinks         nfet  vbn   {fold_out deg_out}
            sinks         nfet  vbn   {fold_mir deg_mir}
            degeneration  res   -     {deg_out vss}
            degeneration  res   -     {deg_mir vss}
            cascodes      nfet  vbnc  {out fold_out}
            cascodes      nfet  vbnc  {mir fold_mir}
            loads         pfet  mir   {out vdd}
            loads         pfet  mir   {mir vdd}
        }
    }
    csa_feedback {
        groups {reset switches fast_switch logic}
        filled 1
        rules {
            reset         pfet  vbk          {reset_source vdd}
            reset         pfet  sense        {diode reset_source}
            reset         pfet  vref_out     {in reset_source}
            reset         nfet  diode        {diode vss}
            reset         nfet  mirror_gate  {in vss}
            reset         nfet  filter_bias  {mirror_gate diode}
            reset         pfet  vbk          {filter_bias vdd}
            reset         nfet  filter_bias  {filter_bias filter_mid}
            reset         nfet  filter_mid   {filter_mid vss}
            reset         pfet  vbk          {replica_source vdd}
            reset         pfet  vref_out     {replica replica_source}
            reset         nfet  replica      {replica vss}
            reset         nfet  fast         {mirror_gate replica}
            reset         nfet  fast         {mirror_gate diode}
            reset         nfet  lift         {vdd replica}

            switches      nfet  release      {plate1 out}
            switches      pfet  late_b       {plate1 out}
            switches      nfet  late_b       {plate1 vref_out}
            switches      pfet  release      {plate1 vref_out}
            switches      nfet  s2           {plate2 out}
            switches      pfet  s2b          {plate2 out}
            switches      nfet  s2b          {plate2 vref_out}
            switches      pfet  s2           {plate2 vref_out}
            switches      nfet  s3           {plate3 out}
            switches      pfet  s3b          {plate3 out}
            switches      nfet  s3b          {plate3 vref_out}
            switches      pfet  s3           {plate3 vref_out}
            switches      nfet  s4           {plate4 out}
            switches      pfet  s4b          {plate4 out}
            switches      nfet  s4b          {plate4 vref_out}
            switches      pfet  s4           {plate4 vref_out}
            switches      nfet  fastb        {sense out}
            switches      pfet  fast         {sense out}
            switches      nfet  fast         {sense vref_out}
            switches      pfet  fastb        {sense vref_out}

            fast_switch   nfet  drive        {out in}

            logic         nfet  g1           {e2 nand_e2_x}
            logic         nfet  g0           {nand_e2_x vss}
            logic         pfet  g1           {e2 vdd}
            logic         pfet  g0           {e2 vdd}
            logic         nfet  g1           {e3 vss}
            logic         pfet  g1           {e3 vdd}
            logic         nfet  g1           {e4 vss}
            logic         nfet  g0           {e4 vss}
            logic         pfet  g1           {nor_e4_x vdd}
            logic         pfet  g0           {e4 nor_e4_x}
            logic         nfet  e4           {pz1 vss}
            logic         pfet  e4           {pz1 vdd}
            logic         nfet  e3           {pz2 vss}
            logic         pfet  e3           {pz2 vdd}
            logic         nfet  e2           {pz4 vss}
            logic         pfet  e2           {pz4 vdd}
            logic         nfet  fast         {fastb vss}
            logic         pfet  fast         {fastb vdd}
            logic         nfet  fastb        {late_b vss}
            logic         pfet  fastb        {late_b vdd}
            logic         nfet  late_b       {release vss}
            logic         pfet  late_b       {release vdd}
            logic         nfet  e2           {s2b nand_s2_x}
            logic         nfet  release      {nand_s2_x vss}
            logic         pfet  e2           {s2b vdd}
            logic         pfet  release      {s2b vdd}
            logic         nfet  s2b          {s2 vss}
            logic         pfet  s2b          {s2 vdd}
            logic         nfet  e3           {s3b nand_s3_x}
            logic         nfet  release      {nand_s3_x vss}
            logic         pfet  e3           {s3b vdd}
            logic         pfet  release      {s3b vdd}
            logic         nfet  s3b          {s3 vss}
            logic         pfet  s3b          {s3 vdd}
            logic         nfet  e4           {s4b nand_s4_x}
            logic         nfet  release      {nand_s4_x vss}
            logic         pfet  e4           {s4b vdd}
            logic         pfet  release      {s4b vdd}
            logic         nfet  s4b          {s4 vss}
            logic         pfet  s4b          {s4 vdd}
            logic         nfet  fast         {drive_b vss}
            logic         pfet  fast         {drive_b vdd}
            logic         nfet  drive_b      {drive vss}
            logic         pfet  drive_b      {drive vdd}
            logic         nfet  fastb        {lift vss}
            logic         nfet  late_b       {lift vss}
            logic         pfet  fastb        {nor_lift_x vdd}
            logic         pfet  late_b       {lift nor_lift_x}
        }
    }
    shaper {
        groups {ota1 ota2 r1 stage2 compensation pole_zero shaper_switches shaper_logic}
        filled 1
        sums {shaper {r1 stage2 ota1 ota2 compensation}}
        rules {
            ota1             nfet  sum1         {ota1_mirror ota1_tail}
            ota1             nfet  vs1          {comp1 ota1_tail}
            ota1             pfet  ota1_mirror  {ota1_mirror vdd}
            ota1             pfet  ota1_mirror  {comp1 vdd}
            ota1             nfet  vbo          {ota1_tail vss}
            ota1             pfet  comp1        {stage1 vdd}
            ota1             nfet  vbo          {stage1 vss}

            ota2             nfet  sum2         {ota2_mirror ota2_tail}
            ota2             nfet  vs2          {comp2 ota2_tail}
            ota2             pfet  ota2_mirror  {ota2_mirror vdd}
            ota2             pfet  ota2_mirror  {comp2 vdd}
            ota2             nfet  vbo          {ota2_tail vss}
            ota2             pfet  comp2        {stage2 vdd}
            ota2             nfet  vbo          {stage2 vss}

            r1               res   -            {stage1 r1_trim1}
            r1               res   -            {r1_trim1 r1_trim0}
            r1               res   -            {r1_trim0 sum1}
            r1               nfet  trim1b       {stage1 r1_trim1}
            r1               pfet  trim1        {stage1 r1_trim1}
            r1               nfet  trim0b       {r1_trim1 r1_trim0}
            r1               pfet  trim0        {r1_trim1 r1_trim0}

            stage2           res   -            {stage1 ra_trim1}
            stage2           res   -            {ra_trim1 ra_trim0}
            stage2           res   -            {ra_trim0 sum2}
            stage2           nfet  trim1b       {stage1 ra_trim1}
            stage2           pfet  trim1        {stage1 ra_trim1}
            stage2           nfet  trim0b       {ra_trim1 ra_trim0}
            stage2           pfet  trim0        {ra_trim1 ra_trim0}
            stage2           res   -            {stage2 rc_trim1}
            stage2           res   -            {rc_trim1 rc_trim0}
            stage2           res   -            {rc_trim0 sum2}
            stage2           nfet  trim1b       {stage2 rc_trim1}
            stage2           pfet  trim1        {stage2 rc_trim1}
            stage2           nfet  trim0b       {rc_trim1 rc_trim0}
            stage2           pfet  trim0        {rc_trim1 rc_trim0}
            stage2           res   -            {stage2 rp_trim1}
            stage2           res   -            {rp_trim1 rp_trim0}
            stage2           res   -            {rp_trim0 out}
            stage2           nfet  trim1b       {stage2 rp_trim1}
            stage2           pfet  trim1        {stage2 rp_trim1}
            stage2           nfet  trim0b       {rp_trim1 rp_trim0}
            stage2           pfet  trim0        {rp_trim1 rp_trim0}

            compensation     res   -            {stage1}
            compensation     res   -            {stage2}

            pole_zero        pfet  vbk          {pz_source vdd}
            pole_zero        pfet  vbk          {pz_group_1 vdd}
            pole_zero        pfet  vbk          {pz_group_2 vdd}
            pole_zero        pfet  vbk          {pz_group_4 vdd}
            pole_zero        pfet  pz1_off      {pz_source pz_group_1}
            pole_zero        pfet  pz2_off      {pz_source pz_group_2}
            pole_zero        pfet  pz4_off      {pz_source pz_group_4}
            pole_zero        pfet  pz1_on       {vss pz_group_1}
            pole_zero        pfet  pz2_on       {vss pz_group_2}
            pole_zero        pfet  pz4_on       {vss pz_group_4}
            pole_zero        pfet  sense        {pz_diode pz_source}
            pole_zero        pfet  vref_out     {return pz_source}
            pole_zero        nfet  pz_diode     {pz_diode vss}
            pole_zero        nfet  return       {return vss}
            pole_zero        nfet  return       {return_low vss}
            pole_zero        nfet  vref_out     {return_top return_low}
            pole_zero        pfet  return_top   {return_top vdd}
            pole_zero        pfet  return_top   {sum1 vdd}
            pole_zero        nfet  kgate        {pz_low vss}
            pole_zero        nfet  kgate        {pz_low pz_sink_1}
            pole_zero        nfet  kgate        {pz_low pz_sink_2}
            pole_zero        nfet  kgate        {pz_low pz_sink_4}
            pole_zero        nfet  pz1_on       {pz_sink_1 vss}
            pole_zero        nfet  pz2_on       {pz_sink_2 vss}
            pole_zero        nfet  pz4_on       {pz_sink_4 vss}
            pole_zero        nfet  vref_out     {sum1 pz_low}
            pole_zero        nfet  fastb        {sense in}
            pole_zero        pfet  fast         {sense in}
            pole_zero        nfet  fast         {sense vref_out}
            pole_zero        pfet  fastb        {sense vref_out}

            shaper_switches  nfet  fastb        {plate in}
            shaper_switches  pfet  fast         {plate in}
            shaper_switches  nfet  fast         {plate vref_out}
            shaper_switches  pfet  fastb        {plate vref_out}

            shaper_logic     nfet  fast         {fastb vss}
            shaper_logic     pfet  fast         {fastb vdd}
            shaper_logic     nfet  trim0        {trim0b vss}
            shaper_logic     pfet  trim0        {trim0b vdd}
            shaper_logic     nfet  trim1        {trim1b vss}
            shaper_logic     pfet  trim1        {trim1b vdd}
            shaper_logic     nfet  pz1          {pz1_off vss}
            shaper_logic     nfet  fast         {pz1_off vss}
            shaper_logic     pfet  pz1          {nor_pz1_x vdd}
            shaper_logic     pfet  fast         {pz1_off nor_pz1_x}
            shaper_logic     nfet  pz1_off      {pz1_on vss}
            shaper_logic     pfet  pz1_off      {pz1_on vdd}
            shaper_logic     nfet  pz2          {pz2_off vss}
            shaper_logic     nfet  fast         {pz2_off vss}
            shaper_logic     pfet  pz2          {nor_pz2_x vdd}
            shaper_logic     pfet  fast         {pz2_off nor_pz2_x}
            shaper_logic     nfet  pz2_off      {pz2_on vss}
            shaper_logic     pfet  pz2_off      {pz2_on vdd}
            shaper_logic     nfet  pz4          {pz4_off vss}
            shaper_logic     nfet  fast         {pz4_off vss}
            shaper_logic     pfet  pz4          {nor_pz4_x vdd}
            shaper_logic     pfet  fast         {pz4_off nor_pz4_x}
            shaper_logic     nfet  pz4_off      {pz4_on vss}
            shaper_logic     pfet  pz4_off      {pz4_on vdd}
        }
    }
}

# kit subcircuits by name, with their pins in order
# Kit capacitors carry no noise, so they are not expected among the contributions.
set kit {
    *nfet*   nfet  {d g s b}
    *pfet*   pfet  {d g s b}
    *__res_* res   {r0 r1 sub}
    *__cap_* cap   {}
}

set total_tolerance 0.01
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc fail {message} {
    puts stderr "csa_noise_shares: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path ($channel)"
    }
    if {[catch {read $channel} text]} {
        close $channel
        fail "cannot read $path ($text)"
    }
    close $channel
    return $text
}

# Logical lines of a netlist: continuations joined, comments and blank lines dropped. Quoted and
# braced expressions lose their spaces, and "name = value" closes up to name=value.
proc netlist_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s[$;].*$} $line {} line
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    lmap line $lines {
        regsub -all {\s*=\s*} [squeeze $line] = line
        string tolower $line
    }
}

proc squeeze {line} {
    set result ""
    set quoted 0
    set depth 0
    foreach char [split $line ""] {
        switch -- $char {
            ' { set quoted [expr {!$quoted}] }
            \{ { incr depth }
            \} { incr depth -1 }
        }
        if {($quoted || $depth > 0) && [string is space $char]} continue
        append result $char
    }
    return $result
}

proc lookup {dictionary key} {
    expr {[dict exists $dictionary $key] ? [dict get $dictionary $key] : ""}
}

proc words {line} {
    lmap word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0} continue
        set word
    }
}

proc parameters {line} {
    set found [dict create]
    foreach word [regexp -all -inline {\S+} $line] {
        if {[regexp {^([^=]+)=(.*)$} $word -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Every element of the cell as a dict: letter, kind, model, nets by pin and noisy.
proc element {line} {
    global kit
    set tokens [words $line]
    set name [lindex $tokens 0]
    set letter [string index $name 0]
    set entry [dict create name $name letter $letter kind $letter model "" pins {} noisy 1]
    switch -- $letter {
        x {
            set model [lindex $tokens end]
            set nets [lrange $tokens 1 end-1]
            dict set entry model $model
            dict set entry kind block
            foreach {pattern kind pins} $kit {
                if {[string match $pattern $model]} {
                    dict set entry kind $kind
                    if {$kind eq "cap"} {
                        dict set entry noisy 0
                    }
                    break
                }
            }
            if {[dict get $entry kind] eq "block"} {
                set pins {}
                set index 0
                foreach net $nets {
                    lappend pins p[incr index]
                }
            }
            foreach pin $pins net $nets {
                if {$pin ne "" && $net ne ""} {
                    dict lappend entry pins $pin $net
                }
            }
        }
        m {
            set model [lindex $tokens 5]
            dict set entry model $model
            dict set entry kind [expr {[string match *nfet* $model] ? "nfet" : [string match *pfet* $model] ? "pfet" : "mos"}]
            foreach pin {d g s b} net [lrange $tokens 1 4] {
                dict lappend entry pins $pin $net
            }
        }
        r {
            dict set entry kind res
            dict set entry pins [list r0 [lindex $tokens 1] r1 [lindex $tokens 2]]
            dict set entry noisy [expr {[lookup [parameters $line] noisy] ni {0 false}}]
        }
        d - q {
            foreach pin {1 2 3} net [lrange $tokens 1 [expr {$letter eq "d" ? 2 : 3}]] {
                if {$net ne ""} {
                    dict lappend entry pins $pin $net
                }
            }
        }
        e - g {
            dict set entry noisy 0
            foreach pin {1 2 3 4} net [lrange $tokens 1 4] {
                if {[string is double -strict $net]} break
                dict lappend entry pins $pin $net
            }
        }
        default {
            dict set entry noisy 0
            foreach pin {1 2} net [lrange $tokens 1 2] {
                dict lappend entry pins $pin $net
            }
        }
    }
    return $entry
}

# The cell's ports and elements from the .subckt of its name
proc read_cell {path name} {
    set ports ""
    set elements [dict create]
    set depth 0
    set inside 0
    foreach line [netlist_lines [read_file $path]] {
        set tokens [words $line]
        set keyword [lindex $tokens 0]
        if {$keyword eq ".subckt"} {
            incr depth
            if {$depth == 1 && [lindex $tokens 1] eq $name} {
                if {$ports ne ""} {
                    fail "$path defines $name twice"
                }
                set ports [lrange $tokens 2 end]
                if {[set index [lsearch -exact $ports params:]] >= 0} {
                    set ports [lrange $ports 0 $index-1]
                }
                set inside 1
            }
        } elseif {$keyword eq ".ends"} {
            incr depth -1
            if {$depth == 0} {
                set inside 0
            }
        } elseif {$inside && $depth == 1 && [string index $keyword 0] ne "."} {
            if {[dict exists $elements $keyword]} {
                fail "$path: $name holds $keyword twice"
            }
            dict set elements $keyword [element $line]
        }
    }
    if {$ports eq ""} {
        fail "$path holds no .subckt $name"
    }
    list $ports $elements
}

# Top-level elements of the deck, after its title line, and the one instance of each cell by its name
proc read_deck {path names} {
    set elements {}
    set instances [dict create]
    foreach name $names {
        dict set instances $name {}
    }
    set depth 0
    set control 0
    set text [read_file $path]
    foreach line [netlist_lines [string range $text [string first \n $text] end]] {
        set tokens [words $line]
        set keyword [lindex $tokens 0]
        switch -- $keyword {
            .subckt { incr depth }
            .ends { incr depth -1 }
            .control { set control 1 }
            .endc { set control 0 }
            default {
                if {$depth || $control || [string index $keyword 0] eq "."} continue
                lappend elements $keyword
                set model [lindex $tokens end]
                if {[string index $keyword 0] eq "x" && [dict exists $instances $model]} {
                    dict lappend instances $model $keyword
                }
            }
        }
    }
    dict for {name found} $instances {
        if {[llength $found] != 1} {
            fail "$path instantiates $name [llength $found] times, where the noise shares need exactly one instance"
        }
    }
    list $elements $instances
}

proc pair_matches {rule nets} {
    lassign $rule first second
    lassign $nets one two
    expr {[llength $nets] == 2 && (($first eq $one && $second eq $two) || ($first eq $two && $second eq $one))}
}

proc root {parent name} {
    while {[dict get $parent $name] ne $name} {
        set name [dict get $parent $name]
    }
    return $name
}

# Series chains of resistors, each with the nets of its end pins, repeats kept
# A net joins two resistor units when nothing but resistor ends touches it and it is no port.
# Capacitors are left out, so the parasitic capacitance of an extracted chain does not cut it.
proc chain_ends {ports elements} {
    set touched [dict create]
    dict for {name entry} $elements {
        if {[dict get $entry letter] eq "c" || [dict get $entry kind] eq "cap"} continue
        dict for {pin net} [dict get $entry pins] {
            if {[dict get $entry kind] eq "res"} {
                if {$pin eq "sub"} continue
                dict lappend touched $net res
            } else {
                dict lappend touched $net other
            }
        }
    }
    set parent [dict create]
    dict for {name entry} $elements {
        if {[dict get $entry kind] eq "res"} {
            dict set parent $name $name
        }
    }
    set members [dict create]
    dict for {name entry} $elements {
        if {[dict get $entry kind] ne "res"} continue
        foreach pin {r0 r1} {
            set net [lookup [dict get $entry pins] $pin]
            if {$net eq "" || $net in $ports || "other" in [dict get $touched $net]} continue
            dict lappend members $net $name
        }
    }
    dict for {net names} $members {
        set first [root $parent [lindex $names 0]]
        foreach name [lrange $names 1 end] {
            dict set parent [root $parent $name] $first
        }
    }
    set ends [dict create]
    dict for {name entry} $elements {
        if {[dict get $entry kind] ne "res"} continue
        set chain [root $parent $name]
        dict lappend ends $chain
        foreach pin {r0 r1} {
            set net [lookup [dict get $entry pins] $pin]
            if {$net ne "" && ![dict exists $members $net]} {
                dict lappend ends $chain $net
            }
        }
    }
    dict map {name entry} $elements {
        if {[dict get $entry kind] ne "res"} continue
        dict get $ends [root $parent $name]
    }
}

proc shorted {entry terminals} {
    set pins [dict get $entry pins]
    if {[dict get $entry kind] eq "res"} {
        return [expr {[llength $terminals] >= 2 && [llength [lsort -unique $terminals]] == 1}]
    }
    if {[dict get $entry kind] ni {nfet pfet mos}} {
        return 0
    }
    set drain [lookup $pins d]
    expr {$drain ne "" && [lookup $pins g] eq $drain && [lookup $pins s] eq $drain}
}

proc describe {entry terminals} {
    set nets [join [lmap {pin net} [dict get $entry pins] {string cat $pin = $net}]]
    if {[dict get $entry kind] eq "res"} {
        append nets ", chain ends [expr {[llength $terminals] ? [join $terminals] : "none"}]"
    }
    return "[dict get $entry name] ($nets)"
}

# group of every element of a cell that carries noise
proc classify {cell ports elements} {
    global cells
    set rules [dict get $cells $cell rules]
    set ends [chain_ends $ports $elements]
    set classes [dict create]
    set unclaimed {}
    set dummies {}
    dict for {name entry} $elements {
        if {![dict get $entry noisy]} continue
        set kind [dict get $entry kind]
        set pins [dict get $entry pins]
        set terminals [lookup $ends $name]
        set found {}
        foreach {group rule_kind gate nets} $rules {
            if {$rule_kind ne $kind} continue
            if {$kind eq "res"} {
                set match [expr {[llength $nets] == 1 ? [lsort -unique $terminals] eq $nets
                    : [pair_matches $nets [lsort -unique $terminals]]}]
            } else {
                set match [expr {$gate eq [lookup $pins g]
                    && [pair_matches $nets [list [lookup $pins d] [lookup $pins s]]]}]
            }
            if {$match && $group ni $found} {
                lappend found $group
            }
        }
        if {[llength $found] > 1} {
            fail "device $name of $cell matches the rules of [join $found { and }]"
        }
        if {[llength $found]} {
            dict set classes $name [lindex $found 0]
        } elseif {[shorted $entry $terminals]} {
            dict set classes $name other
            lappend dummies $name
        } else {
            lappend unclaimed [describe $entry $terminals]
        }
    }

    if {[llength $unclaimed]} {
        foreach device [lrange $unclaimed 0 9] {
            puts stderr "csa_noise_shares: no group rule matches $device"
        }
        if {[llength $unclaimed] > 10} {
            puts stderr "csa_noise_shares: and [expr {[llength $unclaimed] - 10}] more"
        }
        set count [llength $unclaimed]
        fail [expr {$count == 1 ? "a noisy device of $cell matches no group rule and is no shorted dummy"
            : "$count noisy devices of $cell match no group rule and are no shorted dummies"}]
    }
    if {[llength $dummies]} {
        set named [join [lrange $dummies 0 9] {, }]
        if {[llength $dummies] > 10} {
            append named " and [expr {[llength $dummies] - 10}] more"
        }
        puts stderr "csa_noise_shares: shorted dummies $named counted in other"
    }

    if {[dict get $cells $cell filled]} {
        set claimed [dict values $classes]
        foreach group [dict get $cells $cell groups] {
            if {$group ni $claimed} {
                fail "no device of $cell falls in group $group, so enc_${group}_e would stand for nothing"
            }
        }
    }
    return $classes
}

# Integrated contributions as written by print all in the integrated noise plot
proc read_contributions {path} {
    global number_pattern
    set values [dict create]
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            fail "$path line $number: expected one name = value, found '[string trim $line]'"
        }
        set name [string tolower $name]
        if {![regexp $number_pattern $value] || !($value >= 0)} {
            fail "$path line $number: $name is '$value', not an rms noise voltage"
        }
        if {[dict exists $values $name]} {
            fail "$path line $number: $name appears twice"
        }
        if {[string match inoise_* $name]} continue
        if {![string match onoise_total* $name]} {
            fail "$path line $number: $name is no vector of the integrated noise plot"
        }
        dict set values $name $value
    }
    if {![dict exists $values onoise_total]} {
        fail "$path holds no onoise_total"
    }
    return $values
}

# One vector per noise source. The parts that ngspice adds to a source (.id, .1overf, _thermal
# and the like) are the source's name and one more word, and are left out.
proc sources {values} {
    set found [dict create]
    dict for {name value} $values {
        if {$name eq "onoise_total"} continue
        if {[regexp {^(.+)[._][a-z0-9]+$} $name -> parent] && $parent ne "onoise_total"
                && [dict exists $values $parent]} {
            continue
        }
        if {![regexp {^onoise_total[._](.+)$} $name -> element]} {
            fail "contribution $name names no element"
        }
        dict set found $element $value
    }
    return $found
}

# charge gain from the deck's log
proc charge_gain {path} {
    global number_pattern
    set found [regexp -all -inline -line {^\s*charge_gain\s*=\s*(\S*)\s*$} [read_file $path]]
    if {[llength $found] == 0} {
        fail "$path prints no charge_gain"
    }
    if {[llength $found] > 2} {
        fail "$path prints charge_gain [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![regexp $number_pattern $value] || !($value > 0)} {
        fail "$path: charge_gain is '$value', not a positive gain in V per electron"
    }
    return $value
}

# Every group and sum of every cell names one figure, and every rule and sum names groups of its
# own cell.
proc check_names {cells} {
    set owners [dict create other "the bench"]
    dict for {cell entry} $cells {
        foreach {group kind gate nets} [dict get $entry rules] {
            if {$group ni [dict get $entry groups]} {
                fail "a rule of $cell names $group, which is no group of $cell"
            }
        }
        set sums [expr {[dict exists $entry sums] ? [dict get $entry sums] : {}}]
        foreach name [concat [dict get $entry groups] [dict keys $sums]] {
            if {[dict exists $owners $name]} {
                fail "$name of $cell is also a group or sum of [dict get $owners $name]"
            }
            dict set owners $name $cell
        }
        dict for {sum parts} $sums {
            if {[llength $parts] == 0} {
                fail "sum $sum of $cell names no group"
            }
            foreach part $parts {
                if {$part ni [dict get $entry groups]} {
                    fail "sum $sum of $cell names $part, which is no group of $cell"
                }
            }
        }
    }
}
check_names $cells

# cells named on the command line
set names [expr {$argc ? $argv : {csa_amp}}]
foreach name $names {
    if {![dict exists $cells $name]} {
        fail "no group rules for cell '$name' (known: [join [dict keys $cells] {, }])"
    }
    if {[llength [lsearch -all -exact $names $name]] > 1} {
        fail "cell $name is named twice"
    }
}
set groups {}
set sums [dict create]
foreach name $names {
    lappend groups {*}[dict get $cells $name groups]
    if {[dict exists $cells $name sums]} {
        set sums [dict merge $sums [dict get $cells $name sums]]
    }
}
lappend groups other

# run folder
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)
set netlists [dict create]
foreach name $names {
    dict set netlists $name [read_cell [file join $folder cells.spice] $name]
}
lassign [read_deck [file join $folder run.sp] $names] bench instances
set gain [charge_gain [file join $folder run.log]]
set values [read_contributions [file join $folder noise_contributions.txt]]
set classes [dict create]
set owners [dict create]
dict for {name netlist} $netlists {
    dict set classes $name [classify $name {*}$netlist]
    dict set owners [dict get $instances $name] $name
}

# contributions by group
set power [dict create]
foreach group $groups {
    dict set power $group 0.0
}
set heard [dict create]
dict for {element value} [sources $values] {
    set path [split $element .]
    if {[llength $path] > 1 && [string length [lindex $path 0]] == 1} {
        set path [lrange $path 1 end]
    }
    set top [lindex $path 0]
    if {[dict exists $owners $top] && [llength $path] > 1} {
        set cell [dict get $owners $top]
        set device [lindex $path 1]
        if {![dict exists $classes $cell $device]} {
            fail "contribution of $element: $cell holds no noisy device $device"
        }
        set group [dict get $classes $cell $device]
        dict set heard $cell $device 1
    } elseif {![dict exists $owners $top] && $top in $bench} {
        set group other
    } else {
        fail "contribution of $element maps to no device of [join $names { or }] or of the deck"
    }
    dict set power $group [expr {[dict get $power $group] + $value * $value}]
}

# checks of the whole
dict for {cell devices} $classes {
    set silent [lmap device [dict keys $devices] {
        if {[dict exists $heard $cell $device]} continue
        set device
    }]
    if {[llength $silent]} {
        fail "no noise contribution from [join $silent {, }] of $cell, so the noise run does not cover the cell"
    }
}
set total [dict get $values onoise_total]
if {!($total > 0)} {
    fail "onoise_total is $total"
}
set sum 0.0
foreach group $groups {
    set sum [expr {$sum + [dict get $power $group]}]
}
if {abs($sum / ($total * $total) - 1) > $total_tolerance} {
    fail [format "the contributions add up to %.4g V^2 where onoise_total gives %.4g V^2" $sum [expr {$total * $total}]]
}
# The kit's xhigh-po body is a behavioural resistor, so ngspice gives it no thermal noise.
set quiet {}
dict for {name netlist} $netlists {
    set elements [lindex $netlist 1]
    foreach device [dict keys $elements] {
        if {[string match *xhigh_po* [dict get $elements $device model]]} {
            lappend quiet $device
        }
    }
}
if {[llength $quiet]} {
    puts stderr "csa_noise_shares: res_xhigh_po in [join $quiet {, }], whose body noise ngspice leaves out"
}

puts [format "enc_e = %.6g" [expr {$total / $gain}]]
foreach group $groups {
    puts [format "enc_%s_e = %.6g" $group [expr {sqrt([dict get $power $group]) / $gain}]]
}
dict for {sum parts} $sums {
    set sum_power 0.0
    foreach part $parts {
        set sum_power [expr {$sum_power + [dict get $power $part]}]
    }
    puts [format "enc_%s_e = %.6g" $sum [expr {sqrt($sum_power) / $gain}]]
}
