#!/usr/bin/env tclsh
# at12t Verilog models from the typical Liberty

namespace eval verilog {
    # Point at which the specify blocks read the delay tables
    variable slew 0.1
    variable load 0.01
}

# Read Liberty into nested groups: {type args attributes groups}, where
# attributes is a list of {name value} and value a list of words

proc verilog::tokens {text} {
    # Drop comments and line continuations
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp {^\s+} $rest space]} {
            incr position [string length $space]
        } elseif {[regexp {^"([^"]*)"} $rest whole inner]} {
            lappend tokens [list string $inner]
            incr position [string length $whole]
        } elseif {[regexp {^[-+A-Za-z0-9_.!&|^']+} $rest word]} {
            lappend tokens [list word $word]
            incr position [string length $word]
        } elseif {[regexp {^[(){}:;,]} $rest mark]} {
            lappend tokens [list mark $mark]
            incr position
        } else {
            set line [expr {[regexp -all \n [string range $text 0 $position]] + 1}]
            error "verilog: Liberty line $line: cannot read '[string range $rest 0 20]'"
        }
    }
    return $tokens
}

# True where token at is the mark given
proc verilog::is {tokens at mark} {
    set token [lindex $tokens $at]
    return [expr {[lindex $token 0] eq "mark" && [lindex $token 1] eq $mark}]
}

proc verilog::expect {tokens at mark} {
    set token [lindex $tokens $at]
    if {![is $tokens $at $mark]} {
        error "verilog: Liberty: expected '$mark' but found '[lindex $token 1]' at token $at"
    }
    return [expr {$at + 1}]
}

# Parse the statements of one group body from token at; return {next attributes groups}
proc verilog::body {tokens at} {
    set attributes {}
    set groups {}
    while {1} {
        set token [lindex $tokens $at]
        if {$token eq ""} {
            error "verilog: Liberty ends inside a group"
        }
        if {[is $tokens $at "\}"]} {
            return [list [expr {$at + 1}] $attributes $groups]
        }
        lassign $token kind name
        if {$kind ne "word"} {
            error "verilog: Liberty: a statement starts with '$name' at token $at"
        }
        incr at
        set next [lindex $tokens $at]
        if {[is $tokens $at :]} {
            incr at
            set value {}
            while {![is $tokens $at ";"]} {
                if {[lindex $tokens $at] eq "" || [lindex $tokens $at 0] eq "mark"} {
                    error "verilog: Liberty: attribute $name has no closing ';'"
                }
                lappend value [lindex $tokens $at 1]
                incr at
            }
            lappend attributes [list $name $value]
            incr at
        } elseif {[is $tokens $at "("]} {
            incr at
            set arguments {}
            while {![is $tokens $at ")"]} {
                set token [lindex $tokens $at]
                if {$token eq "" || [is $tokens $at ";"] || [is $tokens $at "\{"]} {
                    error "verilog: Liberty: $name ( has no closing ')'"
                }
                if {![is $tokens $at ,]} {
                    lappend arguments [lindex $token 1]
                }
                incr at
            }
            incr at
            if {[is $tokens $at "\{"]} {
                lassign [body $tokens [expr {$at + 1}]] at inner_attributes inner_groups
                lappend groups [list $name $arguments $inner_attributes $inner_groups]
            } else {
                set at [expect $tokens $at ";"]
                lappend attributes [list $name $arguments]
            }
        } else {
            error "verilog: Liberty: '$name' is followed by '[lindex $next 1]'"
        }
    }
}

proc verilog::read_liberty {path} {
    if {![file isfile $path]} {
        error "verilog: no Liberty file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set tokens [tokens $text]
    if {[lindex $tokens 0] ne {word library}} {
        error "verilog: $path does not start with a library group"
    }
    set at [expect $tokens 1 "("]
    set name [lindex $tokens $at 1]
    set at [expect $tokens [expr {$at + 1}] ")"]
    set at [expect $tokens $at "\{"]
    lassign [body $tokens $at] at attributes groups
    if {$at != [llength $tokens]} {
        error "verilog: $path holds more after the library group"
    }
    return [list library $name $attributes $groups]
}

proc verilog::attribute {group name {default ""}} {
    foreach attribute [lindex $group 2] {
        if {[lindex $attribute 0] eq $name} {
            return [lindex $attribute 1]
        }
    }
    if {$default ne ""} {
        return $default
    }
    error "verilog: [lindex $group 0] [lindex $group 1] has no $name"
}

proc verilog::groups {group type} {
    return [lmap inner [lindex $group 3] {
        if {[lindex $inner 0] ne $type} continue
        set inner
    }]
}

proc verilog::numbers {words what} {
    set values {}
    foreach word [split [join $words ,] ,] {
        set word [string trim $word]
        if {$word eq ""} {
            continue
        }
        if {![string is double -strict $word]} {
            error "verilog: $what holds '$word', which is not a number"
        }
        lappend values $word
    }
    return $values
}

# Interpolate a 2-D table at slew x and load y, inside its index only
proc verilog::lookup {table x y what} {
    set slews [numbers [attribute $table index_1] "$what index_1"]
    set loads [numbers [attribute $table index_2] "$what index_2"]
    set values [numbers [attribute $table values] "$what values"]
    if {[llength $values] != [llength $slews] * [llength $loads]} {
        error "verilog: $what has [llength $values] values for a\
            [llength $slews] x [llength $loads] index"
    }
    set i [bracket $slews $x "$what slew"]
    set j [bracket $loads $y "$what load"]
    set columns [llength $loads]
    set x0 [lindex $slews $i]
    set x1 [lindex $slews $i+1]
    set y0 [lindex $loads $j]
    set y1 [lindex $loads $j+1]
    set v00 [lindex $values [expr {$i * $columns + $j}]]
    set v01 [lindex $values [expr {$i * $columns + $j + 1}]]
    set v10 [lindex $values [expr {($i + 1) * $columns + $j}]]
    set v11 [lindex $values [expr {($i + 1) * $columns + $j + 1}]]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    return [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01
        + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}

# Return the lower index of the interval that holds value
proc verilog::bracket {index value what} {
    for {set i 0} {$i < [llength $index] - 1} {incr i} {
        if {[lindex $index $i] >= [lindex $index $i+1]} {
            error "verilog: $what index does not rise at [lindex $index $i+1]"
        }
        if {$value >= [lindex $index $i] && $value <= [lindex $index $i+1]} {
            return $i
        }
    }
    error "verilog: $what $value lies outside the index [lindex $index 0] to [lindex $index end]"
}

proc verilog::expression {function} {
    if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $function]} {
        error "verilog: cannot turn function '$function' into Verilog"
    }
    return [string map {! ~} $function]
}

# Return the Verilog text of one cell
proc verilog::cell {group} {
    variable slew
    variable load
    set name [lindex $group 1 0]
    set inputs {}
    set outputs {}
    foreach pin [groups $group pin] {
        set direction [attribute $pin direction]
        switch -- $direction {
            input {lappend inputs [lindex $pin 1 0]}
            output {lappend outputs $pin}
            default {error "verilog: $name pin [lindex $pin 1 0] is $direction, which the writer does not model"}
        }
    }
    set supplies [lmap pg [groups $group pg_pin] {lindex $pg 1 0}]
    set ports [concat [lmap pin $outputs {lindex $pin 1 0}] $inputs]

    lappend lines "`celldefine" "module $name ("
    if {[llength $ports]} {
        lappend lines "    [join $ports {, }]"
    }
    if {[llength $supplies]} {
        set comma [expr {[llength $ports] ? ", " : ""}]
        lappend lines "`ifdef USE_POWER_PINS" "    $comma[join $supplies {, }]" "`endif"
    }
    lappend lines ");"
    foreach pin $outputs {
        lappend lines "    output [lindex $pin 1 0];"
    }
    foreach pin $inputs {
        lappend lines "    input $pin;"
    }
    if {[llength $supplies]} {
        lappend lines "`ifdef USE_POWER_PINS" "    inout [join $supplies {, }];" "`endif"
    }
    foreach pin $outputs {
        lappend lines "" "    assign [lindex $pin 1 0] = [expression [attribute $pin function]];"
    }

    # Path delays at the stated slew and load
    set paths {}
    foreach pin $outputs {
        set output [lindex $pin 1 0]
        foreach timing [groups $pin timing] {
            set related [attribute $timing related_pin]
            set what "$name $related to $output"
            set delays {}
            foreach table {cell_rise cell_fall} {
                set found [groups $timing $table]
                if {[llength $found] != 1} {
                    error "verilog: $what has [llength $found] $table tables"
                }
                lappend delays [format %.4f [lookup [lindex $found 0] $slew $load "$what $table"]]
            }
            lappend paths "        ($related => $output) = ([join $delays {, }]);"
        }
    }
    if {[llength $paths]} {
        lappend lines "" "    specify" {*}$paths "    endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return [join $lines \n]
}

proc verilog::write {liberty out} {
    variable slew
    variable load
    set library [read_liberty $liberty]
    if {[attribute $library time_unit] ne "1ns"} {
        error "verilog: $liberty gives time in [attribute $library time_unit], not 1ns"
    }
    set cells [groups $library cell]
    if {![llength $cells]} {
        error "verilog: $liberty holds no cell"
    }
    lappend lines "// Generated by char/verilog.tcl (make lib) from [file tail $liberty]." \
        "// Each specify block gives the rising and falling delay that the Liberty" \
        "// tables give at an input slew of $slew ns and a load of $load pF." \
        "// Edit the characteriser and run it again rather than editing this file." \
        "`timescale 1ns / 1ps"
    foreach group $cells {
        lappend lines "" [cell $group]
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/verilog.tcl LIBERTY VERILOG"
        exit 1
    }
    if {[catch {verilog::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
    puts "verilog: wrote [lindex $argv 1]"
}
