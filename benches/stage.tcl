#!/usr/bin/env tclsh
# Stage bench: margin of the routed bundled stage

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval stage {
    variable script [file normalize [info script]]
    variable root [file dirname [file dirname $script]]
    variable started [::tcl::clock::milliseconds]

    # The routed block that make block writes, and the flat cell that the
    # bench extracts from it
    variable design at12t_stage
    variable gds build/block/at12t_stage.gds
    variable odb build/block/at12t_stage.odb
    variable spef build/block/at12t_stage.spef
    variable sdc block/stage.sdc
    variable flat at12t_stage_flat

    # The stage's function: q[k] is the AND of d[0] to d[n-1]
    variable width 22
    variable outputs {q[0] 4 q[1] 13 q[2] 22}

    # Drive and load of block/stage.sdc (ns, F). Its 0.1 ns input
    # transition is a 20% to 80% time in the Liberty's thresholds, so the
    # whole ramp takes 0.1 / 0.6 ns.
    variable ramp [expr {0.1 / 0.6}]
    variable load 10e-15

    # Supply nodes that the pin reaches through resistors below 20 ohm are
    # the power mesh (met1 rails, straps and vias), which is made ideal;
    # the cells' contacts down to li1 and diffusion lie above that
    variable supplies {VDD VSS}
    variable mesh_ohms 20

    # Request phases (ns). The long low phase is the characteriser's; 1 ns
    # is the least low time that the delay cell's guide permits. Every high
    # phase outlasts the slowest request at ss by a factor of two.
    variable high 8
    variable lows {20 1}

    # A data output has settled once it stays within 10% of its final rail
    variable band 0.1

    # The delay cell alone, from signoff's netlist, on the same request
    variable cell at12t_dlyr_m
}

proc stage::say {message} {
    variable started
    set elapsed [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]
    puts [format "stage: %s (%.1f s)" $message $elapsed]
    flush stdout
}

# Tokens and launches

proc stage::word {value} {
    variable width
    return [lrepeat $width $value]
}

# Return the list of launches, each {name before after}: a fall and a
# rise through every input with all others high, which sensitises each
# input of every cone it lies in, then the whole word down and up
proc stage::launches {} {
    variable width
    set high [word 1]
    set result {}
    for {set bit 0} {$bit < $width} {incr bit} {
        set one [lreplace $high $bit $bit 0]
        lappend result [list "d\[$bit\] fall" $high $one]
        lappend result [list "d\[$bit\] rise" $one $high]
    }
    lappend result [list "word fall" $high [word 0]]
    lappend result [list "word rise" [word 0] $high]
    return $result
}

# Return output -> 0 or 1 for a word
proc stage::expected {word} {
    variable outputs
    set result {}
    foreach {output count} $outputs {
        set value 1
        foreach bit [lrange $word 0 [expr {$count - 1}]] {
            set value [expr {$value && $bit}]
        }
        dict set result $output $value
    }
    return $result
}

# Return the inputs whose value differs between two words
proc stage::changed {before after} {
    set result {}
    for {set bit 0} {$bit < [llength $before]} {incr bit} {
        if {[lindex $before $bit] != [lindex $after $bit]} {
            lappend result "d\[$bit\]"
        }
    }
    return $result
}

# Return the schedule of one run: a list of dicts with the launch's name,
# the low time before it, its start (ns), the end of its window (ns) and
# the words. A run after short low phases starts with one request that
# changes nothing, so that its first launch also follows a short low.
proc stage::schedule {low} {
    variable ramp
    variable high
    set start 20.0
    set word [word 1]
    set result {}
    set launches [launches]
    if {$low < 20} {
        set launches [linsert $launches 0 [list "lead-in" $word $word]]
    }
    foreach launch $launches {
        lassign $launch name before after
        if {$before ne $word} {
            error "stage: launch '$name' starts from a word that the last one did not leave"
        }
        lappend result [dict create name $name low $low start $start \
            end [expr {$start + $ramp + $high}] before $before after $after \
            measured [expr {$name ne "lead-in"}]]
        set word $after
        set start [expr {$start + $ramp + $high + $low}]
    }
    return $result
}

