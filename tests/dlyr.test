# Delay generator tests

source [file join [pwd] cells library.tcl]

namespace eval dlyr_test {
    variable scratch [file join [pwd] build tests dlyr]
}

# Extract a drawn cell and return its Mn2 segment lengths and reset count
proc dlyr_test::drawn {name} {
    variable scratch
    file mkdir $scratch
    set here [pwd]
    load $name
    cd $scratch
    set code [catch {
        extract all
        ext2spice lvs
        ext2spice -o $name.spice
    } message]
    cd $here
    if {$code} {error "dlyr test: extraction of $name failed: $message"}
    set in [open [file join $scratch $name.spice]]
    set text [read $in]
    close $in
    set segments {}
    set resets 0
    foreach line [split $text \n] {
        if {![regexp {^X\S+ .* (sky130_fd_pr__\S+) .*w=(\S+) l=(\S+)} $line -> model w l]} continue
        if {$model eq "sky130_fd_pr__nfet_01v8_lvt" && $w == 0.65} {lappend segments [format %.3f $l]}
        if {$model eq "sky130_fd_pr__pfet_01v8" && $w == 0.42} {incr resets}
    }
    return [list [lsort -real $segments] $resets]
}

# Refused lengths draw nothing

tcltest::test dlyr-short {0.145 um is refused and nothing is drawn} -body {
    set code [catch {at12t::dlyr 0.145 at12t_dlyr_t145} message]
    list $code $message [cellname list exists at12t_dlyr_t145_draw]
} -result {1 {dlyr: length 0.145 um is below 0.15 um} 0}

tcltest::test dlyr-text {a length that is not a number is refused} -body {
    set code [catch {at12t::dlyr abc at12t_dlyr_tabc} message]
    list $code $message [cellname list exists at12t_dlyr_tabc_draw]
} -result {1 {dlyr: length 'abc' is not a number} 0}

tcltest::test dlyr-empty {an empty length is refused} -body {
    set code [catch {at12t::dlyr "" at12t_dlyr_tempty} message]
    list $code $message [cellname list exists at12t_dlyr_tempty_draw]
} -result {1 {dlyr: the length is empty} 0}

tcltest::test dlyr-too-long {one grid step past the longest length is refused} -body {
    set code [catch {at12t::dlyr 10.005 at12t_dlyr_tlong} message]
    list $code $message [cellname list exists at12t_dlyr_tlong_draw]
} -result {1 {dlyr: length 10.005 um does not fit in two rows; the longest is 10.000 um} 0}

# Drawn lengths and counts, read back from the extracted layout

tcltest::test dlyr-shortest {0.15 um draws one segment and two resets} -body {
    at12t::dlyr 0.15 at12t_dlyr_t150
    dlyr_test::drawn at12t_dlyr_t150
} -result {0.150 2}

tcltest::test dlyr-longest {10 um, the longest that fits in two rows, draws four segments} -body {
    at12t::dlyr 10 at12t_dlyr_t10
    dlyr_test::drawn at12t_dlyr_t10
} -result {{2.500 2.500 2.500 2.500} 5}

# Segment and reset counts on both sides of each change of count
foreach {length expected} {
    0.295 {1 2}  0.300 {2 3}
    0.445 {2 3}  0.450 {3 4}
    0.595 {3 4}  0.600 {4 5}
} {
    tcltest::test dlyr-count-$length "$length um draws [lindex $expected 0] segments and [lindex $expected 1] resets" -body {
        set name at12t_dlyr_c[string map {. p} $length]
        at12t::dlyr $length $name
        lassign [dlyr_test::drawn $name] segments resets
        list [llength $segments] $resets
    } -result $expected
}

tcltest::test dlyr-total {the drawn segments of 5.025 um add up to exactly 5.025 um, as in the schematic} -body {
    at12t::dlyr 5.025 at12t_dlyr_t5025
    lassign [dlyr_test::drawn at12t_dlyr_t5025] segments
    set total 0
    foreach l $segments {set total [expr {$total + round($l / 0.005)}]}
    list $segments [format %.3f [expr {$total * 0.005}]] \
        [lsort -real [at12t::dlyr::segments 5.025]]
} -result {{1.255 1.255 1.255 1.260} 5.025 {1.255 1.255 1.255 1.260}}

tcltest::test dlyr-odd-segment {a segment of an odd number of grid steps is drawn at its own length} -body {
    at12t::dlyr 0.155 at12t_dlyr_t155
    dlyr_test::drawn at12t_dlyr_t155
} -result {0.155 2}

# Grid rounding

tcltest::test dlyr-grid-down {a length 2.1 nm past the grid rounds down to it} -body {
    set name [at12t::dlyr 5.0271]
    list $name [lindex [split [dict get $at12t::schematics $name] \n] 1]
} -result {at12t_dlyr_5p025 {* Mn2 L = 5.025 um in 4 segments: 1.260, 1.255, 1.255, 1.255 um}}

tcltest::test dlyr-grid-up {a length 2.6 nm past the grid rounds up to the next step} -body {
    at12t::dlyr 5.0276
} -result at12t_dlyr_5p030

# Schematic

tcltest::test dlyr-schematic {the schematic names its generator and matches the template} -body {
    at12t::dlyr 5.025 at12t_dlyr_ts
    set text [dict get $at12t::schematics at12t_dlyr_ts]
    list [string match "* at12t_dlyr_ts schematic, written by cells/dlyr.tcl*" $text] \
        [expr {[string first [at12t::dlyr::netlist 5.025 -name at12t_dlyr_ts] $text] > 0}]
} -result {1 1}
