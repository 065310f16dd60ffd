# Deliberate test bug: swaps the cell_rise and cell_fall tables of
# at12t_dlyr_m in the typical Liberty, for the swapped_arcs fault.
# It runs in signoff's copy of the project, never on the checkout.

set path lib/at12t_tt_025C_1v80.lib
set channel [open $path r]
set text [read $channel]
close $channel

# Return the start and end of the brace group that opens after index
proc group_span {text index} {
    set open [string first "\{" $text $index]
    if {$open < 0} {
        error "swap: no group after index $index"
    }
    set depth 0
    for {set at $open} {$at < [string length $text]} {incr at} {
        switch -- [string index $text $at] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [list $open $at]
                }
            }
        }
    }
    error "swap: the group at $open never closes"
}

# Find the delay cell and its two delay tables
set cell [string first {cell ("at12t_dlyr_m")} $text]
if {$cell < 0} {
    error "swap: $path has no at12t_dlyr_m"
}
lassign [group_span $text $cell] cell_start cell_end
set bodies {}
foreach table {cell_rise cell_fall} {
    set at [string first "$table (" $text $cell_start]
    if {$at < 0 || $at > $cell_end} {
        error "swap: at12t_dlyr_m has no $table table in $path"
    }
    lappend bodies [group_span $text $at]
}

# Put each table's values under the other's name
lassign $bodies rise fall
set rise_text [string range $text {*}$rise]
set fall_text [string range $text {*}$fall]
if {[lindex $rise 0] < [lindex $fall 0]} {
    set text [string replace $text {*}$fall $rise_text]
    set text [string replace $text {*}$rise $fall_text]
} else {
    set text [string replace $text {*}$rise $fall_text]
    set text [string replace $text {*}$fall $rise_text]
}
set channel [open $path w]
puts -nonewline $channel $text
close $channel
puts "swap: cell_rise and cell_fall of at12t_dlyr_m swapped in $path"