# Return the PWL points of each input port, and of req_in
proc stage::stimulus {schedule} {
    variable ramp
    variable high
    variable width
    set first [dict get [lindex $schedule 0] before]
    for {set bit 0} {$bit < $width} {incr bit} {
        set points($bit) [list 0 [lindex $first $bit]]
    }
    set request {0 0}
    foreach launch $schedule {
        set start [dict get $launch start]
        set rise [expr {$start + $ramp}]
        for {set bit 0} {$bit < $width} {incr bit} {
            set before [lindex [dict get $launch before] $bit]
            set after [lindex [dict get $launch after] $bit]
            if {$before != $after} {
                lappend points($bit) $start $before $rise $after
            }
        }
        set fall [expr {$rise + $high}]
        lappend request $start 0 $rise 1 $fall 1 [expr {$fall + $ramp}] 0
    }
    set result {}
    for {set bit 0} {$bit < $width} {incr bit} {
        dict set result "d\[$bit\]" $points($bit)
    }
    dict set result req_in $request
    return $result
}

proc stage::pwl {points} {
    set text ""
    foreach {time level} $points {
        append text [format " %.6fn %s" $time [expr {$level ? "{vdd}" : "0"}]]
    }
    return "pwl($text)"
}

# Extraction

# Write and run the Magic script that flattens the routed block and
# extracts it with the cells' settings, wire resistance included, into
# folder. The cells' own labels are erased before the flattening, because
# their names repeat in every instance and would join distinct nets, and
# because extresist splits a substrate node that carries a label away
# from the taps that tie it to VSS.
proc stage::extract {gds folder} {
    variable design
    variable flat
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)]} {
            error "stage: $name is not set, so Magic has no technology"
        }
    }
    set rcfile [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
    if {![file isfile $rcfile]} {
        error "stage: no Magic technology at $rcfile"
    }
    if {![file isfile $gds]} {
        error "stage: no routed block at $gds; run make block first"
    }
    if {[auto_execok magic] eq ""} {
        error "stage: magic is not on the PATH"
    }
    file mkdir $folder
    set netlist [file join $folder $flat.spice]
    file delete $netlist
    set gds [file normalize $gds]
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel [string map [list @GDS@ $gds @DESIGN@ $design @FLAT@ $flat] {# Stage bench extraction, written by benches/stage.tcl
crashbackups stop
if {[catch {
    drc off
    gds read @GDS@
    if {"@DESIGN@" ni [cellname list allcells]} {
        error "the GDS holds no cell @DESIGN@"
    }

    # erase the cells' own labels
    foreach cell [cellname list children @DESIGN@] {
        load $cell
        box values -1000000 -1000000 1000000 1000000
        erase labels
    }

    # flatten the block with its port labels
    load @DESIGN@
    flatten @FLAT@
    load @FLAT@

    # select it, because extresist works on the cell under the box, which
    # load leaves on the last cell that held it
    select top cell

    # extract with wire resistance, as the cells are
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice short resistor
    extract all

    # leave any net that no transistor touches (the request as one wire
    # when the delay is lost) out of extresist
    extresist threshold 0
    extresist tolerance 1e-6
    set channel [open @FLAT@.ext]
    set lines [split [read $channel] \n]
    close $channel
    set touched {}
    foreach line $lines {
        if {[string match "device *" $line]} {
            foreach {quoted name} [regexp -all -inline {"([^"]+)"} $line] {
                dict set touched $name 1
            }
        }
    }
    set untouched {}
    foreach line $lines {
        if {[regexp {^node "([^"]+)"} $line -> name] && ![dict exists $touched $name]} {
            dict set untouched $name 1
        }
    }
    foreach line $lines {
        if {[regexp {^equiv "([^"]+)" "([^"]+)"} $line -> name other] && [dict exists $untouched $name]} {
            dict set untouched $other 1
        }
    }
    foreach name [dict keys $untouched] {
        puts "stage: $name reaches no transistor, so it keeps no resistance"
        extresist ignore $name
    }
    extresist all
    ext2spice extresist on
    ext2spice -o @FLAT@.spice
    if {![file isfile @FLAT@.res.ext]} {
        error "extresist wrote no resistance of @FLAT@"
    }
} problem]} {
    puts "stage: extraction failed: $problem"
    exit 1
}
exit 0
}]
    close $channel
    set log [file join $folder extract.log]
    set command [list env -C $folder magic -dnull -noconsole -rcfile $rcfile [file tail $script]]
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        set reason ""
        catch {
            set text [spice::read_text stage $log "Magic log"]
            regexp -line {^stage: extraction failed: .*$} $text reason
        }
        error "stage: Magic wrote no netlist of $design ([expr {$reason ne "" ? $reason : $message}]), see $log"
    }
    if {![file isfile $netlist] || [file size $netlist] == 0} {
        error "stage: Magic wrote no netlist of $design, see $log"
    }
    return $netlist
}

# Return a node's net: Magic names the pieces of a net NET.tN and NET.nN
proc stage::net_of {node} {
    regsub {\.[tn][0-9]+$} $node "" net
    return $net
}

# Write a copy of the netlist in which every node of a supply that its
# pin reaches through resistors below the limit is the pin itself, and
# return its path and the number of nodes merged for each supply. Magic
# gives a mesh of rails and straps hundreds of small resistors, which
# made the simulation take about twice as long.
proc stage::merge_mesh {netlist path} {
    variable supplies
    variable mesh_ohms
    set text [spice::read_text stage $netlist "extracted block"]
    regsub -all {\n\+} $text " " text
    set lines [split $text \n]

    # link the supplies' nodes by their small resistors
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase r* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 4 || ![string is double -strict [lindex $words 3]]} {
            error "stage: $netlist: garbled resistor '$line'"
        }
        lassign $words name a b ohms
        set net [net_of $a]
        if {$net in $supplies && [net_of $b] eq $net && $ohms < $mesh_ohms} {
            lappend links($a) $b
            lappend links($b) $a
        }
    }

    # walk each mesh from its pin
    set merged {}
    foreach supply $supplies {
        set count 0
        set queue [list $supply]
        set seen($supply) 1
        while {[llength $queue]} {
            set queue [lassign $queue node]
            if {![info exists links($node)]} {
                continue
            }
            foreach other $links($node) {
                if {![info exists seen($other)]} {
                    set seen($other) 1
                    set alias($other) $supply
                    incr count
                    lappend queue $other
                }
            }
        }
        dict set merged $supply $count
    }

    # rename the merged nodes, and drop what now joins a node to itself
    set out {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind in {r c}} {
            set a [lindex $words 1]
            set b [lindex $words 2]
            if {[info exists alias($a)]} {
                set a $alias($a)
            }
            if {[info exists alias($b)]} {
                set b $alias($b)
            }
            if {$a eq $b} {
                continue
            }
            set line [join [lreplace $words 1 2 $a $b]]
        } elseif {$kind eq "x"} {
            set first [lsearch -glob $words *=*]
            set last [expr {($first < 0 ? [llength $words] : $first) - 2}]
            for {set index 1} {$index <= $last} {incr index} {
                set node [lindex $words $index]
                if {[info exists alias($node)]} {
                    set words [lreplace $words $index $index $alias($node)]
                }
            }
            set line [join $words]
        }
        lappend out $line
    }
    set channel [open $path w]
    puts $channel [join $out \n]
    close $channel
    return [list $path $merged]
}

# Return the block's port -> deck node. Every port of the stage must be
# there once, and no other.
proc stage::nodes {netlist} {
    variable flat
    variable width
    variable outputs
    set ports [spice::subckt_ports stage $netlist $flat]
    set wanted [dict create VDD vdd VSS 0 req_in req_in req_out req_out]
    for {set bit 0} {$bit < $width} {incr bit} {
        dict set wanted "d\[$bit\]" d$bit
    }
    foreach {output count} $outputs {
        dict set wanted $output [string map {[ "" ] ""} $output]
    }
    set nodes {}
    foreach port $ports {
        if {![dict exists $wanted $port]} {
            error "stage: the extracted block has a port $port that the stage does not"
        }
        if {[lsearch -exact $nodes $port] >= 0} {
            error "stage: the extracted block has port $port twice"
        }
        lappend nodes $port [dict get $wanted $port]
    }
    set missing {}
    dict for {port node} $wanted {
        if {![dict exists $nodes $port]} {
            lappend missing $port
        }
    }
    if {[llength $missing]} {
        error "stage: the extracted block has no port [join $missing {, }]"
    }
    return $nodes
}

# Simulation

# Return the text of one run's deck
proc stage::deck {title header netlist nodes schedule} {
    variable flat
    variable load
    variable outputs
    variable cell
    variable ramp
    variable high
    set stop [expr {[dict get [lindex $schedule end] end] + $ramp + 0.5}]
    set lines [list "* $title" \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        "" "* supply and inputs" "vvdd vdd 0 {vdd}"]
    dict for {port points} [stimulus $schedule] {
        set node [expr {$port eq "req_in" ? "req_in" : [dict get $nodes $port]}]
        lappend lines "v$node $node 0 [pwl $points]"
    }
    lappend lines "" "* the block, its ports by name"
    set instance "xstage"
    dict for {port node} $nodes {
        append instance " $node"
    }
    lappend lines "$instance $flat"
    foreach {output count} $outputs {
        set node [dict get $nodes $output]
        lappend lines "cload_$node $node 0 $load"
    }
    lappend lines "cload_req req_out 0 $load"
    set probes {}
    foreach {output count} $outputs {
        lappend probes "v([dict get $nodes $output])"
    }
    lappend probes v(req_out)
    lappend lines "" [format ".tran 0.5n %.4fn" $stop] \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=12" "run" \
        "wrdata waves.txt [join $probes]" ".endc" ".end"
    return [join $lines \n]\n
}

# Read the waveforms that wrdata wrote: a dict with time and one list of
# values for each column
proc stage::waves {path what} {
    set text [spice::read_text stage $path "waveforms of $what"]
    set lines [split [string trim $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "stage: $path ($what) has no header of time and signals"
    }
    set columns [llength $names]
    foreach name $names {
        set data($name) {}
    }
    set number 1
    set last 0
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set where "stage: $path ($what) line $number, after [format %.6g $last] s,"
        if {[llength $words] != $columns} {
            error "$where is garbled: '$line'"
        }
        foreach name $names word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word]
                    || [string match -nocase *inf* $word]} {
                error "$where holds '$word', no number"
            }
            lappend data($name) [expr {double($word)}]
        }
        set time [lindex $words 0]
        if {$time < $last} {
            error "$where goes back in time"
        }
        set last [expr {double($time)}]
    }
    if {$number < 3} {
        error "stage: $path ($what) holds no samples"
    }
    set result {}
    foreach name $names {
        dict set result [string map {v( "" ) ""} $name] $data($name)
    }
    return $result
}

# Return the rows of one run from the waveforms that it wrote
proc stage::read_run {path schedule vdd} {
    set low [dict get [lindex $schedule 0] low]
    if {[catch {waves $path "the run after $low ns low"} waves]} {
        error "$waves[blame $waves $schedule]"
    }
    return [measure $waves $schedule $vdd]
}

# Return the launches that a failure to read waveforms hits: the one
# whose window holds the last time read, or every launch of the run
proc stage::blame {message schedule} {
    if {[regexp {after ([0-9.eE+-]+) s} $message -> time]} {
        foreach launch $schedule {
            if {[dict get $launch measured] && [dict get $launch end] * 1e-9 >= $time} {
                return "; launch '[dict get $launch name]' after [dict get $launch low] ns low is lost"
            }
        }
    }
    set names {}
    foreach launch $schedule {
        if {[dict get $launch measured]} {
            lappend names [dict get $launch name]
        }
    }
    return "; launches '[lindex $names 0]' to '[lindex $names end]' after [dict get [lindex $schedule 0] low] ns low are lost"
}

# Return the first index whose time is at or after time
proc stage::index_at {times time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || [lindex $times $index] < $time} {
        incr index
    }
    return $index
}

# Return the time at which the signal crosses level between two samples
proc stage::between {times values index level} {
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$v1 == $v0} {
        return $t1
    }
    return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

# Return the first rising crossing of level within [from, to] (s), or ""
proc stage::first_rise {times values level from to} {
    set index [index_at $times $from]
    set last [expr {[index_at $times $to] - 1}]
    for {} {$index < $last} {incr index} {
        if {[lindex $values $index] < $level && [lindex $values [expr {$index + 1}]] >= $level} {
            return [between $times $values $index $level]
        }
    }
    return ""
}

# Return the last crossing of level within [from, to] (s), or ""
proc stage::last_cross {times values level from to} {
    set first [index_at $times $from]
    set index [expr {[index_at $times $to] - 2}]
    for {} {$index >= $first} {incr index -1} {
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {($v0 < $level) != ($v1 < $level)} {
            return [between $times $values $index $level]
        }
    }
    return ""
}

# Return the time at which the signal settles within band of its rail
# within [from, to] (s): "" when it never leaves the band. A signal that
# ends outside the band is an error.
proc stage::settle {times values rail vdd from to what} {
    variable band
    set end [expr {[index_at $times $to] - 1}]
    if {$end < 0 || [lindex $times $end] < $from} {
        error "stage: $what: no sample in its window"
    }
    set final [lindex $values $end]
    set edge [expr {$rail ? (1.0 - $band) * $vdd : $band * $vdd}]
    set inside [expr {$rail ? $final >= $edge : $final <= $edge}]
    if {!$inside} {
        error [format "stage: %s ends at %.3f V, not within %g%% of %s" $what $final \
            [expr {$band * 100}] [expr {$rail ? "VPWR" : "VGND"}]]
    }
    set first [index_at $times $from]
    for {set index [expr {$end - 1}]} {$index >= $first} {incr index -1} {
        set value [lindex $values $index]
        if {$rail ? $value < $edge : $value > $edge} {
            return [between $times $values $index $edge]
        }
    }
    return ""
}

# Return the rows of every launch of one run: launch, output, settle, 50%
# crossing, request and margin, all in seconds from the launch
proc stage::measure {waves schedule vdd} {
    variable outputs
    variable ramp
    set times [dict get $waves time]
    set rows {}
    foreach launch $schedule {
        if {![dict get $launch measured]} {
            continue
        }
        set name [dict get $launch name]
        set low [dict get $launch low]
        set what "launch '$name' after $low ns low"
        set start [expr {[dict get $launch start] * 1e-9}]
        set end [expr {[dict get $launch end] * 1e-9}]
        if {[lindex $times end] < $end} {
            error "stage: $what: the waveforms end at [format %.6g [lindex $times end]] s, before its window ends"
        }
        set middle [expr {$start + $ramp * 0.5e-9}]
        set request [first_rise $times [dict get $waves req_out] [expr {$vdd / 2.0}] $start $end]
        if {$request eq ""} {
            error "stage: $what: req_out never crosses 50% of VPWR"
        }
        set before [expected [dict get $launch before]]
        set after [expected [dict get $launch after]]
        foreach {output count} $outputs {
            set node [string map {[ "" ] ""} $output]
            if {![dict exists $waves $node]} {
                error "stage: $what: the waveforms hold no $output"
            }
            set values [dict get $waves $node]
            set rail [dict get $after $output]
            set settled [settle $times $values $rail $vdd $start $end "$what: $output"]
            if {$settled eq ""} {
                continue
            }
            set edge [expr {[dict get $before $output] == $rail ? "glitch" : ($rail ? "rise" : "fall")}]
            set half [last_cross $times $values [expr {$vdd / 2.0}] $start $end]
            lappend rows [dict create launch $name low $low output $output edge $edge \
                inputs [changed [dict get $launch before] [dict get $launch after]] \
                settle [expr {$settled - $middle}] \
                half [expr {$half eq "" ? "" : $half - $middle}] \
                request [expr {$request - $middle}] \
                margin [expr {$request - $settled}]]
        }
    }
    if {![llength $rows]} {
        error "stage: no data output moved in any launch"
    }
    return $rows
}

# Return the row of least margin; the first such row wins a tie
proc stage::least {rows} {
    set best ""
    foreach row $rows {
        if {$best eq "" || [dict get $row margin] < [dict get $best margin]} {
            set best $row
        }
    }
    if {$best eq ""} {
        error "stage: no launch to take a margin from"
    }
    return $best
}

proc stage::ps {seconds} {
    if {$seconds eq ""} {
        return "-"
    }
    set text [format %.1f [expr {$seconds * 1e12}]]
    return [expr {$text eq "-0.0" ? "0.0" : $text}]
}

# Return the launch table as text
proc stage::table {rows} {
    set lines [list [format "%-6s %-14s %-6s %-6s %10s %10s %10s %10s" \
        "low" "launch" "output" "edge" "settle" "50%" "req_out" "margin"] \
        [format "%-6s %-14s %-6s %-6s %10s %10s %10s %10s" \
        "(ns)" "" "" "" "(ps)" "(ps)" "(ps)" "(ps)"]]
    foreach row $rows {
        lappend lines [format "%-6s %-14s %-6s %-6s %10s %10s %10s %10s" \
            [dict get $row low] [dict get $row launch] [dict get $row output] [dict get $row edge] \
            [ps [dict get $row settle]] [ps [dict get $row half]] [ps [dict get $row request]] \
            [ps [dict get $row margin]]]
    }
    return [join $lines \n]
}

# Return the deck of the delay cell alone, from signoff's netlist of it:
# one request after 20 ns low and one after the least low time
proc stage::cell_deck {header cell_netlist} {
    variable cell
    variable load
    variable ramp
    variable high
    variable lows
    set points {0 0}
    set start 20.0
    set rises {}
    foreach low [concat 20 $lows] {
        set start [expr {$start + $low}]
        lappend rises $start
        set fall [expr {$start + $ramp + $high}]
        lappend points $start 0 [expr {$start + $ramp}] 1 $fall 1 [expr {$fall + $ramp}] 0
        set start [expr {$fall}]
    }
    set lines [list "* $cell alone on the stage's request" \
        ".include [file normalize $header]" \
        ".include [file normalize $cell_netlist]" \
        "vvdd vdd 0 {vdd}" "va a 0 [pwl $points]" \
        "xcell a y vdd 0 vdd 0 $cell" "cload y 0 $load" \
        [format ".tran 0.5n %.4fn" [expr {$start + 1}]] \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=12" "run" \
        "wrdata waves.txt v(y)" ".endc" ".end"]
    return [list [join $lines \n]\n [lrange $rises 1 end]]
}

# Return low time -> the 50% delay of the cell alone (s)
proc stage::cell_delays {waves rises vdd} {
    variable lows
    variable ramp
    variable high
    set times [dict get $waves time]
    set result {}
    foreach low $lows rise $rises {
        set middle [expr {($rise + $ramp / 2.0) * 1e-9}]
        set crossing [first_rise $times [dict get $waves y] [expr {$vdd / 2.0}] \
            [expr {$rise * 1e-9}] [expr {($rise + $ramp + $high) * 1e-9}]]
        if {$crossing eq ""} {
            error "stage: the delay cell alone never rises after $low ns low"
        }
        dict set result $low [expr {$crossing - $middle}]
    }
    return $result
}

# Simulate the block in folder, one ngspice run for each low time, and
# the delay cell alone, two runs at once and each on one thread. Return
# the rows of every launch and the cell's delays.
proc stage::simulate {header netlist cell_netlist folder vdd} {
    variable lows
    set nodes [nodes $netlist]
    set runs {}
    foreach low $lows {
        set name low_[string map {. p} $low]
        set run [file join $folder $name]
        file mkdir $run
        file delete [file join $run waves.txt]
        set schedule($low) [schedule $low]
        set channel [open [file join $run stage.spice] w]
        puts -nonewline $channel [deck "at12t_stage launches after $low ns low" \
            $header $netlist $nodes $schedule($low)]
        close $channel
        lappend runs $name [file join $run stage.spice] [file join $run ngspice.log]
    }
    set run [file join $folder cell]
    file mkdir $run
    file delete [file join $run waves.txt]
    lassign [cell_deck $header $cell_netlist] text rises
    set channel [open [file join $run cell.spice] w]
    puts -nonewline $channel $text
    close $channel
    lappend runs cell [file join $run cell.spice] [file join $run ngspice.log]

    say "simulating [llength [launches]] launches after each of [join $lows { and }] ns low"
    spice::run_decks stage $runs 2
    set rows {}
    foreach low $lows {
        set run [file join $folder low_[string map {. p} $low]]
        lappend rows {*}[read_run [file join $run waves.txt] $schedule($low) $vdd]
    }
    set waves [waves [file join $folder cell waves.txt] "the delay cell alone"]
    return [list $rows [cell_delays $waves $rises $vdd]]
}

# Hand check

# Return OpenSTA's worst data path and its request path on the routed
# block with the corner's Liberty and the flow's parasitics: a dict of
# start, edge (of the start), end, data (s) and request (s)
proc stage::sta {liberty folder} {
    variable odb
    variable spef
    variable sdc
    foreach path [list $liberty $odb $spef $sdc] {
        if {![file isfile $path]} {
            error "stage: OpenSTA needs $path, which is missing"
        }
    }
    if {[auto_execok openroad] eq ""} {
        error "stage: openroad is not on the PATH"
    }
    file mkdir $folder
    set script [file join $folder sta.tcl]
    set channel [open $script w]
    puts $channel "# Stage bench paths, written by benches/stage.tcl"
    puts $channel "read_db [file normalize $odb]"
    puts $channel "read_liberty [file normalize $liberty]"
    puts $channel "read_sdc [file normalize $sdc]"
    puts $channel "read_spef [file normalize $spef]"
    puts $channel "report_checks -from \[get_ports {d\[*\]}\] -to \[get_ports {q\[*\]}\] -format full -digits 4"
    puts $channel "report_checks -from \[get_ports req_in\] -to \[get_ports req_out\] -format full -digits 4"
    close $channel
    set log [file join $folder sta.log]
    if {[catch {exec openroad -exit -no_init $script > $log 2>@1} message]} {
        error "stage: OpenSTA failed ($message), see $log"
    }
    return [sta_paths [spice::read_text stage $log "OpenSTA log"] $log]
}

# Read the two paths of report_checks -format full
proc stage::sta_paths {text log} {
    set reports [regexp -all -inline {Startpoint:.*?data arrival time} $text]
    if {[llength $reports] != 2} {
        error "stage: $log holds [llength $reports] paths, not the data and request paths"
    }
    set result {}
    foreach report $reports kind {data request} {
        if {![regexp -line {^Startpoint: (\S+) } $report -> start]
                || ![regexp -line {^Endpoint: (\S+) } $report -> end]} {
            error "stage: $log: a $kind path without its start or end point"
        }
        set pattern "^\\s*(\\S+)\\s+(\\S+)\\s+(\\^|v)\\s+[string map {[ \\[ ] \\]} $start] \\(in\\)"
        if {![regexp -line $pattern $report -> delay time edge]} {
            error "stage: $log: no edge of the $kind path's start $start"
        }
        if {![regexp -line {^\s*(\S+)\s+data arrival time} $report -> arrival]
                || ![string is double -strict $arrival]} {
            error "stage: $log: no arrival time of the $kind path"
        }
        dict set result $kind [dict create start $start end $end \
            edge [expr {$edge eq "^" ? "rise" : "fall"}] arrival [expr {$arrival * 1e-9}]]
    }
    return $result
}

# Return the bench's delay against OpenSTA's in percent, or "" where
# OpenSTA's path has no delay to compare with (a request of bare wire)
proc stage::error_pct {bench sta} {
    if {$sta <= 1e-12} {
        return ""
    }
    return [expr {($bench - $sta) / $sta * 100.0}]
}

# Return {bench sta error_pct} for the data path: the bench's 50% delay
# of the single-input launch through OpenSTA's start edge, after 20 ns low,
# at OpenSTA's end point
proc stage::compare_data {rows path} {
    set launch "[dict get $path start] [dict get $path edge]"
    foreach row $rows {
        if {[dict get $row launch] eq $launch && [dict get $row low] == 20
                && [dict get $row output] eq [dict get $path end]} {
            set bench [dict get $row half]
            if {$bench eq ""} {
                error "stage: launch '$launch' has no 50% crossing at [dict get $path end]"
            }
            return [list $bench [dict get $path arrival] [error_pct $bench [dict get $path arrival]]]
        }
    }
    error "stage: no launch '$launch' moved [dict get $path end]"
}

# Return {bench sta error_pct} for the request path after 20 ns low
proc stage::compare_request {rows path} {
    foreach row $rows {
        if {[dict get $row low] == 20} {
            set bench [dict get $row request]
            return [list $bench [dict get $path arrival] [error_pct $bench [dict get $path arrival]]]
        }
    }
    error "stage: no launch after 20 ns low"
}

proc stage::report_error {name error} {
    if {$error eq ""} {
        say "no $name: OpenSTA's path has no delay"
    } else {
        puts [format "%s = %.2f" $name $error]
    }
}

proc stage::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "stage: $name is not set; run the bench through signoff"
    }
    return $::env($name)
}

proc stage::main {} {
    variable root
    variable gds
    cd $root
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set cell_netlist [environment SIGNOFF_NETLIST]
    set corner [environment SIGNOFF_CORNER]
    set vdd [spice::number stage [environment SIGNOFF_VDD] SIGNOFF_VDD]

    say "extracting $gds"
    set extracted [extract $gds [file join $folder extract]]
    lassign [merge_mesh $extracted [file join $folder extract mesh_ideal.spice]] netlist merged
    dict for {supply count} $merged {
        say "made $count nodes of $supply within $stage::mesh_ohms ohm of its pin ideal"
    }
    lassign [simulate $header $netlist $cell_netlist $folder $vdd] rows alone

    puts "stage: launches at $corner (times from the launch's 50% point)"
    puts [table $rows]
    set least [least $rows]
    say [format "least margin %s ps at '%s' after %s ns low, %s" [ps [dict get $least margin]] \
        [dict get $least launch] [dict get $least low] [dict get $least output]]

    # figures
    set data 0
    foreach row $rows {
        if {[dict get $row half] ne "" && [dict get $row half] > $data} {
            set data [dict get $row half]
        }
    }
    set requests {}
    foreach row $rows {
        set low [dict get $row low]
        if {![dict exists $requests $low]} {
            dict set requests $low [dict get $row request]
        }
    }
    puts "margin_ps = [ps [dict get $least margin]]"
    puts "data_ps = [ps $data]"
    puts "request_ps = [ps [dict get $requests 20]]"
    puts "request_short_ps = [ps [dict get $requests 1]]"
    puts "cell_request_ps = [ps [dict get $alone 20]]"
    puts "cell_request_short_ps = [ps [dict get $alone 1]]"

    # compare the 50% delays with OpenSTA on the corner's Liberty
    set liberty lib/at12t_$corner.lib
    say "comparing with OpenSTA on $liberty"
    set paths [sta $liberty [file join $folder sta]]
    lassign [compare_data $rows [dict get $paths data]] bench sta error
    say [format "data path %s %s to %s: %s ps here, %s ps in OpenSTA" \
        [dict get $paths data start] [dict get $paths data edge] [dict get $paths data end] \
        [ps $bench] [ps $sta]]
    puts "sta_data_ps = [ps $sta]"
    report_error sta_data_error_pct $error
    lassign [compare_request $rows [dict get $paths request]] bench sta error
    say [format "request path: %s ps here, %s ps in OpenSTA" [ps $bench] [ps $sta]]
    puts "sta_request_ps = [ps $sta]"
    report_error sta_request_error_pct $error
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $stage::script} {
    if {[catch {stage::main} message]} {
        puts stderr $message
        exit 1
    }
}
